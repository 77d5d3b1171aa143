Loop amplifier, hold switch and VCTRL capacitor from the sense output, case {{ case }}

.lib cornerMOSlv.lib {{ mos }}
.lib cornerRES.lib {{ res }}
.lib cornerCAP.lib {{ cap }}
.include pa_switch.spice
.include duty_loop_open.spice

.temp {{ temp }}

* SUPPLIES AT THE SETTLED VDDL; THE PA SWITCH ONLY LOADS VCTRL
VVDD vdd 0 {{ vdd }}
VVDDL vddl 0 {{ vddl }}
VDATA data 0 {{ vdd }}
VRF rf 0 0
RLOAD vdd pa_out 1k
XPA vdd 0 vddl rf data vctrl g1 pa_out pa_switch
VSO so 0 DC {{ sense_start }} AC 1
XLOOP vddl 0 so data vctrl duty_loop_open

.control
set num_threads=1
option numdgt=7
dc VSO {{ sweep_start }} {{ sweep_stop }} {{ sweep_step }}
wrdata sweep.txt v(vctrl)
meas dc bias find v(so) when v(vctrl)={{ vctrl }}



echo "RESULT bias $&bias"

alter VSO dc = $&bias
op
let settled = v(vctrl)
echo "RESULT settled $&settled"
ac dec {{ points_per_decade }} {{ start_hz }} {{ stop_hz }}
let gain_real = real(v(vctrl))
let gain_imag = imag(v(vctrl))
wrdata gain.txt gain_real gain_imag
.endc

.end
