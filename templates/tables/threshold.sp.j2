Device table threshold sweep, {{ device }} at {{ corner }} {{ temp }} C

.lib cornerMOSlv.lib mos_{{ corner }}
.temp {{ temp }}

* BIAS, SOURCE AT GROUND
VG g 0 0
VD d 0 {{ vds }}
VB b 0 0

XM0 d g 0 b {{ device }} w={{ width }}u l={{ length }}u ng={{ fingers }}

.save v(g) v(b) {{ current }}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc VG 0 {{ vgs_stop }} {{ vgs_step }} VB 0 {{ vb_stop }} {{ vb_step }}
let points = length(v(g))
echo "RESULT points $&points"
let count = length({{ current }})
echo "RESULT current_points $&count"
wrdata {{ file }} v(g) v(b) {{ current }}
.endc

.end
