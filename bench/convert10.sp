Aubit-10 whole converter, one conversion of a chosen DC input after the calibration pass

* SUPPLIES AND REFERENCES
.include $ROOT/bench/supplies.inc

* INPUT
* The level vin is given on the command line (signoff sim --at vin=VOLTS).
vin_src vin_s 0 {vin}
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

.options method=gear reltol=1e-4
.save v(vin) v(vin_s) v(vrefh_s) v(vrefl_s) v(dvdd) v(valid_a) v(code9_a) v(code8_a) v(code7_a)
+ v(code6_a) v(code5_a) v(code4_a) v(code3_a) v(code2_a) v(code1_a) v(code0_a) v(xadc.sample_top_a)

.control
* The logic's outputs are all low at time zero, so there is no operating point and the run starts
* from zero. The warm-up frame and the calibration pass come first, and valid rises at the end of
* the first conversion after them.
tran 0.5n 3.1u uic
let half = v(dvdd)[0]/2

* CODE
let t_valid = -1
meas tran t_valid when v(valid_a)=0.5 rise=1
let t_from = t_valid - 800n
let t_sample = -1
meas tran t_sample when v(xadc.sample_top_a)=$&half fall=1 from=$&t_from to=$&t_valid
let t_read = t_valid + 5n
meas tran in_source find v(vin_s) at=$&t_sample
meas tran in_sampled find v(vin) at=$&t_sample
set bits = ""
foreach node code9_a code8_a code7_a code6_a code5_a code4_a code3_a code2_a code1_a code0_a
  let level = -1
  meas tran level find v($node) at=$&t_read
  set bits = "$bits $&level"
end
echo "conversion 1 source $&in_source sampled $&in_sampled bits $bits"
let ref_low = v(vrefl_s)[0]
let ref_high = v(vrefh_s)[0]
echo "references $&ref_low $&ref_high"
.endc
.end
