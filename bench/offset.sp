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
* bench/trip_search.sv in d_cosim, built by make: nine searched levels after a low decision, and
* with both set nine more after a high one, each search with its own forced evaluations.
.param both = 0
vboth both 0 {both*vdd}
asearch_in [clk_cmp q both] [clk_cmp_d q_d both_d] search_in
.model search_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p
asearch [clk_cmp_d q_d both_d] [done_d p1_d p0_d l8_d l7_d l6_d l5_d l4_d l3_d l2_d l1_d l0_d] null trip_search
.model trip_search d_cosim simulation="$ROOT/build/trip_search_cosim.so" delay=100p
asearch_out [done_d p1_d p0_d l8_d l7_d l6_d l5_d l4_d l3_d l2_d l1_d l0_d]
+ [done p1 p0 l8 l7 l6 l5 l4 l3 l2 l1 l0] search_out
.model search_out dac_bridge out_low=0 out_high=1 out_undef=0 t_rise=100p t_fall=100p
bvrefl vrefl_s 0 v={vrefl - span} + {2*span/512}*(256*v(l8) + 128*v(l7) + 64*v(l6) + 32*v(l5)
+ + 16*v(l4) + 8*v(l3) + 4*v(l2) + 2*v(l1) + v(l0))

.include $ROOT/spice/sar_adc.spice
.include $ROOT/spice/sar_core.spice
.options method=gear reltol=1e-4
.save v(xadc.top) v(xadc.hold) v(q) v(dvdd) v(vrefl) v(done) v(p1) v(p0)

.control
* The search ends after at most 36 evaluations, and the run with it.
stop when v(done) > 0.75
tran 0.5n 2.8u
let t_stop = time[length(time) - 1]
let evaluations = floor((t_stop - 500e-9)/62.5e-9) + 1
let half = v(dvdd)[0]/2
let diff = v(xadc.top) - v(xadc.hold)

* EVALUATIONS
* The phase (0 forced low, 1 after low, 2 forced high, 3 after high), top minus hold and VREFL
* 0.3 ns before each clock edge, and q near the end of the evaluation. Where q changed, the change
* of top minus hold up to the instant q crosses mid-rail is the decision-instant kick.
* bench/offset_post.tcl reads the lines.
let k = 0
let q_last = -1
while k < evaluations
  let t_clock = 500e-9 + 62.5e-9*k
  let t_before = t_clock - 0.3e-9
  let t_late = t_clock + 28e-9
  meas tran e_p1 find v(p1) at=$&t_before
  meas tran e_p0 find v(p0) at=$&t_before
  meas tran e_input find diff at=$&t_before
  meas tran e_level find v(vrefl) at=$&t_before
  meas tran e_q find v(q) at=$&t_late
  meas tran q_start find v(q) at=$&t_before
  let phase = floor(2*e_p1 + e_p0 + 0.5)
  set kick = "none"
  let flipped = abs((q_start gt half) - (e_q gt half))
  if abs(q_start - half) gt 0.3*half and abs(e_q - half) gt 0.3*half and flipped gt 0
    meas tran t_decided when v(q)=$&half cross=1 from=$&t_clock to=$&t_late
    meas tran e_decided find diff at=$&t_decided
    let kick_volts = e_decided - e_input
    set kick = "$&kick_volts"
  end
  echo "evaluation $&k phase $&phase input $&e_input level $&e_level q $&e_q kick $kick"
  let k = k + 1
end
echo "threshold $&half"
echo "stopped $&t_stop"
.endc
.end
