Aubit comparator decision time against input on the sampled array, for the datasheet plot

* INPUT
* Trials 1 to 4 are those of the decision bench: a warm-up and one more below hold, then 1.5 mV
* above and below. From trial 6 on, every even trial takes one sign of one magnitude of the sweep,
* and the odd trial before it presets the latch to the opposite answer with 10 mV, so each swept
* decision has to overturn a firm one even where the comparator's offset exceeds the input. The
* sweep has eight magnitudes spread evenly on a log scale from 0.2 mV to 50 mV, and part (0 or 1,
* given with --at) picks every other one. A first run measures the attenuation and the residual
* between top and hold, and the second sets each level so that its target arrives.
.param gain = 1
.param residual = 0
.param ratio = {pwr(250, 1/7)}
.param first = {part}
.param m0 = {0.2m*pwr(ratio, first)}
.param m1 = {0.2m*pwr(ratio, 2 + first)}
.param m2 = {0.2m*pwr(ratio, 4 + first)}
.param m3 = {0.2m*pwr(ratio, 6 + first)}
.param d1 = -1.5m d2 = -1.5m d3 = 1.5m d4 = -1.5m
.param d5 = -10m d6 = {m0} d7 = 10m d8 = {-m0}
.param d9 = -10m d10 = {m1} d11 = 10m d12 = {-m1}
.param d13 = -10m d14 = {m2} d15 = 10m d16 = {-m2}
.param d17 = -10m d18 = {m3} d19 = 10m d20 = {-m3}
.func level(d) {vcm + (residual - d)/gain}

* Each level changes 700 ns into the conversion before its own, after that one has sampled.
vin_src vin_s 0 pwl(0 {level(d1)} 0.7u {level(d1)} 0.71u {level(d2)} 1.7u {level(d2)}
+ 1.71u {level(d3)} 2.7u {level(d3)} 2.71u {level(d4)} 3.7u {level(d4)} 3.71u {level(d5)}
+ 4.7u {level(d5)} 4.71u {level(d6)} 5.7u {level(d6)} 5.71u {level(d7)} 6.7u {level(d7)}
+ 6.71u {level(d8)} 7.7u {level(d8)} 7.71u {level(d9)} 8.7u {level(d9)} 8.71u {level(d10)}
+ 9.7u {level(d10)} 9.71u {level(d11)} 10.7u {level(d11)} 10.71u {level(d12)} 11.7u {level(d12)}
+ 11.71u {level(d13)} 12.7u {level(d13)} 12.71u {level(d14)} 13.7u {level(d14)} 13.71u {level(d15)}
+ 14.7u {level(d15)} 14.71u {level(d16)} 15.7u {level(d16)} 15.71u {level(d17)} 16.7u {level(d17)}
+ 16.71u {level(d18)} 17.7u {level(d18)} 17.71u {level(d19)} 18.7u {level(d19)} 18.71u {level(d20)})

.include $ROOT/bench/trials.inc
.save v(xadc.top) v(xadc.hold) v(xadc.clk_cmp_a) v(q) v(xadc.qb) v(dvdd)

.control
* ATTENUATION AND RESIDUAL
tran 0.5n 3.56u
let half = v(dvdd)[0]/2
let diff = v(xadc.top) - v(xadc.hold)
let diff_high = 0
let diff_low = 0
let t_clk = -1
meas tran t_clk when v(xadc.clk_cmp_a)=$&half rise=3
let t_start = t_clk - 0.3n
meas tran diff_high find diff at=$&t_start
let t_clk = -1
meas tran t_clk when v(xadc.clk_cmp_a)=$&half rise=4
let t_start = t_clk - 0.3n
meas tran diff_low find diff at=$&t_start
let gain_new = (diff_high - diff_low)/(2*1.5m)
let residual_new = (diff_high + diff_low)/2
echo "attenuation = $&gain_new"
let residual_mv = residual_new*1e3
echo "residual_mv = $&residual_mv"

if gain_new < 0.5 or gain_new > 1
  echo "attenuation out of range, so no level is trusted and no trial is reported"
else
  alterparam gain = $&gain_new
  alterparam residual = $&residual_new
  reset

  * TRIALS
  * One line a trial from the third on: the input before the clock, the time from the
  * comparator's clock to the later of the q and qb crossings (-1 where either did not cross), and
  * q before, q and qb after as logic levels. plots/plot_data.tcl judges sign and complement.
  tran 0.5n 19.56u
  let half = v(dvdd)[0]/2
  let diff = v(xadc.top) - v(xadc.hold)
  let trial = 3
  while trial le 20
    let t_clk = -1
    let t_low = -1
    let t_q = -1
    let t_qb = -1
    meas tran t_clk when v(xadc.clk_cmp_a)=$&half rise=$&trial
    meas tran t_low when v(xadc.clk_cmp_a)=$&half fall=$&trial
    let t_start = t_clk - 0.3n
    meas tran diff_before find diff at=$&t_start
    meas tran q_before find v(q) at=$&t_start
    meas tran q_end find v(q) at=$&t_low
    meas tran qb_end find v(xadc.qb) at=$&t_low
    meas tran t_q when v(q)=$&half cross=1 from=$&t_clk to=$&t_low
    meas tran t_qb when v(xadc.qb)=$&half cross=1 from=$&t_clk to=$&t_low
    let input_mv = diff_before*1e3
    let time_ns = -1
    if t_q > t_clk and t_qb > t_clk
      let time_ns = (max(t_q, t_qb) - t_clk)*1e9
    end
    let had_q = q_before gt half
    let got_q = q_end gt half
    let got_qb = qb_end gt half
    echo "sweep trial $&trial input_mv $&input_mv time_ns $&time_ns q_before $&had_q q_after $&got_q qb_after $&got_qb"
    let trial = trial + 1
  end
end
.endc
.end
