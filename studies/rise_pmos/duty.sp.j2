Rise-time control study, case {{ case }}

.lib cornerMOSlv.lib {{ corner }}
.lib cornerRES.lib {{ res }}
.lib cornerCAP.lib {{ cap }}
{% if not reference %}
.include pa_switch.spice
{% endif %}

.temp {{ temp }}

* SUPPLIES AND INPUTS
VVDD vdd 0 {{ vdd }}
VVDDL vddl 0 {{ vddl }}
VVCTRL vctrl 0 {{ points[0] }}
VDATA data 0 {{ vdd }}
* 50% duty at the half-supply crossings: width plus one edge
VRF rf 0 PULSE(0 {{ vdd }} 0 {{ edge }} {{ edge }} {{ rf_width }} {{ period }})

{% if reference %}
* MEASUREMENT CHECK: an ideal pulse of known duty stands in for the cell at g1
VG1 g1 0 PULSE(0 {{ vdd }} {{ edge }} {{ edge }} {{ edge }} {{ reference_width }} {{ period }})
{% else %}
* CELL: the drain returns to VDD through a resistor; no bias network or match
RLOAD vdd pa_out {{ rload }}
{% if check %}
* SELF-CHECK: VDDL charge by an integrator on a copy of the supply current, 1 V per fC
VSENSE vddl vddl_cell 0
HSENSE sense 0 VSENSE 1e6
AINTEGRATE sense charge integrator
.model integrator int(gain=1e9 out_ic=0 out_lower_limit=-1e9 out_upper_limit=1e9)
XPA vdd 0 vddl_cell rf data vctrl g1 pa_out pa_switch
{% else %}
XPA vdd 0 vddl rf data vctrl g1 pa_out pa_switch
{% endif %}
{% endif %}

.control
set num_threads=1
set rndseed=1
set wr_singlescale
option numdgt=7
{% for point in points %}

* POINT {{ loop.index0 }}
alter vvctrl dc={{ point }}
op
let static = -i(vvddl)
echo "RESULT static{{ loop.index0 }} $&static"
{% if check %}
let degeneration = v(xpa.cs)
echo "RESULT degeneration{{ loop.index0 }} $&degeneration"
{% endif %}
destroy all
tran {{ tstep }} {{ tstop }} {{ window_start }} {{ tstep }}
wrdata g1_{{ loop.index0 }}.txt v(g1)
meas tran supply{{ loop.index0 }} avg i(vvddl) from={{ window_start }} to={{ tstop }}
echo "RESULT supply{{ loop.index0 }} $&supply{{ loop.index0 }}"
{% if check %}
meas tran charge_start{{ loop.index0 }} find v(charge) at={{ check_start }}
meas tran charge_stop{{ loop.index0 }} find v(charge) at={{ tstop }}
echo "RESULT charge_start{{ loop.index0 }} $&charge_start{{ loop.index0 }}"
echo "RESULT charge_stop{{ loop.index0 }} $&charge_stop{{ loop.index0 }}"
{% endif %}
destroy all
{% endfor %}
echo "RESULT points {{ points | length }}"
.endc

.end
