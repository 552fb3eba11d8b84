* Test stand-in for the strongarm comparator, not product. q takes the sign of inp - inn exactly
* delay after clk rises through mid-rail, and both outputs hold while clk is low.
.subckt converter_standin inp inn clk q qb vdd vss delay=4n

* CLOCK DELAY
* A matched lossless line delays the clock by its td. The drive is doubled because the source
* and load resistors halve it.
bdrive drive vss v=2*v(clk, vss)
rsource drive line_in 50
tdelay line_in vss line_out vss z0=50 td={delay}
rload line_out vss 50

* DECISION
* tanh over 10 uV is a clean sign for the 0.5 mV and larger inputs of the benches.
btarget target vss v=v(vdd, vss)*0.5*(1 + tanh((v(inp) - v(inn))/10u))
strack target state line_out vss standin_track
cstate state vss 10f
.model standin_track sw vt={vdd/2} vh=0 ron=100 roff=1e12

* OUTPUTS
bq q vss v=v(state, vss)
bqb qb vss v=v(vdd, vss) - v(state, vss)
.ends converter_standin

* Test charge injector, not product. It couples the clock's full swing onto top through 20 fF. The
* step is slowed to a 1 ns time constant, well above the 0.3 ns in which the reference drivers
* restore the bottom plates, so the whole array takes the charge.
.subckt converter_injector top clk vss
bstep step vss v=v(clk, vss)
rramp step ramp 10k
cramp ramp vss 100f
bkick kick vss v=v(ramp, vss)
cinject top kick 20f
.ends converter_injector
