.subckt vcm_hold10 hold vss
* 16 units of 20.54 um square give 10.18 pF. With the trim array (0.28 pF) and the hold's wiring
* (0.10 pF) that is the array's 10.01 pF plus the top plate's 0.55 pF of wiring, within 1 % at every
* corner. Large units keep the edge share small, so the corner spread follows the array.
xc_00 hold vss cap_cmim w=20.54u l=20.54u
xc_01 hold vss cap_cmim w=20.54u l=20.54u
xc_02 hold vss cap_cmim w=20.54u l=20.54u
xc_03 hold vss cap_cmim w=20.54u l=20.54u
xc_04 hold vss cap_cmim w=20.54u l=20.54u
xc_05 hold vss cap_cmim w=20.54u l=20.54u
xc_06 hold vss cap_cmim w=20.54u l=20.54u
xc_07 hold vss cap_cmim w=20.54u l=20.54u
xc_08 hold vss cap_cmim w=20.54u l=20.54u
xc_09 hold vss cap_cmim w=20.54u l=20.54u
xc_10 hold vss cap_cmim w=20.54u l=20.54u
xc_11 hold vss cap_cmim w=20.54u l=20.54u
xc_12 hold vss cap_cmim w=20.54u l=20.54u
xc_13 hold vss cap_cmim w=20.54u l=20.54u
xc_14 hold vss cap_cmim w=20.54u l=20.54u
xc_15 hold vss cap_cmim w=20.54u l=20.54u
.ends vcm_hold10
