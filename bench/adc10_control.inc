* Conversion and calibration control in d_cosim with one calibration pass, built from rtl/ by make.
* Bridges sit only in front of the kit buffers inside sar_adc10, with every delay and edge set here.
* trim_use is held low, so the control calibrates after its warm-up frame.
abridge_in [clk_a rst_a q] [clk_d rst_d cmp_d] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p

actrl [clk_d rst_d cmp_d zero_d zero_d zero_d zero_d zero_d zero_d zero_d zero_d]
+ [sample_d sample_top_d hi9_d hi8_d hi7_d hi6_d hi5_d hi4_d hi3_d hi2_d hi1_d hi0_d
+  lo10_d lo9_d lo8_d lo7_d lo6_d lo5_d lo4_d lo3_d lo2_d lo1_d lo0_d
+  trim6_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d clk_cmp_d
+  code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d
+  valid_d ready_d cal_limit_d]
+ null sar_ctrl10
.model sar_ctrl10 d_cosim simulation="$ROOT/build/sar_ctrl10_one_pass_cosim.so" delay=100p
azero zero_d logic_zero
.model logic_zero d_pulldown

abridge_out [sample_d sample_top_d hi9_d hi8_d hi7_d hi6_d hi5_d hi4_d hi3_d hi2_d hi1_d hi0_d
+  lo10_d lo9_d lo8_d lo7_d lo6_d lo5_d lo4_d lo3_d lo2_d lo1_d lo0_d
+  trim6_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d clk_cmp_d]
+ [sample_a sample_top_a ref_hi_n9_a ref_hi_n8_a ref_hi_n7_a ref_hi_n6_a ref_hi_n5_a ref_hi_n4_a
+  ref_hi_n3_a ref_hi_n2_a ref_hi_n1_a ref_hi_n0_a ref_lo10_a ref_lo9_a ref_lo8_a ref_lo7_a ref_lo6_a
+  ref_lo5_a ref_lo4_a ref_lo3_a ref_lo2_a ref_lo1_a ref_lo0_a
+  trim6_a trim5_a trim4_a trim3_a trim2_a trim1_a trim0_a clk_cmp_a] to_buffers
.model to_buffers dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

* Code, valid, ready, cal_limit and a copy of the trim lines go to the bench only, at 0 V and 1 V.
abridge_code [code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d
+  valid_d ready_d cal_limit_d trim6_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d]
+ [code9_a code8_a code7_a code6_a code5_a code4_a code3_a code2_a code1_a code0_a
+  valid_a ready_a cal_limit_a trim6_b trim5_b trim4_b trim3_b trim2_b trim1_b trim0_b] to_bench
.model to_bench dac_bridge out_low=0 out_high=1 t_rise=100p t_fall=100p
