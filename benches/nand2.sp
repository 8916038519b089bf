nand2 input capacitance testbench
* ==============================================================================
* nand2.sp  Input capacitance of each NAND2 input
* ==============================================================================

* Supply and inputs
vsup   vdd 0 {vdd}
va     a   0 pwl(0 {vdd} 100p {vdd} 120p 0 500p 0 520p {vdd})
vb     b   0 pwl(0 {vdd} 1000p {vdd} 1020p 0 1400p 0 1420p {vdd})

* Device and load
xdut   a b y vdd 0 nand2
cload  y 0 5f

.control
set num_threads=1

* Transient
tran 0.5p 1800p 0 1p

* Charge over each rise, Miller charge of the falling output included
meas tran vsupply find v(vdd) at=400p
meas tran charge_a integ i(va) from=480p to=900p
meas tran charge_b integ i(vb) from=1380p to=1800p

* Figures
let cin_a = -1e15*charge_a/vsupply
let cin_b = -1e15*charge_b/vsupply
let mismatch = 100*abs(cin_a - cin_b)/(0.5*(cin_a + cin_b))
echo "cin_a_ff = $&cin_a"
echo "cin_b_ff = $&cin_b"
echo "cin_mismatch_pct = $&mismatch"
quit
.endc

.end
