* Test stand-in for the strongarm comparator, not product. q takes the sign of inp - inn exactly
* delay after clk rises through mid-rail and follows it until delay after clk falls. Both outputs
* then hold until the next rising edge.
.subckt converter_standin inp inn clk q qb vdd vss delay=4n

* CLOCK DELAY
* A matched lossless line delays the clock by its td. The drive is doubled because the source
* and load resistors halve it.
bdrive drive vss v=2*v(clk, vss)
rsource drive line_in 50
tdelay line_in vss line_out vss z0=50 td={delay}
rload line_out vss 50

* DECISION
* tanh over 0.1 uV is a clean sign for any input that a search of the trip point leaves.
btarget target vss v=v(vdd, vss)*0.5*(1 + tanh((v(inp) - v(inn))/0.1u))
strack target state line_out vss standin_track
cstate state vss 10f
.model standin_track sw vt={vdd/2} vh=0 ron=100 roff=1e12

* OUTPUTS
bq q vss v=v(state, vss)
bqb qb vss v=v(vdd, vss) - v(state, vss)
.ends converter_standin

* Test charge injector, not product. It couples the clock's full swing onto top through coupling.
* The step is slowed to a 1 ns time constant, well above the 0.3 ns in which the reference drivers
* restore the bottom plates, so the whole array takes the charge.
.subckt converter_injector top clk vss coupling=20f
bstep step vss v=v(clk, vss)
rramp step ramp 10k
cramp ramp vss 100f
bkick kick vss v=v(ramp, vss)
cinject top kick {coupling}
.ends converter_injector

* Test charge injector, not product. As converter_injector, but it couples the clock only while
* top is above hold (sense=1) or below it (sense=-1), so the kick differs with the decision.
.subckt sign_injector top hold clk vss coupling=20f sense=1
bstep step vss v=v(clk, vss)*0.5*(1 + tanh({sense}*(v(top) - v(hold))/10u))
rramp step ramp 10k
cramp ramp vss 100f
bkick kick vss v=v(ramp, vss)
cinject top kick {coupling}
.ends sign_injector

* Test charge injector, not product. It acts on top and hold through 20 fF each. While clk is
* high both carry a common-mode droop of droop volts, which returns with 0.1 ns once clk falls.
* At that fall top is thrown by step volts and hold by -hold_step volts, and both throws decay
* with 1 ns. Nothing is thrown when clk rises.
.subckt reset_injector top hold clk vss droop=1 step=1 hold_step=0
bhigh high vss v=v(clk, vss)/{vdd}
rlag high lag 1k
clag lag vss 100f
blow low vss v=1 - v(clk, vss)/{vdd}
rsettle low settle 10k
csettle settle vss 100f
bthrow throw vss v=max(v(low, vss) - v(settle, vss), 0)
btop top_kick vss v=-{droop}*v(lag, vss) + {step}*v(throw, vss)
bhold hold_kick vss v=-{droop}*v(lag, vss) - {hold_step}*v(throw, vss)
ctop top top_kick 20f
chold hold hold_kick 20f
.ends reset_injector

* Test stand-in for a regenerating comparator, not product. It takes inp - inn as clk rises through
* mid-rail and gives its sign on q tau*ln(1 + threshold/|input|) later, the time in which
* x' = (x + input)/tau grows from zero to threshold. Both outputs hold while clk is low.
.subckt latch_standin inp inn clk q qb vdd vss tau=1n threshold=0.1

* INPUT AT THE EDGE
binput input vss v=v(inp) - v(inn)
strack input held vss clk latch_low
cheld held vss 1p

* TIME SINCE THE EDGE
* 1 V a nanosecond, cleared while clk is low. It is compared with the closed form of the growth,
* because integrating x itself at the decks' 0.5 ns steps put the decision 0.1 ns early.
ielapsed vss elapsed 1m
celapsed elapsed vss 1p
sclear elapsed vss vss clk latch_low

* DECISION
bdue due vss v={tau/1n}*ln(1 + {threshold}/max(abs(v(held, vss)), 1n))
bready ready vss v=min(v(elapsed, vss) - v(due, vss), v(clk, vss) - {vdd/2})
btarget target vss v=v(vdd, vss)*0.5*(1 + tanh(v(held, vss)/0.1u))
sdecide target state ready vss latch_ready
cstate state vss 10f
.model latch_low sw vt={-vdd/2} vh=0 ron=1 roff=1e12
.model latch_ready sw vt=0 vh=0 ron=100 roff=1e12

* OUTPUTS
bq q vss v=v(state, vss)
bqb qb vss v=v(vdd, vss) - v(state, vss)
.ends latch_standin

* Test stand-in for the kit buffer sg13g2_buf_1, not product. It squares the edges of its input and
* draws no current.
.subckt buffer_standin out in vdd vss
bout out vss v=v(vdd, vss)*0.5*(1 + tanh((v(in, vss) - v(vdd, vss)/2)/10m))
.ends buffer_standin
