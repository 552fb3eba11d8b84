* The array reader must refuse a wiring capacitor without a number.
.subckt sar_core b0 top vss
X1 top b0 cap_cmim l=5u w=5u
Cw1 top vss tenf
.ends sar_core
