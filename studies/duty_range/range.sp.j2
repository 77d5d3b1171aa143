Forced duty range of the driver chain, case {{ case }}

.lib cornerMOSlv.lib {{ mos }}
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
VRF rf 0 PULSE(0 {{ vdd }} 0 {{ edge }} {{ edge }} {{ flat }} {{ period }})
{% if reference %}

* MEASUREMENT CHECK: a pulse of known duty on G1 and known loads on both supplies
VG1 g1 0 PULSE(0 {{ vdd }} {{ edge }} {{ edge }} {{ edge }} {{ reference_width }} {{ period }})
RVDDL vddl 0 {{ reference_ohm }}
RVDD vdd 0 {{ reference_ohm }}
{% else %}

* CELL
XPA vdd 0 vddl rf data vctrl g1 pa_out pa_switch

* FIRST SENSE INVERTER ON G1, LOADED BY THE SECOND
XMSP sb g1 vddl vddl sg13_lv_pmos w={{ sense.wp[0] }}u l={{ sense.l }}u ng={{ sense.fingers_p[0] }}
XMSN sb g1 0 0 sg13_lv_nmos w={{ sense.wn[0] }}u l={{ sense.l }}u ng={{ sense.fingers_n[0] }}
XMSQ so sb vddl vddl sg13_lv_pmos w={{ sense.wp[1] }}u l={{ sense.l }}u ng={{ sense.fingers_p[1] }}
XMSM so sb 0 0 sg13_lv_nmos w={{ sense.wn[1] }}u l={{ sense.l }}u ng={{ sense.fingers_n[1] }}

* DRAIN NETWORK
* Fed from a source of its own, so that VDD carries the last driver stage alone
VFEED feed 0 {{ vdd }}
RSUP feed sup {{ network.supply_ohm }}
LD sup ld {{ network.ld }}
RLD ld pa_out {{ network.ld_loss }}
CP pa_out cp {{ network.cp }}
RCP cp 0 {{ network.cp_loss }}
CB pa_out cb {{ network.cb }}
RCB cb ls {{ network.cb_loss }}
LS ls lsr {{ network.ls }}
RLS lsr load {{ network.ls_loss }}
RLOAD load 0 {{ network.load_ohm }}
{% endif %}

.control
set num_threads=1
set rndseed=1
set wr_singlescale
option numdgt=7
{% for point in points %}

* POINT {{ loop.index0 }}
alter vvctrl dc={{ point }}
tran {{ tstep }} {{ tstop }} {{ window_start }} {{ tstep }}
wrdata g1_{{ loop.index0 }}.txt v(g1)
meas tran vddl_current{{ loop.index0 }} avg i(vvddl) from={{ window_start }} to={{ window_stop }}
meas tran vdd_current{{ loop.index0 }} avg i(vvdd) from={{ window_start }} to={{ window_stop }}
let above = v(g1) gt {{ level }}
meas tran duty_check{{ loop.index0 }} avg above from={{ window_start }} to={{ window_stop }}
meas tran peak_check{{ loop.index0 }} max v(g1) from={{ window_start }} to={{ window_stop }}
echo "RESULT vddl_current{{ loop.index0 }} $&vddl_current{{ loop.index0 }}"
echo "RESULT vdd_current{{ loop.index0 }} $&vdd_current{{ loop.index0 }}"
echo "RESULT duty_check{{ loop.index0 }} $&duty_check{{ loop.index0 }}"
echo "RESULT peak_check{{ loop.index0 }} $&peak_check{{ loop.index0 }}"
destroy all
{% endfor %}
echo "RESULT points {{ points | length }}"
.endc

.end
