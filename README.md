# Aubit

Aubit is an 8-bit, 1 MS/s single-ended successive-approximation ADC on IHP SG13G2 for the digital
diagnostic monitor of an optical transceiver. It converts laser bias, received optical power, supply
and die temperature readings between 0.2 V and 1.0 V (references VREFL and VREFH, 3.125 mV a code)
from a 32 MHz clock, and gives the right code from 1.08 V to 1.32 V and from -40 C to 105 C.

The input is sampled on the bottom plates of a binary cap_cmim array. The top plate and the
comparator's reference node are both reset to VCM (0.6 V) by bootstrapped NMOS switches, and the
reference node sits on its own capacitor matched to the array, so the charge that the StrongARM
comparator kicks out of its inputs lands on equal capacitances. How far the top plate moves while the
comparator fires is set by the comparator's input pair and tail against the array's 46 fF unit, and
the kickback row holds it to 6 mV at every corner. The unit was chosen three times the first 16 fF
so that an 18 um pair, three times the first, brings the offset sigma to about 2 mV at the same kick.

## Block diagram

```
            sample                         ref_hi_n[7:0], ref_lo[8:0]
               |                                      |
 vin --[sample_switch x9]--+--[ref_driver x9]-- vrefh, vrefl
                           |
                   b7..b0, bd (bottom plates)
                           |
                  cdac: 128, 64 .. 1, dummy 1 units
                           | top
 vcm --[cm_switch]---------+----------- inp  strongarm  q ---> sar_ctrl ---> code[7:0], valid
 vcm --[cm_switch]---- hold (vcm_hold) - inn    ^             (d_cosim)
          ^                                     |
      sample_top                             clk_cmp
```

Every control from `sar_ctrl` reaches the analog side through a kit buffer (sg13g2_buf_1) on `dvdd`.
The conversion takes 32 clock periods: 13 to track, one to open the top plate (the sampling instant),
one to open the sampling gates, then eight trials of two periods each and one to register the code.

| block | file | what it holds |
|---|---|---|
| sample_switch | spice/sample_switch.spice | transmission gate with its own inverter, one a group |
| cdac | spice/cdac.spice | 256 cap_cmim units of 5.5 um (46.3 fF), typed out by spice/cdac.tcl |
| vcm_hold | spice/vcm_hold.spice | 16 cap_cmim units of 22.4 um, matched to the array and its top-plate wiring |
| cm_switch | spice/cm_switch.spice | NMOS switch with a bootstrapped gate, in an isolated p-well |
| strongarm | spice/strongarm.spice | StrongARM latch with a common-centroid input quad, output inverters and NOR SR latch |
| ref_driver | spice/ref_driver.spice | split-gate inverter between vrefh and vrefl |
| sar_core | spice/sar_core.spice, layout/sar_core.py | cdac, vcm_hold, both cm_switches and the comparator, drawn as one cell |
| sar_adc | spice/sar_adc.spice | the whole analog side with its control buffers |
| sar_ctrl | rtl/sar_ctrl.sv | conversion control, run in ngspice through d_cosim and Verilator, and placed and routed by the kit's OpenROAD flow (flow/) |
| sar_adc_model | model/sar_adc_model.sv | real-number model of the analog side, driven by sar_ctrl in Verilator |

The core is drawn by one KLayout script from the kit's PCells: the 256 units in a 16 by 16
common-centroid map inside a ring of dummy units, the top plate strapped on TopMetal1 with the
bottom-plate routes kept out from under it, the hold beside the array with the same strapping, the
two top-plate switches as mirror images and the comparator between them with its input pair as a
common-centroid quad. The cell is 50,400 um2.

![The drawn core](doc/sar_core.png)

## Tree

| folder | what it holds |
|---|---|
| spice/ | one block a file, hand-written, and the array's generator (cdac.tcl) beside its netlist |
| rtl/ | the conversion controls of both converters and their d_cosim wrappers |
| model/ | the real-number model and the top level that drives it with the control |
| layout/ | the core's layout script, its extraction settings, the well fix-up of the extraction, the own layout rule script and the render script |
| bench/ | the decks that signoff runs and their includes, the command benches and post scripts beside them, the bench controllers in d_cosim (trip_search.sv, the 10-bit calibration and search cal_search.sv, the one-pass wrapper of sar_ctrl10), the simulator tolerances (tolerances.toml) and the configurations that are no sign-off |
| measure/ | the measurement code in Tcl: code tables and power, the model's circuit runs and trip-point search, the model's draws and linearity, oxide stress, logic logs, run times |
| tests/ | the tests of the measurement code and the runner (tests/all.tcl), their inputs in tests/cases/ and the planted faults in tests/faults/ |
| tb/ | the control logic's self-checking and reset benches |
| studies/ | sweeps outside CI: the unit and comparator sizing, the split offset, the crossings, the wire loads and the 10-bit offset drift (cal_sweep.tcl) |
| flow/ | the OpenROAD flow and timing scripts of both controls |
| plots/ | the gnuplot scripts and the data reader behind the plots in doc/ |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| doc/ | the datasheet and the design notes |

## Results

The datasheet, doc/datasheet.rst, gives every row at each corner with its margin, the pins, the
timing, power by source, the noise estimate and what the source and references must provide.

Every row below comes from `signoff run signoff/sar_adc.toml` (verdict SIGNOFF PASS) in the full
CI run of commit 4a98417 (`bash .ci/run` on a clean clone, 25.7 minutes on 8 cores with both
converters), with the core
drawn and extracted (Magic, capacitance only) and the sampling gates, reference drivers and control
buffers as schematic. The core's own
configuration, `signoff run signoff/sar_core.toml`, gives DRC 0 and its kickback on a short
fixture (3.84, 2.63, 5.13 mV at tt, ss, ff); its LVS item is open as a tool limit (below).

| row | limit | figure | from | run |
|---|---|---|---|---|
| codes_typical | 0 LSB at tt | 0 LSB | extracted core | `adc` at tt_1p20V_27C |
| codes_corners | 1 LSB at every corner | 0, 0, 0 LSB at tt, ss, ff | extracted core | `adc` at each corner |
| power | 30 uW at tt | 12.88 uW | extracted core | `adc` at tt_1p20V_27C |
| kickback | 6 mV at every corner, extracted | 3.50, 2.47, 4.75 mV at tt, ss, ff | extracted core | `kickback` at each corner |
| decision_time | 10 ns at ss, extracted | 3.93 ns | extracted core | `decision` at ss_1p08V_m40C |
| offset_sigma | 4 mV sigma, 40 samples at tt | 1.83 mV | extracted core | `offset` at tt_1p20V_27C, 40 samples |
| offset_sigma_stretch | 2 mV (stretch) | 1.83 mV on these 40 samples, not met: the comparator fixture's 40 schematic samples give 2.02 mV (`make offset-split`), and a larger sample fails it too | extracted core | as above |
| oxide_stress (our own) | 1.65 V at every corner and crossing | 1.42 V worst (ss, 1.32 V, 105 C) | extracted core | `stress` at each corner, 1.08 V and 1.32 V, -40 C and 105 C |
| model_dnl | 0.5 LSB, worst of 100 draws, every corner | 0.234, 0.219, 0.250 LSB at tt, ss, ff | model | `model` at each corner |
| model_missing_codes | 0 | 0, 0, 0 | model | `model` at each corner |
| model_sndr (stretch) | 48 dB | 49.65, 49.76, 49.51 dB, met | model | `model` at each corner |
| model_agreement | 1 LSB | 0, 0, 0 LSB at tt, ss, ff | model and extracted core | `adc` at each corner |
| logic_bench | 0 failures | 0 | RTL around the model | `logic` |
| logic_reset | 0 unknown outputs | 0 | RTL in Icarus | `reset` |
| flow_setup, flow_hold | 0 ns slack or more, slow and fast, 5 % derate | 14.07 ns, 0.173 ns | routed control logic | `flow` |
| flow_route | 0 violations | 0 | routed control logic | `flow` |

Power at tt by source: vrefh 8.26 uW, vdd 2.64 uW, vrefl 1.64 uW, vcm 0.33 uW (each source's
average power as a magnitude, dvdd excluded). The adc bench counts no driver overlap at any
corner, and its warm-up conversion of 1.05 V, above VREFH, runs through at every corner. The
kickback bench gives the kick at the decision instant (-0.17, -0.15, -0.04 mV at tt, ss, ff) and,
for the datasheet, the reset kick when clk_cmp falls, taken past the droop of evaluation (1.88,
1.47, 2.45 mV, settled to 0.1 LSB in 0.46, 0.64, 0.37 ns), with a top-minus-hold swing at reset
of 3.51, 2.66 and 4.67 mV. The offset bench's 40 samples have a mean of -0.27 mV. The model's
comparator trips at +0.167, +0.206 and +0.204 mV of top minus hold after a low decision and at
+0.230, +0.205 and +0.203 mV after a high one (tt, ss, ff, a search resolution of about
0.07 mV), and its decision-instant kick is -0.18, -0.13 and -0.05 mV where q rises and -0.33,
-0.30 and -0.44 mV where it falls. The planted faults are caught: a comparator tail ten times
too long misses decision_time (17.0 ns at ss), a layout slip that lands the dummy unit on the b0
line fails the core's match in `make pex`, an array generator with the b5 and b4 weights swapped
gives the model a DNL of 16.1 LSB at every corner, and control logic that drives the PMOS gates
as if active high fails the reset test (64 wrong outputs).

These figures equal those of the earlier CI runs of commits 803d416 and 20ee17e to the digit. The
adc bench now runs the converter's transient once a corner and the model beside it, so codes,
power and agreement come from one bench. CI took 25.7 minutes of wall time and 166.6 CPU minutes
on 8 cores with both converters, and 27.9 minutes and 181.7 CPU minutes in a later run of commit
f80fceb with the same figures on a machine about a tenth slower, over the 180 CPU minutes allowed
(the note "CI time" lists every run's minutes). The notes in doc/
hold the rest, each figure with its run: the comparator sizing note (the unit
sweep that chose the 46 fF unit, the split offset run, the noise estimate of about 0.21 mV rms at
the comparator), the block figures, the crossings, wire loads and oxide stress note, the design
review table and the failure notes.

Every row of the specification is built and met. signoff/pending, which CI prints, holds the open
items. For the 8-bit converter that is the core's LVS, which stays open because the sign-off tool
refuses the kit's isolbox device in a schematic; the match that `make pex` runs on the core less
its two isolated wells stands in for it, so the core's configuration ends SIGNOFF OPEN. CI's CPU
time, which met its budget in one run and missed it by 1.7 minutes in the next, is another. The
other rows are those of the 10-bit converter (below).

## Aubit-10

Aubit-10 is the 10-bit version of the converter, for the same monitor, supply, temperature and
references (one LSB is 0.78125 mV). It shares the comparator, the top-plate switches, the
reference drivers and the sampling gates with the 8-bit converter, and adds a trim array on
`hold` that the control sets once after reset, so the comparator's offset no longer sets the
converter's offset error. Nothing of it is drawn yet, so every 10-bit figure comes from the
schematic with estimated wire loads.

```
 vin --[sample_switch x12]-- b9..b0, bd --+
 vrefh, vrefl --[ref_driver x11]----------+
                                          v
             cdac10: 512 .. 1, dummy 1 units -- top ---------- inp strongarm q ---> sar_ctrl10
 vcm --[cm_switch]--------------------------+                        ^          code[9:0], valid,
 vcm --[cm_switch]-- hold -- vcm_hold10 + trim_dac (64 .. 1) ------ inn          ready, cal_limit
 vrefh, vrefl --[ref_driver x7, gates tied]-- t6..t0              clk_cmp       (d_cosim)
```

| block | file | what it holds |
|---|---|---|
| cdac10 | spice/cdac10.spice | 1024 cap_cmim units of 2.5 um (9.8 fF) and a dummy, typed out by spice/cdac.tcl -bits 10 |
| trim_dac | spice/trim_dac.spice | 127 cap_cmim units of 1.15 um (2.2 fF, 1.32 um2), binary 64 to 1, typed out by spice/cdac.tcl -trim |
| vcm_hold10 | spice/vcm_hold10.spice | 16 cap_cmim units of 20.54 um, matched to the top plate with the trim array counted in |
| sar_core10 | spice/sar_core10.spice | cdac10, vcm_hold10, trim_dac, both cm_switches and the comparator, with estimated wire loads |
| sar_adc10 | spice/sar_adc10.spice | the whole 10-bit analog side: a kit buffer on every control, two sampling gates on b9, the 8-bit drivers moved down two groups, seven trim drivers |
| sar_ctrl10 | rtl/sar_ctrl10.sv | conversion and calibration control, run in ngspice through d_cosim and Verilator |

### Calibration

After every reset `sar_ctrl10` runs one warm-up frame, which charges the bootstrap capacitors of
both top-plate switches, and then the calibration passes (32 in the product). A pass has a
conversion's timing with the sampling gates off and the main array held at its mid code, so the
comparator sees only its own offset, the kick at its decision and the difference of the two
switches' injection. A 7-bit search on the trim code keeps a trial bit while q is high. The
passes are averaged with half a step added before rounding, `ready` rises, and every conversion
after it applies the trim code from its MSB trial on. `cal_limit` rises with `ready` when the code
ends at 0 or 127. With `trim_use` high at the release of reset, `trim_in` is loaded in place of the
passes, so a host can store the code from `trim` and start with it. A reset during calibration
starts again from the warm-up frame. The transistor benches run one pass, because the circuit is
silent in transient and every pass would find the same code.

### Results

Every figure below comes from the schematic, in `signoff run signoff/sar_adc10.toml` of the full
CI run of commit 4a98417 (`bash .ci/run` on a clean clone). The configuration ends SIGNOFF
OPEN: the rows that need the 10-bit model, the drawn core or the 10-bit logic benches stand in
signoff/pending.

| row | limit | figure | from | run |
|---|---|---|---|---|
| codes10_typical | 0 LSB at tt, after calibration | 0 LSB | schematic | `adc10` at tt_1p20V_27C |
| codes10_corners | 1 LSB at every corner | 0, 0, 0 LSB at tt, ss, ff | schematic | `adc10` at each corner |
| power10 | 30 uW at tt | 11.2 uW | schematic | `adc10` at tt_1p20V_27C |
| cal_residual | 0.5 LSB, 4 samples at tt | 0.05, 0.15, 0.35, 0.05 LSB | schematic | `cal` at tt_1p20V_27C, samples 1 to 4 |
| cal_residual_corners | 0.5 LSB, one sample at every corner | 0.15, 0.25, 0.24 LSB at tt, ss, ff | schematic | `cal` at each corner, seed 5 |
| cal_drift | 0.5 LSB | 0.85 LSB, not met | schematic | `cal_drift` at tt process, seeds 1 and 14 |
| track10 | 0.1 LSB at ss | 0.0084 LSB | schematic | `track10` at ss_1p08V_m40C |
| kickback10 | 6 mV at every corner | 3.52, 2.47, 4.85 mV at tt, ss, ff | schematic | `kickback10` at each corner |
| decision10 | 10 ns at half an LSB, ss | 2.78 ns | schematic | `decision10` at ss_1p08V_m40C |
| reset10 | 0 unknown outputs | 0 | RTL in Icarus | `reset10` |
| flow10_setup, flow10_hold | 0 ns slack or more, slow and fast | 13.64 ns, 0.140 ns | routed control logic | `flow10` |
| flow10_route | 0 violations | 0 | routed control logic | `flow10` |
| model10_agreement, model10_dnl, model10_missing_codes, model10_sndr, model10_cal, logic10 | | not built | | the 10-bit model, in signoff/pending |

The adc10 bench starts with the top plate at 0.3 V and hold at 0.9 V, runs the warm-up frame and
one pass (`ready` at 1.92 us), and converts codes 21, 1002, 170, 853, 341, 682, 511 and 512 in
full-scale hops. Its calibration finds trim code 63 at every corner on the nominal circuit, with
no driver overlap and cal_limit low. Power at ss and ff is 11.28 and 11.57 uW. The cal bench finds
trim codes 60, 69, 54 and 51 on the four samples at tt and 56, 57 and 55 on seed 5 at tt, ss and
ff, all with cal_limit low. One pass sets the code one above the last code whose hold level stays
below the target, so a single-pass residual lies between 0 and one trim step (0.24 LSB) plus the
search's 0.1 LSB resolution. The residual is the converter's offset referred to its input, from a
search of the low groups' level after the first conversion's MSB trial.

cal_drift misses its row. Calibrated at one end of the supply and temperature range and used at
the other, seed 1 is off by 0.85 LSB and seed 14 by 0.75 LSB. `make cal-sweep` found the offset
of 40 samples at both ends (sigma 2.49 LSB, 1.95 mV): their drift has a sigma of 0.33 LSB and does
not follow the offset, so one calibration after reset cannot hold the worst samples within half
an LSB (the note "Offset drift of the 10-bit converter"). The background refresh of the trim
(one calibration pass in place of one conversion in 64) is the fix, and it is not built yet.

Still open for the 10-bit converter, each in signoff/pending with its reason: the real-number
model and every row that rests on it (model10_*, the logic10 bench around it), the drawn and
extracted 10-bit core with its balanced bus wiring, the planted faults, and cal_drift. The control's
own Icarus bench (`make check-ctrl10`) checks the calibration arithmetic, cal_limit, the loaded
code and a reset during calibration in the meantime.

## Use

```
make sim                                # the whole converter at typical: eight inputs, expected and measured codes
make sim VIN=0.537                      # one conversion of 0.537 V on the extracted core, beside the ideal code
make sim VIN=1.05 CORNER=ss_1p08V_m40C  # the same at another corner (tt_1p20V_27C by default)
make sim10                              # the 10-bit converter at typical after its calibration pass: eight inputs
make sim10 VIN=0.537                    # one conversion of 0.537 V by the 10-bit converter, beside the ideal code
make test                               # script and rule tests, the controls' d_cosim checks and benches, the own rule
                                        # script on the drawn core, then signoff run on every configuration in signoff/
make cal-sweep                          # outside CI: the 10-bit offset of 40 mismatch samples at both ends of the
                                        # supply and temperature range, and their drift (about 37 minutes on 4 cores)
```

VIN is a plain number of volts from 0 V to the supply of the corner, and CORNER is one of
tt_1p20V_27C, ss_1p08V_m40C and ff_1p32V_105C. Anything else stops with a message before any
simulation. The run converts twice, because the first conversion after reset is the warm-up, and
takes about a minute and a half. An input outside the references reads 0 or 255, and an input
exactly on a code edge may read either code beside it. `make sim10 VIN=...` takes the same
arguments and checks. It runs the warm-up frame and one calibration pass before its conversion,
which takes about two and a half minutes, and an input above the references reads 1023.

`make` builds the d_cosim libraries with Verilator (through ngspice's vlnggen): both controls from
rtl/ (the 10-bit one with 32 passes and with one pass), the trip-point search of the offset and
model benches from bench/trip_search.sv and the 10-bit calibration benches' controller from
bench/cal_search.sv. It checks that the committed array netlists (cdac, cdac10, trim_dac) match
their generator, draws the core (`make layout`, build/gds/sar_core.gds) and extracts it
(`make pex`, build/pex/sar_core.spice). `make check-ctrl10` runs the 10-bit control's own Icarus
bench and its d_cosim decks.
`make model` builds the model's simulator with Verilator (build/model/model_sim). `make logic`,
`make logic-reset` and `make flow` run the control logic's bench, reset test and flow on their
own. Longer runs outside CI, whose results are in the notes in doc/: `make blocks` (block benches
on the schematic), `make crossings`, `make loads`, `make offset-split`,
`tclsh studies/unit_sweep.tcl` (the unit sizing study), and `make plots`, which installs
gnuplot-nox where it is missing and draws the datasheet's plots.

| configuration | kind | what it judges |
|---|---|---|
| signoff/sar_adc.toml | models | every row of the specification, and the oxide_stress row of our own, on the whole analog side with the extracted core |
| signoff/sar_core.toml | analog | the drawn core: kit DRC, LVS, extraction, and its kickback on a short fixture |
| signoff/sar_adc10.toml | models | the 10-bit converter's own rows (signoff/sar_adc10.limits.toml) on its schematic, with its control's reset test and flow |
| bench/blocks.toml | | not a sign-off: the block benches on the schematic |
| bench/plots.toml | | not a sign-off: the waveform and decision-sweep runs behind the plots |
| bench/sim.toml | | not a sign-off: one conversion of a chosen input, for `make sim VIN=...` |
| bench/sim10.toml | | not a sign-off: the same for the 10-bit converter, for `make sim10 VIN=...` |

The tools needed are ngspice 45 with XSPICE d_cosim, Verilator, Icarus Verilog, Yosys with
read_slang, OpenROAD with OpenSTA and OpenROAD-flow-scripts under `$FLOW_HOME`, KLayout with the kit's PCells,
Python 3 with the klayout module (`$PYTHON_EXE`, else python3), Tcl 8.6 with tcltest, GNU make
and a C++ compiler, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off
tool, which runs Magic and netgen for the extraction. `signoff run` ends in its verdict. Only
SIGNOFF PASS is signed off; SIGNOFF OPEN means that all that failed stands in signoff/pending.
