* ==============================================================================
* recovery_standin_swapped.spice  Ideal pump of 20 uA UP and 10 uA DN
* ==============================================================================
* Test input. UP sources 20 uA and DN sinks 10 uA, each fading to zero over
* the last 50 mV before its rail, so that the filter rests at the rail.

.subckt charge_pump up dn pump0 pump1 iref out vdd vss
rref   vdd  iref 10k
bup    vdd  out  i = 20u*min(max((v(vdd) - v(out))/0.05, 0), 1)*v(up)/v(vdd)
bdn    out  vss  i = 10u*min(max(v(out)/0.05, 0), 1)*v(dn)/v(vdd)
.ends
