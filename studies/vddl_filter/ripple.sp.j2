VDDL filter ripple under the 50 MHz supply aggressor, case {{ case }}

.lib cornerRES.lib {{ res_lib }}
.lib cornerCAP.lib {{ cap_lib }}

.temp 27
* Tighter than the default because the ripple is below 1% of the node voltage.
.options reltol=1e-4

* SUPPLY AND AGGRESSOR
VSUPPLY supply 0 PULSE(1.15 1.25 0 0.5n 0.5n 9.5n 20n)
RSHARED supply vdd 5

* FILTER
XRFILTER vdd vddl 0 rppd w={{ rppd_w }}u l={{ rppd_l }}u b=0
{% for index in range(plates) %}
XCFILTER{{ index }} vddl 0 cap_cmim w={{ plate }}u l={{ plate }}u
{% endfor %}

* LOAD
ILOAD vddl 0 DC {{ load_current }}

.control
set num_threads=1
set rndseed=1

op
let drop = v(vdd) - v(vddl)
echo "RESULT drop $&drop"

tran {{ tstep }} {{ tstop }} 0 {{ tstep }}

* MEASURES
meas tran vdd_pp pp v(vdd) from={{ window_start }} to={{ tstop }}
meas tran vddl_pp pp v(vddl) from={{ window_start }} to={{ tstop }}
meas tran vddl_pp_before pp v(vddl) from={{ before_start }} to={{ window_start }}
meas tran vddl_mean avg v(vddl) from={{ window_start }} to={{ tstop }}
echo "RESULT vdd_pp $&vdd_pp"
echo "RESULT vddl_pp $&vddl_pp"
echo "RESULT vddl_pp_before $&vddl_pp_before"
echo "RESULT vddl_mean $&vddl_mean"
.endc

.end
