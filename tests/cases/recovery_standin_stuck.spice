* ==============================================================================
* recovery_standin_stuck.spice  Ideal pump that turns off at either rail
* ==============================================================================
* Test input. UP sources 10 uA and DN sinks 10 uA, except that UP gives
* nothing while out is below 50 mV and DN nothing while out is within 50 mV
* of vdd, as a replica that follows out to a rail would.

.subckt charge_pump up dn pump0 pump1 iref out vdd vss
rref   vdd  iref 10k
bup    vdd  out  i = 10u*(v(out) > 0.05)*min(max((v(vdd) - v(out))/0.05, 0), 1)*v(up)/v(vdd)
bdn    out  vss  i = 10u*(v(out) < v(vdd) - 0.05)*min(max(v(out)/0.05, 0), 1)*v(dn)/v(vdd)
.ends
