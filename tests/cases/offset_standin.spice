* ==============================================================================
* offset_standin.spice  Ideal PFD and pump with a 100 ps longer UP pulse
* ==============================================================================
* The PFD gives UP 390 ps and DN 290 ps wide (flat top plus half of each 10 ps
* edge) every 5 ns from 2 ns, and the pump turns each into 24.37 uA, so the
* net charge is 2.437 fC a period and the implied offset -100 ps. The filter
* cell holds no gate and does not leak.

.subckt pfd ref fb reset up dn vdd vss
vup    up   vss  pulse(0 1.2 2n 10p 10p 380p 5n)
vdn    dn   vss  pulse(0 1.2 2n 10p 10p 280p 5n)
.ends

.subckt charge_pump up dn pump0 pump1 iref out vdd vss
rref   vdd  iref 10k
bpump  vdd  out  i = 24.37u*(v(up) - v(dn))/1.2
.ends

.subckt loop_filter reset filt vctrl vdd vss
ropen  filt vctrl 1e15
.ends
