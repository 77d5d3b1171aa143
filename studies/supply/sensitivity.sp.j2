Open-loop supply sensitivity of pa_switch, case {{ case }}

.lib cornerMOSlv.lib {{ mos }}
.lib cornerRES.lib {{ res }}
.lib cornerCAP.lib {{ cap }}
.include pa_switch.spice

.temp {{ temp }}

* SUPPLIES AND INPUTS
VVDD vdd 0 {{ points[0].vdd }}
VVDDL vddl 0 {{ points[0].vddl }}
VVCTRL vctrl 0 {{ points[0].vctrl }}
VDATA data 0 {{ data }}
VRF rf 0 PULSE(0 {{ data }} 0 {{ edge }} {{ edge }} {{ rf_width }} {{ period }})

* CELL
RLOAD vdd pa_out {{ rload }}
XPA vdd 0 vddl rf data vctrl g1 pa_out pa_switch

.control
set num_threads=1
set rndseed=1
set wr_singlescale
option numdgt=7
{% for point in points %}

* POINT {{ loop.index0 }}
alter vvdd dc={{ point.vdd }}
alter vvddl dc={{ point.vddl }}
alter vvctrl dc={{ point.vctrl }}
tran {{ tstep }} {{ tstop }} {{ window_start }} {{ tstep }}
wrdata g1_{{ loop.index0 }}.txt v(g1)
meas tran supply{{ loop.index0 }} avg i(vvddl) from={{ window_start }} to={{ tstop }}
echo "RESULT supply{{ loop.index0 }} $&supply{{ loop.index0 }}"
destroy all
{% endfor %}
echo "RESULT points {{ points | length }}"
.endc

.end
