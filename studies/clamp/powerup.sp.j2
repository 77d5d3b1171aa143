Duty clamp at power-up, case {{ case }}

.lib cornerMOSlv.lib {{ mos }}
.lib cornerRES.lib {{ res }}
.lib cornerCAP.lib {{ cap }}
.include pa_switch.spice
.include duty_loop.spice
.include ook_pa.spice

.temp {{ temp }}

{{ board }}
VDATA data 0 {{ vdd }}

* START
* Every node without an initial condition starts at 0 V as well, so the supplies step up at t = 0.
* The kit's cap_cmim holds its charge on an inner node behind 55 mohm, which needs a condition of its own.
.ic v(vctrl)={{ control_start }} {% for cap in vctrl_caps %}v(xblock.xloop.{{ cap }}.1)={{ control_start }} {% endfor %} v(xblock.xloop.ao)={{ control_start }}
.ic v(xblock.xloop.t)=0 v(xblock.xloop.xct.1)=0
.ic v(xblock.xloop.f)={{ filter_start }} v(xblock.xloop.xcf.1)={{ filter_start }}

.control
set num_threads=1
set rndseed=1
set wr_singlescale
option numdgt=7
save {{ saves | join(" ") }}
tran {{ tstep }} {{ tstop }} 0 {{ tstep }} uic
wrdata g1.txt v(xblock.g1)
wrdata vctrl.txt v(vctrl)
wrdata filter.txt v(xblock.xloop.f)
wrdata tap.txt v(xblock.xloop.t)
wrdata ladder.txt v(xblock.xloop.n3)
wrdata vddl.txt v(xblock.vddl)
{% for net in probes %}
wrdata probe{{ loop.index0 }}.txt v({{ net }})
{% endfor %}

* LARGEST |VDS|
* A device with drain and source on one net (the MOS capacitors) has no waveform to measure.
{% for device in devices %}
{% if device.drain == device.source %}
echo "RESULT vds_run{{ loop.index0 }} 0"
echo "RESULT vds_late{{ loop.index0 }} 0"
{% else %}
let vds{{ loop.index0 }} = {{ device.vds }}
meas tran vds_run{{ loop.index0 }} max vds{{ loop.index0 }} from=0 to={{ tstop }}
meas tran vds_late{{ loop.index0 }} max vds{{ loop.index0 }} from={{ late }} to={{ tstop }}
echo "RESULT vds_run{{ loop.index0 }} $&vds_run{{ loop.index0 }}"
echo "RESULT vds_late{{ loop.index0 }} $&vds_late{{ loop.index0 }}"
{% endif %}
{% endfor %}
echo "RESULT devices {{ devices | length }}"
.endc

.end
