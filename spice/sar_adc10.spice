.subckt sar_adc10 vin vcm vrefh vrefl clk_cmp sample sample_top
+ ref_hi_n9 ref_hi_n8 ref_hi_n7 ref_hi_n6 ref_hi_n5 ref_hi_n4 ref_hi_n3 ref_hi_n2 ref_hi_n1 ref_hi_n0
+ ref_lo10 ref_lo9 ref_lo8 ref_lo7 ref_lo6 ref_lo5 ref_lo4 ref_lo3 ref_lo2 ref_lo1 ref_lo0
+ trim6 trim5 trim4 trim3 trim2 trim1 trim0 q vdd dvdd vss

* CONTROL BUFFERS ON DVDD (output first)
* One buffer a sampling gate, so that every gate opens with the same edge.
xbuf_clk clk_cmp_a clk_cmp dvdd vss sg13g2_buf_1
xbuf_top sample_top_a sample_top dvdd vss sg13g2_buf_1
xbuf_s9a sample_9a sample dvdd vss sg13g2_buf_1
xbuf_s9b sample_9b sample dvdd vss sg13g2_buf_1
xbuf_s8 sample_8 sample dvdd vss sg13g2_buf_1
xbuf_s7 sample_7 sample dvdd vss sg13g2_buf_1
xbuf_s6 sample_6 sample dvdd vss sg13g2_buf_1
xbuf_s5 sample_5 sample dvdd vss sg13g2_buf_1
xbuf_s4 sample_4 sample dvdd vss sg13g2_buf_1
xbuf_s3 sample_3 sample dvdd vss sg13g2_buf_1
xbuf_s2 sample_2 sample dvdd vss sg13g2_buf_1
xbuf_s1 sample_1 sample dvdd vss sg13g2_buf_1
xbuf_s0 sample_0 sample dvdd vss sg13g2_buf_1
xbuf_sd sample_d sample dvdd vss sg13g2_buf_1
xbuf_p9 pg9 ref_hi_n9 dvdd vss sg13g2_buf_1
xbuf_p8 pg8 ref_hi_n8 dvdd vss sg13g2_buf_1
xbuf_p7 pg7 ref_hi_n7 dvdd vss sg13g2_buf_1
xbuf_p6 pg6 ref_hi_n6 dvdd vss sg13g2_buf_1
xbuf_p5 pg5 ref_hi_n5 dvdd vss sg13g2_buf_1
xbuf_p4 pg4 ref_hi_n4 dvdd vss sg13g2_buf_1
xbuf_p3 pg3 ref_hi_n3 dvdd vss sg13g2_buf_1
xbuf_p2 pg2 ref_hi_n2 dvdd vss sg13g2_buf_1
xbuf_p1 pg1 ref_hi_n1 dvdd vss sg13g2_buf_1
xbuf_p0 pg0 ref_hi_n0 dvdd vss sg13g2_buf_1
xbuf_n10 ngd ref_lo10 dvdd vss sg13g2_buf_1
xbuf_n9 ng9 ref_lo9 dvdd vss sg13g2_buf_1
xbuf_n8 ng8 ref_lo8 dvdd vss sg13g2_buf_1
xbuf_n7 ng7 ref_lo7 dvdd vss sg13g2_buf_1
xbuf_n6 ng6 ref_lo6 dvdd vss sg13g2_buf_1
xbuf_n5 ng5 ref_lo5 dvdd vss sg13g2_buf_1
xbuf_n4 ng4 ref_lo4 dvdd vss sg13g2_buf_1
xbuf_n3 ng3 ref_lo3 dvdd vss sg13g2_buf_1
xbuf_n2 ng2 ref_lo2 dvdd vss sg13g2_buf_1
xbuf_n1 ng1 ref_lo1 dvdd vss sg13g2_buf_1
xbuf_n0 ng0 ref_lo0 dvdd vss sg13g2_buf_1
xbuf_t6 tg6 trim6 dvdd vss sg13g2_buf_1
xbuf_t5 tg5 trim5 dvdd vss sg13g2_buf_1
xbuf_t4 tg4 trim4 dvdd vss sg13g2_buf_1
xbuf_t3 tg3 trim3 dvdd vss sg13g2_buf_1
xbuf_t2 tg2 trim2 dvdd vss sg13g2_buf_1
xbuf_t1 tg1 trim1 dvdd vss sg13g2_buf_1
xbuf_t0 tg0 trim0 dvdd vss sg13g2_buf_1

* SAMPLING GATES
* The track phase is 281 ns. b9 gets a second gate, so its time constant a unit matches b8's. The
* 1 kOhm source on the whole array sets the rest: a full-scale hop at ss settles to 0.008 LSB, and
* to 0.014 LSB with one gate on b9, since a gate is far below its 5.2 kOhm worst near the ends.
xss9a vin b9 sample_9a vdd vss sample_switch
xss9b vin b9 sample_9b vdd vss sample_switch
xss8 vin b8 sample_8 vdd vss sample_switch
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
* The 8-bit sizes shifted down two groups: b9 with its buses is about 6.2 pF against the 8-bit b7's
* 6.6 pF, so the kick's return path is as before. After the MSB step at ss every plate is within
* 0.2 mV of its reference in 11.7 ns, the reference decoupling's own recovery, and the top plate in 3.4 ns.
xdrv9 b9 pg9 ng9 vrefh vrefl vdd vss ref_driver wp=58.28u ngp=8 wn=23.32u ngn=4
xdrv8 b8 pg8 ng8 vrefh vrefl vdd vss ref_driver wp=29.14u ngp=4 wn=11.66u ngn=2
xdrv7 b7 pg7 ng7 vrefh vrefl vdd vss ref_driver wp=14.57u ngp=2 wn=5.83u ngn=1
xdrv6 b6 pg6 ng6 vrefh vrefl vdd vss ref_driver wp=7.29u ngp=1 wn=2.91u ngn=1
xdrv5 b5 pg5 ng5 vrefh vrefl vdd vss ref_driver wp=3.64u ngp=1 wn=1.46u ngn=1
xdrv4 b4 pg4 ng4 vrefh vrefl vdd vss ref_driver wp=1.89u ngp=1 wn=0.87u ngn=1
xdrv3 b3 pg3 ng3 vrefh vrefl vdd vss ref_driver wp=0.87u ngp=1 wn=0.87u ngn=1
xdrv2 b2 pg2 ng2 vrefh vrefl vdd vss ref_driver wp=0.87u ngp=1 wn=0.87u ngn=1
xdrv1 b1 pg1 ng1 vrefh vrefl vdd vss ref_driver wp=0.87u ngp=1 wn=0.87u ngn=1
xdrv0 b0 pg0 ng0 vrefh vrefl vdd vss ref_driver wp=0.87u ngp=1 wn=0.87u ngn=1
* The dummy never drives vrefh, so its PMOS gate is tied off to vdd.
xdrvd bd vdd ngd vrefh vrefl vdd vss ref_driver wp=0.87u ngp=1 wn=0.87u ngn=1

* TRIM DRIVERS
* Both gates tied, so a trim plate is always driven: trim low puts vrefh on it, high vrefl. The
* largest group is 0.2 pF, so the smallest driver settles it within a few ns.
xdrvt6 t6 tg6 tg6 vrefh vrefl vdd vss ref_driver wp=0.87u ngp=1 wn=0.87u ngn=1
xdrvt5 t5 tg5 tg5 vrefh vrefl vdd vss ref_driver wp=0.87u ngp=1 wn=0.87u ngn=1
xdrvt4 t4 tg4 tg4 vrefh vrefl vdd vss ref_driver wp=0.87u ngp=1 wn=0.87u ngn=1
xdrvt3 t3 tg3 tg3 vrefh vrefl vdd vss ref_driver wp=0.87u ngp=1 wn=0.87u ngn=1
xdrvt2 t2 tg2 tg2 vrefh vrefl vdd vss ref_driver wp=0.87u ngp=1 wn=0.87u ngn=1
xdrvt1 t1 tg1 tg1 vrefh vrefl vdd vss ref_driver wp=0.87u ngp=1 wn=0.87u ngn=1
xdrvt0 t0 tg0 tg0 vrefh vrefl vdd vss ref_driver wp=0.87u ngp=1 wn=0.87u ngn=1

xcore b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bd t6 t5 t4 t3 t2 t1 t0 top hold vcm clk_cmp_a sample_top_a q qb
+ vdd vss sar_core10

* ESTIMATED WIRE LOADS
* The routes inside the core are in sar_core10. What is left is the stub from each pin at the
* core's edge to its driver and sampling gates, about 20 um of Metal4.
cw_b9 b9 vss 5f
cw_b8 b8 vss 5f
cw_b7 b7 vss 5f
cw_b6 b6 vss 5f
cw_b5 b5 vss 5f
cw_b4 b4 vss 5f
cw_b3 b3 vss 5f
cw_b2 b2 vss 5f
cw_b1 b1 vss 5f
cw_b0 b0 vss 5f
cw_bd bd vss 5f
cw_t6 t6 vss 5f
cw_t5 t5 vss 5f
cw_t4 t4 vss 5f
cw_t3 t3 vss 5f
cw_t2 t2 vss 5f
cw_t1 t1 vss 5f
cw_t0 t0 vss 5f
cw_sample_top sample_top_a vss 10f
cw_clk clk_cmp_a vss 5f
.ends sar_adc10
