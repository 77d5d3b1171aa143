Supply aggressor on ook_pa, case {{ case }}

.lib cornerMOSlv.lib {{ mos }}
.lib cornerRES.lib {{ res }}
.lib cornerCAP.lib {{ cap }}
.include pa_switch.spice
.include duty_loop.spice
.include ook_pa.spice

.temp {{ temp }}

{{ board }}
VDATA data 0 {{ vdd }}
{% if vctrl is not none %}
* The ideal source overrides the loop's output through the hold switch
VVCTRL vctrl 0 {{ vctrl }}
{% endif %}
.ic {% for node, value in initial.items() %}v({{ node }})={{ value }} {% endfor %}


.control
set num_threads=1
set rndseed=1
set wr_singlescale
option numdgt=7
tran {{ tstep }} {{ tstop }} {{ window_start }} {{ tstep }}
{% for name, node in probes.items() %}
wrdata {{ name }}.txt v({{ node }})
{% endfor %}
echo "RESULT done 1"
.endc

.end
