StrongARM comparator sizing
===========================

The comparator (``spice/strongarm.spice``) is an NMOS-input StrongARM latch. While ``clk`` is
low, four PMOS devices hold both outputs and both internal drain nodes at ``vdd`` and the tail
is off. When ``clk`` rises the tail pulls the pair's sources down, the drain nodes discharge at
a rate set by the input difference, and the cross-coupled pairs regenerate. Each output drives a
minimum inverter, and the two inverters feed a NOR SR latch. ``q`` is high when ``inp`` is above
``inn``.

The inverter outputs are both low in reset, which a NOR latch takes as hold, so ``q`` and
``qb`` keep the last decision through reset and ``sar_ctrl`` can read it on any later edge. A
NAND latch behind the inverters, as first planned, would see both inputs low in reset and force
``q`` and ``qb`` high, so it would hold nothing.

Sizes
-----

The subcircuit takes ``wpair``, ``lpair``, ``nf`` (fingers of each half of an input device),
``wtail`` and ``ltail`` for the sweeps. The defaults are the chosen point, set against the 46 fF
array unit (the unit axis below).

============================  ==============  =======  ==================================================
Devices                       W / L (um)      Fingers  Reason
============================  ==============  =======  ==================================================
input pair                    18 / 0.5        2 x 4    9 um2 a side, 1.8 mV sigma, kick 4.75 mV at ff
tail                          0.45 / 0.6      1        a fortieth of the pair, so the drains integrate ~1 ns
NMOS latch pair               2 / 0.2         1        0.4 um2, referred to the input through the pair
PMOS latch pair               2 / 0.2         1        matched to the NMOS latch
reset (outputs, drain nodes)  1 / 0.13        1        precharge within the 31 ns reset phase
output inverters              0.5, 1 / 0.13   1        small equal load on both outputs
NOR latch                     0.5, 2 / 0.13   1        series PMOS twice the inverter's
============================  ==============  =======  ==================================================

Each input device is two halves of four fingers, drawn crosswise as a common-centroid quad with
dummy devices at both ends of each row. Every device carries its junction areas by the kit's
rule. Once drawn, the comparator's wiring comes from the core's extraction.

Benches
-------

All three fixture benches (configuration ``bench/blocks.toml``) share one fixture. The ``cdac``
array drives ``inp``, with each bottom-plate group returned to VREFL through a resistor scaled
from 69 Ohm for the MSB group, so every group has the same time constant as behind its driver. ``inn`` sits on ``vcm_hold``. Both take their
DC level from VCM through 10 MOhm, which is open over each run. ``clk`` comes from the bench
clock through 50 Ohm and a kit ``sg13g2_buf_1``, and ``q`` and ``qb`` each drive a
``sg13g2_buf_1``. The input difference is set by stepping the bottom-plate level, scaled by the
attenuation to the top plate that an AC run measures first, and read back from the waveform.

========================  ==============================================  =====================================================================
Bench                     Figures                                         Method
========================  ==============================================  =====================================================================
``comparator_offset``     ``offset_mv``                                   ramp of 32 decisions over +-16 mV at 32 MHz, then 32 over the two coarse decisions around the flip (0.0625 mV steps), midpoint of the last two inputs
``comparator_decision``   ``time_pos_ns``, ``time_neg_ns``, ``time_ns``   +1.5 mV after a negative decision, then -1.5 mV, from the buffered clock's 50 % point to the later 50 % crossing of ``q`` and ``qb``
``comparator_kick``       ``peak_mv``, ``decision_kick_mv``               half an LSB of each sign, each after the opposite sign
========================  ==============================================  =====================================================================

``peak_mv`` is the largest deviation of ``V(inp)`` from its level just before the clock edge,
between the buffered clock's rising and falling 50 % points, worst of both signs.
``decision_kick_mv`` is the change of ``V(inp) - V(inn)`` from before the edge to the instant
that ``q`` and ``qb`` have both crossed, the larger of the two signs. It is taken after the latch
has decided, so it is not an offset. The offset of the comparator in its array, kick and switch
injection included, is what the whole-side ``offset`` bench of the sign-off measures.

``tests/comparator_measure.test`` checks the measurement code of the three decks: a 2 mV source
in series with ``inn`` moves ``offset_mv`` by 2 mV in each direction, an offset beyond the ramp
prints nothing, a 0.5 mV shift makes each sign in turn the slower one in ``time_ns``, and swapped
inputs print no time and no kick.

First sweep at the 16 fF unit
-----------------------------

``studies/comparator_sweep.tcl`` runs every point from copies of the three decks in
``build/comparator_sweep/POINT/`` (configuration ``case.toml`` there), on the schematic. Peaks
and decision kicks are in mV at tt, ss and ff, the offset sigma is over 40 seeded samples at
tt, and decision times are in ns.

==========  ===========  ====  ====  ====  =====  =====  =====  ======  ====  ====
Pair        Tail         Peak  Peak  Peak  Kick   Kick   Kick   Offset  Time  Time
                         tt    ss    ff    tt     ss     ff     sigma   tt    ss
==========  ===========  ====  ====  ====  =====  =====  =====  ======  ====  ====
4 / 0.5     0.15 / 0.6   2.52  1.91  3.27  -0.30  -0.14  -0.39  3.73    2.32  3.15
6 / 0.5     0.15 / 0.6   3.58  2.68  4.66  -0.37  -0.16  -0.53  3.09    2.34  3.23
8 / 0.5     0.15 / 0.6   4.63  3.44  6.14  -0.42  -0.27  -0.64  2.71    2.40  3.35
6 / 0.5     0.5 / 2      5.20  3.55  6.57  -0.37  -0.27  -0.52  3.10    2.38  2.97
8 / 0.5     8 / 0.13     fail  fail  fail  fail   fail   fail   fail    fail  fail
==========  ===========  ====  ====  ====  =====  =====  =====  ======  ====  ====

The last point decided both the 1.5 mV and the half-LSB inputs with the wrong sign at every
corner that was run, so the decision and kick decks printed nothing, and 4 of its 40 offset
samples tripped outside the ramp.

The peak grows with the pair's gate area, because most of it is the pair's channel charge once
both drain nodes have reached ground, and the offset falls as the square root of that area.
The fast corner sets the peak, because the threshold is lowest there. A tail with a large gate
adds about 2 mV at ff, because its gate pulls the tail node below ground as the clock falls. A
tail as wide as the pair lets the drain nodes collapse within 0.3 ns, before the top plate has
recovered from the pair's turn-on charge through the reference drivers, and the comparator then
reads the transient instead of the input.

At that unit we chose the 6 um / 0.5 um pair with the 0.15 um / 0.6 um tail. It kept the ff peak 1.3 mV
under the 6 mV limit and the offset sigma under the 3.3 mV aim, but no pair met the 2 mV stretch
row at that unit, since the 8 um pair already missed the kickback limit at ff. This table was
made with the fixture's 100 MHz clock and 200 Ohm returns of that time.

The unit capacitor as the second axis
-------------------------------------

The first sweep held the array at its 16 fF unit. The peak kick grows with the pair's gate area
and falls with the array's capacitance, and the offset falls with the square root of the pair's
area, so the offset can only come down at a fixed kick if the unit grows with the pair. We ran
``studies/unit_sweep.tcl`` over three units, each with the pair (and tail) that its kick budget
allows. The reference drivers and the top-plate switch are scaled with the unit, so their time
constants stay at 0.3 ns and about 40 ns, and the hold is sized to match the array. Every figure
comes from the whole analog side on the schematic, before the core was drawn, with the estimated
wire loads of that time (100 fF on the top plate, 30 fF on hold) and the 75 fF bootstrap
capacitor. Peaks and kicks at the decision instant are in mV from the kickback bench, the offset
sigma is over 40 seeded samples at tt from the offset bench, the decision time in ns is at ss, and
the power in uW is the adc bench's at tt.

========  =========  =============  ============  ================  ===================  ======  =====  =====  =================
Point     Unit       Pair (fingers) Tail          Peak tt, ss, ff   Kick tt, ss, ff      Offset  Time   Power  Array outline
========  =========  =============  ============  ================  ===================  ======  =====  =====  =================
u16       3.2 um,    6 / 0.5 (2)    0.15 / 0.6    3.39, 2.48, 4.48  0.17, -0.05, 0.21    2.90    3.17   3.90   113.6 x 108.0 um
          15.9 fF
u32       4.5 um,    12 / 0.5 (4)   0.3 / 0.6     3.30, 2.40, 4.43  -0.09, -0.29, 0.10   2.05    2.37   6.78   not drawn
          31.1 fF
u48       5.5 um,    18 / 0.5 (4)   0.45 / 0.6    3.38, 2.42, 4.50  -0.34, -0.31, -0.06  1.71    2.04   9.69   155.0 x 149.4 um
          46.3 fF
u48 tail  5.5 um,    18 / 0.5 (4)   0.15 / 0.6    3.24, 2.36, 4.44  0.06, -0.11, 0.12    1.67    3.96   9.69   155.0 x 149.4 um
          46.3 fF
========  =========  =============  ============  ================  ===================  ======  =====  =====  =================

The array outline holds the units, the dummy ring, the group bus and the top-plate bar, as drawn
by ``layout/sar_core.py`` at that unit. The first offset run of u32 lost one sample to "timestep
too small" and was run again with the tolerances now in the configurations (the figure above).
The u48 decision time first printed nothing, because the step of the decision bench was set from
the mean of both signs and the injection residual left 1.488 mV on one side. The bench now sets
the step from the smaller side, and both u48 points were run again.

The kick stays near 4.5 mV at ff at every point, so the ratio of pair area to unit capacitance
holds it as expected. We chose u48 with the tail scaled with the pair (18 um / 0.5 um pair,
0.45 um / 0.6 um tail). It is the only point whose 40-sample offset sigma came under 2 mV on the
schematic, with the ff peak at 4.50 mV and the decision at ss at 2.0 ns. The narrow tail saves
0.06 mV of kick but doubles the decision time, because three times the drain capacitance now hangs
on the same current. The larger unit costs about 2.5 times the reference charge (9.7 uW against
3.9 uW at tt, still a third of the 30 uW limit) and about 1.9 times the array's area (23,200 um2
against 12,300 um2). The hold grows with the array to 16 units of 22.4 um.

Results at the chosen point
---------------------------

Figures of the drawn and extracted core on the whole analog side, from
``signoff run signoff/sar_adc.toml`` (configuration as committed with this note).

====================  ==========  =================================  ========================  =======
Figure                Bench       Corner                             Value                     Limit
====================  ==========  =================================  ========================  =======
``time_ns``           decision    ss_1p08V_m40C                      3.93 ns                   10 ns
``peak_mv``           kickback    tt, ss, ff                         3.50, 2.47, 4.75 mV       6 mV
``decision_kick_mv``  kickback    tt, ss, ff                         -0.17, -0.15, -0.04 mV
``offset_mv`` sigma   offset      tt_1p20V_27C, 40 samples           1.82 mV (mean -0.26 mV)   4 mV
====================  ==========  =================================  ========================  =======

The extracted comparator decides in 3.93 ns at ss against 2.04 ns on the schematic, because its
drain nodes and outputs carry about 20 fF of wiring each. On the core fixture
(``bench/core_kick.sp`` with smaller steps) the extracted core decides +-0.4 mV correctly at tt
and the schematic +-0.6 mV, so the systematic offset of either is about half a millivolt, a
sixth of an LSB. The fixture deck ``comparator_offset`` gives 0.53 mV at tt without mismatch on
the schematic.

Split offset run
----------------

``make offset-split`` (studies/offset_split.tcl) runs the fixture's offset deck at tt over 40
seeded samples three times: with mismatch drawn for the input pair alone, for every other device
of the comparator alone (the kit's ``mm_ok=0`` on the rest), and for all. Schematic, 18 um pair.

=========================  ==========  ===========
Mismatch drawn for         Mean (mV)   Sigma (mV)
=========================  ==========  ===========
input pair alone           0.67        1.86
latch, tail and reset      0.50        0.90
all devices                0.47        2.02
=========================  ==========  ===========

The two parts add as independent sources (1.86 and 0.90 give 2.06 mV). The pair carries about
four fifths of the variance, so the rest of the comparator is worth shrinking only after the
pair. The 2.02 mV of the fixture and the 1.82 mV of the whole analog side are two sets of 40
draws on two benches. A 40-sample sigma spreads by about 11 % at one standard deviation, so the
two agree within that spread. A run of the same whole-side bench before the bootstrap capacitor
went back to 152 fF gave 1.67 mV, within the same spread.

Noise
-----

ngspice has no periodic noise analysis and its devices are silent in transient, so the noise is
an estimate. ``bench/noise.sp`` (configuration ``bench/blocks.toml``, schematic) freezes the
comparator in its integration phase, with clk high, the inputs on the fixture's array and hold
and the drain nodes held at 0.75 of vdd by noiseless 1 kOhm resistors. It runs ``.noise`` from
the input to the drain-node difference, integrates up to 1/(2T), with T the drain nodes' fall
time from the same deck's transient (about 1 ns), and refers the result to the input through the
low-frequency gain. The sampled kT/C noise of the top plate and of hold comes from their measured
capacitance at the corner's temperature.

==================  ==============  ==============  ==============
Figure (uV rms)     tt_1p20V_27C    ss_1p08V_m40C   ff_1p32V_105C
==================  ==============  ==============  ==============
comparator          206             164             265
kT/C, top plate     18.6            15.7            22.0
kT/C, hold          18.5            15.5            21.8
total               208             166             266
==================  ==============  ==============  ==============

At tt the total is 0.07 LSB. The estimate leaves out the noise of regeneration and of the real
drivers and switches (the fixture's resistors stand for them), and it is made on the schematic.
The model takes these figures as an estimate.
