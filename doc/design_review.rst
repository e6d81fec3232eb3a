Design review
=============

The plan was reviewed before any circuit existed, by reading and hand calculation. A second review of the plan and the specification followed, again by reading alone. Each finding below names the failing case, how serious it is, what the design does about it, and the test or run that now covers it. Runs are ``signoff run signoff/sickle.toml`` on the schematic unless a line says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 27 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R1
     - The 50 ohm source is a DC path to ground through Lg, so with no DC block the gate falls to a few millivolts, MN1 turns off and MP1's current pulls ``y`` to ground.
     - serious
     - CB (5.0 pF cap_cmim) sits in the inverter block between ``rf`` and ``g``, with its bottom plate on ``rf``.
     - Every bench checks after ``.op``, with the source attached, that V(g) is within 20 mV of the MN1 replica's gate and that I(MN1) and I(MP1) are within 5% of 4 mA, and stops otherwise. At typical V(g) tracks the replica within 1 uV.
   * - R2
     - A bench port at ``out`` is 50 ohm to ground at DC and pulls about 8 mA through the follower, so K, delta and gain come from the wrong operating point.
     - serious
     - Both ports of the sparam bench are blocked by 1 nF in the bench. The mixer load stays DC-coupled.
     - sparam prints ``dc_vp1_ua`` and ``dc_vp2_ua`` and stops above 1 uA. Both read 0 at every corner.
   * - R3
     - The bank and the Miller-scaled Cgd were lumped into Cgs, so Re(Zin) and the code-4 resonance would miss and the trim would sit at an end code.
     - serious
     - The bank and Cgd (1 + gm Zx) are shunt capacitance at ``g``. Because w gm Ls is about 2.3 here, the sizing script sizes Lsn, Lsp and Lg on the full input network, and prints the two-branch form and the specification's equation as reference columns. Zx is 23 - 8j ohm at typical, above the plan's 20 ohm, and the sizing uses that value (design notes, Zx above its 20 ohm target).
     - ``make sizing`` prints the predicted resonance and Re(Zin) for codes 0, 4 and 7, and the sparam bench prints ``f0_code*_ghz`` and ``rezin_code*_ohm``. The comparison is in the table below.
   * - R4
     - A 5% effective LSB gives little or no margin on the 5% trim rows once the real gate node and extraction are counted.
     - serious
     - The effective LSB is sized at 7% of the resonating capacitance at code 4.
     - sparam at typical prints ``shift_up_pct`` (20.6%) and ``shift_down_pct`` (9.0%) from Im(Zin) = 0, with the S11-minimum frequencies beside them. The rerun on the extracted core is open with the layout.
   * - R5
     - Small replicas leave a large I(MN1) - I(MP1), which flows through Rf and can push MP2 out of saturation at cold.
     - serious
     - Replicas of MN1 and MP1 at 1/10, each carrying its share by KCL with its drain held at a reference of V(x). Rf is 185 ohm.
     - gain_mismatch runs 10 samples at typical and 10 at cold, each printing ``vyx_mv``. V(y) - V(x) stayed within -43 to +28 mV. Four of the 20 samples stop at the operating-point check, so the row is open on the pending list.
   * - R6
     - Bias nodes settle late at the cold corner, where rhigh is about 40% above typical.
     - minor
     - Gate resistors of 20 kohm at ``g``, ``gp`` and ``gt``. CC3 is 2.0 pF.
     - supply reports ``settle_us`` over ``g``, ``gp``, ``gt``, ``gf``, ``vbs``, ``x``, ``y``, ``out`` and the bank nodes: 3.78 us at cold, the worst corner.
   * - R7
     - IIP3 was budgeted at the gate only, while the largest swing sits at ``x``.
     - minor
     - Rf stays within 100 to 200 ohm, and the whole amplifier is measured.
     - ip3 at every corner: -1.35 dBm at cold is the lowest.
   * - R8
     - The summed-gm formula treats Lsn and Lsp as one inductor, so each would come out half the size it needs.
     - serious
     - Lsn and Lsp are separate 3.46 nH inductors, each sized with its own half.
     - The same predicted-against-simulated run as R3.
   * - R9
     - The bottom plates of switched-off bank units float and discharge only through switch leakage.
     - minor
     - A 50 kohm rhigh from each switch's drain to vss.
     - supply prints the settle time of each bank node. The slowest, at cold, is under 0.1 us.
   * - S1
     - No configuration of kind analog judges the extracted core. signoff/sickle.toml is of kind models, so the gain, NF, S11, trim, K and delta rows pass on the schematic, and a layout that broke LVS would pass CI too. The first run confirmed it: every such row reads "met on the schematic".
     - serious
     - Not built yet. When the core is drawn, it gets its own configuration of kind analog (signoff/core.toml) with DRC, LVS and the same gain, NF, S11, trim, K and delta rows, run on lna_top around the extracted core. IIP3 stays in signoff/sickle.toml.
     - Open on the pending list (``core-config`` and ``core-layout``).

Predicted against simulated input impedance
-------------------------------------------

The table compares the sizing script's prediction with the sparam bench at typical on the schematic. The resonance is the Im(Zin) = 0 crossing at ``rfin`` with the pad capacitance, and Re(Zin) is taken at that frequency.

The prediction is from ``make sizing`` (typical, full small-signal network of the input, with Zx from an ``.ac`` of the transresistance stage). The two reference columns are the two-branch form and the specification's equation, which need w gm Ls much less than 1 and here, at 2.3, are far off. The simulation is the sparam bench at typical on the schematic (``signoff run signoff/sickle.toml``). Both agree within the 2% and 10% of the review's fix.

.. list-table::
   :header-rows: 1

   * - Code
     - Resonance, predicted (GHz)
     - Resonance, simulated (GHz)
     - Re(Zin), predicted (ohm)
     - Re(Zin), simulated (ohm)
     - Re(Zin), two-branch form (ohm)
     - Re(Zin), specification's equation (ohm)
   * - 0
     - 2.977
     - 2.931 (+1.6%)
     - 76.1
     - 77.9 (-2.3%)
     - 60.4
     - 165.7
   * - 4
     - 2.440
     - 2.431 (+0.4%)
     - 48.5
     - 48.8 (-0.6%)
     - 44.1
     - 138.6
   * - 7
     - 2.215
     - 2.213 (+0.1%)
     - 38.6
     - 38.6 (-0.2%)
     - 36.7
     - 122.7

The percentages give the prediction's error against the simulation.
