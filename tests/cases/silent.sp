nand2 testbench without figures
* ==============================================================================
* silent.sp  Runs cleanly and prints no figure
* ==============================================================================

vsup   vdd 0 {vdd}
xdut   vdd vdd y vdd 0 nand2

.control
set num_threads=1
tran 1p 50p
quit
.endc

.end
