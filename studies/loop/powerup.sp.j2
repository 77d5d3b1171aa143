Loop power-up on the board, case {{ case }}

.lib cornerMOSlv.lib {{ mos }}
.lib cornerRES.lib {{ res }}
.lib cornerCAP.lib {{ cap }}
.include pa_switch.spice
.include duty_loop.spice
.include ook_pa.spice
.include board.sp

.temp {{ temp }}

VDATA data 0 {{ vdd }}

* START AT THE RAILS
* A cap_cmim keeps its charge on an inner node behind 55 mohm, so that node is set as well
.ic v(vctrl)={{ vctrl_start }} {% for cap in vctrl_caps %}v(xblock.xloop.{{ cap }}.1)={{ vctrl_start }} {% endfor %} v(xblock.xloop.ao)={{ vctrl_start }}
.ic v(xblock.xloop.f)={{ filter_start }} v(xblock.xloop.xcf.1)={{ filter_start }} v(xblock.xloop.fr)={{ filter_start }}
.ic v(xblock.xloop.t)=0 v(xblock.xloop.xct.1)=0 v(xblock.xloop.tr)=0

.control
set num_threads=1
set rndseed=1
set wr_singlescale
option numdgt=7
tran {{ step }} {{ stop }} 0 {{ step }} uic
let points = length(time)
echo "RESULT points $&points"
wrdata powerup.txt v(xblock.g1) v(vctrl) v(xblock.xloop.f) v(xblock.xloop.t) v(xblock.vddl) v(xblock.xloop.ao)
.endc

.end
