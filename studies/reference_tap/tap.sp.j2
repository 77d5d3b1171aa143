Reference tap of duty_loop at its DC operating point, case {{ case }}

.lib cornerMOSlv.lib {{ mos }}
.lib cornerRES.lib {{ res }}
.lib cornerCAP.lib {{ cap }}
.include duty_loop.spice

.temp {{ temp }}
* The ratios are read to 1e-4 of VDDL, tighter than the default tolerance
.options reltol=1e-6 vntol=1e-9

* SUPPLY AND INPUTS
VVDDL vddl 0 {{ vddl }}
VDATA data 0 {{ vdd }}
VG1 g1 0 0
XLOOP vddl 0 g1 data vctrl duty_loop
* The probe sits in the deck rather than in the cell, so the extracted duty_loop takes it unchanged
IPROBE 0 xloop.{{ tap }} DC 0 AC 1

.control
set num_threads=1
set rndseed=1
option numdgt=9

* OPERATING POINT
op
{% for name in nodes %}
let {{ name }} = v(xloop.{{ name }})
echo "RESULT {{ name }} $&{{ name }}"
{% endfor %}
let vddl_node = v(vddl)
echo "RESULT vddl $&vddl_node"
destroy all

* OUTPUT RESISTANCE, SMALL SIGNAL
ac lin 1 {{ frequency }} {{ frequency }}
let resistance = mag(v(xloop.{{ tap }}))
echo "RESULT ac_resistance $&resistance"
* The DC step is sized for a fixed tap shift, because the resistance spans three decades over the corners
let probe = {{ probe_step }} / resistance
echo "RESULT probe_current $&probe"
set probe_value = "$&probe"
destroy all

* OUTPUT RESISTANCE, DC STEP EITHER SIDE
alter @iprobe[dc]=$probe_value
op
let above = v(xloop.{{ tap }})
echo "RESULT tap_pushed $&above"
destroy all
alter @iprobe[dc]=-$probe_value
op
let below = v(xloop.{{ tap }})
echo "RESULT tap_pulled $&below"
destroy all
.endc

.end
