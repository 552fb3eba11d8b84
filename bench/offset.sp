Aubit comparator offset on the sampled array, by a successive-approximation search of the low reference

* SUPPLIES AND REFERENCES
* As the bench supplies, but VREFL comes from the search. After one sampling of vin at VCM and the
* MSB trial, the seven low groups and the dummy return to VREFL, so top minus hold follows half of
* its level, which spans VREFL plus and minus 32 mV in 512 steps.
.param span = 32m
vdd vdd 0 {vdd}
vdvdd dvdd 0 {vdd}
vrefh_src vrefh_s 0 {vrefh}
rrefh vrefh_s vrefh 20
crefh vrefh 0 100p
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
* MSB trial applied one period after that, then evaluations at the conversion's own timing.
.param first = 500n period = 62.5n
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

* SEARCH
* bench/trip_search.sv in d_cosim, built by make: nine searched levels, each after a low decision,
* with an evaluation forced low at the lowest level after every high one.
asearch_in [clk_cmp q] [clk_cmp_d q_d] search_in
.model search_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p
asearch [clk_cmp_d q_d] [done_d l8_d l7_d l6_d l5_d l4_d l3_d l2_d l1_d l0_d] null trip_search
.model trip_search d_cosim simulation="$ROOT/build/trip_search_cosim.so" delay=100p
asearch_out [done_d l8_d l7_d l6_d l5_d l4_d l3_d l2_d l1_d l0_d] [done l8 l7 l6 l5 l4 l3 l2 l1 l0] search_out
.model search_out dac_bridge out_low=0 out_high=1 out_undef=0 t_rise=100p t_fall=100p
bvrefl vrefl_s 0 v={vrefl - span} + {2*span/512}*(256*v(l8) + 128*v(l7) + 64*v(l6) + 32*v(l5)
+ + 16*v(l4) + 8*v(l3) + 4*v(l2) + 2*v(l1) + v(l0))

.include $ROOT/spice/sar_adc.spice
.include $ROOT/spice/sar_core.spice
.options method=gear reltol=1e-4
.save v(xadc.top) v(xadc.hold) v(q) v(dvdd) v(vrefl) v(done)

.control
* The search ends after at most eighteen evaluations, and the run with it.
stop when v(done) > 0.75
tran 0.5n 1.7u
let t_stop = time[length(time) - 1]
let evaluations = floor((t_stop - 500e-9)/62.5e-9) + 1
let half = v(dvdd)[0]/2
if v(done)[length(time) - 1] < half
  echo "offset: the search did not end within the run"
else
  let input = v(xadc.top) - v(xadc.hold)

  * DECISIONS
  * Top minus hold and VREFL 0.3 ns before each clock edge, and q near the end of the evaluation.
  * The searched levels that bracket the flip are the highest one decided low and the lowest one
  * decided high.
  set ok = 1
  let below = -1
  let above = 1
  let seen_low = 0
  let seen_high = 0
  let searched = 0
  let forced = 1
  let low_level = 0
  let low_input = 0
  let mid_level = 0
  let mid_input = 0
  let k = 0
  while k < evaluations
    let t_before = 500e-9 + 62.5e-9*k - 0.3e-9
    let t_late = 500e-9 + 62.5e-9*k + 28e-9
    meas tran trial_input find input at=$&t_before
    meas tran trial_level find v(vrefl) at=$&t_before
    meas tran trial_q find v(q) at=$&t_late
    echo "evaluation $&k forced $&forced input $&trial_input level $&trial_level q $&trial_q"
    if abs(trial_q - half) < 0.3*half
      echo "offset: q undecided in evaluation $&k"
      set ok = 0
    end
    if forced > 0
      if trial_q > half
        echo "offset: a forced low decided high in evaluation $&k, offset outside the search"
        set ok = 0
      end
      if k = 0
        let low_level = trial_level
        let low_input = trial_input
      end
      let forced = 0
    else
      if searched = 0
        let mid_level = trial_level
        let mid_input = trial_input
      end
      let searched = searched + 1
      if trial_q > half
        if seen_high = 0 or trial_input < above
          let above = trial_input
        end
        let seen_high = 1
        let forced = 1
      else
        if seen_low = 0 or trial_input > below
          let below = trial_input
        end
        let seen_low = 1
      end
    end
    let k = k + 1
  end

  if searched < 9
    echo "offset: only $&searched searched levels in the run"
    set ok = 0
  end
  if seen_low = 0 or seen_high = 0
    echo "offset: every searched level decided the same way, offset outside the search"
    set ok = 0
  end
  if $ok > 0 and below >= above
    echo "offset: a level decided low lies above one decided high"
    set ok = 0
  end
  * The first forced low and the first searched level lie half the span apart.
  let slope = (mid_input - low_input)/(mid_level - low_level)
  if slope < 0.3 or slope > 0.7
    echo "offset: slope $&slope from VREFL to the comparator is outside 0.3 to 0.7"
    set ok = 0
  end

  if $ok > 0
    let offset_mv = 500*(below + above)
    let resolution_mv = 1000*(above - below)
    echo "resolution_mv = $&resolution_mv"
    echo "offset_mv = $&offset_mv"
  else
    echo "offset: offset_mv not printed"
  end
end
.endc
.end
