* ==============================================================================
* filter_standin.spice  Ideal loop filter, pin gate and pump
* ==============================================================================
* Test input for the filter bench. The filter is r1 from filt to zr, c1 from
* zr to vss and c2 from filt to vss. The gate joins filt to the pin through
* ron while reset is high, and through rc at all times. A current leaves filt
* of leak_low with the pin at 0 V and leak_high with the pin at 1.2 V, times
* v(filt)/0.9 where rising = 1 and 0.3/v(filt) where rising = 0. The pump
* gives up_ua on UP and dn_ua on DN. A header .param line sets any of them.

.param r1=10k c1=10p c2=1p ron=10k rc=1e15 leak_low=0 leak_high=0 rising=1
.param up_ua=10 dn_ua=12

.subckt loop_filter reset filt vctrl vdd vss
r1     filt zr    {r1}
c1     zr   vss   {c1}
c2     filt vss   {c2}
rc     filt vctrl {rc}
bgate  filt vctrl i = v(reset) > 0.6 ? (v(filt) - v(vctrl))/{ron} : 0
bleak  filt vss   i = ({leak_low}*(1.2 - v(vctrl)) + {leak_high}*v(vctrl))/1.2
+ * ({rising} > 0.5 ? v(filt)/0.9 : 0.3/max(v(filt), 0.1))
.ends

.subckt charge_pump up dn pump0 pump1 iref out vdd vss
rref   vdd  iref  10k
bpump  vdd  out   i = 1e-6*({up_ua}*v(up) - {dn_ua}*v(dn))/1.2
.ends
