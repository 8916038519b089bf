* ==============================================================================
* pump_standin_early.spice  Ideal pump, DN over by 1 uA at code 2
* ==============================================================================
* UP sources and DN sinks (code + 1) x 10 uA. DN is 1 uA over at code 2
* (3.279 % of the mean) and UP 0.1 uA over at code 0 (0.995 %).

.subckt charge_pump up dn pump0 pump1 iref out vdd vss
rref   vdd  iref 10k
bup    vdd  out  i = (10u*(1 + v(pump0)/v(vdd) + 2*v(pump1)/v(vdd))
+                     + 0.1u*(1 - v(pump0)/v(vdd))*(1 - v(pump1)/v(vdd)))*v(up)/v(vdd)
bdn    out  vss  i = (10u*(1 + v(pump0)/v(vdd) + 2*v(pump1)/v(vdd))
+                     + 1u*(1 - v(pump0)/v(vdd))*(v(pump1)/v(vdd)))*v(dn)/v(vdd)
.ends
