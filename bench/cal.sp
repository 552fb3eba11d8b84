Aubit-10 residual offset after calibration, by a successive-approximation search of the low reference

* SUPPLIES AND REFERENCES
* As the bench supplies, but VREFL comes from the search. After the first conversion's sampling
* of vin at VCM and its MSB trial, the nine low groups and the dummy return to VREFL, so top minus
* hold follows half of its level. The level spans VREFL plus and minus span in 512 steps, of which
* the search takes the first bits. It sits at VREFL itself until the trial, because the trim plates
* also return to it. The trim plates left at VREFL follow the searched level as well and move hold
* by about 1.4 % of it, which overstates the residual by about 3 %.
.param span = 5m bits = 6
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

* CLOCK AND RESET
* 32 MHz, rising edges at 15.6 ns plus whole periods, released from reset before the second edge.
vclk clk_s 0 pulse(0 {vdd} 15.625n 0.5n 0.5n 15.125n 31.25n)
rclk clk_s clk_a 50
cclk clk_a 0 5f
vrst rst_a 0 pwl(0 0 35n 0 35.5n {vdd})

* CALIBRATION SETTINGS
* With search = 0 the run ends at the first conversion's MSB trial, once the trim code is applied.
* With trim_use = 1 the control loads trim_in and skips the calibration pass.
.param search = 1 trim_use = 0 trim_in = 64
.func bit(value, k) {floor(value/2^k) - 2*floor(value/2^(k + 1))}
vtrim_use trim_use_a 0 {trim_use*vdd}
vtrim_in6 trim_in6_a 0 {bit(trim_in, 6)*vdd}
vtrim_in5 trim_in5_a 0 {bit(trim_in, 5)*vdd}
vtrim_in4 trim_in4_a 0 {bit(trim_in, 4)*vdd}
vtrim_in3 trim_in3_a 0 {bit(trim_in, 3)*vdd}
vtrim_in2 trim_in2_a 0 {bit(trim_in, 2)*vdd}
vtrim_in1 trim_in1_a 0 {bit(trim_in, 1)*vdd}
vtrim_in0 trim_in0_a 0 {bit(trim_in, 0)*vdd}
vsearch search_a 0 {search*vdd}
vbits3 bits3_a 0 {bit(bits, 3)*vdd}
vbits2 bits2_a 0 {bit(bits, 2)*vdd}
vbits1 bits1_a 0 {bit(bits, 1)*vdd}
vbits0 bits0_a 0 {bit(bits, 0)*vdd}

* CONTROL AND SEARCH
* bench/cal_search.sv in d_cosim, built by make with rtl/sar_ctrl10.sv: the product's control with
* one calibration pass until the first conversion's MSB trial, then the search, which holds the
* trial's controls and clocks the comparator at the conversion's own timing. Bridges sit only in
* front of the kit buffers inside sar_adc10.
abridge_in [clk_a rst_a q trim_use_a trim_in6_a trim_in5_a trim_in4_a trim_in3_a trim_in2_a trim_in1_a
+  trim_in0_a search_a bits3_a bits2_a bits1_a bits0_a]
+ [clk_d rst_d cmp_d trim_use_d trim_in6_d trim_in5_d trim_in4_d trim_in3_d trim_in2_d trim_in1_d
+  trim_in0_d search_d bits3_d bits2_d bits1_d bits0_d] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p

actrl [clk_d rst_d cmp_d trim_use_d trim_in6_d trim_in5_d trim_in4_d trim_in3_d trim_in2_d trim_in1_d
+  trim_in0_d search_d bits3_d bits2_d bits1_d bits0_d]
+ [sample_d sample_top_d hi9_d hi8_d hi7_d hi6_d hi5_d hi4_d hi3_d hi2_d hi1_d hi0_d
+  lo10_d lo9_d lo8_d lo7_d lo6_d lo5_d lo4_d lo3_d lo2_d lo1_d lo0_d
+  trim6_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d clk_cmp_d
+  ready_d cal_limit_d active_d done_d p1_d p0_d l8_d l7_d l6_d l5_d l4_d l3_d l2_d l1_d l0_d]
+ null cal_search
.model cal_search d_cosim simulation="$ROOT/build/cal_search_cosim.so" delay=100p

abridge_out [sample_d sample_top_d hi9_d hi8_d hi7_d hi6_d hi5_d hi4_d hi3_d hi2_d hi1_d hi0_d
+  lo10_d lo9_d lo8_d lo7_d lo6_d lo5_d lo4_d lo3_d lo2_d lo1_d lo0_d
+  trim6_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d clk_cmp_d]
+ [sample_a sample_top_a ref_hi_n9_a ref_hi_n8_a ref_hi_n7_a ref_hi_n6_a ref_hi_n5_a ref_hi_n4_a
+  ref_hi_n3_a ref_hi_n2_a ref_hi_n1_a ref_hi_n0_a ref_lo10_a ref_lo9_a ref_lo8_a ref_lo7_a ref_lo6_a
+  ref_lo5_a ref_lo4_a ref_lo3_a ref_lo2_a ref_lo1_a ref_lo0_a
+  trim6_a trim5_a trim4_a trim3_a trim2_a trim1_a trim0_a clk_cmp_a] to_buffers
.model to_buffers dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

* The search's state and a copy of the trim lines go to the bench only, at 0 V and 1 V.
abridge_bench [ready_d cal_limit_d active_d done_d p1_d p0_d l8_d l7_d l6_d l5_d l4_d l3_d l2_d l1_d
+  l0_d trim6_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d]
+ [ready cal_limit active done p1 p0 l8 l7 l6 l5 l4 l3 l2 l1 l0
+  trim6_b trim5_b trim4_b trim3_b trim2_b trim1_b trim0_b] to_bench
.model to_bench dac_bridge out_low=0 out_high=1 t_rise=100p t_fall=100p
bvrefl vrefl_s 0 v={vrefl - span} + {2*span/512}*(256*v(l8) + 128*v(l7) + 64*v(l6) + 32*v(l5)
+ + 16*v(l4) + 8*v(l3) + 4*v(l2) + 2*v(l1) + v(l0))

.include $ROOT/spice/sar_adc10.spice
.include $ROOT/spice/sar_core10.spice

* CONVERTER
xadc vin vcm vrefh vrefl clk_cmp_a sample_a sample_top_a
+ ref_hi_n9_a ref_hi_n8_a ref_hi_n7_a ref_hi_n6_a ref_hi_n5_a ref_hi_n4_a ref_hi_n3_a ref_hi_n2_a
+ ref_hi_n1_a ref_hi_n0_a
+ ref_lo10_a ref_lo9_a ref_lo8_a ref_lo7_a ref_lo6_a ref_lo5_a ref_lo4_a ref_lo3_a ref_lo2_a ref_lo1_a
+ ref_lo0_a trim6_a trim5_a trim4_a trim3_a trim2_a trim1_a trim0_a
+ q vdd dvdd 0 sar_adc10
cw_q q 0 5f

.options method=gear reltol=1e-4
.save v(xadc.top) v(xadc.hold) v(q) v(dvdd) v(vin) v(vrefl) v(vrefl_s) v(vrefh_s) v(sample_top_a)
+ v(clk_cmp_a) v(ready) v(cal_limit) v(active) v(done) v(p1) v(p0)
+ v(trim6_b) v(trim5_b) v(trim4_b) v(trim3_b) v(trim2_b) v(trim1_b) v(trim0_b)

.control
* The logic's outputs are all low at time zero, so there is no operating point and the run starts
* from zero. It ends with the search, or at the MSB trial without one.
stop when v(done) > 0.75
tran 0.5n 3.6u uic
let t_stop = time[length(time) - 1]
let half = v(dvdd)[0]/2
let diff = v(xadc.top) - v(xadc.hold)

* A measure that finds nothing keeps the value it had, so each starts from -1 and is counted.
let failed = 0

* CALIBRATION
* The trim lines and flags in the middle of the trial's settling cycle, and vin and the references
* at the sampling instant two cycles before it.
let t_trial = -1
meas tran t_trial when v(active)=0.5 rise=1
if t_trial < 0
  let failed = failed + 1
else
  let t_read = t_trial + 15n
  set levels = ""
  foreach node trim6_b trim5_b trim4_b trim3_b trim2_b trim1_b trim0_b
    let level = -1
    meas tran level find v($node) at=$&t_read
    if level < 0
      let failed = failed + 1
    end
    set levels = "$levels $&level"
  end
  let ready_level = -1
  let limit_level = -1
  meas tran ready_level find v(ready) at=$&t_read
  meas tran limit_level find v(cal_limit) at=$&t_read
  if ready_level < 0 or limit_level < 0
    let failed = failed + 1
  end
  echo "calibration trim$levels ready $&ready_level limit $&limit_level"
  let t_from = t_trial - 80n
  let t_sample = -1
  meas tran t_sample when v(sample_top_a)=$&half fall=1 from=$&t_from to=$&t_trial
  if t_sample < 0
    let failed = failed + 1
  else
    let sampled = -1
    let low = -1
    meas tran sampled find v(vin) at=$&t_sample
    meas tran low find v(vrefl_s) at=$&t_sample
    if sampled < 0 or low < 0
      let failed = failed + 1
    end
    let high = v(vrefh_s)[0]
    echo "sampling vin $&sampled references $&low $&high"
  end
end

* EVALUATIONS
* As the 8-bit offset bench: the phase (0 forced low, 1 after low), top minus hold and VREFL 0.3 ns
* before each clock edge, and q near the end of the evaluation. Where q changed, the change of top
* minus hold up to the instant q crosses mid-rail is the decision-instant kick.
let t_first = -1
if t_trial > 0
  meas tran t_first when v(clk_cmp_a)=$&half rise=1 from=$&t_trial
end
let evaluations = 0
if t_first > 0
  let evaluations = floor((t_stop - t_first)/62.5e-9) + 1
end
let k = 0
while k < evaluations
  let t_clock = t_first + 62.5e-9*k
  let t_before = t_clock - 0.3e-9
  let t_late = t_clock + 28e-9
  let e_p1 = -1
  let e_p0 = -1
  let e_input = -1
  let e_level = -1
  let e_q = -1
  let q_start = -1
  meas tran e_p1 find v(p1) at=$&t_before
  meas tran e_p0 find v(p0) at=$&t_before
  meas tran e_input find diff at=$&t_before
  meas tran e_level find v(vrefl) at=$&t_before
  meas tran e_q find v(q) at=$&t_late
  meas tran q_start find v(q) at=$&t_before
  if e_p1 < 0 or e_p0 < 0 or e_input = -1 or e_level < 0 or e_q < 0 or q_start < 0
    let failed = failed + 1
  end
  let phase = floor(2*e_p1 + e_p0 + 0.5)
  set kick = "none"
  let flipped = abs((q_start gt half) - (e_q gt half))
  if abs(q_start - half) gt 0.3*half and abs(e_q - half) gt 0.3*half and flipped gt 0
    let t_decided = -1
    meas tran t_decided when v(q)=$&half cross=1 from=$&t_clock to=$&t_late
    if t_decided < 0
      let failed = failed + 1
    else
      meas tran e_decided find diff at=$&t_decided
      let kick_volts = e_decided - e_input
      set kick = "$&kick_volts"
    end
  end
  echo "evaluation $&k phase $&phase input $&e_input level $&e_level q $&e_q kick $kick"
  let k = k + 1
end
echo "threshold $&half"
echo "stopped $&t_stop"
echo "failed_measures $&failed"
.endc
.end
