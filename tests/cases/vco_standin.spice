* ==============================================================================
* vco_standin.spice  Behavioural VCO of known frequency and current
* ==============================================================================
* Test input. The frequency in Hz is
*   (centre_hz*(1 + 0.1*(code - 4)) + gain_hz_per_v*(vctrl - 0.6))
*   * (1 + supply_per_v*(vdd - 1.2)) * (1 + temp_per_c*(T - 27)),
* held at 0 when negative, with code = band0 + 2 band1 + 4 band2 read at
* vdd/2. A 1 pF capacitor integrates it into a phase of one volt a cycle, and
* out is high while the sine of that phase is positive, so out rises through
* vdd/2 at every whole cycle. The supply draws load_f*vdd*f, and the ivco
* current enters through ivco_ohm from vdd. A header .param line sets any of
* them.

.param centre_hz=1.15e9 gain_hz_per_v=0.5e9 supply_per_v=0.5 temp_per_c=-1e-3
.param load_f=10f ivco_ohm=20k

.subckt vco band0 band1 band2 vctrl ivco out vdd vss
* Band code
bcode  code  vss v = (v(band0, vss) > 0.5*v(vdd, vss) ? 1 : 0)
+                  + (v(band1, vss) > 0.5*v(vdd, vss) ? 2 : 0)
+                  + (v(band2, vss) > 0.5*v(vdd, vss) ? 4 : 0)

* Frequency in Hz
bfreq  freq  vss v = max(0, ({centre_hz}*(1 + 0.1*(v(code, vss) - 4))
+                  + {gain_hz_per_v}*(v(vctrl, vss) - 0.6))
+                  * (1 + {supply_per_v}*(v(vdd, vss) - 1.2))
+                  * (1 + {temp_per_c}*(temper - 27)))

* Phase in cycles, from 0 at the start of a run. The 1 GOhm path to vss
* for the DC solution slows the phase by under 1e-4 over a 68 ns run.
bphase vss   phase i = time > 0 ? 1e-12*v(freq, vss) : 0
cphase phase vss   1p
rphase phase vss   1g

* Output, supply load and reference current
bout   out   vss v = 0.5*v(vdd, vss)*(1 + tanh(3*sin(6.283185307179586*v(phase, vss))))
bload  vdd   vss i = {load_f}*v(vdd, vss)*v(freq, vss)
rivco  vdd   ivco  {ivco_ohm}
.ends
