{# ============================================================================== #}
{# vco_ring.sp.j2  Ring frequency against an ideal diode current #}
{# ============================================================================== #}
current-fed ring characterisation testbench
* ==============================================================================
* {{ name }}.sp  Frequency of out against the rail current
* ==============================================================================
* {{ note }}

.param diode=10u

* Supply, band legs all on
vsup   vdd   0 {vdd}
vvss   vss   0 0

* An ideal sink into the diode sets the rail current through the real legs,
* so that their headroom at the low supply is in the figures
idiode pb    vss {diode}

* Mirror, ring and restorer
{% for line in devices %}
{{ line }}
{% endfor %}

* The ring is started from a held node, so that it runs in its fundamental
.ic v(n1)=0

.control
set num_threads=1

{% for point in points %}
* Rail {{ point.rail_ua }} uA
alterparam diode = {{ point.diode }}
reset
tran {{ point.step }} {{ point.stop }} {{ point.start }} {{ point.step }}
let half   = v(vdd)[0]/2
let count  = length(time)
let before = v(out)[0, count - 2]
let after  = v(out)[1, count - 1]
let early  = time[0, count - 2]
let late   = time[1, count - 1]
let edge   = (before lt half)*(after ge half)
let cross  = early + (half - before)*(late - early)/(after - before + (after eq before))
let edges  = mean(edge)*length(edge)
let last   = vecmax(edge*cross)
let first  = vecmin(edge*cross + (1 - edge))
let frequency = 0
if edges ge {{ edges_minimum }}
  let frequency = (edges - 1)/(last - first)
end
echo "frequency_hz = $&frequency"

{% endfor %}
quit
.endc

.end
