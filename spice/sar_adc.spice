.subckt sar_adc vin vcm vrefh vrefl clk_cmp sample sample_top
+ ref_hi_n7 ref_hi_n6 ref_hi_n5 ref_hi_n4 ref_hi_n3 ref_hi_n2 ref_hi_n1 ref_hi_n0
+ ref_lo8 ref_lo7 ref_lo6 ref_lo5 ref_lo4 ref_lo3 ref_lo2 ref_lo1 ref_lo0
+ q vdd dvdd vss

* CONTROL BUFFERS ON DVDD (output first)
* One buffer a sampling gate, so that the nine gates open with the same edge.
xbuf_clk clk_cmp_a clk_cmp dvdd vss sg13g2_buf_1
xbuf_top sample_top_a sample_top dvdd vss sg13g2_buf_1
xbuf_s7 sample_7 sample dvdd vss sg13g2_buf_1
xbuf_s6 sample_6 sample dvdd vss sg13g2_buf_1
xbuf_s5 sample_5 sample dvdd vss sg13g2_buf_1
xbuf_s4 sample_4 sample dvdd vss sg13g2_buf_1
xbuf_s3 sample_3 sample dvdd vss sg13g2_buf_1
xbuf_s2 sample_2 sample dvdd vss sg13g2_buf_1
xbuf_s1 sample_1 sample dvdd vss sg13g2_buf_1
xbuf_s0 sample_0 sample dvdd vss sg13g2_buf_1
xbuf_sd sample_d sample dvdd vss sg13g2_buf_1
xbuf_p7 pg7 ref_hi_n7 dvdd vss sg13g2_buf_1
xbuf_p6 pg6 ref_hi_n6 dvdd vss sg13g2_buf_1
xbuf_p5 pg5 ref_hi_n5 dvdd vss sg13g2_buf_1
xbuf_p4 pg4 ref_hi_n4 dvdd vss sg13g2_buf_1
xbuf_p3 pg3 ref_hi_n3 dvdd vss sg13g2_buf_1
xbuf_p2 pg2 ref_hi_n2 dvdd vss sg13g2_buf_1
xbuf_p1 pg1 ref_hi_n1 dvdd vss sg13g2_buf_1
xbuf_p0 pg0 ref_hi_n0 dvdd vss sg13g2_buf_1
xbuf_n8 ngd ref_lo8 dvdd vss sg13g2_buf_1
xbuf_n7 ng7 ref_lo7 dvdd vss sg13g2_buf_1
xbuf_n6 ng6 ref_lo6 dvdd vss sg13g2_buf_1
xbuf_n5 ng5 ref_lo5 dvdd vss sg13g2_buf_1
xbuf_n4 ng4 ref_lo4 dvdd vss sg13g2_buf_1
xbuf_n3 ng3 ref_lo3 dvdd vss sg13g2_buf_1
xbuf_n2 ng2 ref_lo2 dvdd vss sg13g2_buf_1
xbuf_n1 ng1 ref_lo1 dvdd vss sg13g2_buf_1
xbuf_n0 ng0 ref_lo0 dvdd vss sg13g2_buf_1

* SAMPLING GATES
xss7 vin b7 sample_7 vdd vss sample_switch
xss6 vin b6 sample_6 vdd vss sample_switch
xss5 vin b5 sample_5 vdd vss sample_switch
xss4 vin b4 sample_4 vdd vss sample_switch
xss3 vin b3 sample_3 vdd vss sample_switch
xss2 vin b2 sample_2 vdd vss sample_switch
xss1 vin b1 sample_1 vdd vss sample_switch
xss0 vin b0 sample_0 vdd vss sample_switch
xssd vin bd sample_d vdd vss sample_switch

* REFERENCE DRIVERS
* Widths scale with the group down to 0.87 um, so every group settles in 0.3 ns or less on the
* 46 fF unit.
xdrv7 b7 pg7 ng7 vrefh vrefl vdd vss ref_driver wp=58.28u ngp=8 wn=23.32u ngn=4
xdrv6 b6 pg6 ng6 vrefh vrefl vdd vss ref_driver wp=29.14u ngp=4 wn=11.66u ngn=2
xdrv5 b5 pg5 ng5 vrefh vrefl vdd vss ref_driver wp=14.57u ngp=2 wn=5.83u ngn=1
xdrv4 b4 pg4 ng4 vrefh vrefl vdd vss ref_driver wp=7.29u ngp=1 wn=2.91u ngn=1
xdrv3 b3 pg3 ng3 vrefh vrefl vdd vss ref_driver wp=3.64u ngp=1 wn=1.46u ngn=1
xdrv2 b2 pg2 ng2 vrefh vrefl vdd vss ref_driver wp=1.89u ngp=1 wn=0.87u ngn=1
xdrv1 b1 pg1 ng1 vrefh vrefl vdd vss ref_driver wp=0.87u ngp=1 wn=0.87u ngn=1
xdrv0 b0 pg0 ng0 vrefh vrefl vdd vss ref_driver wp=0.87u ngp=1 wn=0.87u ngn=1
* The dummy never drives vrefh, so its PMOS gate is tied off to vdd.
xdrvd bd vdd ngd vrefh vrefl vdd vss ref_driver wp=0.87u ngp=1 wn=0.87u ngn=1

xcore b7 b6 b5 b4 b3 b2 b1 b0 bd top hold vcm clk_cmp_a sample_top_a q qb vdd vss sar_core

* ESTIMATED WIRE LOADS
* The routes inside the array are in the core's extraction. What is left is the stub from each
* group pin at the core's edge to its driver and sampling gate, about 20 um of Metal4.
cw_b7 b7 vss 5f
cw_b6 b6 vss 5f
cw_b5 b5 vss 5f
cw_b4 b4 vss 5f
cw_b3 b3 vss 5f
cw_b2 b2 vss 5f
cw_b1 b1 vss 5f
cw_b0 b0 vss 5f
cw_bd bd vss 5f
cw_sample_top sample_top_a vss 10f
cw_clk clk_cmp_a vss 5f
.ends sar_adc
