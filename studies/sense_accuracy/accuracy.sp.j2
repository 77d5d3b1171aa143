Sense accuracy on the board, open loop, case {{ case }}

.lib cornerMOSlv.lib {{ mos }}
.lib cornerRES.lib {{ res }}
.lib cornerCAP.lib {{ cap }}
.include pa_switch.spice
.include duty_loop.spice
.include ook_pa.spice

.temp {{ temp }}

{{ board }}

* DATA AND FORCED VCTRL
VDATA data 0 {{ vdd }}
VVCTRL vctrl 0 {{ points[0] }}
{% if filter_start is not none %}

* F starts at the mean sense output of the sweep, so the run need not wait out the filter
.ic v(xblock.xloop.f)={{ filter_start }}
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
wrdata g1_{{ loop.index0 }}.txt v(xblock.g1)
{% if full %}
wrdata f_{{ loop.index0 }}.txt v(xblock.xloop.f)
wrdata vddl_{{ loop.index0 }}.txt v(xblock.vddl)
meas tran supply{{ loop.index0 }} avg i(v.xblock.vmeter) from={{ middle }} to={{ window_stop }}
echo "RESULT supply{{ loop.index0 }} $&supply{{ loop.index0 }}"
{% else %}
wrdata so_{{ loop.index0 }}.txt v(xblock.xloop.so)
{% endif %}
destroy all
{% endfor %}
echo "RESULT points {{ points | length }}"
.endc

.end
