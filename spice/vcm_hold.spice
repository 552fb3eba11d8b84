.subckt vcm_hold hold vss
* 16 units of 13.07 um square give 4.13 pF, the array's 4.063 pF plus the top plate's extra wire
* (sar_core). Large units keep the edge share small, so the corner spread follows the array.
xc_00 hold vss cap_cmim w=13.07u l=13.07u
xc_01 hold vss cap_cmim w=13.07u l=13.07u
xc_02 hold vss cap_cmim w=13.07u l=13.07u
xc_03 hold vss cap_cmim w=13.07u l=13.07u
xc_04 hold vss cap_cmim w=13.07u l=13.07u
xc_05 hold vss cap_cmim w=13.07u l=13.07u
xc_06 hold vss cap_cmim w=13.07u l=13.07u
xc_07 hold vss cap_cmim w=13.07u l=13.07u
xc_08 hold vss cap_cmim w=13.07u l=13.07u
xc_09 hold vss cap_cmim w=13.07u l=13.07u
xc_10 hold vss cap_cmim w=13.07u l=13.07u
xc_11 hold vss cap_cmim w=13.07u l=13.07u
xc_12 hold vss cap_cmim w=13.07u l=13.07u
xc_13 hold vss cap_cmim w=13.07u l=13.07u
xc_14 hold vss cap_cmim w=13.07u l=13.07u
xc_15 hold vss cap_cmim w=13.07u l=13.07u
.ends vcm_hold
