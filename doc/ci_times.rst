CI time
=======

Every landing runs ``bash .ci/run`` on a clean clone: the builds from source, the Tcl tests, the
own layout rule script and ``signoff run`` on both configurations. The figures below come from the
CI run of commit 803d416 on a clean clone with shared/ beside it and an empty HOME, on 8 cores.
It ended green in 19.5 minutes of wall time and 115.1 CPU minutes (user plus system time of all
that ``.ci/run`` started, which ``.ci/run`` prints at its end). The run before this work, on
commit 033002c, took 54 minutes and 210 CPU minutes.

A second CI run on a clean clone, of commit 20ee17e at the end of the work (one file reader for the
measurement code and a tidier test helper, no bench or circuit changed), gave every figure of
values.csv equal to the digit and took 23.8 minutes and 137.5 CPU minutes. Every run in it took
about a fifth longer, the flow's run (3.8 against 4.7 minutes) as much as the circuit runs, so the
machine's own speed moved by that much between the two runs. The tables below are from the first.

Steps
-----

=================================================================  ============
Step                                                               Wall minutes
=================================================================  ============
builds from source (d_cosim libraries, layout, extraction, model)  0.5
Tcl tests, rule tests and the control logic's d_cosim check        0.3
``signoff run signoff/sar_adc.toml``, rows                         14.1
``signoff run signoff/sar_adc.toml``, faults                       4.4
``signoff run signoff/sar_core.toml``                              0.2
total                                                              19.5
=================================================================  ============

The steps are read from the times at which the build folders were written, so they are rounded.

Runs
----

Wall minutes of each simulation run, from its run folder (``tclsh measure/run_times.tcl``, which
CI runs at its end). Each run is one ngspice process, or one command bench that runs its own
simulations mostly one at a time, so the sum of run minutes (112.2) is close to the CPU time. The
agree bench runs its converter transient beside its trip-point search, and the model bench runs
two draws of four model processes side by side, so their CPU time is somewhat more than their
wall time.

================  =========  ============================================  ==============
Group             Bench      Points and minutes                            Sum of minutes
================  =========  ============================================  ==============
rows              adc        tt 5.6, ss 5.7, ff 5.5                        16.8
rows              agree      tt 6.0, ss 6.2, ff 5.8                        18.1
rows              model      tt 3.0, ss 3.0, ff 2.9                        8.9
rows              offset     40 samples at tt, 0.6 to 1.1 each             30.9
rows              stress     12 points, 1.7 to 2.6 each                    22.9
rows              kickback   tt 0.5, ss 0.5, ff 0.5                        1.4
rows              decision   ss 1.3                                        1.3
rows              flow       3.8                                           3.8
rows              logic,     under 0.1 each                                0.0
                  reset
fault             model      array_weights: tt 2.3, ss 2.3, ff 2.0         6.6
fault             decision   tail_length: ss 1.2                           1.2
fault             reset      pmos_gate_polarity: under 0.1                 0.0
core              core_kick  tt 0.1, ss 0.1, ff 0.1                        0.3
================  =========  ============================================  ==============

The longest single run is the agree bench at ss (6.2 minutes), and the critical path of the rows
is about 14 minutes because the 40 offset samples and the 12 stress points fill the cores behind
the converter transients. On a 2-core machine the CPU time alone sets the pace: about 58 minutes
for the runs, so a CI run there should take about an hour. This was not run.

Where the time goes
-------------------

- The adc and agree benches each simulate the converter's 9.1 us transient with the control
  logic in d_cosim, 5.5 to 6 minutes at every corner. The locked limits name the codes and power
  rows after the adc bench and the agreement row after the agree bench, and benches share no
  results, so the transient runs twice at each corner. One bench for both would save about 17
  CPU minutes, and needs the locked figure names to change.
- The offset row takes 40 samples of the whole analog side. Its search takes about 14 evaluations
  a sample (nine searched levels and a forced low after each high decision), where the ramps it
  replaced took 64.
- The oxide_stress row runs 12 points (three corners, two supplies, two temperatures), each a
  3.1 us converter transient with one full-scale step up and one down.
- The model bench and the agree bench each run the trip-point search once at each corner (1.5 to
  1.8 minutes); the array_weights fault reruns the model bench at every corner.
