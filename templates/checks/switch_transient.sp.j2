Sized switch pair with an ideal gate pulse and the sizing tool's drain network

.lib cornerMOSlv.lib {{ mos_lib }}
.temp {{ temp }}

* SUPPLY THROUGH THE SHARED RESISTANCE
VSUP sup 0 {{ vdd }}
RSUP sup vb {{ supply_ohm }}
VCG cg 0 {{ vdd }}

* IDEAL GATE PULSE, HALF-LEVEL WIDTH {{ duty }} OF A PERIOD
VG g 0 PULSE(0 {{ vdd }} {{ delay }} {{ edge }} {{ edge }} {{ flat }} {{ period }})

* SWITCH PAIR
XM1 x g 0 0 sg13_lv_nmos w={{ w1 }}u l={{ l }}u ng={{ fingers1 }}
XM2 d cg x 0 sg13_lv_nmos w={{ w2 }}u l={{ l }}u ng={{ fingers2 }}

* DRAIN NETWORK, LOSSES AS SERIES RESISTANCE
LD vb ld {{ ld }}
RLD ld d {{ ld_loss }}
CP d cp {{ cp }}
RCP cp 0 {{ cp_loss }}
CB d cb {{ cb }}
RCB cb ls {{ cb_loss }}
LS ls lsr {{ ls }}
RLS lsr out {{ ls_loss }}
RLOAD out 0 {{ load_ohm }}

.control
set num_threads=1
option noinit
tran {{ step }} {{ stop }} 0 {{ step }}
let points = length(time)
echo "RESULT points $&points"
let vds2 = v(d) - v(x)
meas tran vds2_max max vds2 from={{ window_start }} to={{ stop }}
meas tran vds1_max max v(x) from={{ window_start }} to={{ stop }}
echo "RESULT vds2_max $&vds2_max"
echo "RESULT vds1_max $&vds1_max"
linearize v(d) v(out)
wrdata switch_transient.txt v(d) v(out)
.endc

.end
