Aubit StrongARM comparator: decision time at plus and minus 1.5 mV on array-sized inputs
.options method=gear reltol=1e-4
.param step=1.6m trim=0

* BOTTOM-PLATE LEVEL
* The bottom plates return to VREFL, stepped between decisions to set the input sign. The step
* is scaled in .control from the measured attenuation to the top plate, so that every decision
* sees exactly 1.5 mV. Decision 1 presets the latch, 2 is timed at +1.5 mV and 3 at -1.5 mV.
vlevel_src level_s 0 dc {vrefl} ac 1 pwl(0 {vrefl} 2n {vrefl} 3n {vrefl+trim-step}
+ 44n {vrefl+trim-step} 45n {vrefl+trim+step} 106n {vrefl+trim+step} 107n {vrefl+trim-step})
rlevel level_s level 20
clevel level 0 100p

* CLOCK
* 32 MHz conversion clock, so clk_cmp is high for one 31.25 ns cycle and low for the next.
vclk_src clk_s 0 pulse(0 {vdd} 10n 0.5n 0.5n 30.75n 62.5n)
rclk clk_s clk_in 50
xbuf_clk clk clk_in dvdd 0 sg13g2_buf_1

.include $ROOT/bench/comparator_fixture.inc

* COMPARATOR
xcmp top hold clk q qb vdd 0 strongarm

.control
save v(top) v(hold) v(level) v(clk) v(q) v(qb)

* Attenuation from the bottom plates to the input, comparator in reset, and the level trim that
* cancels what the bias paths leave between top and hold at DC
op
let drift = v(top) - v(hold)
set drift = $&drift
ac lin 1 1meg 1meg
let gain = mag(v(top) - v(hold)) / mag(v(level))
let trim_new = -$drift / gain
let step_new = 1.5e-3 / gain
echo "attenuation = $&gain"
alterparam step = $&step_new
alterparam trim = $&trim_new
reset

tran 20p 175n
let half = v(vdd)[0] / 2
let high = 0.8 * v(vdd)[0]
let low = 0.2 * v(vdd)[0]
let ok = 1

* INPUT LEVELS
let input = v(top) - v(hold)
meas tran input_pos_v find input at=70n
meas tran input_neg_v find input at=132n
let input_pos_mv = input_pos_v * 1000
let input_neg_mv = input_neg_v * 1000
echo "input_pos_mv = $&input_pos_mv"
echo "input_neg_mv = $&input_neg_mv"

* CLOCK EDGES
let t_clk_pos = -1
let t_clk_neg = -1
meas tran t_clk_pos when v(clk)=$&half rise=2
meas tran t_clk_neg when v(clk)=$&half rise=3
if t_clk_pos < 0 or t_clk_neg < 0
  echo "decision: buffered clock edges not found"
  let ok = 0
end

* POSITIVE DECISION
let t_q_pos = -1
let t_qb_pos = -1
meas tran t_q_pos when v(q)=$&half rise=1 td=$&t_clk_pos
meas tran t_qb_pos when v(qb)=$&half fall=1 td=$&t_clk_pos
meas tran q_pos find v(q) at=100n
meas tran qb_pos find v(qb) at=100n
if q_pos < high or qb_pos > low
  echo "decision: wrong or unresolved output at +1.5 mV (q $&q_pos, qb $&qb_pos)"
  let ok = 0
end
if t_q_pos < t_clk_pos or t_qb_pos < t_clk_pos
  echo "decision: no q or qb transition at +1.5 mV"
  let ok = 0
end

* NEGATIVE DECISION
let t_q_neg = -1
let t_qb_neg = -1
meas tran t_q_neg when v(q)=$&half fall=1 td=$&t_clk_neg
meas tran t_qb_neg when v(qb)=$&half rise=1 td=$&t_clk_neg
meas tran q_neg find v(q) at=165n
meas tran qb_neg find v(qb) at=165n
if q_neg > low or qb_neg < high
  echo "decision: wrong or unresolved output at -1.5 mV (q $&q_neg, qb $&qb_neg)"
  let ok = 0
end
if t_q_neg < t_clk_neg or t_qb_neg < t_clk_neg
  echo "decision: no q or qb transition at -1.5 mV"
  let ok = 0
end

* DECISION TIMES
if ok > 0
  let time_pos_ns = 1e9 * (t_q_pos - t_clk_pos)
  if t_qb_pos > t_q_pos
    let time_pos_ns = 1e9 * (t_qb_pos - t_clk_pos)
  end
  let time_neg_ns = 1e9 * (t_q_neg - t_clk_neg)
  if t_qb_neg > t_q_neg
    let time_neg_ns = 1e9 * (t_qb_neg - t_clk_neg)
  end
  let time_ns = time_pos_ns
  if time_neg_ns > time_pos_ns
    let time_ns = time_neg_ns
  end
  echo "time_pos_ns = $&time_pos_ns"
  echo "time_neg_ns = $&time_neg_ns"
  echo "time_ns = $&time_ns"
else
  echo "decision: time_ns not printed"
end
.endc
.end
