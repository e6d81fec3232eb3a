Design review
=============

The plan was reviewed before any circuit existed, by reading and hand calculation. A second review of the plan and the specification followed, again by reading alone. Each finding below names the failing case, how serious it is, what the design does about it, and the test or run that now covers it. The review of the first cut (C1 to C7) was read from its netlists, benches and logs. The review of the signed-off amplifier (D1 to D6), the review of the plan for power-down and the mixer (M1 to M9) and the review of the amplifier with power-down (D7 to D12) came next; M4 and M9 concern the amplifier, and M1 to M3 and M5 to M8 the mixer, whose first cut is built on schematic transistors behind the extracted amplifier. The figures in rows R1 to C7 come from the runs of the design at that time; the current figures are in the README and the datasheet. Runs are ``signoff run signoff/sickle.toml``, which simulates the core from its extracted layout, unless a line says otherwise.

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

   * - D1
     - The follower's gate was tied to vdd through 20 kohm, so ``out`` followed the supply: 0.726 V at ff, 1.32 V, 85 C against the operating-point window of 0.35 to 0.70 V, where every bench stopped (``signoff sim signoff/sickle.toml sparam --corner fast --at temp=85``).
     - serious
     - A clamp from above in the bias: a one-finger replica of MN3 at MN3's current density copies ``out``, and a comparator pulls the follower's bias node down once the copy reaches the x reference; below that level ``gf`` stays at vdd, so the low corners keep their level. The expected ``out`` at the five corners and five further points is in the design notes (Output level followed the supply): 0.384 V at cold is the lowest (34 mV inside the window) and 0.587 V at ss, 1.32 V, 85 C the highest. The crossings gained fast_hot_high (ff, 1.32 V, 85 C) and typ_hot_high (tt, 1.32 V, 85 C), each running sparam, noise, ip3, loop, supply and servo.
     - The operating-point check of every bench at every corner, which stops a run whose V(out) leaves 0.35 to 0.70 V; ``make crossings`` (doc/crossings.md) at the two new points. ``make crossings`` on the extracted core: every bench ran at both new points and every row was met, with V(out) 0.531 V at fast_hot_high and 0.572 V at typ_hot_high (loop bench's operating point), gain 13.46 and 13.52 dB and IIP3 1.11 and 1.05 dBm.
   * - D2
     - The ip3 bench's upper level (-25 dBm a tone) swung ``out`` past MN4's saturation edge at cold, so the IM3 slope read 3.56 on the schematic and the row had no value there.
     - serious
     - Tones at -40 and -35 dBm a tone, a 30 ns settle, and a check that fails a run in which more than 2% of the window's steps were cut below 9 ps, since uneven steps moved IM3 at -40 dBm by up to 3.3 dB (design notes, IM3 slope outside its range at cold). The clamp of D1 gives MN4 its room back.
     - ip3 at every corner on the extracted core (CI) and on the schematic (``signoff sim signoff/sickle.toml ip3 --schematic --corner typ,slow,cold,fast,hot``), each with a value. Extracted core (``signoff run signoff/sickle.toml``, commit f45c13f): -0.40, -2.46, -3.41, 0.21 and -0.19 dBm at typ, slow, cold, fast and hot, IM3 slope 3.00 to 3.06. Schematic: -0.70, -3.21, -3.92, 0.06 and -0.88 dBm, IM3 slope 3.01 to 3.05; every corner has a value.
   * - D3
     - The MP1 servo's output device sat in triode at cold (VDS 72 mV against VDSAT 139 mV), the cascode xms1c had 19.5 mV of VDS against 128 mV of VDSAT, and the servo tails sat slightly in triode at hot.
     - serious
     - The MP1 servo drives a PMOS (5 uA, 10 kohm in its source) mirrored 1:8 into a 40 uA sink that pulls on a diode-connected MP1 finger; the MP2 servo drives the same sink and diode form. xms1c stays, with its room made by a 90 um by 3 um mirror diode and a 1 um PMOS mirror; removing it would let I(MN1) move 5 to 9% over the supply range (design notes, Bias devices in triode). A headroom bench prints the least VDS - VDSAT over every device that must be saturated, from the kit's ``vdss``.
     - The headroom row (50 mV or more) at every corner, on the schematic netlists, since the capacitance-only extraction leaves DC unchanged. Least margin of 53 devices: 123.7, 69.8, 80.2, 109.6 and 77.8 mV at typ, slow, cold, fast and hot (``signoff run signoff/sickle.toml``, commit f45c13f). The servo row at every corner: the worst of the three loops is 69.8, 71.8, 66.8, 63.4 and 66.5 degrees at the same corners, extracted core.
   * - D4
     - The model row could not fail: gm was fitted against the model's own gate voltage, so at the picked code and 2.44 GHz the model gave the transistors' gain whatever its input network (0.0044 dB at every corner).
     - serious
     - The input network is fitted over all eight codes from the transistors' own gate voltage; each stage is fitted as one pole from its own block run; the composed model is compared with the whole transistor amplifier over the band. The noise fit matches the transistors' input-referred noise, so that a model whose gain is wrong still runs to the gain row (design notes, Model row that could not fail; Model bench stopped by the model fault it should catch).
     - The model row at every corner; the planted fault model_tia_pole (the transresistance stage's pole dropped) in the faults check. The model row reads 0.022, 0.039, 0.014, 0.008 and 0.017 dB at typ, slow, cold, fast and hot, and the faults check catches model_tia_pole at 2.55 to 3.78 dB (same run).
   * - D5
     - The predicted resonance and Re(Zin) per code were computed at Lg = 6.35 nH and compared with the amplifier built at 6.0 nH.
     - minor
     - ``make sizing`` reads Lg from ip/lna_top.sp and evaluates every code there, printing the solved Lg beside it.
     - ``make sizing`` and the table below. At the drawn Lg the prediction reads 2.0 to 5.2% high on resonance and 8.9 to 11.3% low on Re(Zin) at codes 0, 4 and 7.
   * - D6
     - The least gain (12.41 dB) and highest NF (3.91 dB) of any case sat at ff, 1.08 V, 85 C with bcs passives, which CI never ran.
     - serious
     - The lock's fifth corner, hot (ff, 1.08 V, 85 C, passives bcs), in both limits files. Rf was lengthened from 1.52 to 1.78 um (241 ohm at typical, 221 ohm at hot), which gave 13.09 dB at hot in place of 12.41 dB (design notes, Gain of 12.41 dB at the hot corner).
     - Every row at the hot corner in CI. At hot the sign-off run (commit f45c13f) gives the least gain of any corner, 13.01 dB, with NF 3.76 dB, S11 -23.4 dB, IIP3 -0.19 dBm, transient gain 13.19 dB, start-up 1.03 us, standby 5.03 uA and wake-up 1.17 us; every row is met there, and the NF stretch is missed.
   * - D7
     - In standby CC1 held ``g`` at vss and ``gp`` at vdd, so a wake lifted ``gp`` above the supply: 1.695 V at fast, with 1.684 V from MP1's gate to its drain for 175 ns, past the sg13_lv model card's 1.6 V. No bench looked at device voltages.
     - serious
     - ``g`` now goes to vdd in standby through a weak, 2 um long PMOS, beside ``gp``, so CC1 keeps about its operating voltage; ``gf`` is pulled straight to vss (design notes, gp above the supply on every wake; out pushed up on a sleep). A device-voltage check (sickle/soa.py) reads each deck's transistors and the saved node waveforms and prints the least margin to 1.6 V on VGS, VGD, VDS, VGB, VDB and VSB, with the device and time.
     - The rows soa_margin (supply bench: start-up, sleep, wake and a 50 ns ``en`` pulse) and soa_margin_tran, 50 mV or more at every corner; the planted fault old_standby_levels (the first standby levels) through soa_margin_typ. Least margin 176.3, 295.1, 287.8, 41.7 and 343.9 mV in the supply bench at typ, slow, cold, fast and hot (``signoff run signoff/sickle.toml``, extracted core). The miss at fast lies in a flip-flop of the trim register while the code is loaded; the amplifier's own devices keep 221.0 mV there. Three changed registers gave at most 45.4 mV at fast (design notes, a register flip-flop near the voltage limit at fast), and the rows stay in signoff/pending.
   * - D8
     - The 20 kohm into ``vbs`` had only MN4's gate capacitance behind it, so its noise reached ``out`` and cost 0.33 dB at hot (3.763 against 3.435 dB with a bypass), and the notes said that no lever for the NF stretch goal existed.
     - serious
     - 5.0 pF of cap_cmim from ``vbs`` to vss. The noise bench prints the NF with each gate resistor of the bias left out; at hot the largest share left is 0.035 dB, from the MN1 gate resistor (design notes, NF stretch at the slow and hot corners).
     - The noise bench at every corner: NF 2.69, 3.30, 2.28, 2.30 and 3.44 dB at typ, slow, cold, fast and hot (same run), so nf_stretch is met at every corner and its pending entry is gone.
   * - D9
     - When ``en`` fell, MN4 turned off before MN3 and ``out`` rose from 0.531 to 0.797 V at typ, and to 0.905 V after a 50 ns low pulse at ss, 1.32 V, -20 C.
     - minor
     - The bypass of D8 gives ``vbs`` a time constant near 100 ns, and ``gf`` is pulled to vss within nanoseconds, so MN3 turns off first.
     - The row out_peak, the highest V(out) through start-up, sleep, wake and a 50 ns ``en`` pulse, 0.70 V or less at every corner: 0.619, 0.541, 0.544, 0.667 and 0.523 V (same run). The highest values at typ and fast fall during start-up, not on a sleep; at the crossing fast_slowpass the start-up peak missed the row until the clamp's replica took MN4's gate (design notes, out above the window during start-up at a crossing).
   * - D10
     - A 0 dBm tone at 900 MHz pushed the MP2 servo's replica drain 82 mV off at fast, and recovery took longer than 0.6 us.
     - minor
     - 0.2 pF on ``gtr`` and 0.5 pF on ``gfr``, with no loss of servo margin (the worst servo margin stays 63.4 degrees at fast).
     - ``make blockers`` (doc/blockers.md): 900 MHz and 2.44 GHz at -30 to 0 dBm, 300 ns bursts, at fast and cold, with each replica's error and the return time. Every servo stays within 10 mV up to -30 dBm at 900 MHz and -20 dBm at 2.44 GHz at both corners (0.92 mV at worst at -30 dBm, 900 MHz, cold). From -10 dBm up the MP2 servo leaves regulation, by up to 226 mV at 900 MHz and 322 mV at 2.44 GHz, and every node is back within 1 mV 2.0 us or less after the burst. The bypasses did not bring the 0 dBm case at 900 MHz into regulation; the bench measures the largest one-period mean of each replica output, not the review's own deck.
   * - D11
     - The follower clamp is a feedback loop with no bench, and the design notes gave a wrong margin for it.
     - minor
     - The servo bench breaks the clamp loop between the MN3 replica's source and the comparator's gate with the same probe as the three servo loops. It prints the margin where the loop gain crosses unity, and its peak where it does not, since the loop is then stable. The note is corrected (design notes, Output level followed the supply).
     - The servo bench at every corner, judged by servo_stability: at fast the clamp crosses unity at 22.8 MHz with 129.4 degrees; at typ, slow, cold and hot it is idle and peaks at -7.1, -30.3, -40.3 and -2.7 dB (same run).
   * - D12
     - The datasheet said ``out`` falls within 0.5 mV of vss with ``en`` low; behind CM in front_top it has no DC path and floats.
     - minor
     - Datasheet, Power-down, corrected; circuit unchanged.
     - None: no row bears on it.
   * - M4
     - A servo that centres ``out`` at 0.5 V would need MN3's gate at 1.21 V at cold, above the 1.08 V supply.
     - serious
     - The clamp from above of D1; no servo centres ``out``.
     - As D1: the operating-point check at every corner and crossing, with V(out) 0.384 V at cold, where the clamp is idle.
   * - M9
     - The hot corner has the least gain margin, but mismatch ran at typical and cold only.
     - minor
     - gain_mismatch runs its ten samples at hot too (locked).
     - gain_mismatch at typ, cold and hot. Ten samples at hot give 13.00 to 13.17 dB (14.40 to 14.57 at typ, 14.97 to 15.13 at cold); all 30 samples ran (same run).
   * - M1
     - The plan's CPU did not add up: a mixer transient with a 2.44 GHz LO costs about 0.55 s of CPU per ns, and the additions came to about 178 CPU-minutes on top of the amplifier's.
     - serious
     - The front bench runs 67.6 ns at a 20 MHz IF at every corner. The mixer transient fits 300 ns of the 2 MHz IF with a DC term after 50 ns (351 ns simulated; a whole 500 ns period gave 50.72 to 51.28 dB on seed 1 at typ depending on its start, 300 ns 50.94 dB with a spread of 0.52 dB), two samples at typical and the nominal circuit at every corner in CI, three samples in ``make mixer-check``. Every new bench states its CPU in signoff/sickle.toml.
     - CI's time on a clean clone, in the README. Each new bench alone at typ: lo 6 s, mixer 11 s a sample, mixer_gain 89 s, mixer_tran 3.5 CPU-minutes a run, front 7.6 CPU-minutes a corner.
   * - M2
     - The time-averaged model left out the LO generator's skew, which dominates the switches' mismatch, and nothing picked the trim code for the transient.
     - serious
     - The mixer bench takes each switch's on-conductance by ``.op`` through the real generator, each pulse's centre and duty from a short transient of the generator on the real switches, and each IF node's admittance by ``.ac`` at every code, all in one run of the deck that sickle/mixer_deck.py writes, so that one seed is one set of devices. mixer_tran runs the same deck and seed at the model's code. No gate is biased at a DC level.
     - The mixer bench at 30 samples (row irr) and mixer_tran (row irr_tran). The two runs print the same on-conductances (12.24 to 12.64 mS on seed 1). Transient against model at the model's code: 51.05 against 53.95 dB (seed 1), 51.66 against 49.34 dB (seed 2), 53.54 against 51.66 dB (seed 3), from ``make mixer-check`` (doc/mixer_check.md). The transient's trim step is about 1.2 times the model's, because the model counts the pulse from its threshold crossings (design notes, Mixer: the trim's lever in transient was up to three times the model's).
   * - M3
     - Pull-downs on the IF bank would leave an off unit mostly on at 2 MHz, cut the range, leave a gap near mid code and move the I/Q gain with code.
     - serious
     - The bank has no resistive pull-down. Each bit is 2^n units of 0.4 pF on each node, switched at the bottom plate by 2 um of NMOS a unit, with 2 pF of CL on each IF node. The same cell sits at mid code on the I pair. The generator's skew came out at 1.14 ps one sigma, above the plan's 0.74 ps, and the bank covers about plus and minus 1.4 ps (design notes, Mixer: I/Q skew beyond the trim's range).
     - The row trim_step, 0.5 mrad or more a code in one direction, at every corner: 2.469, 5.269, 4.703, 1.771 and 2.681 mrad at typ, slow, cold, fast and hot (``signoff run signoff/sickle.toml`` on the working tree of the commit that added the mixer, schematic mixer).
   * - M5
     - The front-end gain budget did not add up: 13.85 dB in band, less 1 dB of loading, plus 3 dB of conversion.
     - minor
     - Rows conversion_gain (4 dB or more), front_function_typ (16 dB at typical), front_function (14 dB at every corner) and lna_gain_mixer (12 dB at every corner).
     - The front bench at every corner: conversion gain 20.52, 17.98, 19.86, 20.78 and 19.03 dB, and the amplifier's gain into the running mixer 15.41, 15.03, 15.99, 15.43 and 14.04 dB at typ, slow, cold, fast and hot (``signoff run signoff/sickle.toml`` on the working tree of the commit that added the mixer, extracted amplifier core, schematic mixer). The mixer_gain bench: 5.07, 2.60, 3.74, 5.33 and 4.94 dB (same run). The conversion gain misses 4 dB at slow and cold, where the generator's pulse is short, and stays on signoff/pending. The amplifier gives more gain into the running mixer than into the specified 250 fF and 2 kohm (15.41 against 14.04 dB at typ), so it loses nothing to the mixer, but the two differ by more than the plan's 0.5 dB.
   * - M6
     - Mean less three sigma taken in dB is 7 dB more pessimistic than equation 3.50 and scatters by 2.6 dB over 30 samples.
     - minor
     - Every one of 30 samples must hold 40 dB (row irr), and ``make mixer-summary``, which ``make test`` runs after the sign-off, prints equation 3.50 on magnitudes over the samples before and after trim (scripts/mixer_summary.py).
     - The mixer bench at 30 samples (same run): after trim 29 of 30 samples hold 40 dB, the least 34.98 dB (sample 28, whose I/Q timing error of -3.7 ps lies beyond the trim's range), mean 52.28 dB, and equation 3.50 gives 37.29 dB; before trim 31.63 dB. The row stays on signoff/pending (design notes, Mixer: I/Q skew beyond the trim's range).
   * - M7
     - With the rising-edge input on different transistors in different gates, a probe gave a systematic -5.6 ps I/Q error.
     - minor
     - Each phase is one subcircuit, mix_lo_phase, used four times: a NAND2 whose pulse-start clock drives the NMOS next to the output, then three inverters. Every clock net drives one start input and one end input.
     - The lo bench at every corner (row lo_iq_error, 100 fs or less): 2.66, 3.06, 3.39, 1.62 and 2.89 fs at typ, slow, cold, fast and hot (same run). The planted fault lo_gate_inputs swaps the lo90 gate's inputs and is caught by the row's copy at typical, lo_iq_error_typ (345.5 fs).
   * - M8
     - At slow and cold the switch has about 0.14 V of overdrive and pinches once ``m`` swings about 0.1 V above vcm.
     - minor
     - vcm at 0.25 V (a fifth of vdd from an rhigh divider) in place of 0.3 V, for more overdrive; the row mixer_compression, the conversion gain within 1 dB from a small tone to 200 mV peak at ``m``.
     - The mixer_gain bench at every corner: -0.22, -0.98, -0.94, -0.08 and -0.26 dB at typ, slow, cold, fast and hot (same run); slow keeps 0.02 dB to spare.

Predicted against simulated input impedance
-------------------------------------------

The table compares the sizing script's prediction with the sparam bench at typical on the extracted core. The resonance is the Im(Zin) = 0 crossing at ``rfin`` with the pad capacitance, and Re(Zin) is taken at that frequency.

The prediction is from ``make sizing`` (typical, full small-signal network of the input, with Zx from an ``.ac`` of the transresistance stage and the wire loads of ``g``, ``gp`` and ``x`` taken from the drawn core's extraction: 76, 62 and 123 fF), evaluated at the drawn Lg of 6.0 nH (finding D5); the script also solves the Lg that would put code 4 at 2.44 GHz, 6.366 nH, and prints it beside. The two reference columns are the two-branch form and the specification's equation, which need w gm Ls much less than 1 and here, at 2.26, are far off. The simulation is the sparam bench at typical in ``signoff run signoff/sickle.toml`` (commit f45c13f, extracted core). At the drawn Lg the prediction reads 2.0 to 5.2% high on resonance and 8.9 to 11.3% low on Re(Zin), outside the 2% and 10% of the first review's fix at codes 0 and 4 on resonance and at code 0 on Re(Zin); which part of the extracted core the network misses was not isolated by a run. The trim takes up the resonance error, and S11 after trim is -19.3 dB or better at every corner.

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
     - 3.006
     - 2.856 (+5.2%)
     - 57.4
     - 64.6 (-11.3%)
     - 47.3
     - 166.6
   * - 4
     - 2.528
     - 2.453 (+3.1%)
     - 39.6
     - 43.6 (-9.2%)
     - 35.8
     - 138.1
   * - 7
     - 2.315
     - 2.270 (+2.0%)
     - 32.4
     - 35.5 (-8.9%)
     - 30.3
     - 121.7

The percentages give the prediction's error against the simulation.
