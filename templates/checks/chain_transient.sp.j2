Driver chain of pa_switch open loop with the sense path on G1, against the chain model

.lib cornerMOSlv.lib {{ mos }}
.lib cornerRES.lib {{ res }}
.lib cornerCAP.lib {{ cap }}
.include pa_switch.spice
.temp {{ temp }}

* SUPPLIES AND INPUTS
VVDD vdd 0 {{ vdd }}
VVDDL vddl 0 {{ vddl }}
VVCTRL vctrl 0 {{ vctrl }}
VDATA data 0 {{ vdd }}
VRF rf 0 PULSE(0 {{ vdd }} 0 {{ edge }} {{ edge }} {{ flat }} {{ period }})

* CELL, DRAIN RETURNED THROUGH A RESISTOR ON ITS OWN SOURCE
* VVDD then carries only the last driver stage and the cascode bias
VLOAD load 0 {{ vdd }}
RLOAD load pa_out {{ load_ohm }}
XPA vdd 0 vddl rf data vctrl g1 pa_out pa_switch

* SENSE PATH AS IN DUTY_LOOP, HOLD SWITCH ON, FILTER NODE HELD AT THE MODEL'S VALUE
XMSP sb g1 vddl vddl sg13_lv_pmos w={{ sense.wp[0] }}u l={{ sense.l }}u ng={{ sense.fingers_p[0] }}
XMSN sb g1 0 0 sg13_lv_nmos w={{ sense.wn[0] }}u l={{ sense.l }}u ng={{ sense.fingers_n[0] }}
XMSQ so sb vddl vddl sg13_lv_pmos w={{ sense.wp[1] }}u l={{ sense.l }}u ng={{ sense.fingers_p[1] }}
XMSM so sb 0 0 sg13_lv_nmos w={{ sense.wn[1] }}u l={{ sense.l }}u ng={{ sense.fingers_n[1] }}
XRF so f 0 rppd w={{ filter.r_w }}u l={{ filter.r_l }}u b=0
CF f 0 {{ filter.c }}
.ic v(f)={{ filter.start }}

.control
set num_threads=1
set rndseed=1
set wr_singlescale
option numdgt=7
op
let control_current = @n.xpa.xmc.nsg13_lv_nmos[ide]
echo "RESULT control_current $&control_current"
destroy all
tran {{ step }} {{ stop }} {{ window_start }} {{ step }}
let points = length(time)
echo "RESULT points $&points"
meas tran vddl_current avg i(vvddl) from={{ window_start }} to={{ stop }}
meas tran vdd_current avg i(vvdd) from={{ window_start }} to={{ stop }}
echo "RESULT vddl_current $&vddl_current"
echo "RESULT vdd_current $&vdd_current"
linearize {{ nodes | join(" ") }}
wrdata chain_transient.txt {{ nodes | join(" ") }}
.endc

.end
