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
.ic v(vctrl)={{ vctrl_start }} v(xblock.xloop.ao)={{ vctrl_start }} v(xblock.xloop.f)={{ filter_start }} v(xblock.xloop.fr)={{ filter_start }} v(xblock.xloop.t)=0 v(xblock.xloop.tr)=0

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
