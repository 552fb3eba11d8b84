* Array-sized inputs of the comparator. Each bottom-plate group returns to the node level
* through its driver's resistance, about 200 Ohm for the MSB and scaled with weight, so every
* group has the same time constant. The top plate and hold take their DC level from VCM through
* 10 MOhm, whose 40 us time constant is long against every run. The deck places the comparator
* between top and hold, and drives level and clk.

* SUPPLIES AND LEVELS
vdd vdd 0 {vdd}
vdvdd dvdd 0 {vdd}
vcm_src vcm_s 0 {vcm}
rcm vcm_s vcm 20
ccm vcm 0 100p

* TOP PLATE
xdac top b7 b6 b5 b4 b3 b2 b1 b0 bd cdac
rb7 b7 level 200
rb6 b6 level 400
rb5 b5 level 800
rb4 b4 level 1.6k
rb3 b3 level 3.2k
rb2 b2 level 6.4k
rb1 b1 level 12.8k
rb0 b0 level 25.6k
rbd bd level 25.6k
rdc_top top vcm 10meg

* HOLD
xhold hold 0 vcm_hold
rdc_hold hold vcm 10meg

* NEXT STAGE
xload_q q_buf q dvdd 0 sg13g2_buf_1
xload_qb qb_buf qb dvdd 0 sg13g2_buf_1

* ESTIMATED WIRE LOADS
cw_top top 0 100f
cw_hold hold 0 30f
cw_clk clk 0 5f
cw_q q 0 5f
cw_qb qb 0 5f
