Aubit-10 whole converter after its calibration pass, eight mid-code DC inputs with sar_ctrl10 in d_cosim

* SUPPLIES AND REFERENCES
.include $ROOT/bench/supplies.inc

* INPUT
* Code centres 0.2 V + (code + 0.5) 0.78125 mV for codes 21, 1002, 170, 853, 341, 682, 511, 512, so
* consecutive conversions hop across the range. The input starts at full scale (1.0 V) through the
* warm-up frame and the calibration pass, so the first conversion follows a full-scale hop as
* well. Each level changes 700 ns into the frame before its conversion, long after that frame's
* sampling instant and before its track phase.
.param lsb = {(vrefh - vrefl)/1024}
.param v0 = {vrefh} v1 = {vrefl + 21.5*lsb} v2 = {vrefl + 1002.5*lsb} v3 = {vrefl + 170.5*lsb}
.param v4 = {vrefl + 853.5*lsb} v5 = {vrefl + 341.5*lsb} v6 = {vrefl + 682.5*lsb} v7 = {vrefl + 511.5*lsb}
.param v8 = {vrefl + 512.5*lsb}
vin_src vin_s 0 pwl(0 {v0} 1.7u {v0} 1.71u {v1} 2.7u {v1} 2.71u {v2} 3.7u {v2} 3.71u {v3} 4.7u {v3}
+ 4.71u {v4} 5.7u {v4} 5.71u {v5} 6.7u {v5} 6.71u {v6} 7.7u {v6} 7.71u {v7} 8.7u {v7} 8.71u {v8})
rin vin_s vin 1k

* CLOCK AND RESET
* 32 MHz, rising edges at 15.6 ns plus whole periods, released from reset before the second edge.
vclk clk_s 0 pulse(0 {vdd} 15.625n 0.5n 0.5n 15.125n 31.25n)
rclk clk_s clk_a 50
cclk clk_a 0 5f
vrst rst_a 0 pwl(0 0 35n 0 35.5n {vdd})

.include $ROOT/bench/adc10_control.inc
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

* START
* Top plate and hold start apart, as after a power-up with charge left on them, so the warm-up
* frame must bring both to VCM before the calibration pass.
.ic v(xadc.top)=0.3 v(xadc.hold)=0.9

.options method=gear reltol=1e-4
.save v(vin) v(vin_s) v(vrefh_s) v(vrefl_s) v(dvdd) v(valid_a) v(ready_a) v(cal_limit_a)
+ v(code9_a) v(code8_a) v(code7_a) v(code6_a) v(code5_a) v(code4_a) v(code3_a) v(code2_a) v(code1_a)
+ v(code0_a) v(trim6_b) v(trim5_b) v(trim4_b) v(trim3_b) v(trim2_b) v(trim1_b) v(trim0_b)
+ v(xadc.sample_top_a) v(xadc.sample_9a)
+ v(xadc.pg9) v(xadc.pg8) v(xadc.pg7) v(xadc.pg6) v(xadc.pg5) v(xadc.pg4) v(xadc.pg3) v(xadc.pg2)
+ v(xadc.pg1) v(xadc.pg0) v(xadc.ng9) v(xadc.ng8) v(xadc.ng7) v(xadc.ng6) v(xadc.ng5) v(xadc.ng4)
+ v(xadc.ng3) v(xadc.ng2) v(xadc.ng1) v(xadc.ng0) v(xadc.ngd)
+ i(vdd) i(vrefh_src) i(vrefl_src) i(vcm_src) v(vdd) v(vcm_s)

.control
* The logic's outputs are all low at time zero, so there is no operating point. The run starts
* from the initial conditions instead, and the warm-up frame settles every node.
tran 0.5n 10u uic
let half = v(dvdd)[0]/2

* CALIBRATION
* The trim code and cal_limit as the first conversion's trials run with the calibrated code.
let t_ready = -1
let t_first = -1
meas tran t_ready when v(ready_a)=0.5 rise=1
meas tran t_first when v(valid_a)=0.5 rise=1
if t_ready < 0 or t_first < t_ready
  echo "no ready before the first valid conversion"
else
  let t_trial = t_first - 100n
  set levels = ""
  foreach node trim6_b trim5_b trim4_b trim3_b trim2_b trim1_b trim0_b
    let level = v($node)[0]
    meas tran level find v($node) at=$&t_trial
    set levels = "$levels $&level"
  end
  meas tran limit find v(cal_limit_a) at=$&t_first
  echo "calibration ready $&t_ready trim $levels limit $&limit"
end

* CODES
* Each valid conversion's code 5 ns after valid rises, with the input at its own sampling instant,
* the fall of sample_top in the same frame, 22 periods before valid.
let t_begin = -1
let t_end = -1
let n = 1
while n <= 8
  unlet t_valid t_sample in_source in_sampled
  let t_valid = -1
  meas tran t_valid when v(valid_a)=0.5 rise=$&n
  let t_from = t_valid - 800n
  let t_sample = -1
  meas tran t_sample when v(xadc.sample_top_a)=$&half fall=1 from=$&t_from to=$&t_valid
  if t_valid > 0 and t_sample > 0
    let t_read = t_valid + 5n
    meas tran in_source find v(vin_s) at=$&t_sample
    meas tran in_sampled find v(vin) at=$&t_sample
    set bits = ""
    foreach node code9_a code8_a code7_a code6_a code5_a code4_a code3_a code2_a code1_a code0_a
      let level = -1
      meas tran level find v($node) at=$&t_read
      set bits = "$bits $&level"
    end
    echo "conversion $&n source $&in_source sampled $&in_sampled bits $bits"
    if n = 1
      let t_begin = t_sample
    end
    let t_end = t_sample
  end
  let n = n + 1
end
let ref_low = v(vrefl_s)[0]
let ref_high = v(vrefh_s)[0]
echo "references $&ref_low $&ref_high"

* POWER
* Average source currents over seven conversion periods, between the first and the eighth
* conversions' sampling instants. A missing conversion leaves no window and fails the read.
foreach source vdd vrefh_src vrefl_src vcm_src
  unlet current
  meas tran current avg i($source) from=$&t_begin to=$&t_end
  echo "supply $source $&current"
end
let level_vdd = v(vdd)[0]
let level_refh = v(vrefh_s)[0]
let level_refl = v(vrefl_s)[0]
let level_cm = v(vcm_s)[0]
echo "levels $&level_vdd $&level_refh $&level_refl $&level_cm"

* DRIVER GATES
* Buffered driver and sampling controls in the middle of every clock period, for the overlap count.
echo "threshold $&half"
linearize v(xadc.pg9) v(xadc.pg8) v(xadc.pg7) v(xadc.pg6) v(xadc.pg5) v(xadc.pg4) v(xadc.pg3) v(xadc.pg2) v(xadc.pg1) v(xadc.pg0) v(xadc.ng9) v(xadc.ng8) v(xadc.ng7) v(xadc.ng6) v(xadc.ng5) v(xadc.ng4) v(xadc.ng3) v(xadc.ng2) v(xadc.ng1) v(xadc.ng0) v(xadc.ngd) v(xadc.sample_9a)
let t_mid = 31.25n
while t_mid < time[length(time)-1]
  let index = floor((t_mid - time[0])/(time[1] - time[0]) + 0.5)
  set levels = ""
  foreach node pg9 pg8 pg7 pg6 pg5 pg4 pg3 pg2 pg1 pg0 ng9 ng8 ng7 ng6 ng5 ng4 ng3 ng2 ng1 ng0 ngd sample_9a
    let level = v(xadc.$node)[index]
    set levels = "$levels $&level"
  end
  echo "gates $&t_mid $levels"
  let t_mid = t_mid + 31.25n
end
.endc
.end
