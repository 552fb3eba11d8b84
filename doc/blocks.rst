Block figures
=============

The switches and the reference drivers are sized at ss, 1.08 V and -40 C, where the thresholds are
highest against the gate drive. Figures below come from the schematic, through
``signoff sim bench/blocks.toml switch --corner CORNER`` (``make blocks`` runs all three
corners). The comparator has its own note, the comparator sizing note.

Sampling gate and top-plate switch
----------------------------------

The sampling gate is a transmission gate of an NMOS 3 um / 0.3 um and a PMOS 6.5 um / 0.18 um, with
its bodies on the rails. A body tied to the input would be forward biased during conversion, when
the plate is driven to the far reference. The top-plate switch is an NMOS of 0.45 um / 0.13 um in
the kit's isolated p-well, with a bootstrapped gate from a 10 um square cap_cmim (152 fF). Its
well follows vcm while it is on and drops to vss while it is off. It was first 0.45 um wide on the
16 fF unit, and grew with the array to 1.31 um, so the 12 pF top plate still resets with a time
constant of about 9 ns at ss. The wider switch also holds the top plate when the bottom plates
throw it at the start of track, which keeps its oxide at 1.42 V or less at every corner and
crossing (the oxide_stress row).

.. list-table::
   :header-rows: 1

   * - Figure
     - Budget
     - tt_1p20V_27C
     - ss_1p08V_m40C
     - ff_1p32V_105C
   * - sampling gate, worst on-resistance over 0.2 V to 1.0 V (kOhm)
     - 10
     - 1.18
     - 5.18
     - 0.70
   * - top-plate switch, worst on-resistance over 0.2 V to 1.0 V (kOhm)
     - 3.9
     - 0.60
     - 0.77
     - 0.61
   * - top-plate switch at vcm (kOhm)
     -
     - 0.59
     - 0.75
     - 0.61
   * - step of top minus hold when sample_top falls (mV)
     - 0.31
     - -0.0008
     - -0.013
     - 0.0005
   * - largest voltage across any bootstrap device at vcm (V)
     - vdd
     - 1.20
     - 1.08
     - 1.32
   * - input current through an off gate, vin 0.98 V or 0.22 V with the plate on the far reference (nA)
     -
     - 0.004
     - 0.002
     - 0.34

The budget of the top-plate switch is the 11.7 kOhm of the 4 pF array scaled to the 12 pF one.
The sampling gates' worst point at ss lies at 0.58 V, so the bench sweeps every 10 mV. The hold
capacitor steps with the top plate when the switches open, so the difference stays under 15 uV.

Reference drivers
-----------------

Each group's driver is a PMOS from vrefh and an NMOS to vrefl at L 0.13 um, scaled with the group
down to 0.87 um. At ss the kit gives 3.06 kOhm um for the PMOS at 1.0 V of gate drive and 1.26 kOhm um
for the NMOS at 0.88 V, so the MSB group's 58.3 um and 23.3 um give 52 Ohm. The 11.8 pF array then
returns through about 26 Ohm with a 0.3 ns time constant. That keeps the comparator's kick current from
adding much to the plain charge step on the top plate, which a 3 ns time constant would multiply
several times over.
