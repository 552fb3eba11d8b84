Aubit-10 top-plate kick during the MSB evaluation at a half-LSB input

* INPUT
* A warm-up trial and one more at the centre of code 512 leave q low. Trial 3 at the centre of
* code 511 puts the top plate half an LSB above hold, and is the one measured.
vin_src vin_s 0 pwl(0 {vrefl + 512.5*(vrefh - vrefl)/1024} 1.7u {vrefl + 512.5*(vrefh - vrefl)/1024}
+ 1.71u {vrefl + 511.5*(vrefh - vrefl)/1024})

.include $ROOT/bench/trials10.inc
.save v(xadc.top) v(xadc.hold) v(xadc.clk_cmp_a) v(q) v(dvdd)

.control
tran 0.5n 2.45u
let half = v(dvdd)[0]/2
let diff = v(xadc.top) - v(xadc.hold)

* TIMING
* A measure that finds nothing keeps the value it had, so each starts from -1 and is checked.
let t_clk = -1
let t_low = -1
let t_q = -1
meas tran t_clk when v(xadc.clk_cmp_a)=$&half rise=3
meas tran t_low when v(xadc.clk_cmp_a)=$&half fall=3
if t_clk > 0 and t_low > t_clk
  meas tran t_q when v(q)=$&half rise=1 from=$&t_clk to=$&t_low
end

if t_clk < 0 or t_low < t_clk
  echo "no third evaluation of clk_cmp in the run, so no kick is measured"
else
  if t_q < t_clk
    echo "q did not rise in the measured evaluation, so the trial was read with the wrong sign"
  else

    * PEAK
    * Measured from the top plate as the buffered clock starts to rise at the comparator.
    let t_start = t_clk - 0.3n
    meas tran top_before find v(xadc.top) at=$&t_start
    meas tran diff_before find diff at=$&t_start
    meas tran peak_high max v(xadc.top) from=$&t_clk to=$&t_low
    meas tran peak_low min v(xadc.top) from=$&t_clk to=$&t_low
    let peak_mv = max(abs(peak_high - top_before), abs(peak_low - top_before))*1e3
    echo "peak_mv = $&peak_mv"

    * DECISION INSTANT
    * The difference when q rises, less the one before the clock, is the kick that acts as offset.
    meas tran diff_decide find diff at=$&t_q
    let input_mv = diff_before*1e3
    let decision_kick_mv = (diff_decide - diff_before)*1e3
    let decision_diff_mv = diff_decide*1e3
    echo "input_mv = $&input_mv"
    echo "decision_kick_mv = $&decision_kick_mv"
    echo "decision_diff_mv = $&decision_diff_mv"

    * RESET KICK
    * When clk_cmp falls, the precharge throws the top plate once more. Deviations are taken against
    * the level 29 ns later, just before the trial's drivers change. The top plate leaves evaluation
    * with the common-mode droop still on it. Where the precharge throws it more than 0.1 LSB across
    * its settled level, the kick is the largest deviation from that crossing on, so the droop is
    * left out. Where the top plate only returns to its level, that return is the step. The settling
    * time runs from the fall until the top plate stays within 0.1 LSB. These are datasheet figures,
    * since the next trial's DAC step overlaps them in a conversion.
    let t_settled = t_low + 29n
    let t_reset = -1
    meas tran top_settled find v(xadc.top) at=$&t_settled
    let reset_dev = v(xadc.top) - top_settled
    let reset_size = abs(reset_dev)
    meas tran reset_start find reset_dev at=$&t_low
    let across = reset_dev
    if reset_start > 0
      let across = -reset_dev
    end
    meas tran reset_across max across from=$&t_low to=$&t_settled
    let t_step = t_low
    if abs(reset_start) > 0.078125m and reset_across > 0.078125m
      meas tran t_step when across=0 rise=1 from=$&t_low to=$&t_settled
    end
    meas tran reset_peak max reset_size from=$&t_step to=$&t_settled
    meas tran t_reset when reset_size=0.078125m fall=last from=$&t_low to=$&t_settled
    let reset_kick_mv = reset_peak*1e3
    echo "reset_kick_mv = $&reset_kick_mv"

    * reset_diff_mv is the largest deviation of top minus hold from its own settled value after the
    * fall. The common-mode droop cancels in the difference, so the whole window is taken.
    meas tran diff_settled find diff at=$&t_settled
    let reset_diff = abs(diff - diff_settled)
    meas tran reset_diff_peak max reset_diff from=$&t_low to=$&t_settled
    let reset_diff_mv = reset_diff_peak*1e3
    echo "reset_diff_mv = $&reset_diff_mv"

    if t_reset > t_low
      let reset_settle_ns = (t_reset - t_low)*1e9
      echo "reset_settle_ns = $&reset_settle_ns"
    else
      if reset_peak < 0.078125m
        echo "reset_settle_ns = 0"
      else
        echo "the reset kick did not settle to 0.1 LSB within 29 ns"
      end
    end
  end
end
.endc
.end
