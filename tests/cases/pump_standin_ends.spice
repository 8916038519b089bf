* ==============================================================================
* pump_standin_ends.spice  Ideal pump that sags at both ends of the range
* ==============================================================================
* UP sources and DN sinks (code + 1) x 10 uA. UP loses 0.5 uA at 0.9 V and DN
* 0.4 uA at 0.3 V, so code 0 gives 5.128 % at 0.9 V and 4.082 % at 0.3 V.

.subckt charge_pump up dn pump0 pump1 iref out vdd vss
rref   vdd  iref 10k
bup    vdd  out  i = (10u*(1 + v(pump0)/v(vdd) + 2*v(pump1)/v(vdd))
+                     - 0.5u*(v(out) > 0.895))*v(up)/v(vdd)
bdn    out  vss  i = (10u*(1 + v(pump0)/v(vdd) + 2*v(pump1)/v(vdd))
+                     - 0.4u*(v(out) < 0.305))*v(dn)/v(vdd)
.ends
