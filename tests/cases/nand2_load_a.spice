* ==============================================================================
* nand2_load_a.spice  NAND2 with 0.5 fF added on input a
* ==============================================================================

.subckt nand2 a b y vdd vss
xcore  a b y vdd vss nand2_core
cextra a vss 0.5f
.ends
