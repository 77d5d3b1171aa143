# Each device alone in its own cell, so its geometry can be read back
drc off
{% for device in devices %}

load probe_{{ device.name }} -silent
box 0 0 0 0
magic::gencell sg13g2::{{ device.generator }} {{ device.name }} {{ device.params }}
puts "DEVICE {{ device.name }} [lindex [cellname list children probe_{{ device.name }}] 0]"
{% endfor %}

writeall force
quit -noprompt
