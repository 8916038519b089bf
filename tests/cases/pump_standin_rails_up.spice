* ==============================================================================
* pump_standin_rails_up.spice  Ideal pump that sags at both rails, UP least
* ==============================================================================
* Test input. UP sources and DN sinks (code + 1) x 10 uA over 0.3 V to 0.9 V.
* UP falls linearly below 0.3 V to 24.9 % at 0 V at code 0 and to 50 % at the
* other codes; DN falls linearly above 0.9 V to 60 % at vdd. With UP and DN
* off the pump leaks 0.5 nA into out at 0 V and draws 5.1 nA from it at vdd.

.subckt charge_pump up dn pump0 pump1 iref out vdd vss
rref   vdd  iref 10k
bup    vdd  out  i = 10u*(1 + v(pump0)/v(vdd) + 2*v(pump1)/v(vdd))
+                    *(1 - (0.751 - 0.251*min(v(pump0) + v(pump1), v(vdd))/v(vdd))
+                      *max(0.3 - v(out), 0)/0.3)*v(up)/v(vdd)
bdn    out  vss  i = 10u*(1 + v(pump0)/v(vdd) + 2*v(pump1)/v(vdd))
+                    *(1 - 0.4*max(v(out) - 0.9, 0)/(v(vdd) - 0.9))*v(dn)/v(vdd)
bleak  vdd  out  i = 0.5n*(1 - v(out)/v(vdd)) - 5.1n*v(out)/v(vdd)
.ends
