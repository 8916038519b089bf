{# ============================================================================== #}
{# passives.sp.j2  Single rppd and cap_cmim devices at one corner #}
{# ============================================================================== #}
rppd and cap_cmim characterisation testbench
* ==============================================================================
* {{ name }}.sp  Small-signal rppd resistance and cap_cmim capacitance
* ==============================================================================
* {{ note }}

{% if resistors %}
* Resistors, body tied to ground
{% for resistor in resistors %}
{{ "%-8s %-4s" | format("v" ~ resistor.name, resistor.name) }} 0 dc 0 ac 1
{{ "%-8s %-4s" | format("x" ~ resistor.name, resistor.name) }} 0 0 rppd w={{ resistor.width }}u l={{ resistor.length }}u b=0
{% endfor %}

{% endif %}
{% if capacitors %}
* Capacitors, top plate first
{% for capacitor in capacitors %}
{{ "%-8s %-4s" | format("v" ~ capacitor.name, capacitor.name) }} 0 dc 0 ac 1
{% for unit in range(capacitor.units) %}
{{ "%-8s %-4s" | format("x" ~ capacitor.name ~ "_" ~ unit, capacitor.name) }} 0 cap_cmim w={{ capacitor.side }}u l={{ capacitor.side }}u
{% endfor %}
{% endfor %}

{% endif %}
.control
set num_threads=1

* Figures are printed rather than echoed, because echo keeps six digits
set numdgt=12

* Zero bias, so the rppd body and field terms stay at rest
ac lin 1 {{ frequency }} {{ frequency }}

* Figures
{% for resistor in resistors %}
let ohm_{{ resistor.name }} = 1/real(-i(v{{ resistor.name }}))
print ohm_{{ resistor.name }}
{% endfor %}
{% for capacitor in capacitors %}
let farad_{{ capacitor.name }} = imag(-i(v{{ capacitor.name }}))/(2*pi*{{ frequency }})
print farad_{{ capacitor.name }}
{% endfor %}
quit
.endc

.end
