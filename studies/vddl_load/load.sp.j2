VDDL load of ook_pa on the board with VCTRL held, case {{ case }}

.lib cornerMOSlv.lib {{ mos }}
.lib cornerRES.lib {{ res }}
.lib cornerCAP.lib {{ cap }}
.include pa_switch.spice
.include duty_loop.spice
.include ook_pa.spice

.temp {{ temp }}

{{ board }}
VDATA data 0 {{ data }}
VVCTRL vctrl 0 {{ vctrl }}
{% if initial is not none %}
.ic v(xblock.vddl)={{ initial }}
{% endif %}

.control
set num_threads=1
set rndseed=1
set wr_singlescale
option numdgt=7
tran {{ tstep }} {{ tstop }} {{ window_start }} {{ tstep }}
wrdata vdd.txt v(vdd)
wrdata vddl.txt v(xblock.vddl)
wrdata g1.txt v(xblock.g1)
{% if sense %}
meas tran vddl_current avg i({{ sense }}) from={{ window_start }} to={{ tstop }}
echo "RESULT vddl_current $&vddl_current"
{% endif %}
echo "RESULT done 1"
.endc

.end
