* Converter driven through its own buffers by bench controls, one MSB trial a microsecond: track,
* top plate open at 406 ns, sampling gates open one period later, MSB trial one period after that,
* one evaluation period, then every driver off until the next track.

* SUPPLIES AND REFERENCES
.include $ROOT/bench/supplies.inc
rin vin_s vin 1k

* CONTROLS
vsample_top sample_top 0 pulse({vdd} 0 406.25n 0.5n 0.5n 593.25n 1u)
vsample sample 0 pulse({vdd} 0 437.5n 0.5n 0.5n 562n 1u)
vhi7 hi7 0 pulse({vdd} 0 468.75n 0.5n 0.5n 93.25n 1u)
vlo_rest lo_rest 0 pulse(0 {vdd} 468.75n 0.5n 0.5n 93.25n 1u)
vclk_cmp clk_cmp 0 pulse(0 {vdd} 500n 0.5n 0.5n 30.75n 1u)

xadc vin vcm vrefh vrefl clk_cmp sample sample_top
+ hi7 dvdd dvdd dvdd dvdd dvdd dvdd dvdd
+ lo_rest 0 lo_rest lo_rest lo_rest lo_rest lo_rest lo_rest lo_rest
+ q vdd dvdd 0 sar_adc
cw_q q 0 5f

.include $ROOT/spice/sar_adc.spice
.include $ROOT/spice/sar_core.spice
.options method=gear reltol=1e-4
