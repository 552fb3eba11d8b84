Aubit StrongARM comparator: input offset on the fixture, coarse and fine ramp
.options method=gear reltol=1e-4
.param low=-16m high=16m period=62.5n

* BOTTOM-PLATE RAMP
* The bottom plates return to VREFL plus a slow ramp from low to high over 32 decisions. The
* first two decisions sit at low and set the SR latch, so every ramp starts from q low.
vlevel_src level_s 0 dc {vrefl} ac 1 pwl(0 {vrefl} 1n {vrefl} 2n {vrefl+low} {10n+2*period} {vrefl+low}
+ {10n+34*period} {vrefl+high})
rlevel level_s level 20
clevel level 0 100p

* CLOCK
* The conversion's own 32 MHz, so a decision and its reset take 31 ns each. A 100 MHz clock left
* the 18 um pair's nodes short of their precharge, and the comparator then remembered its last
* decision.
vclk_src clk_s 0 pulse(0 {vdd} 10n 0.5n 0.5n 30.75n {period})
rclk clk_s clk_in 50
xbuf_clk clk clk_in dvdd 0 sg13g2_buf_1

.include $ROOT/bench/comparator_fixture.inc

* COMPARATOR
xcmp top hold clk q qb vdd 0 strongarm

.control
save v(top) v(hold) v(level) v(q)

* Attenuation from the bottom plates to the input, comparator in reset
ac lin 1 1meg 1meg
let gain = mag(v(top) - v(hold)) / mag(v(level))
set gain = $&gain

* COARSE AND FINE RAMP
* The coarse ramp steps 1 mV a decision over +-16 mV. The fine ramp then spans the two coarse
* decisions around the flip with half a coarse step of margin on each side, 0.0625 mV a step.
* Values pass between the runs as variables, because vectors stay with their own plot.
set ok = 1
set span_low = -16e-3
set span_high = 16e-3
repeat 2
  let level_low = $span_low / $gain
  let level_high = $span_high / $gain
  alterparam low = $&level_low
  alterparam high = $&level_high
  reset
  tran 0.2n 2.17u

  let half = v(vdd)[0] / 2
  let input = v(top) - v(hold)
  let t_flip = -1
  meas tran t_flip when v(q)=$&half rise=1 td=104n
  if t_flip < 0
    echo "offset: q never rose, offset outside the ramp"
    set ok = 0
    break
  end

  * Last clock edge before the flip, and the input at it and one edge earlier
  let edge = floor((t_flip - 10e-9) / 62.5e-9)
  if edge < 4
    echo "offset: q rose at the start of the ramp, offset outside it"
    set ok = 0
    break
  end
  let t_after = 10e-9 + 62.5e-9 * edge - 0.2e-9
  let t_before = t_after - 62.5e-9
  let t_start = 10e-9 + 2 * 62.5e-9 - 0.2e-9
  meas tran input_after find input at=$&t_after
  meas tran input_before find input at=$&t_before
  meas tran input_start find input at=$&t_start

  * The 10 MOhm bias paths leave top and hold a little apart at DC, so the input at the ramp's
  * start differs from the span asked for. The next span is corrected by that difference.
  let drift = input_start - $span_low
  let step = ($span_high - $span_low) / 32
  let span_low = input_before - step / 2 - drift
  let span_high = input_after + step / 2 - drift
  set span_low = $&span_low
  set span_high = $&span_high
end

if $ok > 0
  let offset_mv = 500 * (input_before + input_after)
  let resolution_mv = 1000 * (input_after - input_before)
  echo "resolution_mv = $&resolution_mv"
  echo "offset_mv = $&offset_mv"
else
  echo "offset: offset_mv not printed"
end
.endc
.end
