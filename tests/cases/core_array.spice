* A small core for the array reader: two groups, a dummy, ring dummies and wiring capacitors.
.subckt other top b1
X9 top b1 cap_cmim l=5u w=5u
.ends other
.subckt sar_core b1 b0 bd top hold vss
X1 top b1 cap_cmim l=5u w=5u
X2 top b1 cap_cmim
+ l=5u w=5u
X3 top b0 cap_cmim l=4u w=4u
X4 top bd cap_cmim l=4u w=4u
X5 vss vss cap_cmim l=5u w=5u
Cw1 b1 top 2f
Cw2 top b1 1e-15
Cw3 top b0 0.5f
Cw4 top vss 10f
Cw5 hold top 3e-15
Cw6 b1 vss 7f
.ends sar_core
