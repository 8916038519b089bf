phase frequency detector testbench
* ==============================================================================
* pfd.sp  PFD pulse widths and transfer around zero phase
* ==============================================================================

* Supply and reset
vsup   vdd   0 {vdd}
vreset reset 0 pwl(0 {vdd} 500p {vdd} 520p 0)

* Reference, rising at 2 ns + k*5 ns
vref   ref 0 pwl(0 0
+  2000p 0   2020p {vdd}  4500p {vdd}  4520p 0
+  7000p 0   7020p {vdd}  9500p {vdd}  9520p 0
+ 12000p 0  12020p {vdd} 14500p {vdd} 14520p 0
+ 17000p 0  17020p {vdd} 19500p {vdd} 19520p 0
+ 22000p 0  22020p {vdd} 24500p {vdd} 24520p 0
+ 27000p 0  27020p {vdd} 29500p {vdd} 29520p 0
+ 32000p 0  32020p {vdd} 34500p {vdd} 34520p 0
+ 37000p 0  37020p {vdd} 39500p {vdd} 39520p 0)

* Feedback, shifted by 0, 0, -20, -10, -5, 5, 10, 20 ps (late fb widens UP)
vfb    fb  0 pwl(0 0
+  2000p 0   2020p {vdd}  4500p {vdd}  4520p 0
+  7000p 0   7020p {vdd}  9500p {vdd}  9520p 0
+ 11980p 0  12000p {vdd} 14500p {vdd} 14520p 0
+ 16990p 0  17010p {vdd} 19500p {vdd} 19520p 0
+ 21995p 0  22015p {vdd} 24500p {vdd} 24520p 0
+ 27005p 0  27025p {vdd} 29500p {vdd} 29520p 0
+ 32010p 0  32030p {vdd} 34500p {vdd} 34520p 0
+ 37020p 0  37040p {vdd} 39500p {vdd} 39520p 0)

* Device and loads
xdut   ref fb reset up dn vdd 0 pfd
cup    up 0 10f
cdn    dn 0 10f

.control
set num_threads=1

* Transient
* With a 2 ps limit ngspice stops with "timestep too small" at a ref or fb
* corner. Halving the 1 ps limit moves no figure at tt by more than 0.05 ps.
tran 1p 38.5n 0 1p

* Threshold
meas tran vsupply find v(vdd) at=1n
let half = 0.5*vsupply

* Pulse widths per period
meas tran up_0   trig v(up) val=$&half rise=1 td=6n  targ v(up) val=$&half fall=1 td=6n
meas tran dn_0   trig v(dn) val=$&half rise=1 td=6n  targ v(dn) val=$&half fall=1 td=6n
meas tran up_m20 trig v(up) val=$&half rise=1 td=11n targ v(up) val=$&half fall=1 td=11n
meas tran dn_m20 trig v(dn) val=$&half rise=1 td=11n targ v(dn) val=$&half fall=1 td=11n
meas tran up_m10 trig v(up) val=$&half rise=1 td=16n targ v(up) val=$&half fall=1 td=16n
meas tran dn_m10 trig v(dn) val=$&half rise=1 td=16n targ v(dn) val=$&half fall=1 td=16n
meas tran up_m5  trig v(up) val=$&half rise=1 td=21n targ v(up) val=$&half fall=1 td=21n
meas tran dn_m5  trig v(dn) val=$&half rise=1 td=21n targ v(dn) val=$&half fall=1 td=21n
meas tran up_p5  trig v(up) val=$&half rise=1 td=26n targ v(up) val=$&half fall=1 td=26n
meas tran dn_p5  trig v(dn) val=$&half rise=1 td=26n targ v(dn) val=$&half fall=1 td=26n
meas tran up_p10 trig v(up) val=$&half rise=1 td=31n targ v(up) val=$&half fall=1 td=31n
meas tran dn_p10 trig v(dn) val=$&half rise=1 td=31n targ v(dn) val=$&half fall=1 td=31n
meas tran up_p20 trig v(up) val=$&half rise=1 td=36n targ v(up) val=$&half fall=1 td=36n
meas tran dn_p20 trig v(dn) val=$&half rise=1 td=36n targ v(dn) val=$&half fall=1 td=36n

* Applied phase error, ref to fb
meas tran phase_m20 trig v(ref) val=$&half rise=1 td=11n targ v(fb) val=$&half rise=1 td=11n
meas tran phase_m10 trig v(ref) val=$&half rise=1 td=16n targ v(fb) val=$&half rise=1 td=16n
meas tran phase_m5  trig v(ref) val=$&half rise=1 td=21n targ v(fb) val=$&half rise=1 td=21n
meas tran phase_p5  trig v(ref) val=$&half rise=1 td=26n targ v(fb) val=$&half rise=1 td=26n
meas tran phase_p10 trig v(ref) val=$&half rise=1 td=31n targ v(fb) val=$&half rise=1 td=31n
meas tran phase_p20 trig v(ref) val=$&half rise=1 td=36n targ v(fb) val=$&half rise=1 td=36n

* In phase
let up_width  = 1e12*up_0
let dn_width  = 1e12*dn_0
let diff_0    = 1e12*(up_0 - dn_0)
echo "up_width_ps = $&up_width"
echo "dn_width_ps = $&dn_width"
echo "inphase_diff_ps = $&diff_0"

* Transfer
let diff_m20  = 1e12*(up_m20 - dn_m20)
let diff_m10  = 1e12*(up_m10 - dn_m10)
let diff_m5   = 1e12*(up_m5 - dn_m5)
let diff_p5   = 1e12*(up_p5 - dn_p5)
let diff_p10  = 1e12*(up_p10 - dn_p10)
let diff_p20  = 1e12*(up_p20 - dn_p20)
let applied_m20 = 1e12*phase_m20
let applied_m10 = 1e12*phase_m10
let applied_m5  = 1e12*phase_m5
let applied_p5  = 1e12*phase_p5
let applied_p10 = 1e12*phase_p10
let applied_p20 = 1e12*phase_p20
let error_m20 = 100*abs(diff_m20 - applied_m20)/abs(applied_m20)
let error_m10 = 100*abs(diff_m10 - applied_m10)/abs(applied_m10)
let error_m5  = 100*abs(diff_m5 - applied_m5)/abs(applied_m5)
let error_p5  = 100*abs(diff_p5 - applied_p5)/abs(applied_p5)
let error_p10 = 100*abs(diff_p10 - applied_p10)/abs(applied_p10)
let error_p20 = 100*abs(diff_p20 - applied_p20)/abs(applied_p20)
echo "diff_m20_ps = $&diff_m20"
echo "diff_m10_ps = $&diff_m10"
echo "diff_m5_ps = $&diff_m5"
echo "diff_p5_ps = $&diff_p5"
echo "diff_p10_ps = $&diff_p10"
echo "diff_p20_ps = $&diff_p20"
echo "applied_m20_ps = $&applied_m20"
echo "applied_m10_ps = $&applied_m10"
echo "applied_m5_ps = $&applied_m5"
echo "applied_p5_ps = $&applied_p5"
echo "applied_p10_ps = $&applied_p10"
echo "applied_p20_ps = $&applied_p20"
echo "transfer_error_pct = $&error_m20"
echo "transfer_error_pct = $&error_m10"
echo "transfer_error_pct = $&error_m5"
echo "transfer_error_pct = $&error_p5"
echo "transfer_error_pct = $&error_p10"
echo "transfer_error_pct = $&error_p20"
quit
.endc

.end
