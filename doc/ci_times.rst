CI time
=======

Every landing runs ``bash .ci/run`` on a clean clone: the builds from source, the Tcl tests, the
control logics' benches and d_cosim checks, the own layout rule script and ``signoff run`` on the
three configurations (sar_adc, sar_adc10 and sar_core), side by side. The budget is 30 minutes of
wall time on 8 cores and 180 CPU minutes with both converters in, because a later machine may have
only 2 cores and a CI run there must end within 120 minutes.

The figures below come from the CI run of commit 4a98417 on a clean clone with shared/ beside it,
an empty HOME and CI=true, on 8 cores. It ended green in 25.7 minutes of wall time and 166.6 CPU
minutes (user plus system time of all that ``.ci/run`` started, which ``.ci/run`` prints at its
end). A second CI run, of commit f80fceb (one d_cosim wrapper of the 10-bit control and one
search bracket in the measurement code, no circuit or bench changed), gave every figure to the
digit again and took 27.9 minutes and 181.7 CPU minutes, 1.7 over the budget. Every
run in it took about a tenth longer, the unchanged 8-bit benches as much as the 10-bit ones, so
the machine's own speed moved by that much. The budget therefore holds with no room, and
``ci:cpu_minutes`` stands in signoff/pending. The tables below are from the first run. Earlier runs with the 8-bit converter alone took 19.5 and 23.8 minutes and 115.1 and 137.5
CPU minutes (commits 803d416 and 20ee17e), when its converter transient still ran twice a corner.

Steps
-----

=================================================================  ============
Step                                                               Wall minutes
=================================================================  ============
builds from source, Tcl and rule tests, the controls' checks       1.3
``signoff run`` of sar_adc, sar_adc10 and sar_core side by side    24.4
total                                                              25.7
=================================================================  ============

The steps are read from the times at which the build folders and logs were written.

The three sign-off runs start together, so the 10-bit runs fill the cores that the 8-bit run's
samples and faults leave idle. sar_adc10's rows took 18.9 minutes, sar_adc's rows 20.3 and its
faults 4.0, sar_core 0.6, and sar_adc10 ended 5.5 minutes before sar_adc.

Runs
----

Wall minutes of each simulation run, from its run folder (``tclsh measure/run_times.tcl``, which
CI runs at its end). Two sign-off runs of 8 jobs each share 8 cores for most of the run, so each
run's wall time is about 1.7 times its CPU time: the sum of run minutes is 287.4 against 166.6 CPU
minutes for the whole CI. The last column gives each bench's CPU minutes from runs of one bench at
a time on the same machine, where one was made (``signoff sim`` while the benches were built).

==========  ================  =======================================  =======  ===============
Config      Bench             Points and wall minutes in CI            Sum      CPU alone
==========  ================  =======================================  =======  ===============
sar_adc     adc               tt 12.1, ss 12.2, ff 11.3                35.6     6.4 at tt
sar_adc     model             tt 4.1, ss 4.0, ff 4.1                   12.2
sar_adc     offset            40 samples at tt, 1.2 to 2.4 each        63.5
sar_adc     stress            12 points, 1.7 to 3.7 each               33.6
sar_adc     kickback          tt 1.3, ss 1.2, ff 1.1                   3.6
sar_adc     decision          ss 2.6                                   2.6
sar_adc     flow              5.2                                      5.2
sar_adc     logic, reset      under 0.1 each                           0.0
sar_adc     faults            array_weights 2.0 a corner, tail_length  7.1
                              ss 1.1, pmos_gate_polarity under 0.1
sar_adc10   adc10             tt 18.8, ss 18.9, ff 18.0                55.7     8.3 at tt, 8.5 at ss
sar_adc10   cal               7 runs, 5.1 to 6.0 each                  38.6     2.3 a run
sar_adc10   cal_drift         tt 13.3 (8 transients)                   13.3     12.9
sar_adc10   decision10        ss 3.3                                   3.3      1.4
sar_adc10   kickback10        tt 1.2, ss 1.2, ff 1.2                   3.6      0.5 a corner
sar_adc10   track10           ss 0.9                                   0.9      0.4
sar_adc10   flow10            7.3                                      7.3      4.1 wall alone
sar_adc10   reset10           under 0.1                                0.0
sar_core    core_kick         tt 0.3, ss 0.3, ff 0.3                   0.9
==========  ================  =======================================  =======  ===============

The longest single run is adc10 at ss, 18.9 minutes of wall time in CI and 8.5 CPU minutes alone.
From the runs made alone, the 10-bit side takes about 62 CPU minutes (adc10 25, cal 16,
cal_drift 13, flow10 about 4, the rest 4), which leaves about 102 for the 8-bit side and about 3
for the builds and tests. On a 2-core machine the CPU time sets the pace, about 85 minutes. This
was not run.

Where the time goes
-------------------

- The adc bench runs the 8-bit converter's 9.1 us transient once a corner, with the model's own
  circuit runs (unit capacitance, trip-point search, noise estimate) beside it, and prints the
  codes, the power, the overlap count and the model's agreement. The agree bench, which ran the
  same transient a second time, is gone.
- The adc10 bench runs a 10 us transient of the 10-bit converter at every corner: a warm-up
  frame, one calibration pass and eight conversions. It is the largest item of the 10-bit side.
- The cal bench runs a warm-up frame, one pass and a 6-bit search of the residual, about 3 us,
  seven times. cal_drift runs eight such transients, two calibrations and two measurements for
  each of its two samples, each pair side by side. Reading the trim code at ``ready`` would save
  about 1.1 CPU minutes and a 5-bit search about 0.4.
- The offset row's 40 samples and the oxide_stress row's 12 points of the 8-bit side are the
  other large items.
