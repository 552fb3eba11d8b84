* Small netlist for the stress measurement tests: two kit devices, a capacitor, an isolated well
* and one instance of an own subcircuit, which is not judged.
.subckt other a b
.ends other

.subckt judged top ctl vdd vss
xn top gate mid vss sg13_lv_nmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u ; a comment with top gate
xp gate ctl vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xc mid vss cap_cmim w=5u l=5u
xiso mid vdd vss isolbox w=5u l=5u
xown top mid other
.ends judged

.subckt broken a b
xn a b sg13_lv_nmos w=1u l=0.13u
.ends broken
