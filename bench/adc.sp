Aubit whole converter, eight mid-code DC inputs with sar_ctrl in d_cosim

* SUPPLIES AND REFERENCES
.include $ROOT/bench/supplies.inc

* INPUT
* Code centres 0.2 V + (code + 0.5) 3.125 mV for codes 5, 250, 42, 213, 85, 171, 127, 128, after a
* warm-up at 1.05 V, above VREFH, so every run also converts an input outside the range and then
* hops 0.83 V to the first code. Each level changes 700 ns into its conversion, long after the
* sampling instant.
.param lsb = {(vrefh - vrefl)/256}
.param v0 = {vrefh + 16*lsb} v1 = {vrefl + 5.5*lsb} v2 = {vrefl + 250.5*lsb} v3 = {vrefl + 42.5*lsb}
.param v4 = {vrefl + 213.5*lsb} v5 = {vrefl + 85.5*lsb} v6 = {vrefl + 171.5*lsb} v7 = {vrefl + 127.5*lsb}
.param v8 = {vrefl + 128.5*lsb}
vin_src vin_s 0 pwl(0 {v0} 0.7u {v0} 0.71u {v1} 1.7u {v1} 1.71u {v2} 2.7u {v2} 2.71u {v3} 3.7u {v3}
+ 3.71u {v4} 4.7u {v4} 4.71u {v5} 5.7u {v5} 5.71u {v6} 6.7u {v6} 6.71u {v7} 7.7u {v7} 7.71u {v8})
rin vin_s vin 1k

* CLOCK AND RESET
* 32 MHz, rising edges at 15.6 ns plus whole periods, released from reset before the second edge.
vclk clk_s 0 pulse(0 {vdd} 15.625n 0.5n 0.5n 15.125n 31.25n)
rclk clk_s clk_a 50
cclk clk_a 0 5f
vrst rst_a 0 pwl(0 0 35n 0 35.5n {vdd})

.include $ROOT/bench/adc_control.inc
.include $ROOT/spice/sar_adc.spice
.include $ROOT/spice/sar_core.spice

* CONVERTER
xadc vin vcm vrefh vrefl clk_cmp_a sample_a sample_top_a
+ ref_hi_n7_a ref_hi_n6_a ref_hi_n5_a ref_hi_n4_a ref_hi_n3_a ref_hi_n2_a ref_hi_n1_a ref_hi_n0_a
+ ref_lo8_a ref_lo7_a ref_lo6_a ref_lo5_a ref_lo4_a ref_lo3_a ref_lo2_a ref_lo1_a ref_lo0_a
+ q vdd dvdd 0 sar_adc
cw_q q 0 5f

.options method=gear reltol=1e-4
.save v(vin) v(vin_s) v(vrefh_s) v(vrefl_s) v(dvdd) v(valid_a) v(code7_a) v(code6_a) v(code5_a) v(code4_a)
+ v(code3_a) v(code2_a) v(code1_a) v(code0_a) v(xadc.sample_top_a) v(xadc.sample_7)
+ v(xadc.pg7) v(xadc.pg6) v(xadc.pg5) v(xadc.pg4) v(xadc.pg3) v(xadc.pg2) v(xadc.pg1) v(xadc.pg0)
+ v(xadc.ng7) v(xadc.ng6) v(xadc.ng5) v(xadc.ng4) v(xadc.ng3) v(xadc.ng2) v(xadc.ng1) v(xadc.ng0) v(xadc.ngd)
+ i(vdd) i(vrefh_src) i(vrefl_src) i(vcm_src) v(vdd) v(vcm_s)

.control
* The logic's outputs are all low at time zero, which leaves the top plate and hold floating, so
* there is no operating point. The run starts from zero instead, and the warm-up conversion settles
* every node and the comparator's latch.
tran 0.5n 9.1u uic
let half = v(dvdd)[0]/2

* CODES
* Read each valid conversion's code 5 ns after valid rises, with the input level sampled at its own
* sampling instant (the fall of sample_top one conversion earlier than valid's count).
let n = 1
while n <= 8
  let fall = n + 1
  unlet t_valid t_sample in_source in_sampled c7 c6 c5 c4 c3 c2 c1 c0
  meas tran t_valid when v(valid_a)=0.5 rise=$&n
  meas tran t_sample when v(xadc.sample_top_a)=$&half fall=$&fall
  let t_read = t_valid + 5n
  meas tran in_source find v(vin_s) at=$&t_sample
  meas tran in_sampled find v(vin) at=$&t_sample
  meas tran c7 find v(code7_a) at=$&t_read
  meas tran c6 find v(code6_a) at=$&t_read
  meas tran c5 find v(code5_a) at=$&t_read
  meas tran c4 find v(code4_a) at=$&t_read
  meas tran c3 find v(code3_a) at=$&t_read
  meas tran c2 find v(code2_a) at=$&t_read
  meas tran c1 find v(code1_a) at=$&t_read
  meas tran c0 find v(code0_a) at=$&t_read
  echo "conversion $&n source $&in_source sampled $&in_sampled bits $&c7 $&c6 $&c5 $&c4 $&c3 $&c2 $&c1 $&c0"
  let n = n + 1
end
let ref_low = v(vrefl_s)[0]
let ref_high = v(vrefh_s)[0]
echo "references $&ref_low $&ref_high"

* POWER
* Average source currents over seven whole conversion periods, between the second and the ninth
* sampling instants. bench/adc_bench.tcl turns them into power.
unlet t_first t_last
meas tran t_first when v(xadc.sample_top_a)=$&half fall=2
meas tran t_last when v(xadc.sample_top_a)=$&half fall=9
foreach source vdd vrefh_src vrefl_src vcm_src
  unlet current
  meas tran current avg i($source) from=$&t_first to=$&t_last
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
linearize v(xadc.pg7) v(xadc.pg6) v(xadc.pg5) v(xadc.pg4) v(xadc.pg3) v(xadc.pg2) v(xadc.pg1) v(xadc.pg0) v(xadc.ng7) v(xadc.ng6) v(xadc.ng5) v(xadc.ng4) v(xadc.ng3) v(xadc.ng2) v(xadc.ng1) v(xadc.ng0) v(xadc.ngd) v(xadc.sample_7)
let t_mid = 31.25n
while t_mid < time[length(time)-1]
  let index = floor((t_mid - time[0])/(time[1] - time[0]) + 0.5)
  set levels = ""
  foreach node pg7 pg6 pg5 pg4 pg3 pg2 pg1 pg0 ng7 ng6 ng5 ng4 ng3 ng2 ng1 ng0 ngd sample_7
    let level = v(xadc.$node)[index]
    set levels = "$levels $&level"
  end
  echo "gates $&t_mid $levels"
  let t_mid = t_mid + 31.25n
end
.endc
.end
