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
so that an 18 um pair, three times the first, brings the offset sigma under 2 mV at the same kick.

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
| rtl/ | the conversion control and its d_cosim wrapper |
| model/ | the real-number model and the top level that drives it with the control |
| layout/ | the core's layout script, its extraction settings, the well fix-up of the extraction, the own layout rule script and the render script |
| bench/ | the decks that signoff runs and their includes, the command benches and post scripts beside them, the trip-point search controller (trip_search.sv), the simulator tolerances (tolerances.toml) and the configurations that are no sign-off |
| measure/ | the measurement code in Tcl: code tables and power, the model's circuit runs and trip-point search, the model's draws and linearity, oxide stress, logic logs, run times |
| tests/ | the tests of the measurement code and the runner (tests/all.tcl), their inputs in tests/cases/ and the planted faults in tests/faults/ |
| studies/ | sweeps outside CI: the unit and comparator sizing, the split offset, the crossings and the wire loads |
| flow/ | the control logic's OpenROAD flow and timing scripts |
| plots/ | the gnuplot scripts and the data reader behind the plots in doc/ |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| doc/ | the datasheet and the design notes |

## Results

The datasheet, doc/datasheet.rst, gives every row at each corner with its margin, the pins, the
timing, power by source, the noise estimate and what the source and references must provide.

Every row below comes from `signoff run signoff/sar_adc.toml` (verdict SIGNOFF PASS) in the full
CI run of commit 803d416 (`bash .ci/run` on a clean clone, 19.5 minutes on 8 cores), with the core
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
| offset_sigma_stretch | 2 mV (stretch) | 1.83 mV, met | extracted core | as above |
| oxide_stress (our own) | 1.65 V at every corner and crossing | 1.42 V worst (ss, 1.32 V, 105 C) | extracted core | `stress` at each corner, 1.08 V and 1.32 V, -40 C and 105 C |
| model_dnl | 0.5 LSB, worst of 100 draws, every corner | 0.234, 0.219, 0.250 LSB at tt, ss, ff | model | `model` at each corner |
| model_missing_codes | 0 | 0, 0, 0 | model | `model` at each corner |
| model_sndr (stretch) | 48 dB | 49.65, 49.76, 49.51 dB, met | model | `model` at each corner |
| model_agreement | 1 LSB | 0, 0, 0 LSB at tt, ss, ff | model and extracted core | `agree` at each corner |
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

CI took 19.5 minutes of wall time and 115 CPU minutes on 8 cores in that run, and 23.8 minutes and
138 CPU minutes in a later run of commit 20ee17e with the same figures, on a machine about a fifth
slower (the note "CI time" lists every run's minutes). The notes in doc/ hold the rest, each figure with its run: the comparator sizing note (the unit
sweep that chose the 46 fF unit, the split offset run, the noise estimate of about 0.21 mV rms at
the comparator), the block figures, the crossings, wire loads and oxide stress note, the design
review table and the failure notes.

Every row of the specification is built and met. signoff/pending, which CI prints, holds two open
items. The core's LVS stays open because the sign-off tool refuses the kit's isolbox device in a
schematic; the match that `make pex` runs on the core less its two isolated wells stands in for
it, so the core's configuration ends SIGNOFF OPEN. CI's CPU time, 115 to 138 minutes against the 90
aimed at, is the other: the note "CI time" says where the minutes go.

## Use

```
make sim                                # the whole converter at typical: eight inputs, expected and measured codes
make sim VIN=0.537                      # one conversion of 0.537 V on the extracted core, beside the ideal code
make sim VIN=1.05 CORNER=ss_1p08V_m40C  # the same at another corner (tt_1p20V_27C by default)
make test                               # script and rule tests, the control logic's d_cosim check, the own rule
                                        # script on the drawn core, then signoff run on every configuration in signoff/
```

VIN is a plain number of volts from 0 V to the supply of the corner, and CORNER is one of
tt_1p20V_27C, ss_1p08V_m40C and ff_1p32V_105C. Anything else stops with a message before any
simulation. The run converts twice, because the first conversion after reset is the warm-up, and
takes about a minute and a half. An input outside the references reads 0 or 255, and an input
exactly on a code edge may read either code beside it.

`make` builds the control logic's d_cosim library from rtl/ and the trip-point search of the offset
and model benches from bench/trip_search.sv with Verilator (through ngspice's vlnggen), checks that the committed array netlist matches its generator, draws the core
(`make layout`, build/gds/sar_core.gds) and extracts it (`make pex`, build/pex/sar_core.spice).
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
| bench/blocks.toml | | not a sign-off: the block benches on the schematic |
| bench/plots.toml | | not a sign-off: the waveform and decision-sweep runs behind the plots |
| bench/sim.toml | | not a sign-off: one conversion of a chosen input, for `make sim VIN=...` |

The tools needed are ngspice 45 with XSPICE d_cosim, Verilator, Icarus Verilog, Yosys with
read_slang, OpenROAD with OpenSTA and OpenROAD-flow-scripts under `$FLOW_HOME`, KLayout with the kit's PCells,
Python 3 with the klayout module (`$PYTHON_EXE`, else python3), Tcl 8.6 with tcltest, GNU make
and a C++ compiler, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off
tool, which runs Magic and netgen for the extraction. `signoff run` ends in its verdict. Only
SIGNOFF PASS is signed off; SIGNOFF OPEN means that all that failed stands in signoff/pending.
