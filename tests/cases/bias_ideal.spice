* Test input: an ideal bias cell that sinks 12.19 uA from iref, for the pump
* bench stand-ins. The inner nets that the bench starts near its running
* point are tied to vss through large resistors.
.subckt bias reset iref ivco preset vdd vss
iref   iref vss 12.19u
rx     x    vss 1g
ry     y    vss 1g
rvbp   vbp  vss 1g
rvc    vc   vss 1g
rst    st   vss 1g
rt     t    vss 1g
.ends
