Rise-time PMOS headroom, hold PMOS threshold, case {{ case }}

.lib cornerMOSlv.lib {{ mos_lib }}
.lib cornerRES.lib {{ res_lib }}
.lib cornerCAP.lib {{ cap_lib }}

.temp {{ temp }}

* BIAS
VS s 0 {{ vddl }}
VSG s g 0
VD d 0 {{ drain }}

* HOLD PMOS, BULK AT SOURCE
XHOLD d g s s sg13_lv_pmos w={{ width }}u l={{ length }}u

.control
set num_threads=1
set rndseed=1
{% if check %}

* OPERATING POINT AT THE FOUND VSG
alter VSG dc={{ vsg }}
op
let current = i(VD)
let vsg = v(s) - v(g)
let vsd = v(s) - v(d)
let hold_w = @n.xhold.nsg13_lv_pmos[w]
let hold_l = @n.xhold.nsg13_lv_pmos[l]
echo "RESULT current $&current"
echo "RESULT vsg $&vsg"
echo "RESULT vsd $&vsd"
echo "RESULT hold_w $&hold_w"
echo "RESULT hold_l $&hold_l"
{% else %}

* CONSTANT-CURRENT THRESHOLD
dc VSG 0 {{ vddl }} {{ step }}
let current = i(VD)
meas dc vth when current={{ target }} cross=1
echo "RESULT vth $&vth"
{% endif %}
.endc

.end
