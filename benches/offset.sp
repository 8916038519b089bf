pfd and charge pump offset testbench
* ==============================================================================
* offset.sp  Net pump charge per period with ref and fb in phase
* ==============================================================================

* Supply, reference current and control voltage
vsup   vdd   0 {vdd}
iref   iref  0 12.19u
vout   out   0 0.6

* Nominal trim code 1
vp0    pump0 0 {vdd}
vp1    pump1 0 0

* Reset, then ref and fb rising together every 5 ns from 2 ns
vreset reset 0 pwl(0 {vdd} 500p {vdd} 520p 0)
vref   ref   0 pulse(0 {vdd} 2n 20p 20p 2480p 5n)
vfb    fb    0 pulse(0 {vdd} 2n 20p 20p 2480p 5n)

* Devices
xpfd   ref fb reset up dn vdd 0 pfd
xpump  up dn pump0 pump1 iref out vdd 0 charge_pump

.control
set num_threads=1

* Transient
* The replica loop recovers from the start over about 100 ns. A 2 ps limit
* moved the charge of the fourth period by under 0.01 fC against 1 ps.
tran 2p 102n 0 2p

* Net charge into the filter over the last two periods
meas tran charge_a integ i(vout) from=92n to=97n
meas tran charge_b integ i(vout) from=97n to=102n

* In lock the loop cancels the net charge with a phase error of the opposite
* sense, so fb trails ref by -charge/icp. The pump current is that of the
* sizing tool at the nominal code.
let icp = 24.37e-6
let charge_fc = 1e15*charge_b
let settle_fc = 1e15*(charge_b - charge_a)
let offset_ps = -1e12*charge_b/icp
echo "charge_fc = $&charge_fc"
echo "settle_fc = $&settle_fc"
echo "offset_ps = $&offset_ps"
quit
.endc

.end
