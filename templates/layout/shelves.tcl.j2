# {{ cell }} from {{ netlist }}, written by `pasizer layout`
drc off
if {[file exists {{ cell }}.mag]} {file delete {{ cell }}.mag}
load {{ cell }} -silent

# DEVICES
{% for device in devices %}
box {{ device.box }} {{ device.box }}
magic::gencell sg13g2::{{ device.generator }} {{ device.name }} {{ device.params }}
{% endfor %}

# TURNED DEVICES
{% for device in turned %}
getcell {{ device.cell }} 90 child 0 0 parent {{ device.x }} {{ device.y }}
identify {{ device.name }}
{% endfor %}

# SUBCELLS
{% for instance in instances %}
getcell {{ instance.cell }} child 0 0 parent {{ instance.x }} {{ instance.y }}
identify {{ instance.name }}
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
{% if label.index %}
port make {{ label.index }}
{% endif %}
{% endfor %}

select top cell
writeall force
gds write {{ cell }}.gds
quit -noprompt
