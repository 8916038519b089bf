nand2 testbench with an unreadable figure
* ==============================================================================
* unparsed.sp  Prints a figure line without a number
* ==============================================================================

vsup   vdd 0 {vdd}
xdut   vdd vdd y vdd 0 nand2

.control
set num_threads=1
tran 1p 50p
echo "cin_a_ff = failed"
quit
.endc

.end
