Aubit sampling and top-plate switches: on-resistance, injection step and off-state leakage
.options method=gear reltol=1e-4

* SUPPLIES AND COMMON MODE
vdd vdd 0 {vdd}
vdvdd dvdd 0 {vdd}
vcm_src vcm_s 0 {vcm}
rcm vcm_s vcm 20
ccm vcm 0 100p

* CONTROL EDGES
* The sweep window is 450 ns. The swept cm_switch is on for 405 ns of it, close to the track
* window, and off for the rest while its bootstrap capacitor recharges.
vctl_on ctl_on_s 0 dc {vdd}
rctl_on ctl_on_s ctl_on 50
vctl_off ctl_off_s 0 dc 0
rctl_off ctl_off_s ctl_off 50
vctl_cm ctl_cm_s 0 pulse(0 {vdd} 60n 0.5n 0.5n 405n 450n)
rctl_cm ctl_cm_s ctl_cm 50
vctl_top ctl_top_s 0 pwl(0 {vdd} 50n {vdd} 50.5n 0 200n 0 200.5n {vdd} 606n {vdd} 606.5n 0)
rctl_top ctl_top_s ctl_top 50
vctl_sample ctl_sample_s 0 pwl(0 {vdd} 637.25n {vdd} 637.75n 0)
rctl_sample ctl_sample_s ctl_sample 50

xbuf_on en_on ctl_on dvdd 0 sg13g2_buf_1
xbuf_off en_off ctl_off dvdd 0 sg13g2_buf_1
xbuf_cm en_cm ctl_cm dvdd 0 sg13g2_buf_1
xbuf_top sample_top ctl_top dvdd 0 sg13g2_buf_1
xbuf_clk clk_cmp ctl_off dvdd 0 sg13g2_buf_1

* ON-RESISTANCE
* Each path runs from the input level plus 20 mV through 1 kOhm and the switch back to the
* level, and the resistance is the voltage across the switch over the current in the path.
* The sampling gate is static, so it is swept in DC in 10 mV steps. The top-plate switch needs
* its bootstrap cycle, so it steps through seventeen levels in transient, one a window.
vsweep_sample sweep_sample 0 dc 0.2
vprobe_sample probe_sample sweep_sample dc 20m
rtest_sample probe_sample sample_out 1k
rin_sample sweep_sample sample_in 1k
xsample sample_in sample_out en_on vdd 0 sample_switch
xload_sample vcm sample_out vcm vcm vcm vcm vcm vcm vcm vcm cdac

vsweep sweep 0 pwl(0 0.2 499n 0.20 500n 0.25 949n 0.25 950n 0.30 1399n 0.30 1400n 0.35 1849n
+ 0.35 1850n 0.40 2299n 0.40 2300n 0.45 2749n 0.45 2750n 0.50 3199n 0.50 3200n 0.55 3649n 0.55
+ 3650n 0.60 4099n 0.60 4100n 0.65 4549n 0.65 4550n 0.70 4999n 0.70 5000n 0.75 5449n 0.75 5450n
+ 0.80 5899n 0.80 5900n 0.85 6349n 0.85 6350n 0.90 6799n 0.90 6800n 0.95 7249n 0.95 7250n 1.00)
rsrc_cm sweep cm_vcm 20
ccm_sweep cm_vcm 0 100p
vprobe_cm probe_cm cm_vcm dc 20m
rtest_cm probe_cm cm_top 1k
xcm cm_top cm_vcm en_cm vdd 0 cm_switch
xload_cm cm_top 0 vcm_hold

* Known 5 kOhm through the same measurement in both analyses, to catch a sign or scale slip.
vprobe_ref probe_ref sweep dc 20m
rtest_ref probe_ref ref_out 1k
rknown ref_out ref_in 5k
rin_ref sweep ref_in 1k

* Steady-state windows of the swept cm_switch, on and off, away from its edges.
vmask_on mask_on 0 pulse(0 1 120n 0.1n 0.1n 340n 450n)
vmask_off mask_off 0 pulse(0 1 485n 0.1n 0.1n 22n 450n)

* INJECTION
* Array on one cm_switch and the matched hold on the other, as in sar_core, with every bottom
* plate following vin at VCM until sample falls one cycle after sample_top. sample_top starts
* high so that the top plate and hold have a DC path, then opens once to charge the bootstrap
* capacitors before the measured track window.
vin_src vin_s 0 {vcm}
rin vin_s vin 1k
xcore b7 b6 b5 b4 b3 b2 b1 b0 bd top hold vcm clk_cmp sample_top q qb vdd 0 sar_core
xbuf_s7 sample_7 ctl_sample dvdd 0 sg13g2_buf_1
xbuf_s6 sample_6 ctl_sample dvdd 0 sg13g2_buf_1
xbuf_s5 sample_5 ctl_sample dvdd 0 sg13g2_buf_1
xbuf_s4 sample_4 ctl_sample dvdd 0 sg13g2_buf_1
xbuf_s3 sample_3 ctl_sample dvdd 0 sg13g2_buf_1
xbuf_s2 sample_2 ctl_sample dvdd 0 sg13g2_buf_1
xbuf_s1 sample_1 ctl_sample dvdd 0 sg13g2_buf_1
xbuf_s0 sample_0 ctl_sample dvdd 0 sg13g2_buf_1
xbuf_sd sample_d ctl_sample dvdd 0 sg13g2_buf_1
xss7 vin b7 sample_7 vdd 0 sample_switch
xss6 vin b6 sample_6 vdd 0 sample_switch
xss5 vin b5 sample_5 vdd 0 sample_switch
xss4 vin b4 sample_4 vdd 0 sample_switch
xss3 vin b3 sample_3 vdd 0 sample_switch
xss2 vin b2 sample_2 vdd 0 sample_switch
xss1 vin b1 sample_1 vdd 0 sample_switch
xss0 vin b0 sample_0 vdd 0 sample_switch
xssd vin bd sample_d vdd 0 sample_switch
.include $ROOT/spice/sar_core.spice

* The comparator's output latch holds either state with clk_cmp low. A starting guess on its
* outputs lets the operating point converge instead of falling back to a transient one.
.nodeset v(q)=0 v(qb)=1

* OFF-STATE LEAKAGE
* Sampling gates held open with vin at one end of the range and the plate driven to the far
* reference, and the top-plate switch open with the top plate at either reference.
vleak_hi_in leak_hi_s 0 dc 0.98
rleak_hi leak_hi_s leak_hi_in 1k
vplate_lo plate_lo_s 0 dc 0.2
rplate_lo plate_lo_s plate_lo 20
xsample_hi leak_hi_in plate_lo en_off vdd 0 sample_switch

vleak_lo_in leak_lo_s 0 dc 0.22
rleak_lo leak_lo_s leak_lo_in 1k
vplate_hi plate_hi_s 0 dc 1.0
rplate_hi plate_hi_s plate_hi 20
xsample_lo leak_lo_in plate_hi en_off vdd 0 sample_switch

vtop_lo top_lo_s 0 dc 0.2
rtop_lo top_lo_s top_lo 20
xcm_lo top_lo vcm en_off vdd 0 cm_switch
vtop_hi top_hi_s 0 dc 1.0
rtop_hi top_hi_s top_hi 20
xcm_hi top_hi vcm en_off vdd 0 cm_switch

.control
save v(sweep_sample) v(sample_in) v(sample_out) i(vprobe_sample)
+ v(sweep) v(cm_vcm) v(cm_top) i(vprobe_cm) v(ref_in) v(ref_out) i(vprobe_ref)
+ v(mask_on) v(mask_off) v(vdd) v(vcm_s)
+ v(xcm.gate) v(xcm.boost) v(xcm.base) v(xcm.casc) v(xcm.pgate)
+ v(top) v(hold) v(sample_top) i(vleak_hi_in) i(vleak_lo_in) i(vtop_lo) i(vtop_hi)

* SAMPLING GATE
dc vsweep_sample 0.2 1.0 0.01
let sample_ron = (v(sample_out) - v(sample_in))/(-i(vprobe_sample))
let ref_ron = (v(ref_out) - v(ref_in))/(-i(vprobe_ref))
let level = v(sweep_sample)
let points = length(sample_ron)
let k = 0
while k < points
  let sample_kohm = sample_ron[k]/1e3
  let level_k = level[k]
  echo "ron at $&level_k V: sample_switch $&sample_kohm kOhm"
  let k = k + 1
end
let ref_error = vecmax(abs(ref_ron/5e3 - 1))
if points <> 81 or vecmin(sample_ron) <= 0
  echo "sampling gate sweep is incomplete or its current has the wrong sign"
else
  if ref_error > 0.01
    echo "on-resistance measurement reads the known 5 kOhm $&ref_error off, so it is not trusted"
  else
    let sample_ron_max_kohm = vecmax(sample_ron)/1e3
    echo "sample_ron_max_kohm = $&sample_ron_max_kohm"
  end
end

* TOP-PLATE SWITCH
tran 0.5n 7700n
set failed = 0
let cm_ron = (v(cm_top) - v(cm_vcm))/(-i(vprobe_cm))
let ref_ron = (v(ref_out) - v(ref_in))/(-i(vprobe_ref))
let cm_ron_max = 0
let ref_error = 0
let cm_ron_vcm = -1
let k = 0
while k < 17
  let t_read = 460e-9 + 450e-9*k
  let level = -1
  let cm_point = -1
  let ref_point = -1
  meas tran level find v(sweep) at=$&t_read
  meas tran cm_point find cm_ron at=$&t_read
  meas tran ref_point find ref_ron at=$&t_read
  if cm_point <= 0 or ref_point <= 0 or level < 0
    echo "on-resistance at point $&k was not measured"
    set failed = 1
  else
    let cm_kohm = cm_point/1e3
    echo "ron at $&level V: cm_switch $&cm_kohm kOhm"
    let cm_ron_max = max(cm_ron_max, cm_point)
    let ref_error = max(ref_error, abs(ref_point/5e3 - 1))
    if abs(level - v(vcm_s)[0]) < 1e-3
      let cm_ron_vcm = cm_point
    end
  end
  let k = k + 1
end
if ref_error > 0.01
  echo "on-resistance measurement reads the known 5 kOhm $&ref_error off, so it is not trusted"
  set failed = 1
end
if $failed = 0
  let cm_ron_max_kohm = cm_ron_max/1e3
  echo "cm_ron_max_kohm = $&cm_ron_max_kohm"
  if cm_ron_vcm > 0
    let cm_ron_vcm_kohm = cm_ron_vcm/1e3
    echo "cm_ron_vcm_kohm = $&cm_ron_vcm_kohm"
  end
end

* BOOTSTRAP STRESS
* Only the gate and the boosted plate leave the rails, so the pairs that can exceed vdd all
* include one of them. The switch works at VCM alone, and that window is the figure. Above
* about 0.8 V, outside that use, the PMOS gate no longer follows base and the cascode takes more
* than vdd. The log prints that range too.
let at_vcm = 1 - min(1, abs(v(sweep) - v(vcm_s)[0])*1e4)
let steady = (v(mask_on) + v(mask_off))*at_vcm
let steady_range = v(mask_on) + v(mask_off)
let stress = abs(v(xcm.gate) - v(cm_top))
let stress = max(stress, abs(v(xcm.gate) - v(cm_vcm)))
let stress = max(stress, abs(v(xcm.gate) - v(xcm.base)))
let stress = max(stress, abs(v(xcm.gate) - v(xcm.casc)))
let stress = max(stress, abs(v(xcm.gate) - v(xcm.pgate)))
let stress = max(stress, abs(v(xcm.gate) - v(vdd)))
let stress = max(stress, abs(v(xcm.boost) - v(xcm.base)))
let stress = max(stress, abs(v(xcm.boost) - v(xcm.pgate)))
let stress = max(stress, abs(v(xcm.boost) - v(xcm.gate)))
let stress = max(stress, abs(v(xcm.boost) - v(vdd)))
if vecmax(steady) < 0.5
  echo "bootstrap stress window at VCM is empty"
else
  let cm_stress_max_v = vecmax(stress*steady)
  let stress_range = vecmax(stress*steady_range)
  let supply = v(vdd)[0]
  echo "cm_stress_max_v = $&cm_stress_max_v"
  echo "bootstrap stress at vdd $&supply V: $&cm_stress_max_v V at VCM, $&stress_range V swept"
end

* INJECTION STEP
let half = v(vdd)[0]/2
let t_open = -1
let diff_before = 1e3
let diff_after = 1e3
meas tran t_open when v(sample_top)=$&half fall=2
if t_open > 0
  let t_before = t_open - 2e-9
  let t_after = t_open + 28e-9
  let top_hold = v(top) - v(hold)
  meas tran diff_before find top_hold at=$&t_before
  meas tran diff_after find top_hold at=$&t_after
end
if t_open <= 0 or abs(diff_before) >= 1e3 or abs(diff_after) >= 1e3
  echo "injection step was not measured"
else
  let inject_step_mv = (diff_after - diff_before)*1e3
  let top_before = 0
  let top_after = 0
  meas tran top_before find v(top) at=$&t_before
  meas tran top_after find v(top) at=$&t_after
  let top_step_mv = (top_after - top_before)*1e3
  echo "inject_step_mv = $&inject_step_mv"
  echo "top plate alone steps $&top_step_mv mV, the rest is common to hold"
end

* OFF-STATE LEAKAGE
let t_leak = 7690e-9
let leak_hi = 1
let leak_lo = 1
let cm_leak_lo = 1
let cm_leak_hi = 1
meas tran leak_hi find i(vleak_hi_in) at=$&t_leak
meas tran leak_lo find i(vleak_lo_in) at=$&t_leak
meas tran cm_leak_lo find i(vtop_lo) at=$&t_leak
meas tran cm_leak_hi find i(vtop_hi) at=$&t_leak
if abs(leak_hi) >= 1 or abs(leak_lo) >= 1 or abs(cm_leak_lo) >= 1 or abs(cm_leak_hi) >= 1
  echo "off-state leakage was not measured"
else
  let leak_hi_na = leak_hi*1e9
  let leak_lo_na = leak_lo*1e9
  let cm_leak_lo_na = cm_leak_lo*1e9
  let cm_leak_hi_na = cm_leak_hi*1e9
  echo "leakage from vin: $&leak_hi_na nA at 0.98 V, $&leak_lo_na nA at 0.22 V"
  echo "leakage into the open top plate: $&cm_leak_lo_na nA at 0.2 V, $&cm_leak_hi_na nA at 1.0 V"
  let off_leak_na = max(abs(leak_hi_na), abs(leak_lo_na))
  let cm_off_leak_na = max(abs(cm_leak_lo_na), abs(cm_leak_hi_na))
  echo "off_leak_na = $&off_leak_na"
  echo "cm_off_leak_na = $&cm_off_leak_na"
end
.endc
.end
