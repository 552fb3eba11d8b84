Aubit comparator offset on the sampled array, coarse and fine ramp of the low reference

* SUPPLIES AND REFERENCES
* As the bench supplies, but VREFL carries the ramp. After one sampling of vin at VCM and the MSB
* trial, the seven low groups and the dummy return to VREFL, so top minus hold follows half the
* ramp. The ramp starts at the first evaluation and moves through one step a decision.
.param low = -32m high = 32m
.param first = 500n period = 62.5n
vdd vdd 0 {vdd}
vdvdd dvdd 0 {vdd}
vrefh_src vrefh_s 0 {vrefh}
rrefh vrefh_s vrefh 20
crefh vrefh 0 100p
vrefl_src vrefl_s 0 pwl(0 {vrefl + low} {first - 1n} {vrefl + low} {first + 32*period - 1n} {vrefl + high})
rrefl vrefl_s vrefl 20
crefl vrefl 0 100p
vcm_src vcm_s 0 {vcm}
rcm vcm_s vcm 20
ccm vcm 0 100p

* INPUT
vin_src vin_s 0 {vcm}
rin vin_s vin 1k

* CONTROLS
* One track phase, the top plate opened at 406 ns and the sampling gates one period later, the
* MSB trial applied one period after that, then 32 evaluations at the conversion's own timing.
vsample_top sample_top 0 pwl(0 {vdd} 406.25n {vdd} 406.75n 0)
vsample sample 0 pwl(0 {vdd} 437.5n {vdd} 438n 0)
vhi7 hi7 0 pwl(0 {vdd} 468.75n {vdd} 469.25n 0)
vlo_rest lo_rest 0 pwl(0 0 468.75n 0 469.25n {vdd})
vclk_cmp clk_cmp 0 pulse(0 {vdd} {first} 0.5n 0.5n 30.75n {period})

xadc vin vcm vrefh vrefl clk_cmp sample sample_top
+ hi7 dvdd dvdd dvdd dvdd dvdd dvdd dvdd
+ lo_rest 0 lo_rest lo_rest lo_rest lo_rest lo_rest lo_rest lo_rest
+ q vdd dvdd 0 sar_adc
cw_q q 0 5f

.include $ROOT/spice/sar_adc.spice
.include $ROOT/spice/sar_core.spice
.options method=gear reltol=1e-4
.save v(xadc.top) v(xadc.hold) v(xadc.clk_cmp_a) v(q) v(dvdd) v(vrefl)

.control
* COARSE AND FINE RAMP
* The coarse ramp spans about +-16 mV at the comparator in 32 decisions. The fine ramp spans the
* two coarse decisions around the flip with half a coarse step of margin on each side, about
* 0.06 mV a decision. Each run reads top minus hold 0.3 ns before every clock edge, and the
* slope from VREFL to that difference sets the next run's span. Values pass between runs as
* variables, because vectors stay with their own plot.
set ok = 1
set span_low = -32e-3
set span_high = 32e-3
repeat 2
  alterparam low = $span_low
  alterparam high = $span_high
  reset
  tran 0.5n 2.51u
  if time[length(time) - 1] < 2.5e-6
    echo "offset: the transient stopped early"
    set ok = 0
    break
  end

  let half = v(dvdd)[0]/2
  let input = v(xadc.top) - v(xadc.hold)
  let t_flip = -1
  meas tran t_flip when v(q)=$&half rise=1 td=510n
  if t_flip < 0
    echo "offset: q never rose, offset outside the ramp"
    set ok = 0
    break
  end

  * Last edge before the flip, and the inputs at it and one edge earlier
  let edge = floor((t_flip - 500e-9)/62.5e-9)
  if edge < 2
    echo "offset: q rose at the start of the ramp, offset outside it"
    set ok = 0
    break
  end
  let t_after = 500e-9 + 62.5e-9*edge - 0.3e-9
  let t_before = t_after - 62.5e-9
  let t_start = 500e-9 - 0.3e-9
  let t_end = 500e-9 + 62.5e-9*31 - 0.3e-9
  meas tran input_after find input at=$&t_after
  meas tran input_before find input at=$&t_before
  meas tran input_start find input at=$&t_start
  meas tran input_end find input at=$&t_end
  meas tran level_start find v(vrefl) at=$&t_start
  meas tran level_end find v(vrefl) at=$&t_end
  let slope = (input_end - input_start)/(level_end - level_start)
  if slope < 0.3 or slope > 0.7
    echo "offset: slope $&slope from VREFL to the comparator is outside 0.3 to 0.7"
    set ok = 0
    break
  end

  * Span of the next run in VREFL, around the two inputs that bracket the flip
  let step = input_after - input_before
  let next_low = $span_low + (input_before - step/2 - input_start)/slope
  let next_high = $span_low + (input_after + step/2 - input_start)/slope
  set span_low = $&next_low
  set span_high = $&next_high
end

if $ok > 0
  let offset_mv = 500*(input_before + input_after)
  let resolution_mv = 1000*(input_after - input_before)
  echo "resolution_mv = $&resolution_mv"
  echo "offset_mv = $&offset_mv"
else
  echo "offset: offset_mv not printed"
end
.endc
.end
