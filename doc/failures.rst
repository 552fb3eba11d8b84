Design failures
===============

Each failure met while building a block, with its cause and fix.

sar_ctrl
--------

- The first vlnggen build passed ``--top-module sar_ctrl_cosim`` on the command line.
  ngspice parsed it as one of its own options and rejected it, so Verilator then looked
  for a source file named after the module and stopped. The option was dropped, because
  the wrapper is the only top-level module of the two sources and Verilator finds it.
- With ``.sv`` sources, the vlnggen script of ngspice-45 names the library ``.so`` (a
  hidden file, empty base name), not ``verilated.so``. The Makefile now builds in a fresh
  ``build/cosim`` folder and renames the single library it finds there to
  ``build/sar_ctrl_cosim.so``.

sample_switch and cm_switch
---------------------------

- The first switch bench stopped at its operating point at ss with "timestep too small".
  The bench started with sample_top low, which left the top plate and hold with no DC
  path, and the MSB load of the swept sampling gate had its top plate on a node of its
  own. sample_top now starts high and opens once to charge the bootstrap capacitors
  before the measured track window, and the load's top plate sits on VCM. The comparator's
  output latch, which holds either state in reset, also gets a starting guess
  (``.nodeset``), because without it the operating point still fell back to a transient
  one.
- The first on-resistance sweep of the sampling gate took nine points 0.1 V apart and
  read 4.80 kOhm at 0.6 V as the worst at ss. The peak lies at 0.58 V (5.18 kOhm),
  between two points. The gate is static, so it is now swept in DC in 10 mV steps.
- With 2 fF and 5 fF of estimated wiring and n-well added on the bootstrapped gate and
  the boosted plate, a 75 fF bootstrap capacitor gave 64 mV less gate drive and 3.76 kOhm
  instead of 2.97 kOhm at ss, which is steep because the device is near threshold there.
  The capacitor was raised to 10 um square (152 fF), giving 2.71 kOhm at VCM.
- Over the whole 0.2 V to 1.0 V sweep at ss the bootstrap stress reaches 1.21 V against
  vdd 1.08 V above about 0.8 V, because the NMOS that passes base to the gate of the
  connecting PMOS can no longer pass the level and the cascode takes the rest. The switch
  works at VCM only, where the stress is exactly vdd at every corner, so this is left as
  it is and the bench prints both.

strongarm
---------

- With the tail as wide as the pair (8 um / 0.13 um) the comparator read +1.5 mV as negative
  at ss (bench decision). Its drain nodes fell within 0.3 ns of the clock edge, while the
  pair's turn-on charge was still flowing out of the top plate through the reference drivers
  (a time constant of about 0.4 ns). For that moment the top plate sat 6 mV below hold, which
  is a plain capacitor. The tail is now a narrow long device (0.15 um / 0.6 um), so the drain
  nodes integrate for about 1 ns and the decision still takes only 3.2 ns at ss.
- The pair of the plan (8 um / 0.5 um, W/L 16) kicked the top plate by 8.1 mV at ff with a
  0.5 um / 2 um tail (bench comparator_kick). About 5.5 mV is the pair's channel charge once
  both drains reach ground, and about 2 mV came from the long tail's gate pulling the tail
  node below ground when the clock falls. The pair was cut to 6 um / 0.5 um and the tail to
  0.15 um / 0.6 um, which gives 4.7 mV at ff.
- The first offset ramp began at its low end already in the operating point, where the
  10 MOhm bias resistor holds the top plate at VCM, so every ramp started from 0 mV and the
  search saw the flip at its first steps. The bottom-plate ramp now starts at VREFL and steps
  to its low end after the operating point.
- The decision bench first read 1.498 mV in place of 1.5 mV, because its bottom-plate steps
  came 14 ns before the clock edge and the 20 Ohm / 100 pF level had not settled. The steps
  now follow the falling clock edge, about 28 ns before the next decision.

sar_adc and the converter benches
---------------------------------

- The first kickback run had every buffered control stuck near 0.5 V. The kit's buffer is
  ``sg13g2_buf_1 X A VDD VSS``, output first, and sar_adc had its pins the other way round. The
  instances now name the output first, and the section label says so.
- The adc bench found no operating point. The d_cosim outputs are all low at time zero, which turns
  every reference PMOS on and leaves the top plate and hold with no DC path. The transient now
  starts from zero (``uic``), and the warm-up conversion settles the bootstrap capacitors and the
  comparator's latch before the first counted conversion.
- A first 1.56 us kickback run took four minutes. A print step of 10 ps caps the internal step at
  10 ps in ngspice. With a 0.5 ns print step and no interpolation the same run takes five seconds,
  and the measures read the simulator's own points.
- The decision bench at ss first reported 1 us. Its first trial came straight after power-up, before
  the bootstrap capacitors had charged, and left q at the answer of the next trial, so the timed
  crossing was found a whole trial later. A warm-up trial now comes first, the bench checks q before
  each timed trial, and the crossing is searched only inside the evaluation window.
- ``meas ... find`` takes a vector, not an expression, and ``$&v(node)[0]`` prints nothing inside
  echo. Both are now formed with ``let`` first.

Converter bench tests
---------------------

- The first kick case put its 20 fF injection capacitor straight between the comparator clock
  and the top plate. The run stopped at 32 ns with "timestep too small" on the dvdd source, long
  before any clock edge. The cause was not traced. The capacitor is now driven from a behavioural
  copy of the clock, so the top plate no longer loads the clock buffer, and the run is clean.
- With the full clock edge injected, peak_mv read 25.2 mV against the 5.74 mV that 24 fC gives on
  the whole top plate, while decision_kick_mv read the expected 5.75 mV. For about 100 ps the
  bottom plates follow the top plate until the reference drivers pull them back, so only about a
  quarter of the array takes the charge. The injector now ramps the charge in with a 1 ns time
  constant, and peak_mv reads 5.75 mV (tests/converter_benches.test, kick_known, tt_1p20V_27C).

Drawn core
----------

- The first extraction of the drawn core decided -1.6 mV as positive on the core fixture and
  lost the kickback and decision rows on the whole analog side. The tail and vss link columns of
  the comparator ran on one side only, beside the dip drain node, so dip coupled 6.6 fF to the
  tail and din 0.6 fF. When the clock pulled the tail down, dip followed and outn fell first
  whatever the input. The comparator's channels are now mirror images, with tail, clk, vss and
  vdd columns on both sides, and every mirrored pair of nets couples to every other net within
  10 % or 0.2 fF (dip and din to the tail 7.76 fF and 7.80 fF). The extracted comparator then
  decides +-0.4 mV correctly on the core fixture at tt.
- The first core fixture read its first trial with the wrong sign on the schematic at ss. The
  fixture started with sample_top high, so the bootstrap capacitors never charged and the top
  plate sat 0.21 V off hold in the first track phase. The switches now open once for 40 ns
  before the first track, and the bench checks that q ends low after the first trial.
- The sign-off tool refuses the kit's isolbox device in a schematic ("neither a defined
  subcircuit nor a device of the kit"), although the kit's models define it and its KLayout
  deck extracts it, and Magic extracts no isolbox at all. The core is therefore extracted against
  its schematic less the two well devices, and layout/add_wells.tcl adds the wells back to the
  extracted netlist at the drawn size. The LVS item stands in the pending list as a tool limit.
- Widening the top-plate switch to 1.31 um for the 12 pF array no longer fitted the drawn
  isolated well. The layout script stops with the well size it needs (w 9.29 um), and the netlist
  took that size.
- With the bootstrap capacitor cut to 75 fF (for the oxide stress of the 0.45 um switch) and the
  core's extracted wiring at one and a half times, the adc bench at ss read code 249 for 250.
  The top plate was still 3.3 mV above VCM at the sampling instant after a full-scale step,
  because 25 fF of drawn wiring on the gate and boosted nodes took the gate drive from 0.8 to
  about 0.71 of vdd, where the switch is near its threshold at ss. The capacitor went back to
  152 fF, since the wider switch already holds the oxide at 1.36 V, and the same run then read
  every code exactly.

- With the bootstrap capacitor back at 10 um, the full CI run failed the core's DRC on M3.b
  (0.16 um against 0.21 um) in both switches: the via stack of the boosted plate sits beside the
  capacitor, and the wider capacitor brought it next to the vcm riser that climbs past it. The
  local sign-off of the core had been run with the spec rows only after that change. The stack now
  keeps a pitch clear of the risers, and the core's DRC is clean again.

Comparator fixture
------------------

- On the 46 fF unit the fixture's offset deck found the flip in its coarse ramp but never in its
  fine one. Two causes: at 100 MHz the 18 um pair's nodes did not finish their precharge in 5 ns,
  so the comparator remembered its last decision, and the 10 MOhm bias paths left top and hold
  1.4 mV apart at DC, so the fine ramp missed its target. The fixture now clocks at the
  conversion's 32 MHz, its bias paths are 1 MOhm, and its three decks measure the DC difference
  and trim it out (the offset deck corrects its fine span by it). The decision deck then reads
  +1.501 mV and -1.502 mV at tt.

Simulator
---------

- About one transient in forty stopped with "timestep too small" at ordinary node voltages: on
  the isolated well's diode (dpwdnw, whose junction carries femtoamps) in an offset sample at tt,
  on the decoupled vrefh node at a clock edge in an offset sample of the 31 fF sweep point, and
  again on vrefh in a decision case of the bench tests. The same decks ran through with a larger
  gmin, a smaller abstol or chgtol, or a shunt on every node (not with method=trap or a looser
  reltol), and the figures of the runs that completed agreed within 0.05 mV, so the stops are
  numerical. The configurations now set abstol=1e-14, chgtol=1e-16 and
  rshunt=1e12 (1 TOhm from every node, 0.6 pA on the top plate against nanoamps of junction
  leakage), which ran all three kept cases through. A 40-sample offset run of the 31 fF point with abstol
  and rshunt alone had no stop.
- The decision bench set its step from the mean of both signs. At the 46 fF unit the switches'
  injection residual left 1.488 mV on one side, so the bench refused a figure. The step now
  follows the smaller side.

Model bench
-----------

- The first comparator search used a trial at +1 LSB as the first trial of each run, to set the
  latch high before the measured level. It decided low at ss: the first trial after the start is
  also the warm-up, before the bootstrap capacitors have charged, and its top plate sits about
  10 mV low (-7.2 mV for a +2.9 mV target). Each run now starts with a low reference trial, and
  the warm-up trial's level is left out of the line fitted to the levels.
- The agree bench's first converter deck loaded no control logic. The deck writer put the
  project path in place of ``$ROOT`` in the deck but not in the files it includes, and d_cosim
  looked for the library under a literal ``$ROOT``. The run went to its end with every code
  undecided, and the code reader refused the log. The writer now writes out each included
  project file, with the path in place, before the run.

Converter deck at an input outside the range
--------------------------------------------

- An input of 1.05 V at ss, with every level of the adc bench at 1.05 V, was reported to stop with
  "timestep too small" on vdd#branch at 4.86 us, 0.6 ns after the clock edge that resets the
  comparator in the fifth conversion, in two runs, and to run through with a 0.4 ns print step.
  The cause was not found, because the same deck ran through here on the extracted core with
  print steps of 0.45, 0.5 and 0.55 ns (87,943 time points at 0.5 ns, the same on a second run),
  on the schematic core, without the project's tolerances and with a DC source, and so did every
  level at 0 V and at 1.08 V. Its smallest steps at that instant were 39 fs, five orders of
  magnitude above the step at which ngspice stops. The print step sets the largest internal step,
  and ngspice derives its smallest step from it, so a change of print step moves every time
  point and says nothing on its own about an edge. An input at a rail moves the input node and the
  small bottom plates up to 0.17 V past the rail when the sampling gates open, which forward-biases
  the gates' junctions too little to carry current.
- What stands in for the cause: the one-conversion deck behind ``make sim VIN=...`` converted 41
  inputs from 0 V to the supply at the three corners, each to its ideal code, and the adc bench's
  warm-up conversion is now 1.05 V, so every CI run converts an input outside the range at every
  corner. An input of exactly 0.6 V reads 128 on the transistors and 127 from the ideal
  converter: it lies on the edge between the two codes, where the ideal converter's DAC level
  comes out 0.6000000000000001 V in floating point.

Offset and trip-point search
----------------------------

- The first search deck stopped its transient before the first clock edge. ``stop when v(done)
  > 0.5`` was met at the operating point, where the dac_bridge puts its default undefined level
  of 0.5 V on every output before the logic has run, and ngspice also reported "too many
  iterations without convergence" there. The bridge now sets ``out_undef=0`` and the stop waits
  for 0.75 V.
- The first kick measurement of the search deck wrote a file named ``half)`` into the run folder
  and printed nothing after it. In a ``let`` line of a .control block ngspice takes ``>`` as an
  output redirection, so ``(q_start > half)`` sent the result to a file. The comparisons in
  ``let`` lines use ``gt``.
- A forced evaluation placed a margin of 1 mV beyond the search's bracket in place of the lowest
  level, to cut the swing of VREFL from 16 mV to about 1 mV. Two samples at tt took 116 s of CPU
  against 104 s with the full swing and gave the same offsets within 0.001 mV, so the cost of an
  evaluation is the comparator's own switching, and the simpler controller was kept.

Sign-off runs
-------------

- The first full CI run with two circuit faults failed its fault check, although every row
  passed: both faults rebuild the core (``make pex``) in their own copies at the same time, and
  the tail fault's layout run stopped because via_stack_code_pre.py was missing from the
  temporary folder. The kit's PCell library writes each preprocessed module to the temporary
  folder under a fixed name and deletes it after loading, so two runs at once delete each
  other's files. The layout rule now gives each build folder its own temporary folder
  (``TMPDIR``), and two copies built their layouts at once without a stop.

Aubit-10 blocks
---------------

- The planted array-weights fault stopped applying once the array generator held one weight table
  a width (8 and 10 bits and the trim array), because the patch's context lines changed. The
  hunk was written again against the new tables. On a copy it applies with ``patch --dry-run``,
  and the patched generator writes the same netlist as the first patch did (b5 of 16 units, b4 of
  32).
- A test stand-in that put a regular-expression back-reference into its replacement wrote a
  literal ``\1`` into the stand-in netlist, because the helper inserts replacements as text. The
  track10 tests replace whole lines.
- A deck run by hand with ngspice outside signoff stopped with "Unable to find definition of
  model ... psp": the kit's OSDI models are loaded by the ``.spiceinit`` that signoff writes into
  its run folder, so a hand run needs that file beside the deck.

sar_ctrl10
----------

- A single 44-bit output port of the d_cosim wrapper gave wrong values on bits 32 to 43, and the
  reset state failed (sample, sample_top and ref_hi_n read low). The Verilator shim of ngspice-45
  reads each port bit with a 32-bit shift. Each wrapper now has two output ports of 23 and 21
  bits. Verilator keeps ports of one width class in declaration order, so d_cosim sees the 44
  nodes in the same order.
- A second Verilator d_cosim instance in one deck crashed ngspice-45 during setup ("Duplicate
  value 1 in cm_irreversible()", then a segmentation fault), with the same library or two
  different ones. Each library is checked in a deck of its own.
- A ``//`` comment that began with the word Verilator was read as a Verilator pragma
  (BADVLTPRAGMA) and the library build stopped. The comment was reworded.
- d_cosim outputs sit at 0 until the first clock or reset edge, so every PMOS gate of the drivers
  reads as on for the first 10 ns of a run. The converter benches start with the top plate and
  hold free (uic) and let the warm-up frame settle them.

Calibration benches
-------------------

- The first calibration controller had one 46-bit output vector. The d_cosim shim of ngspice-45
  drops every bit above 31, so sample, sample_top and every ref_hi_n read low, each driver had both
  devices on, about 3.2 mA ran through VREFL's 20 Ohm (VREFL sat at 0.264 V), and calibration ended
  at code 127 with cal_limit high. The controller now has two 23-bit output ports, as the
  control's own wrappers do.
- ``signoff sim`` without ``-j`` starts every run at once, and with several corners listed it draws
  the samples at every listed corner, not only at the row's. The calibration runs are started with
  ``-j`` and the sample runs at tt alone.
- cal_drift misses its row: 0.85 LSB against 0.5 in the CI run of commit 4a98417. The drift budget
  took the offset's drift to scale with the offset through the input pair's overdrive, and chose
  the samples with the largest offsets. The 40-sample sweep shows a drift of its own, sigma
  0.33 LSB, that does not follow the offset (correlation -0.07), so the worst samples drift by
  0.65 to 0.89 LSB whatever their offset. The fix is the background refresh of the trim, not built
  yet.

sar_ctrl10 flow
---------------

- The first flow of the 10-bit control stopped at clock-tree synthesis with "RSZ-0060 Max buffer
  count reached". At the fast corner, under the clock's 0.25 ns uncertainty, 97 flops and outputs
  miss hold, and meeting the 0.2 ns margin takes 141 buffers, about 28 % of the instances, while
  the resizer stops at 20 %. flow/buffer_limit.tcl raises the limit to 40 % through the flow's
  PRE_CTS_TCL and PRE_GLOBAL_ROUTE_TCL hooks. It wraps a procedure of the flow scripts by name,
  so a new flow version can break it. The 8-bit control needs 53 buffers and its figures did not
  move.
