.subckt vcm_hold hold vss
* 16 units of 22.4 um square give 12.1 pF, the array's 11.84 pF plus the extra wiring of the top
* plate, matched on the extracted core. Large units keep the edge share small, so the corner spread follows the array.
xc_00 hold vss cap_cmim w=22.4u l=22.4u
xc_01 hold vss cap_cmim w=22.4u l=22.4u
xc_02 hold vss cap_cmim w=22.4u l=22.4u
xc_03 hold vss cap_cmim w=22.4u l=22.4u
xc_04 hold vss cap_cmim w=22.4u l=22.4u
xc_05 hold vss cap_cmim w=22.4u l=22.4u
xc_06 hold vss cap_cmim w=22.4u l=22.4u
xc_07 hold vss cap_cmim w=22.4u l=22.4u
xc_08 hold vss cap_cmim w=22.4u l=22.4u
xc_09 hold vss cap_cmim w=22.4u l=22.4u
xc_10 hold vss cap_cmim w=22.4u l=22.4u
xc_11 hold vss cap_cmim w=22.4u l=22.4u
xc_12 hold vss cap_cmim w=22.4u l=22.4u
xc_13 hold vss cap_cmim w=22.4u l=22.4u
xc_14 hold vss cap_cmim w=22.4u l=22.4u
xc_15 hold vss cap_cmim w=22.4u l=22.4u
.ends vcm_hold
