{# ============================================================================== #}
{# cell.sch.j2  xschem schematic of one cell #}
{# ============================================================================== #}
v {xschem version=3.4.7 file_version=1.2
* {{ note }}
}
G {}
K {}
V {}
S {}
E {}
T {{ cell.name | braced }} {{ title.x }} {{ title.y }} 0 0 0.6 0.6 {}
{% for port in ports %}
C {devices/{{ port.symbol }}.sym} {{ port.x }} {{ port.y }} 0 0 {name=p{{ loop.index }} lab={{ port.name }}}
{% endfor %}
{% for instance in instances %}
C {{ instance.symbol | braced }} {{ instance.x }} {{ instance.y }} 0 0 {name={{ instance.name }}}
{% for label in instance.labels %}
C {devices/lab_pin.sym} {{ label.x }} {{ label.y }} 0 {{ label.flip }} {name=l{{ label.index }} lab={{ label.net }}}
{% endfor %}
{% endfor %}
{% for device in devices %}
{% if device.kind == "rppd" %}
C {sg13g2_pr/rppd.sym} {{ device.x }} {{ device.y }} 0 0 {name={{ device.name }} w={{ device.w }}u l={{ device.l }}u model=rppd body={{ device.body }} spiceprefix=X b={{ device.b }} m=1}
{% elif device.kind == "cmim" %}
C {sg13g2_pr/cap_cmim.sym} {{ device.x }} {{ device.y }} 0 0 {name={{ device.name }} model=cap_cmim w={{ device.w }}u l={{ device.l }}u m=1 spiceprefix=X}
{% else %}
C {sg13g2_pr/{{ device.model }}.sym} {{ device.x }} {{ device.y }} 0 0 {name={{ device.name }} l={{ device.l }}u w={{ device.w }}u ng={{ device.ng }} m=1 model={{ device.model }} spiceprefix=X}
{% endif %}
{% for label in device.labels %}
C {devices/lab_pin.sym} {{ label.x }} {{ label.y }} 0 {{ label.flip }} {name=l{{ label.index }} lab={{ label.net }}}
{% endfor %}
{% endfor %}
