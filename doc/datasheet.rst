Aubit datasheet
===============

Aubit is an 8-bit, 1 MS/s single-ended successive-approximation ADC on IHP SG13G2, made for the
readings of an optical transceiver's diagnostic monitor (laser bias, received power, supply and
die temperature). It converts 0.2 V to 1.0 V in steps of 3.125 mV from a 32 MHz clock and gives
the right code from 1.08 V to 1.32 V and from -40 C to 105 C.

The input is sampled on the bottom plates of a binary array of 256 cap_cmim units (46.3 fF
each), while the top plate is held at VCM by a bootstrapped NMOS switch. A second switch of the
same kind samples VCM onto ``hold``, a capacitor matched to the top plate, and the StrongARM
comparator compares the top plate against ``hold``. The charge that the comparator kicks out of
its two inputs then lands on equal capacitances, so it moves both inputs alike. Nine split-gate
inverters drive the bottom plates to VREFH or VREFL, and the control logic ``sar_ctrl`` reaches
every analog control through a kit buffer (sg13g2_buf_1) on ``dvdd``.

Unless a line says otherwise, every figure comes from ``signoff run signoff/sar_adc.toml`` in the
full CI run of commit 803d416 (``bash .ci/run`` on a clean clone, verdict SIGNOFF PASS; the CI run
of commit 4a98417, in which one bench gives the codes, power and agreement, gave every figure to
the digit again), with the
core (array, hold, both top-plate switches and comparator) drawn and extracted (Magic,
capacitance only) and the sampling gates, reference drivers and control buffers simulated as
schematic with estimated wire loads. We call that source "extracted core" below. The model rows come from the model, with its
parameters from runs on the extracted core at the same corner.

Pins
----

Analog side (``sar_adc``, spice/sar_adc.spice). Every control input drives one sg13g2_buf_1
input, except ``sample``, which drives nine.

====================  =========  ======  =================================================
Pin                   Direction  Supply  Level
====================  =========  ======  =================================================
vin                   in         vdd     0.2 V to 1.0 V, sampled on the bottom plates
vrefh                 in         n/a     1.0 V reference, to the driver PMOS sources
vrefl                 in         n/a     0.2 V reference, to the driver NMOS sources
vcm                   in         n/a     0.6 V, top-plate and hold reset level
clk_cmp               in         dvdd    CMOS, high while the comparator evaluates
sample                in         dvdd    CMOS, high while the bottom plates track vin
sample_top            in         dvdd    CMOS, high while top and hold are held at vcm
ref_hi_n7 .. 0        in         dvdd    CMOS, low drives the group's plate to vrefh
ref_lo8 .. 0          in         dvdd    CMOS, high drives the group's plate to vrefl (8 is the dummy unit)
q                     out        vdd     CMOS, high when the top plate is above hold
vdd                   supply     n/a     1.08 V to 1.32 V, analog
dvdd                  supply     n/a     same level as vdd, control buffers only
vss                   ground     n/a     0 V
====================  =========  ======  =================================================

Logic side (``sar_ctrl``, rtl/sar_ctrl.sv). All flops run on the rising edge of ``clk``.

==============  =========  =====  ==========================================================
Port            Direction  Width  Function
==============  =========  =====  ==========================================================
clk             in         1      conversion clock, 32 MHz
rst_n           in         1      asynchronous reset, active low
cmp             in         1      comparator decision, from ``q``
sample          out        1      to ``sample``
sample_top      out        1      to ``sample_top``
ref_hi_n        out        8      to ``ref_hi_n7 .. 0``, active low
ref_lo          out        9      to ``ref_lo8 .. 0``
clk_cmp         out        1      to ``clk_cmp``
code            out        8      result of the last conversion
valid           out        1      high for one cycle when ``code`` is new
==============  =========  =====  ==========================================================

Reset leaves the converter tracking with every driver off (``sample`` and ``sample_top`` high,
``ref_hi_n`` all high, ``ref_lo`` all low, ``clk_cmp`` low). The first conversion after reset is
not valid, and ``valid`` stays low for it.

Operating conditions
--------------------

=========================  ==================================  ======================================
Quantity                   Value                               Note
=========================  ==================================  ======================================
vdd, dvdd                  1.08 V to 1.32 V                    1.2 V typical
temperature                -40 C to 105 C
VREFH, VREFL               1.0 V, 0.2 V                        independent of vdd, 3.125 mV a code
VCM                        0.6 V
clock                      32 MHz (31.25 ns)                   tested with 0.5 ns edges through 50 Ohm
conversion rate            1 MS/s                              32 clock periods a conversion
corners run                tt_1p20V_27C, ss_1p08V_m40C,        ss with wcs passives, ff with bcs
                           ff_1p32V_105C
=========================  ==================================  ======================================

Timing of one conversion
------------------------

A conversion takes 32 periods of ``clk``, numbered as the counter in ``sar_ctrl`` counts them.
The top-plate switches open first, and that edge is the sampling instant. The bottom-plate gates
open one period later, so their charge lands on plates that are already driven. Each bit then
takes two periods: one for the comparator to evaluate and one for it to reset while the array
settles on the next trial.

==============  ==========  ======  ==============================  =======  ==========================================
Period          sample_top  sample  Drivers                         clk_cmp  What happens
==============  ==========  ======  ==============================  =======  ==========================================
31, 0 to 11     1           1       all off                         0        track, 406 ns
12              0           1       all off                         0        top and hold released, sampling instant
13              0           0       all off                         0        bottom plates released
14              0           0       MSB to vrefh, rest to vrefl     0        array settles
15 + 2k         0           0       held                            1        comparator decides bit 7 - k
16 + 2k         0           0       bit 7 - k kept or cleared,      0        comparator resets, array settles
                                    next bit to vrefh
30              0           0       all off                         0        ``code`` registered, ``valid`` high
==============  ==========  ======  ==============================  =======  ==========================================

The comparator's output latch holds each decision through reset, and ``sar_ctrl`` reads ``q`` on
the edge that ends the evaluation. A bit is kept when ``q`` is low, which means the trial level
lay below the input. The last bit goes straight into ``code``.

Results
-------

Figures at each corner, with the margin to the limit at the worst corner. A corner that the row
does not name is marked n/a.

=========================  =====================  ==============  ==============  ==============  ========  ===================  ==========
Row                        Limit                  tt_1p20V_27C    ss_1p08V_m40C   ff_1p32V_105C   Margin    From                 Bench
=========================  =====================  ==============  ==============  ==============  ========  ===================  ==========
codes_typical              0 LSB                  0 LSB           n/a             n/a             0 LSB     extracted core       adc
codes_corners              1 LSB                  0 LSB           0 LSB           0 LSB           1 LSB     extracted core       adc
power                      30 uW                  12.88 uW        n/a             n/a             17.1 uW   extracted core       adc
kickback                   6 mV                   3.50 mV         2.47 mV         4.75 mV         1.25 mV   extracted core       kickback
decision_time              10 ns                  n/a             3.93 ns         n/a             6.07 ns   extracted core       decision
offset_sigma               4 mV, 40 samples       1.83 mV         n/a             n/a             2.17 mV   extracted core       offset
offset_sigma_stretch       2 mV (stretch)         1.83 mV         n/a             n/a             not met   extracted core       offset
model_dnl                  0.5 LSB                0.234 LSB       0.219 LSB       0.250 LSB       0.25 LSB  model                model
model_missing_codes        0                      0               0               0               0         model                model
model_sndr                 48 dB min (stretch)    49.65 dB        49.76 dB        49.51 dB        1.51 dB   model                model
model_agreement            1 LSB                  0 LSB           0 LSB           0 LSB           1 LSB     model, extracted     adc
                                                                                                            core
oxide_stress (our own)     1.65 V                 1.39 V          1.42 V          1.38 V          0.23 V    extracted core       stress
=========================  =====================  ==============  ==============  ==============  ========  ===================  ==========

- The codes are those of eight DC inputs at code centres (5, 250, 42, 213, 85, 171, 127 and 128,
  in that order after a warm-up conversion of 1.05 V, above VREFH), so consecutive conversions
  step across the range and every run converts an input outside it. An input outside the
  references reads 0 or 255.
- The model rows take their 100 seeded capacitor-mismatch draws at each corner. The specification
  asks for the offset row on the schematic; the sign-off simulates the extracted core, with
  mismatch drawn from the kit's models on its devices. The offset of each sample is the
  comparator's trip point after a low decision, found by a search of VREFL to 0.062 mV; the 40
  samples have a mean of -0.27 mV. A 40-sample sigma spreads by about 11 % at one standard
  deviation. The comparator fixture's 40 schematic samples give 2.02 mV ("StrongARM comparator
  sizing", section "Split offset run"), and a larger sample also fails the 2 mV stretch row.
- The oxide_stress figure is the worst over 1.08 V and 1.32 V and over -40 C and 105 C at each
  process corner (worst of all at ss, 1.32 V and 105 C). The limit is the thin-oxide maximum of
  the SG13G2 Process Specification (section 2.1).

The rows of the control logic have no corner.

=================  ==============================================  ==============  ========================  ======
Row                Limit                                           Figure          From                      Bench
=================  ==============================================  ==============  ========================  ======
logic_bench        0 failures                                      0               RTL around the model      logic
logic_reset        0 unknown outputs after reset                   0               RTL in Icarus             reset
flow_setup         0 ns slack or more, slow and fast, 5 % derate   14.07 ns        routed control logic      flow
flow_hold          0 ns slack or more, slow and fast, 5 % derate   0.173 ns        routed control logic      flow
flow_route         0 detailed-route violations                     0               routed control logic      flow
=================  ==============================================  ==============  ========================  ======

Linearity of the model, the draw with the worst DNL of the 100 at each corner, drawn from the
model bench's files of the same CI run by the plot scripts of ``make plots``:

.. image:: dnl_inl.png
   :alt: Model DNL and INL against code at tt, ss and ff

Model
-----

The real-number model (model/sar_adc_model.sv) is the analog side written as its charge equations,
and ``sar_ctrl`` itself drives it in Verilator, so the model converts with the real control and
its timing. The charge on the top plate is fixed when ``sample_top`` falls, each bottom plate then
follows its driver or floats, and at each rising ``clk_cmp`` the comparator decides high when top
minus hold plus a seeded Gaussian noise lies above its trip point. It has two trip points, one
after a low decision and one after a high one, and takes the one that belongs to the decision its
SR latch holds (at a conversion's first trial, the last trial of the conversion before). The model
bench (bench/model_bench.tcl) makes its own circuit runs at each corner before the model runs:

- each unit's capacitance from one cap_cmim of the drawn size at the corner's models, and the
  units of each group counted in the extracted core, with the extracted wiring from the top plate
  to each group added to that group and the wiring to every other net taken as the parasitic;
- each unit's mismatch drawn from the kit's area coefficient of 1 % um (SG13G2 ngspice models,
  capacitor corners, section cap_typ_mismatch), 0.18 % for the 5.5 um unit;
- both trip points from the offset bench's deck on the whole analog side with its second search
  on: after one sampling at VCM and the MSB trial, a successive-approximation search of VREFL at
  the conversion's timing finds the top-minus-hold level where the decision turns high, once with
  every searched level after a low decision and once after a high one (an evaluation at the
  lowest or highest level is put in where the last decision had the other sign). The same run
  gives the decision-instant kick, the change of top minus hold from before the clock to the
  instant ``q`` crosses mid-rail, where ``q`` rose and where it fell. The kick is a figure of the
  bench and no parameter of the model, since the trip points already hold its effect;
- the noise estimate of the noise bench (comparator and kT/C, an estimate from ``.noise``).

==============================  ==============  ==============  ==============
Model parameter                 tt_1p20V_27C    ss_1p08V_m40C   ff_1p32V_105C
==============================  ==============  ==============  ==============
unit capacitance                46.26 fF        50.78 fF        41.73 fF
array with its wiring           12.033 pF       13.192 pF       10.875 pF
top-plate parasitic             106.2 fF        106.2 fF        106.2 fF
trip point after a low          +0.167 mV       +0.206 mV       +0.204 mV
trip point after a high         +0.230 mV       +0.205 mV       +0.203 mV
search resolution               0.068 mV        0.064 mV        0.069 mV
kick where q rises              -0.176 mV       -0.132 mV       -0.047 mV
kick where q falls              -0.328 mV       -0.295 mV       -0.436 mV
noise estimate                  208 uV rms      165 uV rms      266 uV rms
==============================  ==============  ==============  ==============

The trip points are in top-minus-hold terms. They differ by one step of the search at tt and by
less than a step at ss and ff, so the decision's memory is below 0.07 mV although the kick where
``q`` falls is up to nine times the kick where it rises.

Each draw converts a code-density ramp of 128
inputs a code and a coherent sine of 4096 samples (127 cycles, half an LSB inside full scale),
both with the noise on. DNL and INL are taken over codes 1 to 254 against the mean code width.

The worst DNL sits at code 127 at every corner, and most of it is systematic. The extracted
wiring from the top plate to the MSB bus adds 1.56 % to that group at tt, while the smaller groups
get 1.6 % to 2.0 %, so without any mismatch code 127 is 0.14 LSB narrow at tt (0.13 at ss and
0.15 at ff, from the extracted netlist alone). Mismatch and noise add the rest. The wiring figures
are Magic's capacitance extraction of the drawn array.

The adc bench (bench/adc_bench.tcl) runs the converter's deck on the transistors once a corner,
and the model with its nominal array at the same eight source levels, with the model's own
circuit runs at the corner beside the converter's transient. Both gave the same codes at every
corner (5, 250, 42, 213, 85, 171, 127 and 128).

Power
-----

Each source's mean power from the second to the ninth sampling instant of the adc bench, taken
as a magnitude, so the charge that vrefl sinks counts as well as what vrefh delivers. The
``dvdd`` supply of the control buffers is left out, as the power row asks. Only the tt column
is a row; ss and ff are printed by the same bench.

==============  ==============  ==============  ==============
Source          tt_1p20V_27C    ss_1p08V_m40C   ff_1p32V_105C
==============  ==============  ==============  ==============
vrefh           8.26 uW         8.85 uW         7.69 uW
vdd             2.64 uW         2.03 uW         3.70 uW
vrefl           1.64 uW         1.76 uW         1.52 uW
vcm             0.33 uW         0.37 uW         0.29 uW
total           12.88 uW        13.01 uW        13.20 uW
==============  ==============  ==============  ==============

The reference charge dominates. It is set by the array size, which the kickback and offset trade
chose ("StrongARM comparator sizing", section "The unit capacitor as the second axis").

Noise
-----

ngspice has no periodic noise analysis, so the noise is an estimate from ``.noise`` on the
schematic ("StrongARM comparator sizing", section "Noise"). The comparator is frozen in its
integration phase and its noise integrated to the bandwidth of its drain nodes, and the kT/C
noise of the top plate and hold is added.

==================  ==============  ==============  ==============
Noise (uV rms)      tt_1p20V_27C    ss_1p08V_m40C   ff_1p32V_105C
==================  ==============  ==============  ==============
comparator          206             164             265
kT/C, top plate     18.6            15.7            22.0
kT/C, hold          18.5            15.5            21.8
total               208             166             266
==================  ==============  ==============  ==============

At tt the total is 0.07 LSB, well below the quantization noise of 0.90 mV rms. The estimate
leaves out regeneration and the noise of the real drivers and switches.

Input and references
--------------------

What the circuits around the converter must provide, with how each figure is derived.

- Source impedance. Every result above was taken with vin driven through 1 kOhm, with
  near-full-scale steps between consecutive conversions. Settling to 0.05 LSB after a full-scale
  step needs about 8.5 time constants in the 406 ns track phase, so 48 ns at most. In a
  first-order estimate the MSB group's 5.9 pF behind its sampling gate (5.18 kOhm worst at ss)
  takes 31 ns of that, which leaves about 1.4 kOhm for the source on the whole array. Higher
  source impedances are not tested.
- Sampled capacitance. 11.84 pF of array (256 units of 5.5 um by 5.5 um at the kit's 1.5 fF/um2
  and 40 aF/um of edge), plus 45 fF of estimated stubs and 0.47 pF of bottom-plate wiring (the
  extracted capacitance from the nine group nets to every other net), so about 12.4 pF from vin
  to the top plate and ground at the typical cap corner.
- Track time. 13 clock periods, 406 ns, from the rise of ``sample`` to the sampling instant.
- Input charge. At the end of a conversion the array stands within an LSB of the input it
  sampled, so the next track phase draws about 11.8 pF times the change of vin since the last
  sampling instant (up to 9.5 pC for a full-scale step). The bottom-plate wiring adds up to
  0.5 pF times 0.8 V, since each plate returns from its last reference. Through an off sampling
  gate the input leaks 0.34 nA at ff and 1.64 nA at the ff, 1.08 V, 105 C crossing ("Block
  figures" and "Crossings, wire loads and oxide stress").
- Reference charge. The mean vrefh current of the adc bench at 1 MS/s gives 8.26 pC a
  conversion at tt (8.85 pC at ss, 7.69 pC at ff), and vrefl sinks about the same. The vcm
  source supplies 0.55 pC a conversion at tt.
- Reference impedance. The references and VCM were each driven through 20 Ohm with 100 pF at the
  pin. A trial's charge is drawn within the drivers' 0.3 ns and restored with the 2 ns time
  constant of that network, well inside the 31 ns that each trial leaves the array to settle.
  A reference with a longer recovery is not tested.

Comparator waveforms
--------------------

One evaluation at ff, the corner with the largest kick, from ``make plots`` (``signoff sim
bench/plots.toml evaluation --corner ff_1p32V_105C``, extracted core). The input is the centre
of code 127 after a decision at code 128, as in the kickback bench, so the top plate starts
half an LSB above ``hold``. When clk_cmp rises, both inputs fall by about 4.2 mV together as the
input pair turns on, while their difference stays between 1.2 mV and 1.5 mV, and ``q`` rises
2.6 ns after the clock. The largest excursion of the top plate inside the kickback row's window,
4.75 mV, comes at the falling edge of clk_cmp, when the precharge starts.

.. image:: evaluation_ff.png
   :alt: Top plate, hold, clk_cmp, q and qb through one evaluation at ff_1p32V_105C

Decision time against the input at ss, from ``make plots`` (``signoff sim bench/plots.toml
decision_sweep --corner ss_1p08V_m40C --at part=0,1``, extracted core). Each swept decision
overturns a preset of the opposite sign, and its input is read between top and hold just before
the clock. Every decision from 0.2 mV to 50 mV of either sign came out right. The time grows
slowly as the input falls, from 3.1 ns at 50 mV to 5.2 ns at 0.2 mV, and the row's 1.5 mV point
reads 3.94 ns in this run against 3.93 ns in the sign-off. Below 1 mV the positive side is the
slower one, which points to a systematic offset of a fraction of a millivolt.

.. image:: decision_ss.png
   :alt: Comparator decision time against input magnitude at ss_1p08V_m40C

Layout
------

The core is drawn by one KLayout script from the kit's PCells and measures 254.6 um by 197.9 um
(50,400 um2). The 256 units sit in a 16 by 16 common-centroid map inside a ring of dummy units,
with the top plate strapped on TopMetal1 and the bottom-plate routes kept out from under it.
The hold capacitor sits beside the array with the same strapping, and the comparator, with its
input pair as a common-centroid quad, sits between the two mirrored top-plate switches. The
sampling gates, reference drivers, control buffers and ``sar_ctrl`` are not drawn yet.

.. image:: sar_core.png
   :alt: The drawn sar_core cell

Stability and start-up
----------------------

No stability or start-up row applies. The converter has no feedback amplifier: the comparator
is a clocked latch, and the references and VCM come from outside. It has no self-biased block
either, since the comparator's tail is switched by the clock and nothing carries a bias. The
bootstrap capacitors of the two top-plate switches are recharged from the rails in every cycle,
so no state carries from one conversion to the next. They charge for the first time during the
first conversion after reset, which ``valid`` never flags.

Not met or not measured
-----------------------

Every binding row is met at every corner it names. Of the two stretch rows, model SNDR is met and
offset sigma is not. One item stands open, in the project's list of open items:

- LVS of the drawn core: the sign-off tool refuses the kit's isolbox device in a schematic. The
  match that ``make pex`` runs on the core less its two isolated wells, and a check that each
  well's net is in the extraction, stand in for it.

Outside the rows, the noise above is an estimate and was not simulated in transient, source
impedances above 1 kOhm and references other than 20 Ohm with 100 pF were not tested, and the
converter's INL and SNDR on transistors are not measured (the model gives them). The sampling
gates, reference drivers, control buffers and the routed control logic are not drawn into one
layout with the core.
