Aubit StrongARM comparator: kick on the top plate at plus and minus half an LSB
.options method=gear reltol=1e-4
.param step=1.6m trim=0

* BOTTOM-PLATE LEVEL
* The bottom plates return to VREFL, stepped between decisions to set the input sign. The step
* is scaled in .control from the measured attenuation to the top plate, so that every decision
* sees exactly half an LSB (1.5625 mV). Decision 1 presets the latch, 2 is at +0.5 LSB and 3 at
* -0.5 LSB, so q and qb change at both measured decisions.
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
let step_new = 1.5625e-3 / gain
alterparam step = $&step_new
alterparam trim = $&trim_new
reset

tran 20p 175n
let half = v(vdd)[0] / 2
let input = v(top) - v(hold)
let ok = 1

* CLOCK EDGES
let t_rise_pos = -1
let t_fall_pos = -1
let t_rise_neg = -1
let t_fall_neg = -1
meas tran t_rise_pos when v(clk)=$&half rise=2
meas tran t_fall_pos when v(clk)=$&half fall=2
meas tran t_rise_neg when v(clk)=$&half rise=3
meas tran t_fall_neg when v(clk)=$&half fall=3
if t_rise_pos < 0 or t_fall_pos < 0 or t_rise_neg < 0 or t_fall_neg < 0
  echo "kick: buffered clock edges not found"
  let ok = 0
end

* LEVELS BEFORE EACH DECISION
let t_settled_pos = t_rise_pos - 1e-9
let t_settled_neg = t_rise_neg - 1e-9
meas tran top_pos find v(top) at=$&t_settled_pos
meas tran top_neg find v(top) at=$&t_settled_neg
meas tran input_pos find input at=$&t_settled_pos
meas tran input_neg find input at=$&t_settled_neg
let input_pos_mv = 1000 * input_pos
let input_neg_mv = 1000 * input_neg
echo "input_pos_mv = $&input_pos_mv"
echo "input_neg_mv = $&input_neg_mv"

* PEAK WHILE THE CLOCK IS HIGH
let deviation_pos = abs(v(top) - top_pos)
let deviation_neg = abs(v(top) - top_neg)
meas tran peak_pos max deviation_pos from=$&t_rise_pos to=$&t_fall_pos
meas tran peak_neg max deviation_neg from=$&t_rise_neg to=$&t_fall_neg

* DECISION INSTANTS
* The later of the q and qb crossings, as in the decision time.
let t_q_pos = -1
let t_qb_pos = -1
let t_q_neg = -1
let t_qb_neg = -1
meas tran t_q_pos when v(q)=$&half rise=1 td=$&t_rise_pos
meas tran t_qb_pos when v(qb)=$&half fall=1 td=$&t_rise_pos
meas tran t_q_neg when v(q)=$&half fall=1 td=$&t_rise_neg
meas tran t_qb_neg when v(qb)=$&half rise=1 td=$&t_rise_neg
if t_q_pos < t_rise_pos or t_qb_pos < t_rise_pos or t_q_pos > t_fall_pos or t_qb_pos > t_fall_pos
  echo "kick: no decision at +0.5 LSB"
  let ok = 0
end
if t_q_neg < t_rise_neg or t_qb_neg < t_rise_neg or t_q_neg > t_fall_neg or t_qb_neg > t_fall_neg
  echo "kick: no decision at -0.5 LSB"
  let ok = 0
end

if ok > 0
  let t_decided_pos = t_q_pos
  if t_qb_pos > t_q_pos
    let t_decided_pos = t_qb_pos
  end
  let t_decided_neg = t_q_neg
  if t_qb_neg > t_q_neg
    let t_decided_neg = t_qb_neg
  end
  meas tran input_decided_pos find input at=$&t_decided_pos
  meas tran input_decided_neg find input at=$&t_decided_neg

  * Kick at the decision instant, the input before the edge taken off
  let decision_kick_pos_mv = 1000 * (input_decided_pos - input_pos)
  let decision_kick_neg_mv = 1000 * (input_decided_neg - input_neg)
  let decision_kick_mv = decision_kick_pos_mv
  if abs(decision_kick_neg_mv) > abs(decision_kick_pos_mv)
    let decision_kick_mv = decision_kick_neg_mv
  end
  let peak_mv = 1000 * peak_pos
  if peak_neg > peak_pos
    let peak_mv = 1000 * peak_neg
  end
  echo "decision_kick_pos_mv = $&decision_kick_pos_mv"
  echo "decision_kick_neg_mv = $&decision_kick_neg_mv"
  echo "decision_kick_mv = $&decision_kick_mv"
  echo "peak_mv = $&peak_mv"
else
  echo "kick: peak_mv and decision_kick_mv not printed"
end
.endc
.end
