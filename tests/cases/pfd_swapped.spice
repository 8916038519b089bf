* ==============================================================================
* pfd_swapped.spice  PFD with ref and fb exchanged
* ==============================================================================

.subckt pfd ref fb reset up dn vdd vss
xcore fb ref reset up dn vdd vss pfd_core
.ends
