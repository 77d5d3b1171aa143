Device table sweep, {{ device }} at {{ corner }} {{ temp }} C

.lib cornerMOSlv.lib mos_{{ corner }}
.temp {{ temp }}

* BIAS, SOURCE AND BULK AT GROUND
VG g 0 0
VD d 0 0

* ONE DEVICE PER LENGTH
{% for length in lengths %}
XM{{ loop.index0 }} d g 0 0 {{ device }} w={{ width }}u l={{ length }}u ng={{ fingers }}
{% endfor %}

.save v(g) v(d)
{% for reading in readings %}
.save {{ reading.vectors | join(" ") }}
{% endfor %}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc VD 0 {{ vds_stop }} {{ vds_step }} VG 0 {{ vgs_stop }} {{ vgs_step }}
let points = length(v(g))
echo "RESULT points $&points"
{% for reading in readings %}

* {{ reading.name | upper }}
{% for vector in reading.vectors %}
let count = length({{ vector }})
echo "RESULT {{ reading.name }}_{{ loop.index0 }}_points $&count"
{% endfor %}
wrdata {{ reading.file }} v(g) v(d) {{ reading.vectors | join(" ") }}
{% endfor %}
.endc

.end
