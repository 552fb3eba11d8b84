Aubit waveforms of the MSB evaluation at a half-LSB input, for the datasheet plot

* INPUT
* The trial of the kickback bench: a warm-up, one more at the centre of code 128 (q low), then
* the centre of code 127, which puts the top plate half an LSB above hold.
vin_src vin_s 0 pwl(0 {vrefl + 128.5*(vrefh - vrefl)/256} 1.7u {vrefl + 128.5*(vrefh - vrefl)/256}
+ 1.71u {vrefl + 127.5*(vrefh - vrefl)/256})

.include $ROOT/bench/trials.inc
.save v(xadc.top) v(xadc.hold) v(xadc.clk_cmp_a) v(q) v(xadc.qb) v(dvdd)

.control
tran 0.5n 2.6u
let half = v(dvdd)[0]/2

* EVALUATION
let t_clk = -1
let t_low = -1
let t_q = -1
meas tran t_clk when v(xadc.clk_cmp_a)=$&half rise=3
meas tran t_low when v(xadc.clk_cmp_a)=$&half fall=3
if t_clk > 0 and t_low > t_clk
  meas tran t_q when v(q)=$&half rise=1 from=$&t_clk to=$&t_low
end

if t_clk < 0 or t_low < t_clk
  echo "no third evaluation of clk_cmp in the run, so no waveforms are written"
else
  if t_q < t_clk
    echo "q did not rise in the measured evaluation, so no waveforms are written"
  else
    let t_start = t_clk - 0.3n
    meas tran hold_before find v(xadc.hold) at=$&t_start
    meas tran peak_high max v(xadc.top) from=$&t_clk to=$&t_low
    meas tran peak_low min v(xadc.top) from=$&t_clk to=$&t_low
    meas tran top_before find v(xadc.top) at=$&t_start
    let peak_mv = max(abs(peak_high - top_before), abs(peak_low - top_before))*1e3
    let input_mv = (top_before - hold_before)*1e3
    let decided_ns = (t_q - t_clk)*1e9
    echo "peak_mv = $&peak_mv"
    echo "input_mv = $&input_mv"
    echo "decided_ns = $&decided_ns"

    * WINDOW
    * From 3 ns before the comparator's clock to 5 ns after it falls, time in ns from its rising
    * edge, plates in mV against hold's level before the edge. The window is cut by index, since
    * wrdata writes whole vectors of one plot.
    let t_first = t_clk - 3n
    let t_last = t_low + 5n
    let first = mean(time lt t_first)*length(time)
    let last = mean(time le t_last)*length(time) - 1
    set run = $curplot
    setplot new
    let time_ns = ({$run}.time[{$run}.first,{$run}.last] - {$run}.t_clk)*1e9
    let top_mv = ({$run}.v(xadc.top)[{$run}.first,{$run}.last] - {$run}.hold_before)*1e3
    let hold_mv = ({$run}.v(xadc.hold)[{$run}.first,{$run}.last] - {$run}.hold_before)*1e3
    let clk_cmp = {$run}.v(xadc.clk_cmp_a)[{$run}.first,{$run}.last]
    let q = {$run}.v(q)[{$run}.first,{$run}.last]
    let qb = {$run}.v(xadc.qb)[{$run}.first,{$run}.last]
    setscale time_ns
    set wr_vecnames
    set wr_singlescale
    option numdgt = 7
    wrdata evaluation.dat top_mv hold_mv clk_cmp q qb
    let points = length(time_ns)
    echo "window_points = $&points"
  end
end
.endc
.end
