Device table AC check, {{ device }} at {{ corner }} {{ temp }} C

.lib cornerMOSlv.lib mos_{{ corner }}
.temp {{ temp }}

VG g 0 dc 0 ac 0
VD d 0 dc 0 ac 0
VB b 0 dc 0 ac 0

XM0 d g 0 b {{ device }} w={{ width }}u l={{ length }}u ng={{ fingers }}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{% for bias in biases %}

* BIAS {{ bias.label | upper }}
alter VG dc={{ bias.vg }}
alter VD dc={{ bias.vd }}
op
{% for reading in readings %}
let value = {{ reading.vector }}
echo "RESULT {{ bias.label }}_{{ reading.name }} $&value"
{% endfor %}
{% for drive in drives %}

alter {{ drive.source }} ac={{ vac }}
ac dec {{ points_per_decade }} {{ start }} {{ stop }}
wrdata {{ bias.label }}_{{ drive.name }}.txt i({{ drive.probe }})
alter {{ drive.source }} ac=0
{% endfor %}
{% endfor %}
.endc

.end
