* ==============================================================================
* vco_standin_stopped.spice  Behavioural VCO whose ring has stopped
* ==============================================================================
* Test input. out stays at 0 V whatever the band and control voltage, and
* the supply draws only the ivco current, which enters through 20 kOhm from
* vdd.

.subckt vco band0 band1 band2 vctrl ivco out vdd vss
bout   out   vss v = 0
rivco  vdd   ivco  20k
.ends
