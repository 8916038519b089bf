bias cell start-up and supply testbench
* ==============================================================================
* bias.sp  Start-up, restart and reference currents over supply and temperature
* ==============================================================================

.param ramp=1n reset_level=0 level={vdd}
.param dip_start=1 dip_level=0.2 dip_fall=1u dip_hold=2u dip_rise=10u

* Supply ramp from 0 V at 10 ns, a hold, and a dip that starts at dip_start.
* The dip falls at about 1 V/us and returns at about 0.1 V/us. A dip to
* 0.4 V for 1 us left the reference running at ff_hot (1.18 uA), so the dip
* goes to 0.2 V for 2 us, where the schematic fell under 0.07 uA at every
* corner.
vsup   vdd   0 pwl(0 0 10n 0 {10n + ramp} {level} {dip_start} {level}
+                    {dip_start + dip_fall} {dip_level} {dip_start + dip_fall + dip_hold} {dip_level}
+                    {dip_start + dip_fall + dip_hold + dip_rise} {level})
vreset reset 0 {reset_level*vdd}

* Loads like the reference diodes of the pump and of the VCO
xpump  pd    pd    vdd vdd sg13_lv_pmos w=24u l=1.5u ng=4
vpump  pd    iref  0
xvco   vd    vd    vdd vdd sg13_lv_pmos w=36u l=1.5u ng=6
vvco   vd    ivco  0

* Device
xdut   reset iref ivco preset vdd 0 bias

.control
set num_threads=1

* A reference that settles under this current has not started
set running_ua = 1

* Ramp 1 rises in 1 ns, ramp 2 in 10 us, and ramp 3 returns in 10 us from
* the dip, after a start on ramp 1
foreach ramp_case 1 2 3
  if $ramp_case = 1
    alterparam ramp = 1n
    reset
    tran 0.5n 2011n 0 1n
    let settle = 11n
  end
  if $ramp_case = 2
    alterparam ramp = 10u
    reset
    tran 5n 12010n 0 5n
    let settle = 10010n
  end
  if $ramp_case = 3
    alterparam ramp = 1n
    alterparam dip_start = 2u
    reset
    tran 5n 17001n 0 5n
    let settle = 15001n
  end

  * Start-up: first time after the supply settles that the pump reference
  * reaches 90 % of its final value
  let pump_current = 1e6*i(vpump)
  let last = length(pump_current) - 1
  let final = pump_current[last]
  let startup = 1e9*(time[last] - settle)
  if final > $running_ua
    let index = 0
    while index <= last
      if time[index] >= settle
        if pump_current[index] >= 0.9*final
          let startup = 1e9*(time[index] - settle)
          break
        end
      end
      let index = index + 1
    end
  end
  echo "startup_ns_ramp$ramp_case = $&startup"
  echo "pump_end_ua_ramp$ramp_case = $&final"
  if $ramp_case = 1
    set fast_startup = "$&startup"
  end
  if $ramp_case = 2
    set slow_startup = "$&startup"
  end
  * A restart counts only after the reference stopped in the dip; one
  * that kept running prints the whole window
  if $ramp_case = 3
    * Least pump reference from the bottom of the dip to its return
    meas tran dip_least min i(vpump) from=3u to=5u
    let dip_least_ua = 1e6*dip_least
    echo "dip_least_ua = $&dip_least_ua"
    if dip_least_ua >= $running_ua
      let startup = 1e9*(time[last] - settle)
    end
    echo "restart_ns = $&startup"
  end
end

* Worst start-up from 0 V
let worst = $fast_startup
if $slow_startup > worst
  let worst = $slow_startup
end
echo "startup_ns = $&worst"

* Preset with reset high, at the corner supply
alterparam ramp = 1n
alterparam dip_start = 1
alterparam reset_level = 1
reset
tran 1n 1011n 0 2n
let last = length(time) - 1
let preset_ratio = v(preset)[last]/v(vdd)[last]
let idd_reset = -1e6*i(vsup)[last]
echo "preset_ratio = $&preset_ratio"
echo "idd_ua_reset = $&idd_reset"

* Currents at both supply ends, each after a fresh start
alterparam reset_level = 0
foreach supply 1.08 1.32
  alterparam level = $supply
  reset
  tran 1n 1011n 0 2n
  let pump_current = 1e6*i(vpump)
  let vco_current = 1e6*i(vvco)
  let supply_current = -1e6*i(vsup)
  let last = length(pump_current) - 1
  let pump_end = pump_current[last]
  let vco_end = vco_current[last]
  let idd_end = supply_current[last]
  if $supply = 1.08
    set pump_low = "$&pump_end"
    set vco_low = "$&vco_end"
    echo "idd_ua_1v08 = $&idd_end"
  else
    set pump_high = "$&pump_end"
    set vco_high = "$&vco_end"
    echo "idd_ua_1v32 = $&idd_end"
  end
end
let pump_supply = 100
if $pump_low > $running_ua
  let pump_supply = 100*abs($pump_high - $pump_low)/$pump_low
end
let vco_supply = 100
if $vco_low > $running_ua
  let vco_supply = 100*($vco_high - $vco_low)/$vco_low
end
echo "pump_ua_1v08 = $pump_low"
echo "pump_ua_1v32 = $pump_high"
echo "pump_supply_pct = $&pump_supply"
echo "vco_ua_1v08 = $vco_low"
echo "vco_ua_1v32 = $vco_high"
echo "vco_supply_pct = $&vco_supply"

* VCO reference over temperature at 1.2 V
alterparam level = 1.2
reset
foreach celsius -40 125
  option temp = $celsius
  tran 1n 1011n 0 2n
  let vco_current = 1e6*i(vvco)
  let last = length(vco_current) - 1
  let vco_end = vco_current[last]
  if $celsius = -40
    set vco_cold = "$&vco_end"
  else
    set vco_hot = "$&vco_end"
  end
end
let vco_temp = 100
if $vco_cold > $running_ua
  let vco_temp = 100*($vco_hot - $vco_cold)/$vco_cold
end
echo "vco_ua_m40 = $vco_cold"
echo "vco_ua_125 = $vco_hot"
echo "vco_temp_pct = $&vco_temp"
quit
.endc

.end
