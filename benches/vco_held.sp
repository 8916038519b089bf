VCO held lock voltage testbench
* ==============================================================================
* vco_held.sp  Tuning ramps of each calibrated band at every end
* ==============================================================================

.param supply=1.2 band0=0 band1=0 band2=0 start=0.6 top=0.6

* A ring has no stable DC solution near its balance point, and the DC
* solution of a transistor ring fed by the bias cell was found to fail at
* 1.32 V and -40 C in the ss process. 1 TOhm from every node to ground lets
* it converge.
.option rshunt=1e12

* Supplies, the VCO on a source of its own. That source dips to half for
* 100 ps at the start, so that the ring leaves its balance point. A start
* from 0 V was found to pull the bias cell off its running point for tens of
* ns through the ivco pin.
vsup   vdd   0 {supply}
vsupv  vddv  0 pwl(0 {supply} 10p {0.5*supply} 100p {0.5*supply} 200p {supply})
vreset reset 0 0
viref  iref  vdd 0

* The bias cell has a zero-current state as well, which a DC solution can
* find, so its loop is started near the running point
.nodeset v(xbias.x)=0.46 v(xbias.y)=0.46 v(xbias.vbp)={supply - 0.6} v(xbias.vc)=0.6
+ v(xbias.st)=0 v(xbias.t)={supply}

* Band code, and the control voltage held at start for 4 ns, ramped to top
* by 64 ns, held there for 8 ns and ramped back to start by 132 ns. A ring on
* a current-fed rail was found to lag the control voltage by about 2 ns, up
* to 50 mV at this rate, so the post script takes the mean of the rise and
* the fall, which came within 1 mV of settled fixed-point runs.
vband0 band0 0 {band0*supply}
vband1 band1 0 {band1*supply}
vband2 band2 0 {band2*supply}
vctrl  ctrl  0 pwl(0 {start} 4n {start} 64n {top} 72n {top} 132n {start})

* Devices
xbias  reset iref ivco preset vdd 0 bias
xdut   band0 band1 band2 ctrl ivco out vddv 0 vco

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Ends of the operating range
set names = ( lc lh hc hh )
set supplies = ( 1.08 1.08 1.32 1.32 )
set temperatures = ( -40 125 -40 125 )

* Band pick at each end, as in benches/vco.sp. The post script reads every
* figure from the waveforms. The frequency taken here only chooses the
* ramps: the mean over the rising crossings of vdd/2 after 8 ns, 0 for
* fewer than three or for a ring that stopped. A ring on a current-fed rail
* was found to need about 8 ns from the start of a run to settle within
* 0.1 %.
foreach index 1 2 3 4
  set extreme = $names[$index]
  set voltage = $supplies[$index]
  set celsius = $temperatures[$index]
  set best = 0
  set distance = 1e30
  foreach code 0 1 2 3 4 5 6 7
    let bit0 = $code % 2
    let bit1 = floor($code/2) % 2
    let bit2 = floor($code/4)
    alterparam supply = $voltage
    alterparam band0 = $&bit0
    alterparam band1 = $&bit1
    alterparam band2 = $&bit2
    alterparam start = 0.6
    alterparam top = 0.6

    * A reset sets the temperature back to that of the deck
    reset
    option temp=$celsius
    tran 10p 14n 0 10p
    wrdata scan_{$extreme}_{$code}.txt v(out) v(vddv) v(ctrl) i(vsupv)

    * Frequency
    let level = v(out) - 0.5*v(vddv)
    let last = length(level) - 1
    let before = level[0, last - 1]
    let after = level[1, last]
    let begin = time[0, last - 1]
    let step = time[1, last] - begin
    let edge = (before lt 0) and (after ge 0) and (begin ge 8n)
    let crossing = begin - step*before/(after - before + 1 - edge)
    let count = mean(edge)*length(edge)
    let frequency = 0
    if count gt 2.5
      let frequency = (count - 1)/(maximum(crossing*edge) - minimum(crossing + 1 - edge))
      if (14n - maximum(crossing*edge)) gt 2/frequency
        let frequency = 0
      end
    end

    * Nearest 1.2 GHz, the lower code on a tie. The distance is kept as text
    * of six digits, so codes within about 100 Hz of a tie can be picked apart
    * from the post script, which then stops with an error.
    let gap = abs(frequency - 1.2e9)
    if gap lt $distance
      set distance = "$&gap"
      set best = $code
    end
  end
  set code_{$extreme} = $best
end

* Ramps of every calibrated code at every end. A code picked at two ends is
* ramped once at each end.
foreach index 1 2 3 4
  set extreme = $names[$index]
  set voltage = $supplies[$index]
  set celsius = $temperatures[$index]
  foreach code 0 1 2 3 4 5 6 7
    let picked = ($code eq $code_lc) or ($code eq $code_lh) or ($code eq $code_hc)
+                or ($code eq $code_hh)
    if picked
      let bit0 = $code % 2
      let bit1 = floor($code/2) % 2
      let bit2 = floor($code/4)
      alterparam supply = $voltage
      alterparam band0 = $&bit0
      alterparam band1 = $&bit1
      alterparam band2 = $&bit2
      alterparam start = 0.25
      alterparam top = $voltage
      reset
      option temp=$celsius
      tran 10p 132n 0 10p
      wrdata ramp_{$extreme}_{$code}.txt v(out) v(vddv) v(ctrl) i(vsupv)
    end
  end
end
quit
.endc

.end
