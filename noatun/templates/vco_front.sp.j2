{# ============================================================================== #}
{# vco_front.sp.j2  Sum and supply branch currents against vctrl #}
{# ============================================================================== #}
VCO front characterisation testbench
* ==============================================================================
* {{ name }}.sp  Sum current of each R_V and branch current of each R_T
* ==============================================================================
* {{ note }}

* Supply, with reset low so that the preset divider is off
vsup   vdd   0 {vdd}
vvss   vss   0 0
vreset reset 0 0
viref  iref  vdd 0
vctl   vctrl 0 0.6

* The bias cell has a zero-current state as well, which a DC solution can
* find, so its loop is started near the running point
.nodeset v(xbias.x)=0.46 v(xbias.y)=0.46 v(xbias.vbp)={vdd - 0.6} v(xbias.vc)=0.6
+ v(xbias.st)=0 v(xbias.t)={vdd}

* Bias cell, sinking the VCO reference out of ivco
xbias  reset iref bias_ivco preset vdd vss bias
vreference ivco bias_ivco 0

* Reference mirror
{% for line in reference %}
{{ line }}
{% endfor %}

{% for front in fronts %}
* Front of R_V = {{ front.ohms }} ohm, diode current through vsum_{{ front.index }}
vsum_{{ front.index }} vdd sense_{{ front.index }} 0
{% for line in front.devices %}
{{ line }}
{% endfor %}

{% endfor %}
* Mirror drains of the supply branches, held at the diode voltage of the
* front of R_V = {{ held_ohms }} ohm
ehold  hold  0 pb_{{ held_index }} 0 1

{% for branch in branches %}
* Supply branch of R_T = {{ branch.ohms }} ohm
vbranch_{{ branch.index }} drain_{{ branch.index }} hold 0
{% for line in branch.devices %}
{{ line }}
{% endfor %}

{% endfor %}
.control
set num_threads=1

* Sweep. The first point is dropped, because a point solved from scratch
* can land on a wrong solution of the bias cell's loop.
dc vctl {{ start }} {{ stop }} {{ step }}
let count = length(v(vctrl))
let index = 1
while index lt count
  let control = v(vctrl)[index]
  echo "control_v = $&control"
  let reference = i(vreference)[index]
  echo "reference_a = $&reference"
{% for front in fronts %}
  let current = i(vsum_{{ front.index }})[index]
  echo "sum_{{ front.index }}_a = $&current"
{% endfor %}
{% for branch in branches %}
  let current = i(vbranch_{{ branch.index }})[index]
  echo "branch_{{ branch.index }}_a = $&current"
{% endfor %}
  let index = index + 1
end
quit
.endc

.end
