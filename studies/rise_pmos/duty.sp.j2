Rise-time PMOS duty study, case {{ case }}

.lib cornerMOSlv.lib {{ corner }}
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
{% if not reference %}
.include pa_switch.spice
{% endif %}

.temp {{ temp }}

* SUPPLIES AND INPUTS
VVDD vdd 0 {{ vdd }}
VVDDL vddl 0 {{ vddl }}
VVCTRL vctrl 0 {{ vctrl }}
VDATA data 0 {{ vdd }}
* 50% duty at the half-supply crossings: width plus one edge
VRF rf 0 PULSE(0 {{ vdd }} 0 {{ edge }} {{ edge }} {{ rf_width }} {{ period }})

{% if reference %}
* MEASUREMENT CHECK: an ideal pulse of known duty stands in for the cell at g1
VG1 g1 0 PULSE(0 {{ vdd }} {{ edge }} {{ edge }} {{ edge }} {{ reference_width }} {{ period }})
{% else %}
* CELL: the drain returns to VDD through a resistor; no bias network or match
RLOAD vdd pa_out {{ rload }}
XPA vdd 0 vddl rf data vctrl g1 pa_out pa_switch
{% endif %}

.control
set num_threads=1
set rndseed=1
tran {{ tstep }} {{ tstop }} 0 {{ tstep }}

* MEASURES
meas tran g1_max max v(g1) from={{ window_start }} to={{ tstop }}
meas tran g1_min min v(g1) from={{ window_start }} to={{ tstop }}
echo "RESULT g1_max $&g1_max"
echo "RESULT g1_min $&g1_min"
{% for k in range(1, edges + 1) %}
meas tran rise{{ k }} when v(g1)={{ half }} rise={{ k }} td={{ window_start }}
meas tran fall{{ k }} when v(g1)={{ half }} fall={{ k }} td={{ window_start }}
echo "RESULT rise{{ k }} $&rise{{ k }}"
echo "RESULT fall{{ k }} $&fall{{ k }}"
{% endfor %}
.endc

.end
