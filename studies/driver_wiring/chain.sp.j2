Driver chain of pa_switch open loop, case {{ case }}

.lib cornerMOSlv.lib {{ mos }}
.lib cornerRES.lib {{ res }}
.lib cornerCAP.lib {{ cap }}
.include pa_switch.spice

.temp {{ temp }}

VDD vdd 0 {{ vdd }}
VDDL vddl 0 {{ vddl }}
VRF rf 0 PULSE(0 {{ vdd }} 0 {{ edge }} {{ edge }} {{ flat }} {{ period }})
VDATA data 0 {{ vdd }}
VCTRL vctrl 0 {{ vctrl }}
RLOAD pa_out vdd {{ load }}
XDUT vdd 0 vddl rf data vctrl g1 pa_out pa_switch

.control
set num_threads=1
option klu
tran {{ step }} {{ stop }} {{ start }} {{ step }}
let above = v(g1) gt {{ level }}
meas tran duty avg above from={{ start }} to={{ stop }}
meas tran g1_peak max v(g1) from={{ start }} to={{ stop }}
meas tran d1_peak max v(xdut.d1) from={{ start }} to={{ stop }}
meas tran nando_low min v(xdut.nando) from={{ start }} to={{ stop }}
meas tran nando_high max v(xdut.nando) from={{ start }} to={{ stop }}
echo "RESULT duty $&duty"
echo "RESULT g1_peak $&g1_peak"
echo "RESULT d1_peak $&d1_peak"
echo "RESULT nando_low $&nando_low"
echo "RESULT nando_high $&nando_high"
.endc

.end
