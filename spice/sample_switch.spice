.subckt sample_switch in out en vdd vss

* TRANSMISSION GATE
* Bodies stay on the rails. A body tied to in would be forward-biased during conversion, when
* the plate is driven to the far reference while in stays near the other end of the range.
* Both devices are weak near 0.6 V at ss and -40 C, and the lengths below give the least gate
* area for a given worst-case resistance there (longer gates have lower thresholds in this kit).
xn in en out vss sg13_lv_nmos w=3u l=0.3u ng=1
+ as=1.02p ad=1.02p ps=6.68u pd=6.68u ; with xp, 5.2 kOhm worst at ss, budget 10 kOhm
xp in enb out vdd sg13_lv_pmos w=6.5u l=0.18u ng=2
+ as=2.21p ad=1.235p ps=14.36u pd=7.26u ; 2.2 times the NMOS width balances the two near mid-rail

* COMPLEMENTARY GATE
xinvn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u ; the PMOS gate is about 20 fF, switched well within 1 ns
xinvp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ESTIMATED WIRE LOADS
cw_enb enb vss 1f

.ends sample_switch
