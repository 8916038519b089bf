pfd and charge pump offset testbench
* ==============================================================================
* offset.sp  Net pump charge per period with ref and fb in phase
* ==============================================================================

.param skew=0

* Supply, bias reset low and the control voltage at the middle of its range
vsup   vdd   0 {vdd}
vreset reset 0 0
vvco   ivco  vdd 0
vout   out   0 0.6
.nodeset v(xbias.x)=0.46 v(xbias.y)=0.46 v(xbias.vbp)={vdd - 0.6} v(xbias.vc)=0.6
+ v(xbias.st)=0 v(xbias.t)={vdd}

* Nominal trim code 1
vp0    pump0 0 {vdd}
vp1    pump1 0 0

* The PFD is cleared for the operating point, which leaves its flip-flops
* in one state; ref and fb then rise together every 5 ns from 2 ns, and
* skew delays fb
vclear clear 0 pwl(0 {vdd} 500p {vdd} 520p 0)
vref   ref   0 pulse(0 {vdd} 2n 20p 20p 2480p 5n)
vfb    fb    0 pulse(0 {vdd} {2n + skew} 20p 20p 2480p 5n)

* The filter cell's pin gate leaks into out with the pin at 0 V
vpin   pin   0 0

* Devices
xbias  reset iref ivco preset vdd 0 bias
xpfd   ref fb clear up dn vdd 0 pfd
xpump  up dn pump0 pump1 iref out vdd 0 charge_pump
xfilt  reset out pin vdd 0 loop_filter

.control
set num_threads=1

* Transient
* The last two of twelve periods are measured. At ss_cold the gate lines
* still drift after that (doc/design_review.rst, P10). A 2 ps limit moved the
* extracted offset at ss_cold by 0.05 ps against 5 ps, and a 10 ps limit by
* 2.9 ps.
tran 5p 61n 0 5p

* Net charge into out over the last two periods, each centred on a ref edge
meas tran charge_a integ i(vout) from=51n to=56n
meas tran charge_b integ i(vout) from=56n to=61n

* UP and DN widths at the pump inputs in the last period
meas tran supply find v(vdd) at=1n
let half = 0.5*supply
meas tran up_width trig v(up) val=$&half rise=1 td=56n targ v(up) val=$&half fall=1 td=56n
meas tran dn_width trig v(dn) val=$&half rise=1 td=56n targ v(dn) val=$&half fall=1 td=56n

* In lock the loop cancels the net charge with a phase error of the opposite
* sense, so fb trails ref by -charge/icp. The pump current is that of the
* sizing tool at the nominal code, positive when UP sources into out.
let icp = 24.37e-6
let charge_fc = 1e15*charge_b
let settle_fc = 1e15*(charge_b - charge_a)
let offset_ps = -1e12*charge_b/icp
let up_ps = 1e12*up_width
let dn_ps = 1e12*dn_width
echo "charge_fc = $&charge_fc"
echo "settle_fc = $&settle_fc"
echo "offset_ps = $&offset_ps"
echo "up_width_ps = $&up_ps"
echo "dn_width_ps = $&dn_ps"
quit
.endc

.end
