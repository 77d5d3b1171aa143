Sized switch pair and the sizing tool's drain network, with an ideal gate pulse or the last driver stage

.lib cornerMOSlv.lib {{ mos_lib }}
.temp {{ temp }}

* SUPPLY THROUGH THE SHARED RESISTANCE
VSUP sup 0 {{ vdd }}
RSUP sup vb {{ supply_ohm }}
VCG cg 0 {{ vdd }}

{% if driver %}
* LAST DRIVER STAGE ON ITS OWN SUPPLY, INPUT LOW FOR {{ duty }} OF A PERIOD
VDRV vdrv 0 {{ vdd }}
VIN in 0 PULSE({{ vdd }} 0 {{ delay }} {{ edge }} {{ edge }} {{ flat }} {{ period }})
XMP g in vdrv vdrv sg13_lv_pmos w={{ driver.wp }}u l={{ driver.l }}u ng=1
XMN g in 0 0 sg13_lv_nmos w={{ driver.wn }}u l={{ driver.l }}u ng=1
{% else %}
* IDEAL GATE PULSE, HALF-LEVEL WIDTH {{ duty }} OF A PERIOD
VG g 0 PULSE(0 {{ vdd }} {{ delay }} {{ edge }} {{ edge }} {{ flat }} {{ period }})
{% endif %}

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
{% if driver %}
meas tran drive_current avg i(VDRV) from={{ window_start }} to={{ stop }}
meas tran low10 when v(g)={{ 0.1 * vdd }} rise=1 td={{ window_start }}
meas tran high90 when v(g)={{ 0.9 * vdd }} rise=1 td={{ window_start }}
meas tran high90f when v(g)={{ 0.9 * vdd }} fall=1 td={{ window_start }}
meas tran low10f when v(g)={{ 0.1 * vdd }} fall=1 td={{ window_start }}
let drive_power = -{{ vdd }} * drive_current
let rise_time = high90 - low10
let fall_time = low10f - high90f
echo "RESULT drive_power $&drive_power"
echo "RESULT rise_time $&rise_time"
echo "RESULT fall_time $&fall_time"
{% endif %}
linearize v(d) v(out) v(g)
wrdata switch_transient.txt v(d) v(out) v(g)
.endc

.end
