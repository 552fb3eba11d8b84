* SAR control in d_cosim, built from rtl/ by make. Bridges sit only in front of the kit buffers
* inside sar_adc, with every delay and edge set here.
abridge_in [clk_a rst_a q] [clk_d rst_d cmp_d] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p

actrl [clk_d rst_d cmp_d]
+ [sample_d sample_top_d hi7_d hi6_d hi5_d hi4_d hi3_d hi2_d hi1_d hi0_d
+  lo8_d lo7_d lo6_d lo5_d lo4_d lo3_d lo2_d lo1_d lo0_d clk_cmp_d
+  code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d valid_d]
+ null sar_ctrl
.model sar_ctrl d_cosim simulation="$ROOT/build/sar_ctrl_cosim.so" delay=100p

abridge_out [sample_d sample_top_d hi7_d hi6_d hi5_d hi4_d hi3_d hi2_d hi1_d hi0_d
+  lo8_d lo7_d lo6_d lo5_d lo4_d lo3_d lo2_d lo1_d lo0_d clk_cmp_d]
+ [sample_a sample_top_a ref_hi_n7_a ref_hi_n6_a ref_hi_n5_a ref_hi_n4_a ref_hi_n3_a ref_hi_n2_a
+  ref_hi_n1_a ref_hi_n0_a ref_lo8_a ref_lo7_a ref_lo6_a ref_lo5_a ref_lo4_a ref_lo3_a ref_lo2_a
+  ref_lo1_a ref_lo0_a clk_cmp_a] to_buffers
.model to_buffers dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

* Code and valid go to the bench only, at 0 V and 1 V for the code table.
abridge_code [code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d valid_d]
+ [code7_a code6_a code5_a code4_a code3_a code2_a code1_a code0_a valid_a] to_bench
.model to_bench dac_bridge out_low=0 out_high=1 t_rise=100p t_fall=100p
