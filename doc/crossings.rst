Crossings, wire loads and oxide stress
======================================

The rows hold at the three corners of the specification. Outside CI we also ran each block's
shortest bench at the crossings that the specification's ranges allow, and the converter benches
with the core's extracted wire loads moved. Every figure below is from the extracted core unless
the bench is ``switch``, which places the switches alone on the schematic.

Crossings
---------

``make crossings`` (studies/crossings.tcl) adds six corners to the sign-off configuration and to
the block configuration and runs the switch, kickback and decision benches there. The passives
follow the transistors at the specification's corners (wcs with ss, bcs with ff); the last two
columns cross them.

==========================  =====================  ==========  ==========  ==========  ==========  ==========  ==========
Figure                      Limit or budget        ff, 1.08 V  ss, 1.32 V  ss, 1.08 V  ff, 1.32 V  ss, 1.08 V  ff, 1.32 V
                                                   105 C       -40 C       105 C       -40 C       -40 C, bcs  105 C, wcs
==========================  =====================  ==========  ==========  ==========  ==========  ==========  ==========
sampling gate, kOhm         10                     1.07        1.28        2.31        0.63        5.18        0.70
top-plate switch, kOhm      3.9                    0.81        0.48        0.90        0.46        0.81        0.60
injection step, mV          0.31                   -0.001      -0.001      -0.003      0.000       -0.010      0.000
off-gate input current, nA                         1.64        0.002       0.19        0.009       0.002       0.34
kick peak, mV               6                      4.41        2.77        2.97        4.23        2.92        4.01
kick at decision, mV                               -0.16       -0.15       -0.14       -0.19       -0.13       -0.08
reset kick, mV                                     3.92        2.49        2.76        3.73        2.86        3.12
decision time, ns           10                     3.11        3.09        4.86        1.99        3.93        2.61
input reached, mV           1.5 at least           1.580       1.534       1.537       1.549       1.552       1.536
==========================  =====================  ==========  ==========  ==========  ==========  ==========  ==========

The reset kick in this table was taken from the first point after clk_cmp falls, where the top
plate still carries the common-mode droop of evaluation, so it is the larger of the droop and the
reset step (design review, finding F1). The crossings were not run again with the corrected
kickback bench, which gives 1.47 to 2.45 mV at the three sign-off corners against 2.40 to 3.90 mV
before.

No block stopped working and no row was missed at a crossing, so no crossing was added as a row.
The slowest decision is at ss, 1.08 V and 105 C (4.86 ns), where the threshold is lowest but the
mobility is too. The largest off-gate current is at ff, 1.08 V and 105 C (1.64 nA). It flows from the input
into a plate held by its reference driver, so it loads the input source and moves no charge on
the top plate.

Oxide stress
------------

The oxide_stress row (stress bench) converts 0.2 V, then 1.0 V, then 0.2 V, so the two track
phases after the warm-up start with a full-scale throw of the bottom plates, up and then down
(an earlier version stepped four times and gave the same worst figures), and takes the largest
voltage between any two terminals of every device of both top-plate switches and of the input
pair, from the first track phase on. The row runs at every process corner with every combination
of 1.08 V and 1.32 V and of -40 C and 105 C.

==============================  ===========  ===========  ===========  ===========
Corner (worst in V)             1.08 V       1.08 V       1.32 V       1.32 V
                                -40 C        105 C        -40 C        105 C
==============================  ===========  ===========  ===========  ===========
tt                              1.200        1.226        1.393        1.387
ss                              1.226        1.258        1.402        1.423
ff                              1.172        1.196        1.383        1.368
==============================  ===========  ===========  ===========  ===========

The worst is 1.42 V across the top-plate switch (top plate against its boosted gate) at ss,
1.32 V and 105 C, 0.23 V under the 1.65 V of the SG13G2 Process Specification (section 2.1). At
1.08 V the switch's own oxide sets the figure, at 1.32 V the isolated well against vdd or the
switch. These figures are from ``signoff run signoff/sar_adc.toml`` on the extracted core in the
CI run of commit 803d416, and equal to the last digit those of the earlier four-step bench.

Wire loads
----------

``make loads`` (studies/wire_loads.tcl) scales every extracted wire capacitance of the core by 0.5
and by 1.5 and runs the kickback, decision and adc benches at the three corners.

=====================  ==========  ==========  ==========  ==========  ==========  ==========
Figure                 0.5, tt     0.5, ss     0.5, ff     1.5, tt     1.5, ss     1.5, ff
=====================  ==========  ==========  ==========  ==========  ==========  ==========
kick peak, mV          3.49        2.46        4.70        3.49        2.47        4.74
kick at decision, mV   -0.23       -0.22       -0.03       -0.13       -0.10       -0.03
decision time, ns      2.11        2.78        1.84        3.85        5.07        3.37
input reached, mV      1.516       1.517       1.518       1.588       1.600       1.612
code error, LSB        0           0           0           0           0           0
power, uW              11.12       11.38       11.26       14.64       14.66       15.13
=====================  ==========  ==========  ==========  ==========  ==========  ==========

Every deck ran through at both scales, so the stops that the first review saw with heavier core
loads do not come back. The kick hardly moves, because it is set by the pair against the array,
not by the wiring. The decision time grows with the wiring on the drain nodes and outputs (5.07 ns
at ss with half as much again), still half the 10 ns limit. A first run of this table, with the
bootstrap capacitor then cut to 75 fF, read one code off at ss with one and a half times the
wiring (failure notes, Drawn core). With the 152 fF capacitor every code is exact.
