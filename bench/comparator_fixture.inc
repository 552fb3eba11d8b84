* Array-sized inputs of the comparator. Each bottom-plate group returns to the node level
* through its driver's resistance, about 69 Ohm for the MSB on the 46 fF unit and scaled with
* weight, so every group has the same time constant. The top plate and hold take their DC
* level from VCM through 1 MOhm, whose 12 us time constant is long against every run. Leakage
* through these paths leaves top and hold about 0.14 mV apart at DC (1.4 mV with 10 MOhm), which
* the decks measure and trim out. The deck places the comparator between top and hold, and
* drives level and clk.

* SUPPLIES AND LEVELS
vdd vdd 0 {vdd}
vdvdd dvdd 0 {vdd}
vcm_src vcm_s 0 {vcm}
rcm vcm_s vcm 20
ccm vcm 0 100p

* TOP PLATE
xdac top b7 b6 b5 b4 b3 b2 b1 b0 bd cdac
rb7 b7 level 69
rb6 b6 level 137
rb5 b5 level 275
rb4 b4 level 549
rb3 b3 level 1.1k
rb2 b2 level 2.2k
rb1 b1 level 4.4k
rb0 b0 level 8.8k
rbd bd level 8.8k
rdc_top top vcm 1meg

* HOLD
xhold hold 0 vcm_hold
rdc_hold hold vcm 1meg

* NEXT STAGE
xload_q q_buf q dvdd 0 sg13g2_buf_1
xload_qb qb_buf qb dvdd 0 sg13g2_buf_1

* ESTIMATED WIRE LOADS
cw_top top 0 100f
cw_hold hold 0 30f
cw_clk clk 0 5f
cw_q q 0 5f
cw_qb qb 0 5f
