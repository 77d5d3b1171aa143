Hold over an OFF bit, case {{ case }}

.lib cornerMOSlv.lib {{ mos }}
.lib cornerRES.lib {{ res }}
.lib cornerCAP.lib {{ cap }}
.include pa_switch.spice
.include duty_loop.spice
.include ook_pa.spice

.temp {{ temp }}

{{ board }}

* DATA: high from power-up, one OFF bit, then high again
VDATA data 0 PWL(0 {{ vdd }} {{ off }} {{ vdd }} {{ off_end }} 0 {{ on }} 0 {{ on_end }} {{ vdd }})

* START
* Every node starts at 0 V, so the supplies step up at t = 0 and the loop settles from an empty VCTRL.
.ic v(vctrl)=0 {% for cap in vctrl_caps %}v(xblock.xloop.{{ cap }}.1)=0 {% endfor %} v(xblock.xloop.ao)=0
.ic v(xblock.xloop.t)=0 v(xblock.xloop.xct.1)=0 v(xblock.xloop.f)=0 v(xblock.xloop.xcf.1)=0

.control
set num_threads=1
set rndseed=1
set wr_singlescale
option numdgt=7
save v(xblock.g1) v(vctrl) v(xblock.vddl) v(xblock.xloop.f) v(xblock.xloop.t) v(rf) v(data)
tran {{ tstep }} {{ tstop }} 0 {{ tstep }} uic
wrdata g1.txt v(xblock.g1)
wrdata rf.txt v(rf)
wrdata vctrl.txt v(vctrl)
wrdata vddl.txt v(xblock.vddl)
wrdata filter.txt v(xblock.xloop.f)
wrdata tap.txt v(xblock.xloop.t)
.endc

.end
