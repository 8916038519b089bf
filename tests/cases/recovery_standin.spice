* ==============================================================================
* recovery_standin.spice  Ideal pump of 10 uA UP and 20 uA DN
* ==============================================================================
* Test input. UP sources 10 uA and DN sinks 20 uA, each fading to zero over
* the last 50 mV before its rail, so that the filter rests at the rail.

.subckt charge_pump up dn pump0 pump1 iref out vdd vss
rref   vdd  iref 10k
bup    vdd  out  i = 10u*min(max((v(vdd) - v(out))/0.05, 0), 1)*v(up)/v(vdd)
bdn    out  vss  i = 20u*min(max(v(out)/0.05, 0), 1)*v(dn)/v(vdd)
.ends
