# Aubit

Aubit is an 8-bit, 1 MS/s single-ended successive-approximation ADC on IHP SG13G2 for the digital
diagnostic monitor of an optical transceiver. It converts laser bias, received optical power, supply
and die temperature readings between 0.2 V and 1.0 V (references VREFL and VREFH, 3.125 mV a code)
from a 32 MHz clock, and gives the right code from 1.08 V to 1.32 V and from -40 C to 105 C.

The input is sampled on the bottom plates of a binary cap_cmim array. The top plate and the
comparator's reference node are both reset to VCM (0.6 V) by bootstrapped NMOS switches, and the
reference node sits on its own capacitor matched to the array, so the charge that the StrongARM
comparator kicks out of its inputs lands on equal capacitances. How far the top plate moves while the
comparator fires is set by the comparator's input pair and tail against the array's 16 fF unit, and
the kickback row holds it to 6 mV at every corner.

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
| cdac | spice/cdac.spice | 256 cap_cmim units of 3.2 um, typed out by spice/cdac.tcl |
| vcm_hold | spice/vcm_hold.spice | 16 cap_cmim units matched to the array and its top-plate wire |
| cm_switch | spice/cm_switch.spice | NMOS switch with a bootstrapped gate |
| strongarm | spice/strongarm.spice | StrongARM latch, output inverters and NOR SR latch |
| ref_driver | spice/ref_driver.spice | split-gate inverter between vrefh and vrefl |
| sar_core | spice/sar_core.spice | cdac, vcm_hold, both cm_switches and the comparator |
| sar_adc | spice/sar_adc.spice | the whole analog side with its control buffers |
| sar_ctrl | rtl/sar_ctrl.sv | conversion control, run in ngspice through d_cosim and Verilator |

## Results

Figures come from the schematic (hand-written SPICE with junction areas and estimated wire loads);
nothing is drawn or extracted yet. Each run is `signoff sim signoff/sar_adc.toml BENCH --corner CORNER`
on this commit's sources.

| row | limit | figure | from | run |
|---|---|---|---|---|
| codes_typical | 0 LSB at tt | 0 LSB | schematic | `adc` at tt_1p20V_27C |
| codes_corners | 1 LSB at every corner | 0, 0, 0 LSB at tt, ss, ff | schematic | `adc` at each corner |
| power | 30 uW at tt | 3.90 uW | schematic | `adc` at tt_1p20V_27C |
| kickback | 6 mV at every corner, extracted | 3.41, 2.48, 4.48 mV at tt, ss, ff | schematic, not yet extracted | `kickback` at each corner |
| decision_time | 10 ns at ss, extracted | 3.18 ns | schematic, not yet extracted | `decision` at ss_1p08V_m40C |
| offset_sigma | 4 mV sigma, 40 samples at tt | 2.78 mV | schematic | `offset` at tt_1p20V_27C, 40 samples |
| offset_sigma_stretch | 2 mV (stretch) | 2.78 mV, missed | schematic | as above |
| model_dnl, model_missing_codes, model_sndr, model_agreement | | not built | | |
| logic_bench, logic_reset, flow_setup, flow_hold, flow_route | | not built | | |

The figures are those of `signoff run signoff/sar_adc.toml` (verdict SIGNOFF OPEN) on the sources as
committed with this table. The adc bench also counts driver overlaps (0 at every corner) and the
kickback bench gives the kick at the decision instant (0.17, -0.05, 0.21 mV at tt, ss, ff). The block
figures of the switches and the comparator, and the comparator's sizing sweep, are in the notes
"Block figures" and "StrongARM comparator sizing" in doc/. The design review's findings and the
failures met on the way have notes of their own there too.

Rows of the specification that are not built or not met are listed, each with its reason, in
signoff/pending, which CI prints.

## Use

```
make sim     # the whole converter at typical: eight inputs, expected and measured codes
make test    # script tests, the control logic's d_cosim check, then signoff run
```

`make` builds the control logic's d_cosim library from rtl/ with Verilator (through ngspice's
vlnggen) and checks that the committed array netlist matches its generator.

The tools needed are ngspice 45 with XSPICE d_cosim, Verilator, Tcl 8.6 with tcltest, GNU make and
a C++ compiler, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off tool.
`signoff run` ends in its verdict. Only SIGNOFF PASS is signed off; SIGNOFF OPEN means that all that
failed stands in signoff/pending.
