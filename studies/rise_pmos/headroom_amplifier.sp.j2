Rise-time PMOS headroom, loop amplifier output range, case {{ case }}

.lib cornerMOSlv.lib {{ mos_lib }}
.lib cornerRES.lib {{ res_lib }}
.lib cornerCAP.lib {{ cap_lib }}

.temp {{ temp }}
* Tighter than the default because the gain is taken from differences of 0.1 mV steps.
.options reltol=1e-5 vntol=1e-9

* SUPPLY AND INPUTS
VVDDL vddl 0 {{ vddl }}
VCM cm 0 {{ common_mode }}
VDIFF diff 0 DC 0 AC 1
EINP inp cm diff 0 0.5
EINN inn cm diff 0 -0.5

* FIVE-TRANSISTOR AMPLIFIER
XM1 mirror inp tail 0 sg13_lv_nmos w={{ pair_w }}u l={{ pair_l }}u
XM2 out inn tail 0 sg13_lv_nmos w={{ pair_w }}u l={{ pair_l }}u
XM3 mirror mirror vddl vddl sg13_lv_pmos w={{ mirror_w }}u l={{ mirror_l }}u
XM4 out mirror vddl vddl sg13_lv_pmos w={{ mirror_w }}u l={{ mirror_l }}u
ITAIL tail 0 {{ tail }}

.control
set num_threads=1
set rndseed=1
{% if checks %}

* DEVICE SIZES
op
{% for device, kind in devices %}
let {{ device }}_w = @n.x{{ device }}.n{{ kind }}[w]
let {{ device }}_l = @n.x{{ device }}.n{{ kind }}[l]
echo "RESULT {{ device }}_w $&{{ device }}_w"
echo "RESULT {{ device }}_l $&{{ device }}_l"
{% endfor %}
{% for point in checks %}

* POINT {{ point.name | upper }}
* Every figure gets a name of its own per point, so a quantity that cannot be read prints
* empty instead of repeating the value from the point before.
alter VDIFF dc={{ point.input }}
op
let {{ point.name }}_output = v(out)
let {{ point.name }}_gm2 = @n.xm2.nsg13_lv_nmos[gm]
let {{ point.name }}_gds2 = @n.xm2.nsg13_lv_nmos[gds]
let {{ point.name }}_gds4 = @n.xm4.nsg13_lv_pmos[gds]
let {{ point.name }}_nmos_vds = v(out) - v(tail)
let {{ point.name }}_nmos_vdsat = {{ nmos_vdsat }}
let {{ point.name }}_nmos_vgt = @n.xm2.nsg13_lv_nmos[vgt]
let {{ point.name }}_pmos_vsd = v(vddl) - v(out)
let {{ point.name }}_pmos_vdsat = {{ pmos_vdsat }}
let {{ point.name }}_pmos_vgt = @n.xm4.nsg13_lv_pmos[vgt]
let {{ point.name }}_diode_vds = v(mirror) - v(tail)
let {{ point.name }}_diode_vdsat = {{ diode_vdsat }}
{% for figure in operating_figures %}
echo "RESULT {{ point.name }}_{{ figure }} $&{{ point.name }}_{{ figure }}"
{% endfor %}
ac lin 1 1 1
let {{ point.name }}_gain_real = real(v(out))
let {{ point.name }}_gain_imag = imag(v(out))
echo "RESULT {{ point.name }}_gain_real $&{{ point.name }}_gain_real"
echo "RESULT {{ point.name }}_gain_imag $&{{ point.name }}_gain_imag"
{% endfor %}
{% else %}

* TRANSFER CURVE
* The model's operating-point quantities are kept over a DC sweep only when saved by name.
save v(out) v(tail) v(vddl) {{ nmos_vdsat }} {{ pmos_vdsat }}
dc VDIFF -{{ span }} {{ span }} {{ step }}
let points = length(v(out))
let nmos_points = length({{ nmos_vdsat }})
let pmos_points = length({{ pmos_vdsat }})
echo "RESULT points $&points"
echo "RESULT nmos_points $&nmos_points"
echo "RESULT pmos_points $&pmos_points"
let nmos_vds = v(out) - v(tail)
let pmos_vsd = v(vddl) - v(out)
set wr_singlescale
set wr_vecnames
wrdata {{ transfer }} {{ columns | join(" ") }}
{% endif %}
.endc

.end
