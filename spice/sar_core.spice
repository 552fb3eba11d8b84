.subckt sar_core b7 b6 b5 b4 b3 b2 b1 b0 bd top hold vcm clk sample_top q qb vdd vss
xdac top b7 b6 b5 b4 b3 b2 b1 b0 bd cdac
xhold hold vss vcm_hold

* TOP PLATE AND HOLD SWITCHES
xsw_top top vcm sample_top vdd vss cm_switch
xsw_hold hold vcm sample_top vdd vss cm_switch

xcmp top hold clk q qb vdd vss strongarm

.ends sar_core
