Aubit StrongARM comparator: input-referred noise estimate from .noise at a frozen integration point, and sampled kT/C
* ngspice runs no .noise under KLU, so the Sparse solver is named here.
.options method=gear reltol=1e-4 sparse

* BOTTOM-PLATE LEVEL
vlevel_src level_s 0 dc {vrefl}
rlevel level_s level 20
clevel level 0 100p

* CLOCK
* High at DC for the frozen point. The transient takes the pulse, which rises once at 10 ns.
vclk_src clk_s 0 dc {vdd} pulse(0 {vdd} 10n 0.5n 0.5n 30.75n 62.5n)
rclk clk_s clk_in 50
xbuf_clk clk clk_in dvdd 0 sg13g2_buf_1

.include $ROOT/bench/comparator_fixture.inc

* COMPARATOR
* vtest carries the input of .noise, in series with the top-plate input.
vtest top inp dc 0 ac 1
xcmp inp hold clk q qb vdd 0 strongarm

* FROZEN INTEGRATION POINT
* The drain nodes are held at three quarters of vdd, midway through their fall, and the outputs
* at vdd, each through a noiseless 1 kOhm, because the DC point without holds is the regenerated
* latch. Large holds would make the drain nodes integrators whose low-frequency gain overstates
* the gain across the band, while 1 kOhm keeps the gain flat well past 1/(2T) and the latch's
* loop gain far below one.
vdrain_level drain_level 0 {0.75*vdd}
rhold_dip xcmp.dip drain_level 1k noisy=0
rhold_din xcmp.din drain_level 1k noisy=0
rhold_outn xcmp.outn vdd 1k noisy=0
rhold_outp xcmp.outp vdd 1k noisy=0

* CAPACITANCE PROBES
itop 0 top dc 0 ac 0
ihold 0 hold dc 0 ac 0

* TEMPERATURE
btemp temp_k 0 v=temper+273.15
rtemp temp_k 0 1meg noisy=0

.control
* Values pass between analyses as variables, because vectors stay with their own plot.
set ok = 1

* INTEGRATION TIME
* From the buffered clock's 50 % rise to the drain nodes' mean falling through vdd/2, with the
* holds open and the inputs balanced.
alter rhold_dip = 1e12
alter rhold_din = 1e12
alter rhold_outn = 1e12
alter rhold_outp = 1e12
save v(clk) v(xcmp.dip) v(xcmp.din) v(vdd)
tran 5p 20n
let half = v(vdd)[0] / 2
let drain = (v(xcmp.dip) + v(xcmp.din)) / 2
let t_clk = -1
let t_drain = -1
meas tran t_clk when v(clk)=$&half rise=1
meas tran t_drain when drain=$&half fall=1 td=10n
if t_clk < 0 or t_drain < t_clk
  echo "noise: clock edge or drain-node fall not found"
  set ok = 0
end
let t_int = t_drain - t_clk
let bandwidth = 1 / (2 * t_int)
set t_int = $&t_int
set bandwidth = $&bandwidth
delete all

* FROZEN POINT
* The fixture's 10 MOhm resistors are the bench's DC paths, not circuit elements, so their noise
* is left out. The sampled noise of the array and hold is taken from kT/C below.
alter rhold_dip = 1k
alter rhold_din = 1k
alter rhold_outn = 1k
alter rhold_outp = 1k
alter rdc_top noisy = 0
alter rdc_hold noisy = 0
op
let level = 0.75 * v(vdd)
if abs(v(xcmp.dip) - level) > 0.05 or abs(v(xcmp.din) - level) > 0.05 or v(xcmp.outn) < 0.95 * v(vdd) or v(xcmp.outp) < 0.95 * v(vdd)
  echo "noise: frozen point off its levels"
  set ok = 0
end
let drain_v = v(xcmp.dip)
let tail_v = v(xcmp.tail)
let kelvin = v(temp_k)
set drain_v = $&drain_v
set tail_v = $&tail_v
set kelvin = $&kelvin

* COMPARATOR NOISE
* Output noise from about 1 kHz to 1/(2T), the equivalent noise bandwidth of an integration over
* T. A decade sweep stops at its last point below the stop frequency, so the start is moved down
* to put a point exactly on 1/(2T).
let steps = ceil(20 * log10($bandwidth / 1e3))
let f_start = $bandwidth / 10^(steps / 20)
set f_start = $&f_start
noise v(xcmp.dip, xcmp.din) vtest dec 20 $f_start $bandwidth
setplot noise1
let f_last = frequency[length(frequency) - 1]
if abs(f_last / $bandwidth - 1) > 1e-3
  echo "noise: the sweep ended at $&f_last Hz, short of the bandwidth"
  set ok = 0
end
let gain = onoise_spectrum[0] / inoise_spectrum[0]
let density = inoise_spectrum[length(inoise_spectrum) - 1]
set gain = $&gain
set density = $&density
setplot noise2
set noise_out = $&onoise_total
set noise_in = $&inoise_total

* SAMPLED CAPACITANCE
* Top plate and hold with the comparator in reset, as when the sampling switches open.
alter vclk_src dc = 0
alter itop acmag = 1
ac lin 1 1meg 1meg
let c_top = imag(1 / v(top)) / (2 * pi * real(frequency))
set c_top = $&c_top
alter itop acmag = 0
alter ihold acmag = 1
ac lin 1 1meg 1meg
let c_hold = imag(1 / v(hold)) / (2 * pi * real(frequency))
set c_hold = $&c_hold

* FIGURES
if $c_top <= 0 or $c_hold <= 0
  echo "noise: no capacitance measured on the top plate or hold"
  set ok = 0
end
let flatness = $noise_out / $gain / $noise_in
if abs(flatness - 1) > 0.05
  echo "noise: gain not flat over the band, output over low-frequency gain is $&flatness of the input-referred integral"
  set ok = 0
end
if $ok > 0
  let boltzmann = 1.380649e-23
  let noise_cmp_uv = 1e6 * $noise_out / $gain
  let noise_cmp_spectral_uv = 1e6 * $noise_in
  let ktc_top_uv = 1e6 * sqrt(boltzmann * $kelvin / $c_top)
  let ktc_hold_uv = 1e6 * sqrt(boltzmann * $kelvin / $c_hold)
  let noise_total_uv = sqrt(noise_cmp_uv^2 + ktc_top_uv^2 + ktc_hold_uv^2)
  let t_int_ns = 1e9 * $t_int
  let bandwidth_mhz = 1e-6 * $bandwidth
  let density_nv = 1e9 * $density
  let c_top_pf = 1e12 * $c_top
  let c_hold_pf = 1e12 * $c_hold
  echo "Estimates: comparator noise from .noise at a frozen point of its integration phase, sampled noise from kT/C"
  echo "t_int_ns = $&t_int_ns"
  echo "bandwidth_mhz = $&bandwidth_mhz"
  echo "drain_v = $drain_v"
  echo "tail_v = $tail_v"
  echo "gain = $gain"
  echo "density_nv = $&density_nv"
  echo "temp_k = $kelvin"
  echo "c_top_pf = $&c_top_pf"
  echo "c_hold_pf = $&c_hold_pf"
  echo "noise_cmp_uv = $&noise_cmp_uv"
  echo "noise_cmp_spectral_uv = $&noise_cmp_spectral_uv"
  echo "ktc_top_uv = $&ktc_top_uv"
  echo "ktc_hold_uv = $&ktc_hold_uv"
  echo "noise_total_uv = $&noise_total_uv"
else
  echo "noise: no figures printed"
end
.endc
.end
