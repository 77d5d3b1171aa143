Open-loop duty at two VCTRL values on the board, case {{ case }}

.lib cornerMOSlv.lib {{ mos }}
.lib cornerRES.lib {{ res }}
.lib cornerCAP.lib {{ cap }}
.include pa_switch.spice
.include duty_loop.spice
.include ook_pa.spice
.include board.sp

.temp {{ temp }}

VDATA data 0 {{ vdd }}
VVCTRL vctrl 0 {{ vctrl }}
.ic v(xblock.vddl)={{ vddl }}

.control
set num_threads=1
set wr_singlescale
option numdgt=7
tran {{ step }} {{ stop }} 0 {{ step }}
let points = length(time)
echo "RESULT points $&points"
wrdata control.txt v(xblock.g1)
.endc

.end
