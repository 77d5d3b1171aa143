# {{ cell }} from {{ netlist }}, written by `pasizer layout`
drc off
if {[file exists {{ cell }}.mag]} {file delete {{ cell }}.mag}
load {{ cell }} -silent

# DEVICES
{% for device in devices %}
box {{ device.box }} {{ device.box }}
magic::gencell sg13g2::{{ device.generator }} {{ device.name }} {{ device.params }}
{% endfor %}

# WIRING
{% for paint in paints %}
box {{ paint.box }}
paint {{ paint.layer }}
{% endfor %}

# PORTS
{% for label in labels %}
box {{ label.box }}
label {{ label.name }} FreeSans 0.1um 0 0 0 c {{ label.layer }}
port make {{ label.index }}
{% endfor %}

select top cell
writeall force
gds write {{ cell }}.gds
quit -noprompt
