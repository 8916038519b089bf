VCO band and tuning testbench
* ==============================================================================
* vco.sp  Band pick, tuning points and lock gain of the VCO
* ==============================================================================

.param band0=0 band1=0 band2=0 control=0.6

* A ring has no stable DC solution near its balance point, and the DC
* solution of a transistor ring fed by the bias cell was found to fail at
* 1.32 V and -40 C in the ss process. 1 TOhm from every node to ground lets
* it converge.
.option rshunt=1e12

* Supplies, the VCO on a source of its own. That source dips to half for
* 100 ps at the start, so that the ring leaves its balance point. A start
* from 0 V was found to pull the bias cell off its running point for tens of
* ns through the ivco pin.
vsup   vdd   0 {vdd}
vsupv  vddv  0 pwl(0 {vdd} 10p {0.5*vdd} 100p {0.5*vdd} 200p {vdd})
vreset reset 0 0
viref  iref  vdd 0

* The bias cell has a zero-current state as well, which a DC solution can
* find, so its loop is started near the running point
.nodeset v(xbias.x)=0.46 v(xbias.y)=0.46 v(xbias.vbp)={vdd - 0.6} v(xbias.vc)=0.6
+ v(xbias.st)=0 v(xbias.t)={vdd}

* Band code and control voltage
vband0 band0 0 {band0*vdd}
vband1 band1 0 {band1*vdd}
vband2 band2 0 {band2*vdd}
vctrl  ctrl  0 {control}

* Devices
xbias  reset iref ivco preset vdd 0 bias
xdut   band0 band1 band2 ctrl ivco out vddv 0 vco

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* The post script reads every figure from these waveforms. The frequencies
* taken here only choose the runs: the mean over the rising crossings of
* vdd/2 after 8 ns, 0 for fewer than three or for a ring that stopped. A ring
* on a current-fed rail was found to need about 8 ns from the start of a run
* to settle within 0.1 %.
set best = 0
set distance = 1e30

* Band scan at 0.6 V
foreach code 0 1 2 3 4 5 6 7
  let bit0 = $code % 2
  let bit1 = floor($code/2) % 2
  let bit2 = floor($code/4)
  alterparam band0 = $&bit0
  alterparam band1 = $&bit1
  alterparam band2 = $&bit2
  alterparam control = 0.6
  reset
  tran 10p 14n 0 10p
  wrdata scan{$code}.txt v(out) v(vddv) v(ctrl) i(vsupv)

  * Frequency
  let level = v(out) - 0.5*v(vddv)
  let last = length(level) - 1
  let before = level[0, last - 1]
  let after = level[1, last]
  let start = time[0, last - 1]
  let step = time[1, last] - start
  let edge = (before lt 0) and (after ge 0) and (start ge 8n)
  let crossing = start - step*before/(after - before + 1 - edge)
  let count = mean(edge)*length(edge)
  let frequency = 0
  if count gt 2.5
    let frequency = (count - 1)/(maximum(crossing*edge) - minimum(crossing + 1 - edge))
    if (14n - maximum(crossing*edge)) gt 2/frequency
      let frequency = 0
    end
  end

  * Nearest 1.2 GHz, the lower code on a tie. The distance is kept as text of
  * six digits, so codes within about 100 Hz of a tie can be picked apart
  * from the post script, which then stops with an error.
  let gap = abs(frequency - 1.2e9)
  if gap lt $distance
    set distance = "$&gap"
    set best = $code
    set middle = "$&frequency"
  end
end
let supply_now = v(vdd)[0]
set supply = "$&supply_now"

* Picked code
let bit0 = $best % 2
let bit1 = floor($best/2) % 2
let bit2 = floor($best/4)
alterparam band0 = $&bit0
alterparam band1 = $&bit1
alterparam band2 = $&bit2

* Points at 0.3 V and 0.9 V
foreach control 0.3 0.9
  alterparam control = $control
  reset
  tran 10p 14n 0 10p
  wrdata point{$best}_{$control}.txt v(out) v(vddv) v(ctrl) i(vsupv)

  * Frequency
  let level = v(out) - 0.5*v(vddv)
  let last = length(level) - 1
  let before = level[0, last - 1]
  let after = level[1, last]
  let start = time[0, last - 1]
  let step = time[1, last] - start
  let edge = (before lt 0) and (after ge 0) and (start ge 8n)
  let crossing = start - step*before/(after - before + 1 - edge)
  let count = mean(edge)*length(edge)
  let frequency = 0
  if count gt 2.5
    let frequency = (count - 1)/(maximum(crossing*edge) - minimum(crossing + 1 - edge))
    if (14n - maximum(crossing*edge)) gt 2/frequency
      let frequency = 0
    end
  end
  set at_{$control} = "$&frequency"
end

* Point at vdd
alterparam control = $supply
reset
tran 10p 14n 0 10p
wrdata point{$best}_supply.txt v(out) v(vddv) v(ctrl) i(vsupv)

* Lock point, between the points, clamped to the range
let low = $at_0.3
let middle = $middle
let high = $at_0.9
let lock = 0.9
if low ge 1.2e9
  let lock = 0.3
else
  if middle ge 1.2e9
    let lock = 0.3 + 0.3*(1.2e9 - low)/(middle - low)
  else
    if high ge 1.2e9
      let lock = 0.6 + 0.3*(1.2e9 - middle)/(high - middle)
    end
  end
end
let below = lock - 0.05
let above = lock + 0.05
set below = "$&below"
set above = "$&above"

* Gain about the lock point
alterparam control = $below
reset
tran 10p 14n 0 10p
wrdata lock{$best}_below.txt v(out) v(vddv) v(ctrl) i(vsupv)
alterparam control = $above
reset
tran 10p 14n 0 10p
wrdata lock{$best}_above.txt v(out) v(vddv) v(ctrl) i(vsupv)
quit
.endc

.end
