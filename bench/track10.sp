Aubit-10 sampling error after a full-scale hop of the input

* FRAMES
* Three 1 us frames with the 10-bit timing: 281.25 ns of track, the top plate opened, the sampling
* gates opened one period later. Frame 0 samples VREFH and then drives every plate to VREFH, frame 1
* tracks VREFL from there and drives every plate to VREFL, frame 2 tracks VREFH again. The input
* moves while the gates are open, so each track starts with the whole hop across the gates.
.include $ROOT/bench/supplies.inc
vin_src vin_s 0 pwl(0 {vrefh} 900n {vrefh} 910n {vrefl} 1900n {vrefl} 1910n {vrefh})
rin vin_s vin 1k

* CONTROLS
vsample_top sample_top 0 pulse({vdd} 0 281.25n 0.5n 0.5n 718.25n 1u)
vsample sample 0 pulse({vdd} 0 312.5n 0.5n 0.5n 687.25n 1u)
vhi hi 0 pwl(0 {vdd} 343.75n {vdd} 344.25n 0 843.75n 0 844.25n {vdd})
vlo lo 0 pwl(0 0 1343.75n 0 1344.25n {vdd} 1843.75n {vdd} 1844.25n 0)

* The dummy's PMOS gate is tied off inside the converter, so bd keeps the 1.0 V it sampled.
xadc vin vcm vrefh vrefl 0 sample sample_top
+ hi hi hi hi hi hi hi hi hi hi
+ lo lo lo lo lo lo lo lo lo lo lo
+ 0 dvdd dvdd dvdd dvdd dvdd dvdd
+ q vdd dvdd 0 sar_adc10
cw_q q 0 5f

.include $ROOT/spice/sar_adc10.spice
.include $ROOT/spice/sar_core10.spice
.options method=gear reltol=1e-4

.save v(vin_s) v(xadc.sample_top_a) v(dvdd) v(xadc.top)
+ v(xadc.b9) v(xadc.b8) v(xadc.b7) v(xadc.b6) v(xadc.b5) v(xadc.b4) v(xadc.b3) v(xadc.b2) v(xadc.b1)
+ v(xadc.b0) v(xadc.bd)

.control
tran 0.5n 2.29u
let half = v(dvdd)[0]/2
let lsb = 0.78125m
let worst = -1
let failures = 0

* SAMPLING INSTANTS
* The second and third falls of the buffered sample_top end the hops down and up.
foreach hop 2 3
  let t_sample = -1
  meas tran t_sample when v(xadc.sample_top_a)=$&half fall=$hop
  if t_sample < 0
    echo "no sampling instant $hop in the run"
    let failures = failures + 1
  else
    let source = -1
    meas tran source find v(vin_s) at=$&t_sample
    let source_mv = source*1e3
    echo "hop $hop: source $&source_mv mV at the sampling instant"
    let hop_worst = 0
    foreach plate b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bd
      let level = -1
      meas tran level find v(xadc.$plate) at=$&t_sample
      if level < 0
        echo "hop $hop: no level of $plate"
        let failures = failures + 1
      else
        let level_mv = level*1e3
        let error_lsb = abs(level - source)/lsb
        echo "hop $hop: $plate at $&level_mv mV, $&error_lsb LSB from the source"
        if error_lsb > hop_worst
          let hop_worst = error_lsb
        end
      end
    end
    let top_mv = -1
    meas tran top_mv find v(xadc.top) at=$&t_sample
    let top_mv = top_mv*1e3
    echo "hop $hop: top plate at $&top_mv mV"
    echo "hop $hop: worst $&hop_worst LSB"
    if hop_worst > worst
      let worst = hop_worst
    end
  end
end

if failures = 0
  let error_lsb = worst
  echo "error_lsb = $&error_lsb"
else
  echo "no sampling error: $&failures level(s) not measured"
end
.endc
.end
