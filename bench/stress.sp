Aubit top-plate switch and comparator input pair: largest voltage across a device over full-scale steps

* SUPPLIES AND REFERENCES
.include $ROOT/bench/supplies.inc

* INPUT
* A warm-up conversion at VREFL, then one at VREFH and one at VREFL, so the two track phases start
* with a full-scale step of the bottom plates, up and then down. Each level changes 700 ns into its
* conversion, long after the sampling instant.
vin_src vin_s 0 pwl(0 {vrefl} 0.7u {vrefl} 0.71u {vrefh} 1.7u {vrefh} 1.71u {vrefl})
rin vin_s vin 1k

* CLOCK AND RESET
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

* NODES OF THE JUDGED DEVICES
* Both cm_switch instances (top plate and hold) and the comparator's input pair. The core is the
* extracted netlist, which is flat and names an inner net instance_net. bench/stress_post.tcl
* reads the table that wrdata writes.
.save v(vdd) v(vcm) v(xadc.top) v(xadc.hold) v(xadc.sample_top_a)
+ v(xadc.xcore.xsw_top_gate) v(xadc.xcore.xsw_top_base) v(xadc.xcore.xsw_top_casc)
+ v(xadc.xcore.xsw_top_boost) v(xadc.xcore.xsw_top_pgate) v(xadc.xcore.xsw_top_enb)
+ v(xadc.xcore.xsw_hold_gate) v(xadc.xcore.xsw_hold_base) v(xadc.xcore.xsw_hold_casc)
+ v(xadc.xcore.xsw_hold_boost) v(xadc.xcore.xsw_hold_pgate) v(xadc.xcore.xsw_hold_enb)
+ v(xadc.xcore.xcmp_dip) v(xadc.xcore.xcmp_din) v(xadc.xcore.xcmp_tail)

.control
tran 0.5n 3.1u uic
set wr_vecnames
set wr_singlescale
option numdgt = 6
wrdata stress.dat v(vdd) v(vcm) v(xadc.top) v(xadc.hold) v(xadc.sample_top_a)
+ v(xadc.xcore.xsw_top_gate) v(xadc.xcore.xsw_top_base) v(xadc.xcore.xsw_top_casc)
+ v(xadc.xcore.xsw_top_boost) v(xadc.xcore.xsw_top_pgate) v(xadc.xcore.xsw_top_enb)
+ v(xadc.xcore.xsw_hold_gate) v(xadc.xcore.xsw_hold_base) v(xadc.xcore.xsw_hold_casc)
+ v(xadc.xcore.xsw_hold_boost) v(xadc.xcore.xsw_hold_pgate) v(xadc.xcore.xsw_hold_enb)
+ v(xadc.xcore.xcmp_dip) v(xadc.xcore.xcmp_din) v(xadc.xcore.xcmp_tail)
let top_min = vecmin(v(xadc.top))
let top_max = vecmax(v(xadc.top))
echo "top plate between $&top_min V and $&top_max V"
.endc
.end
