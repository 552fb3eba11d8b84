.subckt cm_switch top vcm en vdd vss

* SWITCH
* The switch sits in an isolated p-well tied to the bottom of the bootstrap capacitor (base). Its
* body then follows vcm while on, so the boosted gate never sees more than vdd to the body, and
* drops to vss while off, so a top plate at 0.2 V never forward-biases the well.
xsw top gate vcm base sg13_lv_nmos w=1.31u l=0.13u ng=1
+ as=0.4454p ad=0.4454p ps=3.3u pd=3.3u ; W/L 10, 0.77 kOhm at ss in the switch bench: 9 ns on the 12 pF top plate
xiso base vdd vss isolbox w=9.29u l=8.74u ; holds xsw, xin and xcas, as drawn

* BOOTSTRAP
* boost is charged to vdd while en is low and rides on base, which xin ties to vcm while en is high.
xcb boost base cap_cmim w=10u l=10u ; 152 fF over about 25 fF of drawn parasitics, 0.86 of vdd at the gate
xin vcm gate base base sg13_lv_nmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u ; lifts base and the well within 1 ns
xbase base enb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
+ as=0.204p ad=0.204p ps=1.88u pd=1.88u
xchg boost gate vdd boost sg13_lv_pmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u ; recharges xcb in about 2 ns, well on boost
xon gate pgate boost boost sg13_lv_pmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u ; gate node is a few fF
xpu pgate en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpd pgate en base vss sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u ; passes vcm to the PMOS gate, so its source-gate is vdd

* GATE DISCHARGE
* xcas keeps the boosted gate off xdis, which would otherwise see vcm plus vdd.
xcas gate vdd casc base sg13_lv_nmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u ; gate falls in 0.2 ns
xdis casc enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u

* CONTROL
xinvn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinvp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends cm_switch
