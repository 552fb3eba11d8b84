.subckt sar_core10 b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bd t6 t5 t4 t3 t2 t1 t0 top hold vcm clk sample_top q qb
+ vdd vss
xdac top b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bd cdac10
xhold hold vss vcm_hold10
xtrim hold t6 t5 t4 t3 t2 t1 t0 trim_dac

* TOP PLATE AND HOLD SWITCHES
xsw_top top vcm sample_top vdd vss cm_switch
xsw_hold hold vcm sample_top vdd vss cm_switch

xcmp top hold clk q qb vdd vss strongarm

* ESTIMATED WIRE LOADS
* Scaled from the 8-bit core's extraction until this core is drawn. The 32 by 32 array has about
* twice the 8-bit array's area and strap length, and its unit a 10 um perimeter against 22 um.

* Top plate: 103 fF to vss over the 8-bit array, doubled.
cw_top top vss 210f

* Bottom-plate buses to the top plate: 0.72 fF a 5.5 um unit in the 8-bit extraction, 0.33 fF a
* unit here by perimeter. Every group carries the same per unit, as the buses must once drawn,
* so the coupling scales the weights alike and adds no DNL.
cw_b9_top b9 top 168.96f
cw_b8_top b8 top 84.48f
cw_b7_top b7 top 42.24f
cw_b6_top b6 top 21.12f
cw_b5_top b5 top 10.56f
cw_b4_top b4 top 5.28f
cw_b3_top b3 top 2.64f
cw_b2_top b2 top 1.32f
cw_b1_top b1 top 0.66f
cw_b0_top b0 top 0.33f
cw_bd_top bd top 0.33f

* Bottom-plate buses to vss and their neighbours: 4.5 fF a 5.5 um unit of the 8-bit b7, 2 fF a
* unit here by perimeter, and 5 fF of bus across the array for every group.
cw_b9 b9 vss 1029f
cw_b8 b8 vss 517f
cw_b7 b7 vss 261f
cw_b6 b6 vss 133f
cw_b5 b5 vss 69f
cw_b4 b4 vss 37f
cw_b3 b3 vss 21f
cw_b2 b2 vss 13f
cw_b1 b1 vss 9f
cw_b0 b0 vss 7f
cw_bd bd vss 7f

* Hold: 78 fF to vss over the 8-bit hold, scaled to its 10.2 pF, plus the strap over the trim array.
cw_hold hold vss 81f

* Trim buses to hold: the main array's 0.72 fF a unit scaled to the 4.6 um perimeter, equal per
* unit so that the step from 63 to 64 stays one step.
cw_t6_hold t6 hold 9.6f
cw_t5_hold t5 hold 4.8f
cw_t4_hold t4 hold 2.4f
cw_t3_hold t3 hold 1.2f
cw_t2_hold t2 hold 0.6f
cw_t1_hold t1 hold 0.3f
cw_t0_hold t0 hold 0.15f

* Trim buses to vss: 0.9 fF a unit by perimeter and 3 fF of bus.
cw_t6 t6 vss 61f
cw_t5 t5 vss 32f
cw_t4 t4 vss 17f
cw_t3 t3 vss 10f
cw_t2 t2 vss 7f
cw_t1 t1 vss 5f
cw_t0 t0 vss 4f

* Control and output routes: the 8-bit core's extracted totals, a little longer here.
cw_clk clk vss 30f
cw_sample_top sample_top vss 40f
cw_q q vss 25f
cw_qb qb vss 25f

.ends sar_core10
