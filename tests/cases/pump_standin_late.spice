* ==============================================================================
* pump_standin_late.spice  Ideal pump, UP short by 1 uA at code 1
* ==============================================================================
* UP sources and DN sinks (code + 1) x 10 uA. UP is 1 uA short at code 1
* (5.128 % of the mean) and DN 0.4 uA over at code 3 (0.990 %).

.subckt charge_pump up dn pump0 pump1 iref out vdd vss
rref   vdd  iref 10k
bup    vdd  out  i = (10u*(1 + v(pump0)/v(vdd) + 2*v(pump1)/v(vdd))
+                     - 1u*(v(pump0)/v(vdd))*(1 - v(pump1)/v(vdd)))*v(up)/v(vdd)
bdn    out  vss  i = (10u*(1 + v(pump0)/v(vdd) + 2*v(pump1)/v(vdd))
+                     + 0.4u*(v(pump0)/v(vdd))*(v(pump1)/v(vdd)))*v(dn)/v(vdd)
.ends
