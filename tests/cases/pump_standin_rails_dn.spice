* ==============================================================================
* pump_standin_rails_dn.spice  Ideal pump that sags at both rails, DN least
* ==============================================================================
* Test input. UP sources and DN sinks (code + 1) x 10 uA over 0.3 V to 0.9 V.
* UP falls linearly below 0.3 V to 40 % at 0 V; DN falls linearly above 0.9 V
* to 30 % at vdd, and to 28 % at code 3. With UP and DN off the pump leaks
* 12 nA into out at 0 V and draws 3 nA from it at vdd, linearly in between.

.subckt charge_pump up dn pump0 pump1 iref out vdd vss
rref   vdd  iref 10k
bup    vdd  out  i = 10u*(1 + v(pump0)/v(vdd) + 2*v(pump1)/v(vdd))
+                    *(0.4 + 0.6*min(v(out)/0.3, 1))*v(up)/v(vdd)
bdn    out  vss  i = 10u*(1 + v(pump0)/v(vdd) + 2*v(pump1)/v(vdd))
+                    *(1 - (0.7 + 0.02*v(pump0)*v(pump1)/(v(vdd)*v(vdd)))
+                      *max(v(out) - 0.9, 0)/(v(vdd) - 0.9))*v(dn)/v(vdd)
bleak  vdd  out  i = 12n*(1 - v(out)/v(vdd)) - 3n*v(out)/v(vdd)
.ends
