* ==============================================================================
* vco_bias_standin.spice  Ideal bias cell that sinks 18 uA from ivco
* ==============================================================================
* Test input for the VCO benches. The inner nets that the benches start near
* their running point are tied to vss through large resistors.

.subckt bias reset iref ivco preset vdd vss
ivco   ivco vss 18u
rx     x    vss 1g
ry     y    vss 1g
rvbp   vbp  vss 1g
rvc    vc   vss 1g
rst    st   vss 1g
rt     t    vss 1g
.ends
