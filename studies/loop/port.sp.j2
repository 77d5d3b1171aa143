Loop opened at the VCTRL port between pa_switch and duty_loop, case {{ case }}

.lib cornerMOSlv.lib {{ mos }}
.lib cornerRES.lib {{ res }}
.lib cornerCAP.lib {{ cap }}
.include pa_switch.spice
.include duty_loop.spice

.temp {{ temp }}

* SUPPLIES AT THE SETTLED VDDL
VVDD vdd 0 {{ vdd }}
VVDDL vddl 0 {{ vddl }}
VDATA data 0 {{ vdd }}
VRF rf 0 PULSE(0 {{ vdd }} 0 {{ rf.edge }} {{ rf.edge }} {{ rf.flat }} {{ rf.period }})
RLOAD vdd pa_out 1k

* LOOP OPENED AT VCTRL
* The switch's VCTRL takes the settled value and the tones; the loop's VCTRL, on its own MIM, returns them
VCTRL vctrl tone1 {{ vctrl }}
{% for tone in tones %}
VTONE{{ loop.index }} tone{{ loop.index }} {{ "0" if loop.last else "tone" ~ (loop.index + 1) }} SIN(0 {{ tone.amplitude }} {{ tone.frequency }} 0 0 {{ tone.phase }})
{% endfor %}
XPA vdd 0 vddl rf data vctrl g1 pa_out pa_switch
XLOOP vddl 0 g1 data vloop duty_loop

* START AT THE SETTLED LOOP
* The operating point holds these nodes and finds the rest, the reference ladder among them
.ic v(vloop)={{ vctrl }} v(xloop.ao)={{ vctrl }} v(xloop.f)={{ filter }} v(xloop.fr)={{ filter }}

.control
set num_threads=1
set wr_singlescale
option numdgt=7
tran {{ step }} {{ stop }} 0 {{ step }}
let points = length(time)
echo "RESULT points $&points"
wrdata port.txt v(vctrl) v(vloop)
.endc

.end
