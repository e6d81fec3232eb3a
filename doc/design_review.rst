Design review
=============

The plan was reviewed before any circuit existed, by reading and hand calculation. A second review of the plan and the specification followed, again by reading alone. Each finding below names the failing case, how serious it is, what the design does about it, and the test or run that now covers it. The review of the first cut (C1 to C7) was read from its netlists, benches and logs. Runs are ``signoff run signoff/sickle.toml``, which simulates the core from its extracted layout, unless a line says otherwise.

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
     - sparam at typical prints ``shift_up_pct`` and ``shift_down_pct`` from Im(Zin) = 0, with the S11-minimum frequencies beside them: 16.2% and 7.41% on the extracted core (20.6% and 9.0% on the first cut's schematic).
   * - R5
     - Small replicas leave a large I(MN1) - I(MP1), which flows through Rf and can push MP2 out of saturation at cold.
     - serious
     - Replicas of MN1 and MP1 at 1/10, each carrying its share by KCL with its drain held at a reference of V(x). Rf is 210 ohm.
     - gain_mismatch runs 10 samples at typical and 10 at cold on the extracted core, each printing ``vyx_mv``. V(y) - V(x) stayed within -50 to +12 mV, and all 20 samples ran (see C3).
   * - R6
     - Bias nodes settle late at the cold corner, where rhigh is about 40% above typical.
     - minor
     - Gate resistors of 20 kohm at ``g``, ``gp`` and ``gt``. CC3 is 2.0 pF.
     - supply reports ``settle_us`` over the replica gates, ``g``, ``gp``, ``gt``, ``gf``, ``vbs``, ``x``, ``y``, ``out`` and the bank nodes: 3.43 us at slow, the worst corner, on the extracted core (3.78 us at cold on the first cut's schematic).
   * - R7
     - IIP3 was budgeted at the gate only, while the largest swing sits at ``x``.
     - minor
     - The whole amplifier is measured. Rf is 210 ohm, above the plan's 200 ohm, for the gain margin of C2 (design notes, Rf above the plan's range).
     - ip3 at every corner on the extracted core: -3.44 dBm at cold is the lowest, with an IM3 slope of 3.48 dB/dB (design notes, IM3 slope near the edge of its range at cold).
   * - R8
     - The summed-gm formula treats Lsn and Lsp as one inductor, so each would come out half the size it needs.
     - serious
     - Lsn and Lsp are separate 3.46 nH inductors, each sized with its own half.
     - The same predicted-against-simulated run as R3.
   * - R9
     - The bottom plates of switched-off bank units float and discharge only through switch leakage.
     - minor
     - A 50 kohm rhigh from each switch's drain to vss.
     - supply prints the settle time of each bank node (``bank_n0`` to ``bank_n2d``, nets of the core in both netlists); each is inside the whole settle time that the startup row judges.
   * - S1
     - No configuration of kind analog judges the extracted core. signoff/sickle.toml is of kind models, so the gain, NF, S11, trim, K and delta rows pass on the schematic, and a layout that broke LVS would pass CI too. The first run confirmed it: every such row reads "met on the schematic".
     - serious
     - signoff/core.toml (kind analog) runs DRC, LVS and extraction on the drawn lna_core and the locked gain row around it. signoff/sickle.toml lists lna_core with its layout and ``parasitics = "c"``, so every row of the locked table, NF, S11, trim, K and delta included, is simulated on the extracted core.
     - ``signoff run signoff/core.toml``: DRC clean, LVS 33 devices and 16 ports match, gain 13.57 to 14.45 dB at the four corners. ``signoff run signoff/sickle.toml`` notes only lna_bias and inductor_q10 as simulated from the SPICE netlist.
   * - C1
     - The servo loops of lna_bias (xsv1 to xsv3) were not shown stable. A reading estimate for the MP1 loop put unity gain near 150 to 200 MHz with 30 to 40 degrees of margin, and the supply bench stepped at up to 5 ns with gear, which damps such a mode.
     - serious
     - The servo bench (Tian's method at each servo's input, the whole amplifier attached) first gave 29.4 to 47.7 degrees. The servo tails were cut to 10 uA and each compensation capacitor raised from 0.6 to 5.4 pF, which sets the dominant pole at the servo output against the 20 kohm gate resistor (design notes, Servo loops with 30 to 48 degrees of phase margin). The supply bench runs its first 2 us at a 200 ps step.
     - servo at every corner (row servo_stability): the worst of the three loops is 66.6, 71.7, 62.2 and 61.0 degrees at typ, slow, cold and fast, each crossing unity at 11 to 30 MHz. The supply bench at every corner (row startup).
   * - C2
     - Rf (rppd) moves against the transistors only in the helpful direction at the CI corners. At ss, 1.08 V and 85 C with bcs passives, Rf falls to about 170 ohm and the gain to about 12.1 dB before extraction.
     - serious
     - The crossing run gave 12.50 dB on the schematic with Rf at 185 ohm. Rf was lengthened to 1.52 um (210 ohm typical, 193 ohm bcs), which gave 13.20 dB there on the schematic (design notes, Gain of 12.5 dB with slow transistors and fast passives).
     - ``make crossings`` (doc/crossings.md), extracted core: 12.52 dB at ss, 1.08 V, 85 C with bcs passives, 12.41 dB at ff, 1.08 V, 85 C, 14.85 dB at ff, 1.32 V, -20 C with wcs passives. The 13 dB aim on the schematic was met; 0.4 to 0.5 dB of margin is left on the extracted core at the two low-supply crossings.
   * - C3
     - The MN1 replica was fed from a short-channel copy of the MP1 replica, two short-channel mismatches in series ahead of MN1, which stopped 4 of 20 mismatch samples at the 5% operating-point check.
     - serious
     - The copy was replaced by a long-channel PMOS mirror of the reference with a cascode on its sink (third recorded attempt; design notes, Mismatch: third attempt). The operating-point check is unchanged.
     - gain_mismatch on the extracted core: 20 of 20 samples ran, 13.79 to 14.55 dB, row met. On the schematic (``signoff sim signoff/sickle.toml sparam --schematic``) 2 of 20 still stop, because the schematic draws MN1's mismatch once for all 88 fingers.
   * - C4
     - loop.sp rebuilt the amplifier from leaf cells with Lg and Ls typed in, and supply.sp probed the bank's inner nodes by their schematic names, so neither could run on the extracted core.
     - serious
     - lna_core brings ``x`` and ``fb`` out and lna_top joins them; the cell lna_open leaves that loop and the three servo loops open, and the loop and servo benches instantiate it with its own inductors. The bank brings its unit nodes out as ports, and the core names them ``bank_n0`` to ``bank_n2d``, labelled in the layout's top cell. A missing vector is an ngspice error, which voids the run.
     - loop and supply at every corner on the extracted core (rows tia_stability, startup, power). The first extracted run of supply stopped on ``xbank.n0`` (design notes, Probes that the extraction does not have); the rerun passed.
   * - C5
     - The replica source resistors copy only the 5.3 ohm of Lsn and Lsp; metal in the drawn sn and sp paths would be copied by nothing, and a C-only extraction does not show it. About 1.5 ohm moves I(MN1) by 5%.
     - minor
     - Each source plate reaches its port through strips, via arrays at every layer and a TopMetal2 spread, sized for 0.2 ohm or less.
     - ``make layout`` prints the drawn path resistance from the kit's typical sheet and via resistances: sn 128 mohm, sp 115 mohm. This is the script's own sum over the shapes it draws, not an extraction (signoff extracts C only here).
   * - C6
     - Power was 12.78 mW against 13 mW, with 1.4 mA in the bias, so a repair that adds current had no room.
     - minor
     - The bias was cut from 1.42 to 1.16 mA (cascode feed of the MN1 replica, smaller branches), and MN2 to 100 um.
     - supply at typical on the extracted core: 12.41 mW, 0.59 mW under the row.
   * - C7
     - The operating-point limits were written three times, and loop.sp stopped when V(x) fell under 0.5 V, which a reading estimate put at 0.46 to 0.48 V at ff, 1.08 V and 85 C.
     - minor
     - One copy of the limits in sickle/bench.py; the decks print ``op_*`` figures and benches/op_check.py judges them after each run. The crossing run stopped at V(x) = 0.450 V with MN2 at 240 um; MN2 was cut to 100 um with 62 uA in its reference (design notes, V(x) under 0.5 V at fast transistors, 1.08 V and 85 C).
     - ``make crossings``, extracted core, ff at 1.08 V and 85 C: V(x) 0.531 V, every bench ran and every row was met.

Predicted against simulated input impedance
-------------------------------------------

The table compares the sizing script's prediction with the sparam bench at typical on the extracted core. The resonance is the Im(Zin) = 0 crossing at ``rfin`` with the pad capacitance, and Re(Zin) is taken at that frequency.

The prediction is from ``make sizing`` (typical, full small-signal network of the input, with Zx from an ``.ac`` of the transresistance stage and the wire loads of ``g``, ``gp`` and ``x`` taken from the drawn core's extraction: 76, 62 and 123 fF). The sizing solves Lg for 2.440 GHz at code 4 and asks 6.35 nH; the drawn design holds 6.0 nH, so the simulated resonances sit slightly higher for that reason too. The two reference columns are the two-branch form and the specification's equation, which need w gm Ls much less than 1 and here, at 2.3, are far off. The simulation is the sparam bench at typical (``signoff run signoff/sickle.toml``, extracted core). Both agree within the 2% and 10% of the review's fix.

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
     - 2.885
     - 2.851 (+1.2%)
     - 58.4
     - 62.7 (-6.9%)
     - 48.1
     - 167.2
   * - 4
     - 2.440
     - 2.453 (-0.5%)
     - 40.3
     - 42.3 (-4.9%)
     - 36.4
     - 138.6
   * - 7
     - 2.239
     - 2.272 (-1.5%)
     - 33.0
     - 34.5 (-4.6%)
     - 30.9
     - 122.2

The percentages give the prediction's error against the simulation.
