charge pump rail recovery testbench
* ==============================================================================
* recovery.sp  Return of the pump from either rail on the loop filter
* ==============================================================================

* Supply, reset low and the code of the fewest legs
vsup   vdd   0 {vdd}
vreset reset 0 0
vvco   ivco  vdd 0
vp0    pump0 0 0
vp1    pump1 0 0

* Both bias cells are started near their running point
.nodeset v(xbias_low.x)=0.46 v(xbias_low.y)=0.46 v(xbias_low.vbp)={vdd - 0.6}
+ v(xbias_low.vc)=0.6 v(xbias_low.st)=0 v(xbias_low.t)={vdd}
+ v(xbias_high.x)=0.46 v(xbias_high.y)=0.46 v(xbias_high.vbp)={vdd - 0.6}
+ v(xbias_high.vc)=0.6 v(xbias_high.st)=0 v(xbias_high.t)={vdd}

* Held at 0 V by DN, then UP alone from 200 ns
vdn_low  dn_low  0 pwl(0 {vdd} 200n {vdd} 200.02n 0)
vup_low  up_low  0 pwl(0 0 200n 0 200.02n {vdd})

* Held at vdd by UP, then DN alone from 200 ns
vup_high up_high 0 pwl(0 {vdd} 200n {vdd} 200.02n 0)
vdn_high dn_high 0 pwl(0 0 200n 0 200.02n {vdd})

* Devices
xbias_low  reset iref_low  ivco preset_low  vdd 0 bias
xpump_low  up_low dn_low pump0 pump1 iref_low low vdd 0 charge_pump
xbias_high reset iref_high ivco preset_high vdd 0 bias
xpump_high up_high dn_high pump0 pump1 iref_high high vdd 0 charge_pump

* Loop filter as sized by noatun size design/pll.toml (build/sizing/pll.json):
* R of 1 um by 34.32 um, C1 of three 43.03 um squares, C2 of one 20.7 um square
xr_low   low  mid_low  0 rppd w=1u l=34.32u m=1 b=0
xc1a_low mid_low  0 cap_cmim w=43.03u l=43.03u m=1
xc1b_low mid_low  0 cap_cmim w=43.03u l=43.03u m=1
xc1c_low mid_low  0 cap_cmim w=43.03u l=43.03u m=1
xc2_low  low  0 cap_cmim w=20.7u l=20.7u m=1
xr_high  high mid_high 0 rppd w=1u l=34.32u m=1 b=0
xc1a_high mid_high 0 cap_cmim w=43.03u l=43.03u m=1
xc1b_high mid_high 0 cap_cmim w=43.03u l=43.03u m=1
xc1c_high mid_high 0 cap_cmim w=43.03u l=43.03u m=1
xc2_high high 0 cap_cmim w=20.7u l=20.7u m=1

* Filters start at the rails
.ic v(low)=0 v(mid_low)=0 v(high)={vdd} v(mid_high)={vdd}

.control
set num_threads=1

* Transient
* The edges at 200 ns are the only fast events. A 0.5 ns limit moved the
* recovery times at tt by under 0.5 ns against 0.1 ns.
tran 0.5n 800n 0 0.5n

* Voltages that the control voltage must reach after the swap, the ends of
* the range over which the pump is specified
let start = 200n
let rising = 0.3
let falling = 0.9

* Recovery time from each rail. A node that never gets there prints the
* whole window after the swap, a lower bound that fails the row.
let last = length(time) - 1
let from_low = 1e9*(time[last] - start)
let from_high = 1e9*(time[last] - start)
let found_low = 0
let found_high = 0
let index = 0
while index <= last
  if time[index] > start
    if found_low = 0
      if v(low)[index] >= rising
        let from_low = 1e9*(time[index] - start)
        let found_low = 1
      end
    end
    if found_high = 0
      if v(high)[index] <= falling
        let from_high = 1e9*(time[index] - start)
        let found_high = 1
      end
    end
  end
  let index = index + 1
end

* Held voltages just before the swap
meas tran held_low find v(low) at=199n
meas tran held_high find v(high) at=199n
let worst = from_low
if from_high > worst
  let worst = from_high
end
echo "held_low_v = $&held_low"
echo "held_high_v = $&held_high"
echo "from_low_ns = $&from_low"
echo "from_high_ns = $&from_high"
echo "recovery_ns = $&worst"
quit
.endc

.end
