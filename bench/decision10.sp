Aubit-10 comparator decision time at plus and minus half an LSB on the sampled array

* INPUT
* Four MSB trials: a warm-up and one more below the trial level (q low), one above it (q high,
* timed) and one below again (q low, timed), so each timed decision has to overturn the one before
* it. The warm-up lets the bootstrap capacitors charge from their first idle phase. A first run at a
* nominal step measures what arrives at top minus hold, and the second run sets the step so that
* at least 0.39 mV arrives whatever the top plate's parasitic. The bench checks what arrives.
.param step = 0.41m
vin_src vin_s 0 pwl(0 {vcm + step} 1.7u {vcm + step} 1.71u {vcm - step} 2.7u {vcm - step}
+ 2.71u {vcm + step})

.include $ROOT/bench/trials10.inc
.save v(xadc.top) v(xadc.hold) v(xadc.clk_cmp_a) v(q) v(xadc.qb) v(dvdd)

.control
* ATTENUATION
* Top minus hold before the two timed trials. The switches' small injection residual shifts both
* signs alike, so the step is scaled until the smaller side reaches 0.393 mV.
tran 0.5n 3.42u
let half = v(dvdd)[0]/2
let diff = v(xadc.top) - v(xadc.hold)
let diff_high = 0
let diff_low = 0
foreach trial 3 4
  unlet t_clk
  meas tran t_clk when v(xadc.clk_cmp_a)=$&half rise=$trial
  let t_start = t_clk - 0.3n
  if $trial = 3
    meas tran diff_high find diff at=$&t_start
  else
    meas tran diff_low find diff at=$&t_start
  end
end
let gain = (diff_high - diff_low)/(2*0.41m)
let arrived = min(diff_high, -diff_low)
set trusted = 1
if gain < 0.5 or gain > 1 or arrived < 0.5*0.41m
  echo "attenuation $&gain or smaller side $&arrived V out of range, so the step is not trusted"
  set trusted = 0
  let arrived = 0.41m
end
let step_new = 0.41m*0.393m/arrived
let step_mv = step_new*1e3
echo "attenuation = $&gain"
echo "step_mv = $&step_mv"
alterparam step = $&step_new
reset

tran 0.5n 3.42u
let half = v(dvdd)[0]/2
let diff = v(xadc.top) - v(xadc.hold)
let slowest = 0
let failures = 0
if $trusted = 0
  let failures = 1
end

foreach trial 3 4
  unlet t_clk t_low t_q t_qb q_before q_end qb_end diff_before
  meas tran t_clk when v(xadc.clk_cmp_a)=$&half rise=$trial
  meas tran t_low when v(xadc.clk_cmp_a)=$&half fall=$trial
  let t_start = t_clk - 0.3n
  meas tran diff_before find diff at=$&t_start
  meas tran q_before find v(q) at=$&t_start
  meas tran q_end find v(q) at=$&t_low
  meas tran qb_end find v(xadc.qb) at=$&t_low
  meas tran t_q when v(q)=$&half cross=1 from=$&t_clk to=$&t_low
  meas tran t_qb when v(xadc.qb)=$&half cross=1 from=$&t_clk to=$&t_low

  * SIGN
  * Trial 3 has the top plate above hold, so q must end high; trial 4 the reverse. Each must start
  * from the opposite decision, or its time means nothing.
  let expect_q = ($trial = 3)
  let got_q = q_end gt half
  let got_qb = qb_end gt half
  let had_q = q_before gt half
  if abs(diff_before) < 0.39m
    echo "trial $trial: only $&diff_before V between top and hold before the clock"
    let failures = failures + 1
  end
  if (got_q ne expect_q) or (got_qb eq got_q) or (had_q eq expect_q)
    echo "trial $trial: q $&q_before before, q $&q_end and qb $&qb_end after, q expected $&expect_q"
    let failures = failures + 1
  end

  let later = max(t_q, t_qb) - t_clk
  let input_mv = diff_before*1e3
  if $trial = 3
    echo "input_pos_mv = $&input_mv"
  else
    echo "input_neg_mv = $&input_mv"
  end
  let time_trial_ns = later*1e9
  echo "trial $trial input $&input_mv mV decided in $&time_trial_ns ns"
  if later > slowest
    let slowest = later
  end
end

if failures = 0
  let time_ns = slowest*1e9
  echo "time_ns = $&time_ns"
else
  echo "no decision time: $&failures trial(s) failed their sign"
end
.endc
.end
