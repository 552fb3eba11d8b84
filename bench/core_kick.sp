Aubit drawn core alone: top-plate kick during evaluation at a half-LSB input

* SUPPLIES AND REFERENCES
* Every bottom plate returns to VREFL through a kit resistor that stands for its driver, doubled
* from the MSB group to each smaller one, so every group has the driver's 0.3 ns time constant. VREFL steps by half an LSB at the array after each sampling instant, down for the
* first trial (q low) and up for the second, which is measured. The step allows for the array's
* attenuation by its parasitic.
.param step = 1.62m
vdd vdd 0 {vdd}
vdvdd dvdd 0 {vdd}
vrefh_src vrefh_s 0 {vrefh}
rrefh vrefh_s vrefh 20
crefh vrefh 0 100p
vrefl_src vrefl_s 0 pwl(0 {vrefl} 420n {vrefl} 421n {vrefl - step} 900n {vrefl - step} 901n {vrefl}
+ 1420n {vrefl} 1421n {vrefl + step})
rrefl vrefl_s vrefl 20
crefl vrefl 0 100p
vcm_src vcm_s 0 {vcm}
rcm vcm_s vcm 20
ccm vcm 0 100p

* CONTROLS
* Track, the top plate and hold opened at 406 ns, one evaluation at 500 ns, a period apart. The
* switches open once for 40 ns first, so that their bootstrap capacitors charge before the first
* track phase.
vtop sample_top_s 0 pwl(0 {vdd} 20n {vdd} 20.5n 0 60n 0 60.5n {vdd} 406.25n {vdd} 406.75n 0
+ 1000n 0 1000.5n {vdd} 1406.25n {vdd} 1406.75n 0)
vclk clk_s 0 pulse(0 {vdd} 500n 0.5n 0.5n 30.75n 1u)
xbuf_top sample_top sample_top_s dvdd 0 sg13g2_buf_1
xbuf_clk clk clk_s dvdd 0 sg13g2_buf_1

* RETURNS AND CORE
* rppd at 260 Ohm a square with 35 Ohm um at each end. 69 Ohm for the MSB group on the 46 fF unit.
xr7 b7 vrefl 0 rppd w=3u l=0.523u
xr6 b6 vrefl 0 rppd w=3u l=1.315u
xr5 b5 vrefl 0 rppd w=1u l=0.787u
xr4 b4 vrefl 0 rppd w=1u l=1.842u
xr3 b3 vrefl 0 rppd w=1u l=3.954u
xr2 b2 vrefl 0 rppd w=1u l=8.177u
xr1 b1 vrefl 0 rppd w=1u l=16.63u
xr0 b0 vrefl 0 rppd w=1u l=33.52u
xrd bd vrefl 0 rppd w=1u l=33.52u
xcore b7 b6 b5 b4 b3 b2 b1 b0 bd top hold vcm clk sample_top q qb vdd 0 sar_core

* NEXT STAGE
xload_q q_buf q dvdd 0 sg13g2_buf_1
xload_qb qb_buf qb dvdd 0 sg13g2_buf_1

.options method=gear reltol=1e-4
.save v(top) v(hold) v(clk) v(q) v(dvdd)

.control
tran 0.5n 1.56u
let half = v(dvdd)[0]/2
let diff = v(top) - v(hold)
let t_clk = -1
let t_low = -1
let t_q = -1
let t_first = -1
let q_first = -1
meas tran t_first when v(clk)=$&half fall=1
if t_first > 0
  let t_read = t_first + 100n
  meas tran q_first find v(q) at=$&t_read
end
meas tran t_clk when v(clk)=$&half rise=2
meas tran t_low when v(clk)=$&half fall=2
if t_clk > 0 and t_low > t_clk
  meas tran t_q when v(q)=$&half rise=1 from=$&t_clk to=$&t_low
end

if t_clk < 0 or t_low < t_clk
  echo "no second evaluation in the run, so no kick is measured"
else
  if t_q < t_clk or q_first < 0 or q_first > half
    echo "q did not end low in the first trial and rise in the measured one, so a trial was read with the wrong sign"
  else
    let t_start = t_clk - 0.3n
    meas tran top_before find v(top) at=$&t_start
    meas tran diff_before find diff at=$&t_start
    meas tran peak_high max v(top) from=$&t_clk to=$&t_low
    meas tran peak_low min v(top) from=$&t_clk to=$&t_low
    let input_mv = diff_before*1e3
    let peak_mv = max(abs(peak_high - top_before), abs(peak_low - top_before))*1e3
    echo "input_mv = $&input_mv"
    if input_mv < 1.5 or input_mv > 1.7
      echo "the input before the clock is outside 1.5 mV to 1.7 mV, so no kick is printed"
    else
      echo "peak_mv = $&peak_mv"
    end
  end
end
.endc
.end
