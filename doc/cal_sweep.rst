Offset drift of the 10-bit converter
====================================

The calibration of Aubit-10 runs once after reset, so the trim code it finds must still hold when
the supply and the die temperature have moved. We measured the offset of the whole 10-bit analog
side on 40 mismatch samples at both ends of the supply and temperature range, with the trim fixed
at its mid code, and took the change of each sample's offset between the two ends as its drift.
The two samples with the largest drift are the ones the cal_drift bench runs in CI.

Method
------

``make cal-sweep`` (studies/cal_sweep.tcl) runs the cal_drift bench in its offset mode on 40
mismatch samples (seeds 1 to 40) at tt process. Each sample runs the calibration deck twice, at
1.08 V and -40 C and at 1.32 V and 105 C, on the schematic blocks with their estimated wire loads:

- The control (sar_ctrl10 with one pass, in d_cosim) loads the trim code 64 through trim_use and
  trim_in, so the trim plates sit at the same code while sampling and during the trial, and the
  figure is the offset without correction.
- The first conversion samples vin at VCM and applies its MSB trial. The bench then searches the
  level that the nine low groups and the dummy return to, 10 LSB either side of VREFL in 8 bits,
  each searched level following a low decision, as in the 8-bit offset bench.
- The offset is referred to the input in LSB of 0.78125 mV. A positive offset moves the code
  transitions to lower inputs, so codes read high. The trim plates left at VREFL follow the
  searched level too, which overstates every figure by about 3 %.

The search resolves 0.08 LSB, so each drift carries up to 0.08 LSB of quantization. The 80
transients took 37.0 minutes with four simulations at a time (143 CPU minutes, about 1.8 a run).

Results
-------

================  ===========  ===========  ===========
Figure            1.08 V       1.32 V       drift
                  -40 C        105 C
================  ===========  ===========  ===========
mean, LSB         0.788        0.646        -0.142
sigma, LSB        2.492        2.492        0.325
lowest, LSB       -4.600       -4.526       -0.886
highest, LSB      5.880        5.634        0.554
================  ===========  ===========  ===========

The offset sigma of 2.49 LSB (1.95 mV) is the same at both ends and well inside the trim's range
of about 63 steps of 0.24 LSB either side. The drift does not follow the offset: their
correlation over the 40 samples is -0.07, and a fit of drift against offset has a slope of
-0.009. So the drift is not the overdrive term of the input pair's mismatch, which the drift budget
assumed to dominate, but a random term of its own, with a sigma of 0.33 LSB (0.25 mV) and a
mean of -0.14 LSB. Its largest values sit near 2.3 sigma.

The two largest drifts are seed 1 (-0.886 LSB) and seed 14 (-0.646 LSB). Seed 36 has the same
drift as seed 14 to the search's last bit, and the sweep takes the lower seed. The cal_drift bench
runs seeds 1 and 14.

=====  ===========  ===========  ===========
Seed   1.08 V       1.32 V       drift
       -40 C, LSB   105 C, LSB   LSB
=====  ===========  ===========  ===========
1      1.400        0.514        -0.886
2      -1.160       -0.686       0.474
3      2.920        2.514        -0.406
4      3.400        2.994        -0.406
5      2.040        2.194        0.154
6      2.440        2.274        -0.166
7      -1.160       -1.086       0.074
8      1.560        1.394        -0.166
9      -0.760       -0.446       0.314
10     -0.360       -0.366       -0.006
11     -2.120       -2.606       -0.486
12     -4.600       -4.526       0.074
13     3.000        3.234        0.234
14     3.160        2.514        -0.646
15     3.080        2.914        -0.166
16     1.400        1.234        -0.166
17     0.280        -0.126       -0.406
18     0.600        0.434        -0.166
19     -2.120       -2.366       -0.246
20     -1.480       -1.726       -0.246
21     4.360        4.434        0.074
22     -0.440       -0.526       -0.086
23     2.200        2.354        0.154
24     5.640        5.234        -0.406
25     -3.640       -3.886       -0.246
26     5.880        5.634        -0.246
27     -0.920       -1.166       -0.246
28     4.280        4.274        -0.006
29     1.640        1.154        -0.486
30     -0.120       -0.126       -0.006
31     -1.320       -1.646       -0.326
32     -2.920       -3.166       -0.246
33     1.160        1.474        0.314
34     4.440        4.354        -0.086
35     -1.160       -1.646       -0.486
36     -1.240       -1.886       -0.646
37     0.760        0.274        -0.486
38     1.560        1.554        -0.006
39     1.160        1.634        0.474
40     -1.320       -0.766       0.554
=====  ===========  ===========  ===========

Every sample gave both figures, so the sweep had no failure.

What it means for calibration
-----------------------------

A part calibrated at one end and used at the other keeps its residual at calibration plus its
drift. Four of the 40 samples (seeds 1, 14, 36 and 40) drift more than 0.5 LSB on their own,
before the residual of the pass. The cal_drift bench on seeds 1 and 14 confirms it
(``signoff sim signoff/sar_adc10.toml cal_drift --corner tt_1p20V_27C``):

=====  ===========  ===========  ====================  ====================
Seed   code at      code at      residual at 1.32 V,   residual at 1.08 V,
       1.08 V       1.32 V       105 C, cold code      -40 C, hot code
=====  ===========  ===========  ====================  ====================
1      59           62           -0.656 LSB            0.850 LSB
14     51           54           -0.556 LSB            0.750 LSB
=====  ===========  ===========  ====================  ====================

Each residual follows from the sweep's offsets and the codes with a trim step of 0.24 LSB
(0.19 mV) to within 0.07 LSB. The worst, 0.85 LSB, misses the 0.5 LSB limit of the cal_drift row, so a single
calibration after reset cannot hold the converter's offset over the whole range, and the
background refresh of the calibration (one pass in place of one conversion every 64, into a
running average) is needed.
