* ==============================================================================
* vco_standin_garbled.spice  Behavioural VCO netlist cut off mid-line
* ==============================================================================
* Test input. The stand-in as a copy that stopped part way, with an open
* expression and no .ends.

.subckt vco band0 band1 band2 vctrl ivco out vdd vss
rivco  vdd   ivco  20k
bfreq  freq  vss v = max(0, (1.15e9*(1 + 0.1*(v(band0, vss)
bout   out   vss v = 0.5*v(vdd, vss)*(1 + tanh(3*sin(6.283185307179586*v(ph
