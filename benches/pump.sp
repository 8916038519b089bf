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

* DN alone at sel = 0, UP alone at sel = 1
vsel   sel   0 0
bup    up    0 v = {vdd}*v(sel)
bdn    dn    0 v = {vdd}*(1 - v(sel))

* Devices
xbias  reset iref ivco preset vdd 0 bias
xdut   up dn pump0 pump1 iref out vdd 0 charge_pump

.control
set num_threads=1
set worst = 0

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
  dc vout 0.29 0.9 0.01 vsel 0 1 1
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
end

echo "mismatch_pct = $worst"
quit
.endc

.end
