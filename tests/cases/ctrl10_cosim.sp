10-bit SAR control in d_cosim: warm-up, 32 calibration passes and conversions, then a loaded trim code

.param vdd=1.2

* STIMULUS
* Clock edges cross mid-rail at 10.25 ns + n x 31.25 ns. The edge at 10.25 ns applies reset, and
* the edge at 41.5 ns opens cycle 0 of the warm-up frame, so cycle c of frame f opens at
* 41.5 ns + f x 1000 ns + c x 31.25 ns. A second reset, in cycle 20 of frame 35, is released
* before frame 36 with trim_use high and trim_in at 42.
vclk clk 0 pulse(0 {vdd} 10n 0.5n 0.5n 15.125n 31.25n)
vrst rst_n 0 pwl(0 0 30n 0 30.5n {vdd} 35671.5n {vdd} 35672n 0 36030n 0 36030.5n {vdd})
vuse trim_use 0 pwl(0 0 35000n 0 35000.5n {vdd})
vlow low 0 0
vhigh high 0 {vdd}

* cmp moves 15 ns into each clk_cmp cycle. It stays high through the warm-up frame, as with top
* and hold still away from VCM, and from frame 1 on every frame answers 1011001 011 to its
* evaluations. Every pass then finds 89, the calibrated code is 90, and a conversion gives
* 0100110100 (308).
vcmp cmp 0 pwl(0 {vdd} 1041.5n {vdd} 1369n {vdd} 1369.5n 0 1431.5n 0 1432n {vdd}
+ 1556.5n {vdd} 1557n 0 1681.5n 0 1682n {vdd} 1744n {vdd} 1744.5n 0 1806.5n 0 1807n {vdd}
+ 2041.5n {vdd}) r=1041.5n

* CONTROLLER
* A second Verilator instance in one deck crashes ngspice-45 at setup, so the one-pass library
* has its own deck.
ain [clk rst_n cmp trim_use low high] [dclk drst_n dcmp duse dlow dhigh] to_digital
.model to_digital adc_bridge in_low=0.6 in_high=0.6 rise_delay=10p fall_delay=10p

adut [dclk drst_n dcmp duse dlow dhigh dlow dhigh dlow dhigh dlow]
+ [dsample dsample_top dh9 dh8 dh7 dh6 dh5 dh4 dh3 dh2 dh1 dh0
+  dl10 dl9 dl8 dl7 dl6 dl5 dl4 dl3 dl2 dl1 dl0 dt6 dt5 dt4 dt3 dt2 dt1 dt0 dclk_cmp
+  dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0 dvalid dready dcal_limit]
+ null ctrl
.model ctrl d_cosim simulation="../../build/sar_ctrl10_cosim.so" delay=100p

aout [dsample dsample_top dh9 dh8 dh7 dh6 dh5 dh4 dh3 dh2 dh1 dh0
+  dl10 dl9 dl8 dl7 dl6 dl5 dl4 dl3 dl2 dl1 dl0 dt6 dt5 dt4 dt3 dt2 dt1 dt0 dclk_cmp
+  dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0 dvalid dready dcal_limit]
+ [sample sample_top h9 h8 h7 h6 h5 h4 h3 h2 h1 h0
+  l10 l9 l8 l7 l6 l5 l4 l3 l2 l1 l0 t6 t5 t4 t3 t2 t1 t0 clk_cmp
+  c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 valid ready cal_limit] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

.control
save sample sample_top h9 h8 h7 h6 h5 h4 h3 h2 h1 h0 l10 l9 l8 l7 l6 l5 l4 l3 l2 l1 l0
+ t6 t5 t4 t3 t2 t1 t0 clk_cmp c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 valid ready cal_limit
* Digital edges set breakpoints of their own, so a 1 ns step keeps every crossing within 0.1 ns.
tran 1n 38100n 0 1n
let half = 0.6
let failures = 0
let period = 31.25e-9
let origin = 41.5e-9

* RESET STATE
* Sampled after each reset edge and before its release: track, every driver off, trim at 64.
foreach time 25n 36020n
  foreach node sample sample_top h9 h8 h7 h6 h5 h4 h3 h2 h1 h0 t5 t4 t3 t2 t1 t0
    let level = -1
    meas tran level find v($node) at=$time
    if level < half
      echo "reset: $node is not high at $time"
      let failures = failures + 1
    end
  end
  foreach node l10 l9 l8 l7 l6 l5 l4 l3 l2 l1 l0 t6 clk_cmp valid ready cal_limit
    let level = -1
    meas tran level find v($node) at=$time
    if level < 0 | level > half
      echo "reset: $node is not low at $time"
      let failures = failures + 1
    end
  end
end

* PHASE TABLE
* The warm-up frame, the first two passes, the last pass and the first conversion, each control
* read 15.6 ns into every cycle. The trim code is read from the drivers (a low trim gate puts
* VREFH on its plate).
compose trim_warm values 64 64 64 64 64 64 64 64 64 96 96 112 112 120 120 124 124 126 126
+ 127 127 127 127 127 127 127 127 64 64 64 64 64
compose trim_pass values 64 64 64 64 64 64 64 64 64 96 96 80 80 88 88 92 92 90 90
+ 89 89 89 89 89 89 89 89 64 64 64 64 64
compose frames values 0 1 2 32 33
let entry = 0
while entry < 5
  let frame = frames[entry]
  let warm = (frame eq 0)
  let last = (frame eq 32)
  let converting = (frame eq 33)
  let cycle = 0
  while cycle < 32
    let at_time = origin + 15.6e-9 + (32 * frame + cycle) * period
    let even = 1 - (cycle - 2 * floor(cycle / 2))
    let want = vector(8)
    let want[0] = (cycle le 4) + (cycle ge 28)
    let want[1] = last * (cycle ge 28) + converting * ((cycle le 5) + (cycle ge 28))
    let want[2] = warm * (cycle ge 1) + (frame eq 1) + (frame eq 2) + last * (cycle le 26)
    let want[2] = want[2] + converting * (cycle ge 7) * (cycle le 26)
    let last_eval = 20 + 6 * converting
    let want[3] = even * (cycle ge 8) * (cycle le last_eval)
    let want[4] = last * (cycle ge 28) + converting
    let want[5] = converting * (cycle eq 27)
    let want[6] = 0
    if warm
      let want[7] = trim_warm[cycle]
    else
      let want[7] = trim_pass[cycle]
    end
    if converting
      let want[7] = 64 + 26 * (cycle ge 7) * (cycle le 26)
    end
    let got = vector(8)
    let slot = 0
    foreach node sample_top sample l10 clk_cmp ready valid cal_limit
      let level = -1
      meas tran level find v($node) at=$&at_time
      let got[slot] = level gt half
      let slot = slot + 1
    end
    let got[7] = 0
    let weight = 64
    foreach node t6 t5 t4 t3 t2 t1 t0
      let level = -1
      meas tran level find v($node) at=$&at_time
      let got[7] = got[7] + weight * (level lt half)
      let weight = weight / 2
    end
    let slot = 0
    foreach name sample_top sample drivers clk_cmp ready valid cal_limit trim
      if got[slot] <> want[slot]
        let have = got[slot]
        let should = want[slot]
        echo "phase: $name is $&have in frame $&frame cycle $&cycle, expected $&should"
        let failures = failures + 1
      end
      let slot = slot + 1
    end

    * In calibration, and in a conversion's MSB trial, the gates hold the mid code: b9 high,
    * the rest and the dummy low.
    if want[2] * (1 - converting + (cycle eq 7)) > 0
      foreach node h8 h7 h6 h5 h4 h3 h2 h1 h0 l8 l7 l6 l5 l4 l3 l2 l1 l0
        let level = -1
        meas tran level find v($node) at=$&at_time
        if level lt half
          echo "mid code: $node low in frame $&frame cycle $&cycle"
          let failures = failures + 1
        end
      end
      foreach node h9 l9
        let level = -1
        meas tran level find v($node) at=$&at_time
        if level gt half
          echo "mid code: $node high in frame $&frame cycle $&cycle"
          let failures = failures + 1
        end
      end
    end
    let cycle = cycle + 1
  end
  let entry = entry + 1
end

* CODES AND TRIM
* Codes read 10 ns into cycle 0 of the frame after each conversion (33, 34, and 37 with the code
* loaded), the trim code in cycle 15 of frames 33 and 37.
compose code_times values 34051.5e-9 35051.5e-9 38051.5e-9
let index = 0
while index < 3
  let at_time = code_times[index]
  let value = 0
  let weight = 512
  foreach node c9 c8 c7 c6 c5 c4 c3 c2 c1 c0
    let level = -1
    meas tran level find v($node) at=$&at_time
    if level < 0
      echo "code: no value of $node"
      let failures = failures + 1
    end
    let value = value + weight * (level gt half)
    let weight = weight / 2
  end
  echo "code $&index = $&value"
  if value <> 308
    echo "code: conversion $&index gave $&value, expected 308"
    let failures = failures + 1
  end
  let index = index + 1
end
compose trim_times values 33525.85e-9 37525.85e-9
compose trim_want values 90 42
let index = 0
while index < 2
  let at_time = trim_times[index]
  let value = 0
  let weight = 64
  foreach node t6 t5 t4 t3 t2 t1 t0
    let level = -1
    meas tran level find v($node) at=$&at_time
    if level < 0
      echo "trim: no value of $node"
      let failures = failures + 1
    end
    let value = value + weight * (level lt half)
    let weight = weight / 2
  end
  let should = trim_want[index]
  echo "trim $&index = $&value"
  if value <> should
    echo "trim: reading $&index gave $&value, expected $&should"
    let failures = failures + 1
  end
  let index = index + 1
end
let level = -1
meas tran level max v(cal_limit) from=0 to=38100n
if level < 0 | level > half
  echo "cal_limit: rose"
  let failures = failures + 1
end

* EVENT TIMING
* Expected mid-rail crossing of each control: its edge plus bridge, model and output delays
* (0.16 ns). Limits of 0.5 ns catch a shift of one cycle. The warm-up opens the sampling gates
* and drives the mid code; the last pass turns the drivers off before the first track; ready
* rises with that track, after 32 passes, and again after the warm-up frame with the code
* loaded. valid pulses in cycle 27 of each whole conversion, never before the first.
compose expected values 41.66e-9 72.91e-9 32885.41e-9 32916.66e-9 32916.66e-9 33197.91e-9
+ 33229.16e-9 33260.41e-9 33291.66e-9 33854.16e-9 33885.41e-9 33885.41e-9 33916.66e-9
+ 34885.41e-9 36916.66e-9 37885.41e-9
let measured = vector(16)
meas tran when when v(sample)=0.6 fall=1
let measured[0] = when
meas tran when when v(l10)=0.6 rise=1
let measured[1] = when
meas tran when when v(l10)=0.6 fall=1 from=1000n
let measured[2] = when
meas tran when when v(sample)=0.6 rise=1 from=1000n
let measured[3] = when
meas tran when when v(ready)=0.6 rise=1
let measured[4] = when
meas tran when when v(sample_top)=0.6 fall=1 from=33000n
let measured[5] = when
meas tran when when v(sample)=0.6 fall=1 from=33000n
let measured[6] = when
meas tran when when v(l10)=0.6 rise=1 from=33000n
let measured[7] = when
meas tran when when v(clk_cmp)=0.6 rise=1 from=33000n
let measured[8] = when
meas tran when when v(clk_cmp)=0.6 rise=10 from=33000n
let measured[9] = when
meas tran when when v(l10)=0.6 fall=1 from=33000n
let measured[10] = when
meas tran when when v(valid)=0.6 rise=1
let measured[11] = when
meas tran when when v(sample)=0.6 rise=1 from=33000n
let measured[12] = when
meas tran when when v(valid)=0.6 rise=2
let measured[13] = when
meas tran when when v(ready)=0.6 rise=2
let measured[14] = when
meas tran when when v(valid)=0.6 rise=3
let measured[15] = when
let index = 0
while index < 16
  if abs(measured[index] - expected[index]) > 0.5e-9
    let should = expected[index]
    let got = measured[index]
    echo "timing: event $&index at $&got, expected $&should"
    let failures = failures + 1
  end
  let index = index + 1
end

* DRIVER RULES
* A group's PMOS and NMOS never on together, and no driver on while sampling.
let sampling = v(sample) gt half
if vecmax(sampling * (v(l10) gt half)) > 0
  echo "drivers: dummy NMOS on while sampling"
  let failures = failures + 1
end
foreach group 9 8 7 6 5 4 3 2 1 0
  let pmos_on = v(h$group) lt half
  let nmos_on = v(l$group) gt half
  if vecmax(pmos_on * nmos_on) > 0
    echo "drivers: group $group has PMOS and NMOS on together"
    let failures = failures + 1
  end
  if vecmax(sampling * (pmos_on + nmos_on)) > 0
    echo "drivers: group $group on while sampling"
    let failures = failures + 1
  end
end

if failures = 0
  echo "ctrl10_cosim: PASS"
else
  echo "ctrl10_cosim: FAIL ($&failures)"
end
quit
.endc
.end
