SAR control in d_cosim: two conversions against a fixed comparator pattern

.param vdd=1.2

* STIMULUS
* Clock edges cross mid-rail at 10.25 ns + n x 31.25 ns. The edge at 10.25 ns applies
* reset, and the edge at 41.5 ns opens cycle 0 of the first conversion.
vclk clk 0 pulse(0 {vdd} 10n 0.5n 0.5n 15.125n 31.25n)
vrst rst_n 0 pwl(0 0 30n 0 30.5n {vdd})

* cmp moves 15 ns into each clk_cmp cycle. The pattern is 1010 1010 (code 0x55) in
* the first conversion and 0100 1101 (code 0xB2) in the second.
vcmp cmp 0 pwl(0n 0 525.25n 0 525.75n {vdd} 587.75n {vdd} 588.25n 0 650.25n 0
+ 650.75n {vdd} 712.75n {vdd} 713.25n 0 775.25n 0 775.75n {vdd} 837.75n {vdd}
+ 838.25n 0 900.25n 0 900.75n {vdd} 962.75n {vdd} 963.25n 0 1587.75n 0
+ 1588.25n {vdd} 1650.25n {vdd} 1650.75n 0 1775.25n 0 1775.75n {vdd}
+ 1900.25n {vdd} 1900.75n 0 1962.75n 0 1963.25n {vdd} 2025.25n {vdd} 2025.75n 0)

* CONTROLLER
ain [clk rst_n cmp] [dclk drst_n dcmp] to_digital
.model to_digital adc_bridge in_low=0.6 in_high=0.6 rise_delay=10p fall_delay=10p

adut [dclk drst_n dcmp]
+ [dsample dsample_top dh7 dh6 dh5 dh4 dh3 dh2 dh1 dh0
+  dl8 dl7 dl6 dl5 dl4 dl3 dl2 dl1 dl0 dclk_cmp dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0 dvalid]
+ null ctrl
.model ctrl d_cosim simulation="../../build/sar_ctrl_cosim.so" delay=100p

aout [dsample dsample_top dh7 dh6 dh5 dh4 dh3 dh2 dh1 dh0
+  dl8 dl7 dl6 dl5 dl4 dl3 dl2 dl1 dl0 dclk_cmp dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0 dvalid]
+ [sample sample_top h7 h6 h5 h4 h3 h2 h1 h0
+  l8 l7 l6 l5 l4 l3 l2 l1 l0 clk_cmp c7 c6 c5 c4 c3 c2 c1 c0 valid] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

.control
save sample sample_top h7 h6 h5 h4 h3 h2 h1 h0 l8 l7 l6 l5 l4 l3 l2 l1 l0
+ clk_cmp c7 c6 c5 c4 c3 c2 c1 c0 valid
tran 50p 2100n 0 50p
let half = 0.6
let failures = 0

* RESET STATE
* Sampled after the reset edge and before release: track, every driver off.
foreach node sample sample_top h7 h6 h5 h4 h3 h2 h1 h0
  let level = -1
  meas tran level find v($node) at=25n
  if level < half
    echo "reset: $node is not high"
    let failures = failures + 1
  end
end
foreach node l8 l7 l6 l5 l4 l3 l2 l1 l0 clk_cmp valid
  let level = -1
  meas tran level find v($node) at=25n
  if level < 0 | level > half
    echo "reset: $node is not low"
    let failures = failures + 1
  end
end

* CODES
* Read in cycle 31 of each conversion, 10 ns after the edge that opens it.
let code = vector(2)
let reading = 0
foreach time 1020.25n 2020.25n
  let value = 0
  let weight = 128
  foreach node c7 c6 c5 c4 c3 c2 c1 c0
    let level = -1
    meas tran level find v($node) at=$time
    if level < 0
      echo "code: no value of $node at $time"
      let failures = failures + 1
    end
    if level > half
      let value = value + weight
    end
    let weight = weight / 2
  end
  let code[reading] = value
  let reading = reading + 1
end
let code_first = code[0]
let code_second = code[1]
echo "code_first = $&code_first"
echo "code_second = $&code_second"
if code_first <> 85
  echo "code: first conversion gave $&code_first, expected 85"
  let failures = failures + 1
end
if code_second <> 178
  echo "code: second conversion gave $&code_second, expected 178"
  let failures = failures + 1
end

* VALID
* Low through the first conversion, then exactly one cycle high from its cycle 30.
let valid_first = -1
meas tran valid_first max v(valid) from=0 to=1500n
if valid_first < 0 | valid_first > half
  echo "valid: high during the first conversion"
  let failures = failures + 1
end

* CYCLE TIMING OF THE SECOND CONVERSION
* Expected mid-rail crossing of each control: its edge plus bridge, model and
* output delays (0.16 ns). Limits of 0.5 ns catch a shift of one cycle.
let expected = vector(9)
let measured = vector(9)
let expected[0] = 1416.66e-9
meas tran when_sample_top when v(sample_top)=0.6 fall=1 from=1100n
let measured[0] = when_sample_top
let expected[1] = 1447.91e-9
meas tran when_sample when v(sample)=0.6 fall=1 from=1100n
let measured[1] = when_sample
let expected[2] = 1479.16e-9
meas tran when_on when v(l8)=0.6 rise=1 from=1100n
let measured[2] = when_on
let expected[3] = 1510.41e-9
meas tran when_first_eval when v(clk_cmp)=0.6 rise=1 from=1100n
let measured[3] = when_first_eval
let expected[4] = 1947.91e-9
meas tran when_last_eval when v(clk_cmp)=0.6 rise=8 from=1100n
let measured[4] = when_last_eval
let expected[5] = 1979.16e-9
meas tran when_off when v(l8)=0.6 fall=1 from=1100n
let measured[5] = when_off
let expected[6] = 1979.16e-9
meas tran when_valid when v(valid)=0.6 rise=1 from=1100n
let measured[6] = when_valid
let expected[7] = 2010.41e-9
meas tran when_valid_end when v(valid)=0.6 fall=1 from=1100n
let measured[7] = when_valid_end
let expected[8] = 2010.41e-9
meas tran when_track when v(sample)=0.6 rise=1 from=1100n
let measured[8] = when_track
let index = 0
while index < 9
  if abs(measured[index] - expected[index]) > 0.5e-9
    let should = expected[index]
    let got = measured[index]
    echo "timing: event $&index at $&got, expected $&should"
    let failures = failures + 1
  end
  let index = index + 1
end

* PHASE TABLE OF THE SECOND CONVERSION
* Each control read in the middle of every cycle, 15.6 ns after its edge.
let cycle = 0
while cycle < 32
  let at_time = 1057.1e-9 + cycle * 31.25e-9
  let odd = cycle - 2 * floor(cycle / 2)
  let want_sample_top = (cycle eq 31) + (cycle le 11)
  let want_sample = (cycle eq 31) + (cycle le 12)
  let want_clk_cmp = (cycle ge 15) * (cycle le 29) * odd
  let want_drivers = (cycle ge 14) * (cycle le 29)
  let level = -1
  meas tran level find v(sample_top) at=$&at_time
  if (level gt half) <> want_sample_top
    echo "phase: sample_top wrong in cycle $&cycle"
    let failures = failures + 1
  end
  let level = -1
  meas tran level find v(sample) at=$&at_time
  if (level gt half) <> want_sample
    echo "phase: sample wrong in cycle $&cycle"
    let failures = failures + 1
  end
  let level = -1
  meas tran level find v(clk_cmp) at=$&at_time
  if (level gt half) <> want_clk_cmp
    echo "phase: clk_cmp wrong in cycle $&cycle"
    let failures = failures + 1
  end
  let level = -1
  meas tran level find v(l8) at=$&at_time
  if (level gt half) <> want_drivers
    echo "phase: drivers wrong in cycle $&cycle"
    let failures = failures + 1
  end
  let cycle = cycle + 1
end

* DRIVER RULES
* A group's PMOS and NMOS never on together, and no driver on while sampling.
let sampling = v(sample) gt half
let dummy_on = sampling * (v(l8) gt half)
if vecmax(dummy_on) > 0
  echo "drivers: dummy NMOS on while sampling"
  let failures = failures + 1
end
foreach group 7 6 5 4 3 2 1 0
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
  echo "ctrl_cosim: PASS"
else
  echo "ctrl_cosim: FAIL ($&failures)"
end
quit
.endc
.end
