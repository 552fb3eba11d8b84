* A core whose array has no units.
.subckt sar_core b0 top vss
Cw1 top vss 10f
.ends sar_core
