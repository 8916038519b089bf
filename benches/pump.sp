charge pump mismatch testbench
* ==============================================================================
* pump.sp  UP and DN current over the control range at every code
* ==============================================================================

.param code0=0 code1=0

* Supply, with reset low so that the preset divider is off
vsup   vdd   0 {vdd}
vreset reset 0 0
vvco   ivco  vdd 0

* The bias cell has a zero-current state as well, which a DC solution can
* find, so its loop is started near the running point
.nodeset v(xbias.x)=0.46 v(xbias.y)=0.46 v(xbias.vbp)={vdd - 0.6} v(xbias.vc)=0.6
+ v(xbias.st)=0 v(xbias.t)={vdd}

* Control voltage and trim code
vout   out   0 0.6
vp0    pump0 0 {code0*vdd}
vp1    pump1 0 {code1*vdd}

* DN alone at sel = 0, UP alone at sel = 1, both off at on = 0
vsel   sel   0 0
von    on    0 1
bup    up    0 v = {vdd}*v(sel)*v(on)
bdn    dn    0 v = {vdd}*(1 - v(sel))*v(on)

* Devices
xbias  reset iref ivco preset vdd 0 bias
xdut   up dn pump0 pump1 iref out vdd 0 charge_pump

.control
set num_threads=1
set worst = 0
set least = 1e9
set leakiest = 0
set smallest = 1e9

foreach code 0 1 2 3
  * Trim code
  let bit0 = $code % 2
  let bit1 = floor($code / 2)
  alterparam code0 = $&bit0
  alterparam code1 = $&bit1
  reset

  * Sweep, DN alone then UP alone, each over 0.3 V to 0.9 V. Each sweep
  * starts at 0.29 V and drops that point, because a point solved from
  * scratch was found on a wrong solution of the bias cell's loop.
  alter von dc = 1
  dc vout 0.29 0.9 0.01 vsel 0 1 1
  let supply_now = v(vdd)[0]
  set supply = "$&supply_now"
  let count = length(v(out))/2
  let idn = -i(vout)[1, count - 1]
  let iup = i(vout)[count + 1, 2*count - 1]

  * Mismatch
  let mismatch = 100*abs(iup - idn)/(0.5*(iup + idn))
  let largest = maximum(mismatch)
  echo "mismatch_pct_code$code = $&largest"
  if largest > $worst
    set worst = "$&largest"
  end

  * Currents at 0.6 V
  let middle = (count - 2)/2
  let up_middle = 1e6*iup[middle]
  let dn_middle = 1e6*idn[middle]
  echo "up_ua_code$code = $&up_middle"
  echo "dn_ua_code$code = $&dn_middle"
  if $code = 1
    echo "up_ua = $&up_middle"
    echo "dn_ua = $&dn_middle"
  end
  let nominal = 0.5*(up_middle + dn_middle)
  if nominal < $smallest
    set smallest = "$&nominal"
  end
  set up_nominal = "$&up_middle"
  set dn_nominal = "$&dn_middle"

  * Rails and leakage, over -0.06 V to vdd in 60 mV steps with DN alone and
  * then UP alone, and then with both off. The first point of each half is
  * dropped, as above; the supply lies on the 60 mV grid at every corner.
  dc vout -0.06 $supply 0.06 vsel 0 1 1
  let count = length(v(out))/2
  let missed = abs(v(out)[count + 1]) + abs(v(out)[count - 1] - $supply)
  if missed > 1e-6
    echo "error: the rail sweep missed its rails by $&missed V"
    quit
  end
  let up_rail = 100*i(vout)[count + 1]/($up_nominal*1e-6)
  let dn_rail = -100*i(vout)[count - 1]/($dn_nominal*1e-6)
  echo "rail_up_pct_code$code = $&up_rail"
  echo "rail_dn_pct_code$code = $&dn_rail"
  if up_rail < $least
    set least = "$&up_rail"
  end
  if dn_rail < $least
    set least = "$&dn_rail"
  end

  * Leakage into out with UP and DN off, at either rail and at 0.6 V
  alter von dc = 0
  dc vout -0.06 $supply 0.06
  let last = length(v(out)) - 1
  let middle = 11
  let missed = abs(v(out)[1]) + abs(v(out)[middle] - 0.6) + abs(v(out)[last] - $supply)
  if missed > 1e-6
    echo "error: the leakage sweep missed its points by $&missed V"
    quit
  end
  let leak_low = 1e9*abs(i(vout)[1])
  let leak_middle = 1e9*abs(i(vout)[middle])
  let leak_high = 1e9*abs(i(vout)[last])
  echo "leakage_low_na_code$code = $&leak_low"
  echo "leakage_middle_na_code$code = $&leak_middle"
  echo "leakage_high_na_code$code = $&leak_high"
  if leak_low > $leakiest
    set leakiest = "$&leak_low"
  end
  if leak_high > $leakiest
    set leakiest = "$&leak_high"
  end
end

* Worst figures. The leakage is taken over the smallest pump current, that of
* the code with the fewest legs.
echo "mismatch_pct = $worst"
echo "rail_current_pct = $least"
let leakage = 0.1*$leakiest/$smallest
echo "leakage_pct = $&leakage"
quit
.endc

.end
