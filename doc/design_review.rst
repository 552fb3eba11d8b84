Design review
=============

The plan was reviewed twice before design work, by reading and arithmetic against the specification,
and each finding below was worked into the design. The first review gave findings 1 to 9 and the
second gave cases S1 to S4. The table keeps the failing case, its severity, the fix and the run that
covers it. Runs are ``signoff sim signoff/sar_adc.toml BENCH --corner CORNER`` unless the row says
otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The comparator's input pair kicks about 10 fC onto the 4.1 pF top plate before it regenerates,
       while its other input sits on the bench's VCM. The 2.5 mV shift reads every mid-code input one
       code high.
     - high
     - The comparator's reference input sits on vcm_hold, matched to the top plate, sampled by a
       second cm_switch on the same control, so kick and injection are common mode.
     - adc bench at the eight mid-code inputs (codes_typical, codes_corners); kickback bench prints
       the top-minus-hold change at the decision instant (``decision_kick_mv``); decision bench at
       both signs.
   * - 2
     - At ss, 1.08 V and -40 C a transmission gate at 0.6 V has no overdrive on either device, so the
       top plate cannot be reset to VCM in the track window.
     - high
     - cm_switch is an NMOS with a bootstrapped gate (gate-source voltage near vdd at every corner).
     - switch bench, ``cm_ron_max_kohm`` at every corner; adc bench at ss.
   * - 3
     - A 4 um by 1 um pair at ss carries under 1 uA a side and decides in about 20 ns, against 10 ns.
     - high
     - The comparator is sized at ss first (pair L of 0.5 um or more, W/L of 16 or more, matching tail,
       real clock buffer).
     - decision bench at ss, both signs (decision_time).
   * - 4
     - The bottom-plate gates are weak at mid-rail at ss, and a full-scale step between conversions
       must settle in 406 ns.
     - high
     - Gates sized from their worst on-resistance over 0.2 V to 1.0 V at ss. Bodies go to the rails,
       not to the input (case S1).
     - switch bench, ``sample_ron_max_kohm`` at every corner; adc bench input order 5, 250, 42, 213,
       85, 171, 127, 128.
   * - 5
     - A kilo-ohm transmission gate on the floating top plate carries 3 fC to 8 fC of channel charge,
       against 1.27 fC for 0.1 LSB.
     - medium
     - Small bootstrapped NMOS, with the identical switch on vcm_hold so its injection is common mode.
     - switch bench, ``inject_step_mv`` (step of top minus hold when sample_top falls) at every
       corner.
   * - 6
     - With an active-high control reset low, "all off" turns every PMOS on and VREFH fights the input
       during track.
     - medium
     - sar_ctrl drives ref_hi_n active low, and its reset values are set on purpose (sample and
       sample_top high, ref_hi_n high, ref_lo low, clk_cmp low).
     - adc bench ``overlaps`` count; the d_cosim check deck of the control logic checks the reset
       values. The Icarus reset test (logic_reset) is later work and stands in the pending list.
   * - 7
     - At ss both StrongARM outputs sag together near the NAND threshold, so q and qb can both go high
       and a timer stops on the glitch.
     - medium
     - Inverters between the StrongARM and its SR latch, and the decision timed to the later of the q
       and qb transitions.
     - decision bench fails when q and qb agree after the decision.
   * - 8
     - The kickback row is a peak that includes the swing after the decision; used as offset it would
       shift the model by 1 to 1.6 LSB.
     - medium
     - The kickback bench also prints the kick at the decision instant, and the model takes its
       trip points from a search on the whole analog side, never from the kick peak (see F2).
     - model bench and agree bench (model_agreement) at every corner.
   * - 9
     - A 4 um2 pair gives 2.8 mV, and a 40-sample sigma spreads by about 11 %, so a fixed seed can
       cross 4 mV.
     - medium
     - Aim for a true sigma of 3.3 mV or less with the latch included.
     - offset bench, 40 samples at tt (offset_sigma). The split run (pair only, latch only) is later
       work.
   * - S1
     - With the gates' bodies tied to the input, an off NMOS at vin = 0.98 V has its well 0.78 V above
       a plate driven to 0.2 V, and the input feeds the references through forward-biased junctions.
     - high
     - Bodies tied to vss and vdd, gates widened instead.
     - switch bench, ``off_leak_na`` at vin 0.98 V and 0.22 V with the plate on the opposite
       reference, every corner.
   * - S2
     - Driver resistance multiplies the kick (730 Ohm in series adds about 15 mV), and a kickback bench
       on sar_core alone leaves the drivers out.
     - high
     - Reference drivers sized for 150 Ohm on the MSB group at ss (0.3 ns array time constant). The
       kickback and decision benches run the whole analog side with its real drivers. No resistance
       was added in the hold's return, because the top-minus-hold change at the decision instant is
       -0.20, -0.15 and -0.14 mV at tt, ss and ff on the extracted core (model bench), inside the
       0.1 LSB budget, and every code is exact.
     - kickback bench (kickback row) and decision bench.
   * - S3
     - A decision that moves at the capturing edge could be caught differently by separate flops for
       ref_hi_n, ref_lo and the code bit, shorting VREFH to VREFL.
     - medium
     - One flop a bit (the trial register), with each group's two gates derived from it and a
       registered enable, changing one gate input at a time.
     - d_cosim check deck of the control logic (no group with both devices on, no driver on while
       sampling); adc bench ``overlaps``.
   * - S4
     - A decision bench that starts with q already at the answer reads zero, and a NAND latch fed by
       inverters holds nothing through reset.
     - medium
     - Each timed decision follows one of the opposite sign, and the bench checks q before the clock.
       The latch is a NOR latch after the inverters, which holds through reset.
     - decision bench at ss.

Review of the first converter
-----------------------------

The converter as first built (whole analog side on transistors, schematic) was reviewed again,
with four cases simulated on copies. Each finding below has its fix and the run that covers it.
Figures come from the extracted core in ``signoff run signoff/sar_adc.toml`` unless the row
says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The decision bench stepped a fixed 1.56 mV and refused a figure unless 1.5 mV arrived. With
       80 fF more on the top plate only 1.494 mV arrived at ss, so extraction could void the row.
     - high
     - A first run measures what reaches top minus hold at both signs, and the second sets the
       step so that the smaller side gets 1.51 mV. The bench prints both inputs.
     - ``decision-extra-parasitic`` in tests/converter_benches.test (80 fF more on top, at least
       1.5 mV arrives). Extracted at ss: +1.545 mV and -2.005 mV arrive, 3.93 ns.
   * - R2
     - With the core's wire loads moved, decks stopped with "timestep too small" on a diode of the
       top-plate switch's isolated well, at ordinary voltages.
     - medium
     - Traced to numerical stops of about one run in forty (the well diode, the decoupled vrefh
       node), each cleared by any small tolerance change. The configurations set abstol=1e-14,
       chgtol=1e-16 and rshunt=1e12 (failure notes, Simulator).
     - ``make loads``: the converter benches with every extracted wire capacitance of the core at
       0.5 and 1.5 times (the note "Crossings and wire loads").
   * - R3
     - sample and sample_top rise together, the bottom plates jump to the new input and throw the
       top plate. At ff the top plate dipped to 0.205 V under a gate near 1.79 V, 1.585 V across
       the switch's oxide against 1.65 V (SG13G2 Process Specification, section 2.1).
     - medium
     - Closing the top plate one cycle before the bottom plates was tried and gave 1.609 V, since
       the bottom plates still outrun the switch. Cutting the bootstrap capacitor to 75 fF gave
       1.51 V on the schematic but left the switch too weak at ss once the drawn gate wiring was
       added (failure notes, Drawn core). The fix that holds is the switch grown with the array
       to 1.31 um: its 18 ns on the 12 pF top plate holds the top plate against the bottom
       plates' throw, so the worst across any device is 1.42 V (ss, 1.32 V, 105 C) with the
       152 fF capacitor kept.
     - Own row oxide_stress: stress bench, full-scale steps (0.2 V and 1.0 V) between conversions,
       every pair of terminals of every device of both cm_switches and of the input pair, at every
       corner and every supply and temperature crossing.
   * - R4
     - The offset row ran the comparator on ideal resistors for the drivers, 10 MOhm for both
       cm_switches and a 100 MHz clock.
     - medium
     - bench/offset.sp runs the whole analog side: one sampling of vin at VCM, the MSB trial, then
       a successive-approximation search of VREFL at the conversion's timing, nine levels over
       plus and minus 16 mV at the comparator (about 0.06 mV a step), each after a low decision
       as the flip of a rising ramp is. A first version ramped VREFL over 64 decisions and took
       three times as long. The fixture deck stays for the sizing table.
     - offset_sigma and offset_sigma_stretch, 40 samples at tt on the extracted core: 1.83 mV (mean -0.27 mV, resolution 0.062 mV), CI run of commit 803d416.
       ``offset-known-shift-up``, ``-down`` and ``offset-outside-ramp`` in the bench tests, and the
       search's reader in tests/trip_search.test.
   * - R5
     - When clk_cmp falls the precharge throws the top plate by about 4 mV at ss, after the window
       of the kickback row.
     - low
     - The kickback bench prints the reset kick against the level 29 ns later and its settling
       time to 0.1 LSB, as datasheet figures. F1 below corrects what the kick is taken from.
     - kickback bench, extracted: 1.88, 1.47 and 2.45 mV, settled in 0.46, 0.64 and 0.37 ns at tt, ss and ff (CI run of commit 803d416). ``kick-known-reset`` in the bench tests.

Review of the finished converter
--------------------------------

The finished converter was read whole (netlists, benches, layout script, extraction, model, logic
and faults), and the kickback bench was run at both signs on the extracted core at ff with its
waveforms. No serious fault was found. The two minor findings are mended.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - F1
     - At ff the kickback bench printed a reset kick of 3.90 mV, taken from the first point of its
       window, where the top plate still carries the common-mode droop of evaluation. The step that
       the precharge throws is +2.4 mV against the settled level.
     - minor
     - Where the top plate crosses its settled level by more than 0.1 LSB after clk_cmp falls, the
       kick is the largest deviation from that crossing on. The bench also prints the swing of top
       minus hold at reset (``reset_diff_mv``), in which the droop cancels.
     - ``kick-reset-past-droop`` in the bench tests (a droop of 6.7 mV against a step of 2.1 mV of
       the other sign must give the step). Kickback bench, extracted: reset kick 1.88, 1.47 and 2.45 mV
       at tt, ss and ff (3.18, 2.40 and 3.90 mV before), top-minus-hold swing at reset 3.51, 2.66
       and 4.67 mV, CI run of commit 803d416.
   * - F2
     - The model's offset was set to minus the trip point minus the kick, and the model decided on
       top minus hold plus kick plus offset, so no kick from the circuit runs could move a model
       figure. The kick was quoted at one sign only, while at ff it is -0.445 mV with q falling and
       -0.037 mV with q rising.
     - minor
     - The model decides against the trip point of the decision its SR latch holds, one after a
       low decision and one after a high one, both from the search on the whole analog side. The
       kick is printed at both signs and no longer enters the model.
     - ``hysteresis-previous`` and ``trip-held-decision`` in the model tests,
       ``trip-both-orders``, ``kicks-both-signs`` and ``figures-known`` in the search tests. Model
       bench, extracted core: trip points after a low and a high
       decision +0.167 and +0.230 mV at tt, +0.206 and +0.205 mV at ss, +0.204 and +0.203 mV at ff
       (resolution about 0.07 mV); kick -0.18, -0.13 and -0.05 mV where q rises and -0.33, -0.30
       and -0.44 mV where it falls; model DNL 0.234, 0.219 and 0.250 LSB, agreement 0 LSB, CI run
       of commit 803d416.


Review of the 10-bit plan
-------------------------

The plan of the 10-bit converter with its start-up offset calibration was reviewed by reading and
arithmetic against the 8-bit converter's figures, and then its revised rows once more. Each finding
is worked into the design. Figures come from the schematic of the 10-bit converter (nothing of it
is drawn yet) in the CI run of commit 4a98417, unless the row says otherwise. Rows that
need the drawn 10-bit core or the 10-bit model say that they have not run yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - T1
     - The 8-bit extraction adds 1.56 % to the MSB group and 1.6 % to 2.0 % to the others. The same
       per-unit difference on 512 units makes code 511 narrow by about 0.57 LSB, against the 0.5 LSB
       DNL row.
     - high
     - Every group's wiring to the top plate must be the same per unit within about 0.02 %. The
       schematic's estimated bus coupling is 0.33 fF a unit in every group (sar_core10), and a
       32 by 32 array is to be extracted before the unit is frozen.
     - Not run yet: the model on the extracted array without mismatch (|DNL| under 0.15 LSB at codes
       255, 511 and 767) needs the drawn 10-bit core and the 10-bit model. Both stand in
       signoff/pending.
   * - T2
     - The bootstrap capacitors of both top-plate switches are empty after reset, so a calibration
       pass in the first frame can end at either end of the trim range.
     - high
     - One warm-up frame after every reset before the first pass, in sar_ctrl10. It is a pass whose
       code is dropped, so the first counted pass starts with no plate step.
     - The control's own bench (``make check-ctrl10``): the same trim code (51) whether or not the
       first frame after reset answers q high throughout. adc10 bench: top plate and hold start at
       0.3 V and 0.9 V, and the codes after the warm-up frame and the pass are exact at tt, ss and ff, with trim code 63
       at every corner.
   * - T3
     - One 5.2 kOhm sampling gate on the 5.8 pF of b9 with the 1 kOhm source was estimated to leave
       a full-scale hop 0.46 LSB off at the end of the 281 ns track.
     - high
     - A second sampling gate on b9, so its time constant per unit matches b8's. One gate already
       settles to 0.014 LSB in a scratch run, because the gates are far below their 5.2 kOhm worst
       near the ends of the range, where the hop settles, and the source on the whole array
       dominates.
     - track10 bench at ss, 1.08 V and -40 C: 0.0084 LSB against 0.1 LSB. adc10 bench with its inputs in full-scale
       hops at every corner.
   * - T4
     - The residual-offset budget filled the 0.5 LSB window and had no drift term, while the
       comparator's noise at ff already makes code-centre inputs read a neighbour in about 14 % of
       conversions, and a 5 mV offset drifts with the pair's overdrive as the die warms.
     - medium
     - 32 averaged passes in sar_ctrl10, a cal_drift row for a sample calibrated at one end of the
       supply and temperature range and used at the other, and a background refresh of the trim if
       that row fails.
     - cal bench after one pass: residual 0.05, 0.15, 0.35 and 0.05 LSB on four samples at tt, and
       0.15, 0.25 and 0.24 LSB on seed 5 at tt, ss and ff, against 0.5 LSB. cal_drift bench:
       0.85 LSB, over its 0.5 LSB row. The 40-sample sweep (note "Offset drift of the 10-bit
       converter") gives a drift sigma of 0.33 LSB that does not follow the offset, so the
       overdrive term was not the one to budget. The background refresh of the trim, is not built, and the row stands in signoff/pending.
   * - T5
     - A 1.14 um square trim unit is 1.2996 um2, under the kit's 1.3 um2 MIM minimum.
     - low
     - 1.15 um units (1.3225 um2, about 2.2 fF, a step near 0.17 mV).
     - Not run yet: DRC of the drawn 10-bit core, which stands in signoff/pending.
   * - U1
     - At ff the comparator's noise is about 1.6 trim steps rms, and each pass truncates, so the
       average of 32 passes sits half a step low and can round to k - 1, leaving 1.84 steps.
     - medium
     - sar_ctrl10 adds half a step before rounding: T = floor((sum + N) / N), saturated at 127, and 0
       while the sum is under N/2.
     - The control's own bench: offsets of k + 0.1 and k + 0.9 steps without noise give k + 1 for k
       of 1, 20, 63, 64, 100 and 125; with 1.5 steps of noise and 32 passes over 100 seeds the mean
       residual is -0.060 steps at 60.1 and +0.030 steps at 60.9. The logic10 row around the model
       stands in signoff/pending.
   * - U2
     - Two random samples sit near one sigma and cannot show the drift of a 3 sigma part, and the
       control had no way to carry a cold code into a hot run.
     - high
     - ``trim_use`` and ``trim_in`` load a stored code at reset and skip the passes. cal_drift runs
       two transients a direction on the two samples of the 40-sample sweep with the largest drift,
       their seeds fixed in the bench.
     - cal_drift bench on seeds 1 and 14: codes 59 and 62 (seed 1) and 51 and 54 (seed 14) at the
       cold and hot ends, residuals -0.66 and +0.85 LSB (seed 1) and -0.56 and +0.75 LSB (seed 14)
       with the other end's code loaded, so the row is missed (see T4). ``make cal-sweep`` over 40
       samples, recorded in the note "Offset drift of the 10-bit converter". The control's own
       bench loads 37, 0 and 127.
   * - U3
     - A wiring difference of 0.07 fF a unit between t6's bus and the small groups' makes the step
       from 63 to 64 about three steps wide, and a search cannot land inside it.
     - medium
     - The wiring rule of T1 holds for the trim groups too, within about 0.01 fF a unit. The
       schematic's estimated trim bus coupling to hold is 0.15 fF a unit in every group.
     - Not run yet: the widest step of the extracted trim array in the model needs the drawn core
       and the model, both in signoff/pending. The cal bench with the trim loaded at 63 and at 64 was
       not run.
   * - U4
     - An offset 0.1 step inside the low end makes most passes clamp at 0 and raises cal_limit
       inside the range, and half a step beyond the top the flag stays low.
     - medium
     - cal_limit must rise for every offset whose residual would exceed 0.5 LSB and stay low for
       every offset more than two steps inside the range. sar_ctrl10 raises it when the averaged
       code ends at 0 or 127.
     - The control's own bench: offsets of -20, 0.1, 0.9, 126.5, 127.5 and 160 steps raise it, 2.1
       and 124.9 do not. Not run yet: model10_cal over 100 draws spread over the trim range, which
       stands in signoff/pending.
