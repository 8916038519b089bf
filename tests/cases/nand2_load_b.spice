* ==============================================================================
* nand2_load_b.spice  NAND2 with 0.5 fF added on input b
* ==============================================================================

.subckt nand2 a b y vdd vss
xcore  a b y vdd vss nand2_core
cextra b vss 0.5f
.ends
