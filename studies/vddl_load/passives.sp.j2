VDDL filter passives alone, case {{ case }}

.lib cornerMOSlv.lib {{ mos }}
.lib cornerRES.lib {{ res }}
.lib cornerCAP.lib {{ cap }}

.temp {{ temp }}

* ONE GATE CAPACITOR AND ONE MIM PLATE AT THE VDDL BIAS
VGATE gate 0 DC {{ bias }} AC 1
XGATE 0 gate 0 0 sg13_lv_nmos w={{ gate_w }}u l={{ gate_l }}u ng=1
VMIM mim 0 DC {{ bias }} AC 1
XMIM mim 0 cap_cmim w={{ plate }}u l={{ plate }}u

* THE SAME GATE, CHARGED BY A RAMP
VRAMP ramp 0 PWL(0 {{ ramp_low }} {{ ramp_time }} {{ ramp_high }})
XRAMPED 0 ramp 0 0 sg13_lv_nmos w={{ gate_w }}u l={{ gate_l }}u ng=1

* RESISTORS
{% for resistor in resistors %}
VR{{ loop.index0 }} r{{ loop.index0 }} 0 DC {{ test_voltage }}
XR{{ loop.index0 }} r{{ loop.index0 }} 0 0 rppd w={{ resistor.w }}u l={{ resistor.l }}u b=0
{% endfor %}

.control
set num_threads=1
set rndseed=1
op
let leak = -i(vgate)
echo "RESULT gate_leakage $&leak"
{% for resistor in resistors %}
let resistance = {{ test_voltage }} / (-i(vr{{ loop.index0 }}))
echo "RESULT resistance{{ loop.index0 }} $&resistance"
{% endfor %}
ac lin 1 {{ frequency }} {{ frequency }}
let gate_c = -imag(i(vgate)) / (2 * pi * {{ frequency }})
let mim_c = -imag(i(vmim)) / (2 * pi * {{ frequency }})
echo "RESULT gate_c $&gate_c"
echo "RESULT mim_c $&mim_c"
tran {{ ramp_step }} {{ ramp_time }}
meas tran ramp_current find i(vramp) at={{ ramp_middle }}
echo "RESULT ramp_current $&ramp_current"
.endc

.end
