.subckt strongarm inp inn clk q qb vdd vss wpair=18u lpair=0.5u nf=4 wtail=0.45u ltail=0.6u

* INPUT PAIR AND TAIL
* Each input device is two halves of nf fingers, drawn crosswise as a common-centroid quad. Junction
* areas follow the kit's rule for an even finger count (drains shared, sources at both ends).
.param wf = {wpair/2/nf}
.param pad = {nf/2*0.38u*wf} pas = {(0.68u + (nf/2 - 1)*0.38u)*wf}
.param ppd = {nf*(wf + 0.38u)} pps = {4*(wf + 0.34u) + (nf - 2)*(wf + 0.38u)}
xm_inp_a dip inp tail vss sg13_lv_nmos w={wpair/2} l={lpair} ng={nf}
+ ad={pad} as={pas} pd={ppd} ps={pps} ; 9 um2 a device for a 1.8 mV sigma, kick 4.75 mV at ff on the 46 fF unit
xm_inp_b dip inp tail vss sg13_lv_nmos w={wpair/2} l={lpair} ng={nf}
+ ad={pad} as={pas} pd={ppd} ps={pps}
xm_inn_a din inn tail vss sg13_lv_nmos w={wpair/2} l={lpair} ng={nf}
+ ad={pad} as={pas} pd={ppd} ps={pps}
xm_inn_b din inn tail vss sg13_lv_nmos w={wpair/2} l={lpair} ng={nf}
+ ad={pad} as={pas} pd={ppd} ps={pps}

* The tail is long and scales with the pair, a fortieth of its width. It limits the current, so
* the drain nodes integrate over about 1 ns, longer than the top plate's own time constant
* through the reference drivers, and its small gate couples little of the clock edge into the pair.
* Under 0.3 um the kit's contacts are wider than the gate, so the diffusion is 0.3 um wide.
xm_tail tail clk vss vss sg13_lv_nmos w={wtail} l={ltail} ng=1
+ ad={0.34u*max(wtail, 0.3u) - (wtail < 0.3u ? 0.0015p : 0)} as={0.34u*max(wtail, 0.3u) - (wtail < 0.3u ? 0.0015p : 0)}
+ pd={wtail < 0.3u ? 1.34u : 2*wtail + 0.68u} ps={wtail < 0.3u ? 1.34u : 2*wtail + 0.68u}

* CROSS-COUPLED LATCH
* outn sits above the inp device, so it falls first when inp is above inn.
xm_nlatn outn outp dip vss sg13_lv_nmos w=2u l=0.2u ng=1
+ ad=0.68p as=0.68p pd=4.68u ps=4.68u ; 0.4 um2, referred to the input through the pair's gain
xm_nlatp outp outn din vss sg13_lv_nmos w=2u l=0.2u ng=1
+ ad=0.68p as=0.68p pd=4.68u ps=4.68u ; 0.4 um2, referred to the input through the pair's gain
xm_platn outn outp vdd vdd sg13_lv_pmos w=2u l=0.2u ng=1
+ ad=0.68p as=0.68p pd=4.68u ps=4.68u ; matched to the NMOS latch for a mid-rail trip
xm_platp outp outn vdd vdd sg13_lv_pmos w=2u l=0.2u ng=1
+ ad=0.68p as=0.68p pd=4.68u ps=4.68u ; matched to the NMOS latch for a mid-rail trip

* RESET
xm_rstn outn clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u ; precharge in a few ns, small load on the outputs
xm_rstp outp clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm_rstdn dip clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u ; drain nodes high too, so no charge is left from the last decision
xm_rstdp din clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u

* OUTPUT INVERTERS
* Minimum devices keep the load on the latch small and equal on both sides.
xm_invn_n set outn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
+ ad=0.17p as=0.17p pd=1.68u ps=1.68u
xm_invn_p set outn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm_invp_n reset outp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
+ ad=0.17p as=0.17p pd=1.68u ps=1.68u
xm_invp_p reset outp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u

* NOR SR LATCH
* Both inverter outputs are low in reset, which a NOR latch takes as hold. A NAND latch behind
* inverters would see both inputs low in reset and force q and qb high.
xm_norq_n1 q reset vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
+ ad=0.17p as=0.17p pd=1.68u ps=1.68u
xm_norq_n2 q qb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
+ ad=0.17p as=0.17p pd=1.68u ps=1.68u
xm_norq_p1 norq reset vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
+ ad=0.68p as=0.68p pd=4.68u ps=4.68u ; series pair, twice the inverter's PMOS
xm_norq_p2 q qb norq vdd sg13_lv_pmos w=2u l=0.13u ng=1
+ ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm_norqb_n1 qb set vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
+ ad=0.17p as=0.17p pd=1.68u ps=1.68u
xm_norqb_n2 qb q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
+ ad=0.17p as=0.17p pd=1.68u ps=1.68u
xm_norqb_p1 norqb set vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
+ ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm_norqb_p2 qb q norqb vdd sg13_lv_pmos w=2u l=0.13u ng=1
+ ad=0.68p as=0.68p pd=4.68u ps=4.68u

.ends strongarm
