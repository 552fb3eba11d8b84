* 10-bit converter driven through its own buffers by bench controls, one MSB trial a microsecond:
* 281.25 ns of track, top plate open, sampling gates open one period later, MSB trial one period
* after that, one evaluation period, then every driver off until the next track. The trim stays at
* its mid code, t6 on vrefh and the rest on vrefl, so hold does not move.

* SUPPLIES AND REFERENCES
.include $ROOT/bench/supplies.inc
rin vin_s vin 1k

* CONTROLS
vsample_top sample_top 0 pulse({vdd} 0 281.25n 0.5n 0.5n 718.25n 1u)
vsample sample 0 pulse({vdd} 0 312.5n 0.5n 0.5n 687.25n 1u)
vhi9 hi9 0 pulse({vdd} 0 343.75n 0.5n 0.5n 93.25n 1u)
vlo_rest lo_rest 0 pulse(0 {vdd} 343.75n 0.5n 0.5n 93.25n 1u)
vclk_cmp clk_cmp 0 pulse(0 {vdd} 375n 0.5n 0.5n 30.75n 1u)

xadc vin vcm vrefh vrefl clk_cmp sample sample_top
+ hi9 dvdd dvdd dvdd dvdd dvdd dvdd dvdd dvdd dvdd
+ lo_rest 0 lo_rest lo_rest lo_rest lo_rest lo_rest lo_rest lo_rest lo_rest lo_rest
+ 0 dvdd dvdd dvdd dvdd dvdd dvdd
+ q vdd dvdd 0 sar_adc10
cw_q q 0 5f

.include $ROOT/spice/sar_adc10.spice
.include $ROOT/spice/sar_core10.spice
.options method=gear reltol=1e-4
