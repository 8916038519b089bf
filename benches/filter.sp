loop filter testbench
* ==============================================================================
* filter.sp  Filter values, pin gate leakage, pin load and forcing
* ==============================================================================

.param code0=0 code1=0

* Supply, and reset low and high
vsup   vdd   0 {vdd}
vlow   low   0 0
vhigh  high  0 {vdd}

* Impedance into filt with reset low. Each pin has 1 GOhm to vss so that it
* has a DC solution, and the second one carries the 10 pF probe.
vza    za    0 dc 0.6 ac 1
rpa    pa    0 1e9
xza    low za pa vdd 0 loop_filter
vzb    zb    0 dc 0.6 ac 1
rpb    pb    0 1e9
cpb    pb    0 10p
xzb    low zb pb vdd 0 loop_filter

* Forcing with reset high, the pin stepped to 0.6 V from either rail
vfl    pfl   0 pwl(0 0 10n 0 11n 0.6)
xfl    high fl pfl vdd 0 loop_filter
vfh    pfh   0 pwl(0 {vdd} 10n {vdd} 11n 0.6)
xfh    high fh pfh vdd 0 loop_filter

* Leakage into filt with reset low, filt and the pin held
vleak  lf    0 0.6
vpin   lp    0 0
xleak  low lf lp vdd 0 loop_filter

* Pump at the code of the fewest legs, out held at 0.6 V, DN alone at
* sel = 0 and UP alone at sel = 1. The bias loop is started near its
* running point, because it has a zero-current state as well.
.nodeset v(xbias.x)=0.46 v(xbias.y)=0.46 v(xbias.vbp)={vdd - 0.6} v(xbias.vc)=0.6
+ v(xbias.st)=0 v(xbias.t)={vdd}
vvco   ivco  vdd 0
vp0    pump0 0 {code0*vdd}
vp1    pump1 0 {code1*vdd}
vout   out   0 0.6
vsel   sel   0 0
bup    up    0 v = {vdd}*v(sel)
bdn    dn    0 v = {vdd}*(1 - v(sel))
xbias  low iref ivco preset vdd 0 bias
xpump  up dn pump0 pump1 iref out vdd 0 charge_pump

.control
set num_threads=1

* Pump current at 0.6 V, the smaller of DN and UP
dc vsel 0 1 1
let supply_now = v(vdd)[0]
set supply = "$&supply_now"
let pump_dn = -1e6*i(vout)[0]
let pump_up = 1e6*i(vout)[1]
let smallest = pump_dn
if pump_up < smallest
  let smallest = pump_up
end
echo "pump_dn_ua = $&pump_dn"
echo "pump_up_ua = $&pump_up"
set smallest = "$&smallest"

* Leakage into filt with filt at 0.3, 0.6 and 0.9 V and the pin at either
* rail. The current into the cell at filt is the leakage out of the filter.
dc vleak 0.3 0.9 0.3 vpin 0 $supply $supply
let count = length(v(lf))
let missed = abs(v(lf)[0] - 0.3) + abs(v(lf)[count - 1] - 0.9) + abs(v(lp)[count - 1] - $supply)
if missed > 1e-6
  echo "error: the leakage sweep missed its points by $&missed V"
  quit
end
let leak_low = 1e9*maximum(abs(i(vleak)[0, 2]))
let leak_high = 1e9*maximum(abs(i(vleak)[3, 5]))
echo "leakage_pin_low_na = $&leak_low"
echo "leakage_pin_high_na = $&leak_high"
let leakiest = leak_low
if leak_high > leakiest
  let leakiest = leak_high
end
let leakage = 0.1*leakiest/$smallest
echo "gate_leakage_pct = $&leakage"

* Filter values from the admittance at two frequencies, where
* Y = jw C2 + jw C1/(1 + jw tau) and tau = R C1
ac dec 1 1meg 10meg
let y = -i(vza)
let wa = 2*pi*real(frequency[0])
let wb = 2*pi*real(frequency[1])
let ga = real(y[0])
let gb = real(y[1])
let bb = imag(y[1])
let tau = sqrt((ga/wa^2 - gb/wb^2)/(gb - ga))
let c1 = ga*(1 + wa^2*tau^2)/(wa^2*tau)
let r = tau/c1
let c2 = bb/wb - c1/(1 + wb^2*tau^2)
let r_kohm = 1e-3*r
let c1_pf = 1e12*c1
let c2_pf = 1e12*c2
let zero_mhz = 1e-6/(2*pi*tau)
let pole_mhz = 1e-6*(c1 + c2)/(2*pi*r*c1*c2)
echo "r_kohm = $&r_kohm"
echo "c1_pf = $&c1_pf"
echo "c2_pf = $&c2_pf"
echo "zero_mhz = $&zero_mhz"
echo "pole_mhz = $&pole_mhz"

* Pin load at the loop crossover of 8 MHz (build/sizing/pll.rst)
ac lin 1 8meg 8meg
let za = 1/i(vza)
let zb = 1/i(vzb)
let pin_load = 100*abs(mag(zb - za)/mag(za))
echo "pin_load_pct = $&pin_load"

* Forcing. The pin steps at 10 ns; filt and the zero node must stay within
* 6 mV (1 % of 0.6 V) of the pin from then on. A node still outside at the
* end prints the whole window after the step, a lower bound that fails.
tran 1n 4010n 0 2n
let last = length(time) - 1
let outside = (abs(v(fl) - 0.6) gt 6m) or (abs(v(xfl.zr) - 0.6) gt 6m)
let outside = outside or (abs(v(fh) - 0.6) gt 6m) or (abs(v(xfh.zr) - 0.6) gt 6m)
let index = last
while index > 0
  if outside[index]
    break
  end
  let index = index - 1
end
let force = 1e9*(time[index] - 10n)
if index = last
  let force = 1e9*(time[last] - 10n)
end
echo "force_ns = $&force"
quit
.endc

.end
