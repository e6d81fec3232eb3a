# Design notes

Each note records a failure met while the first cut was brought up, with its cause and the fix that is now in the design. Figures come from `signoff sim signoff/sickle.toml BENCH --corner CORNER` on the schematic unless a note says otherwise.

## Gate-node Re(Zin) short of 50 ohm

With MP1 sized at the same gm/ID as MN1 (10.6, 452 um), no Ls brought Re(Zin) to 50 ohm at code 4. The first sizing run put the peak at 36 ohm, because it also counted bottom-plate parasitics that the schematic cap_cmim does not have and took Zx as an ideal 20 ohm. On the corrected network the peak is 45 ohm. Cgd of this kit is about 0.55 of Cgs, mostly overlap, and the transresistance stage multiplies it by about 2.7, so the shunt capacitance at `g` was about twice the degenerated capacitance. MP1 was cut to 250 um (gm/ID 8.4), the widest at which its Miller-scaled Cgd stays under the bank's capacitance at mid code. The peak rose to 48.5 ohm, and Lg went from 5.8 nH to 7.0 nH to keep the code-4 resonance at 2.44 GHz. The sparam bench at typical then shows Re(Zin) of 48.8 ohm and S11 of -37 dB at mid code.

## Two-branch Re(Zin) form off by 30%

The two-branch form assumes w gm Ls much less than 1. Here it is about 2.3, and inductors sized by the form alone gave 35 ohm where the form claimed 51 ohm. The sizing script now sizes Lsn, Lsp and Lg on the full small-signal network, and prints the two-branch form and the specification's equation beside it as reference columns.

## Device tables overstated Cgd of wide devices

Tables taken at ng = 4 overstated Cgd of MN1 and MP1 by about 10%, because overlap and junction per unit width fall as the finger count grows. The predicted resonance was then 2% off. The sizing script takes MN1, MP1 and the bank switches from an `.op` at their drawn sizes.

## Diode replicas missed their share at the supply corners

Plain diode replicas of MP1 and MP2 sit at VSD = VSG, while the main devices sit at vdd - V(x). At L = 0.13 um the current follows VDS strongly, so I(MP1) fell to 3.43 mA at cold and rose to 4.09 mA at fast (the operating-point check allows 5%). Each replica now carries its share by KCL from a current source, and a small servo amplifier holds its drain at a reference of V(x) (an MN2-density diode at 125 uA). The MN1 replica is fed by a copy of the MP1 replica at the same drain voltage. I(MN1) and I(MP1) now lie between 4.06 and 4.15 mA at all four corners.

## Source inductor loss starved stage 1

The lumped inductor model has the same series resistance at DC as at 2.44 GHz (5.3 ohm for 3.46 nH). The drop cost 14% of the stage-1 current against the replicas. Each stage-1 replica has a 53 ohm rppd in its source, the same drop at one tenth of the current.

## Servo pair in triode at cold

At the cold corner the MP1 gate sits at 0.33 V, and the servo's wide input pair left its output device with 80 mV across it, below VDSAT. The servo settled 5.5 mV off, which is 9% of current. The pair was narrowed to 4 um by 2 um so that its tail sits lower, and the loads were sized so that the output balances near the MP1 gate voltage.

## Gain of 8.9 dB with Rf at 102 ohm

With the transresistance stage at the low end of its Rf range, the sparam bench gave 8.9 dB at typical. Rf was raised to 185 ohm, within the 100 to 200 ohm range that keeps Zx near 20 ohm and IIP3 in budget. The gain is now 13.5 dB at typical.

## Floating input node behind a port's DC block

In the S-parameter bench, `rfin` is isolated at DC by the port's 1 nF block and by CB, so ngspice reported a singular matrix at the node between them. The fixture now places 1 Mohm from `rfin` to ground beside the pad capacitance, standing for the DC path of the ESD diodes.

## Mismatch samples stop at the operating-point check

On the schematic this note stays open; on the extracted core the row is met (see the third attempt below). The gain_mismatch row runs the sparam bench on 10 fixed-seed samples at typical and 10 at cold. Every bench stops when I(MN1) or I(MP1) is more than 5% off 4 mA, and the replica chain of MN1 (its own replica, the copy of the MP1 replica that feeds it, and the sink) mismatches MN1 by about 3% sigma.

| Attempt | Change | Samples stopped | Gain of the samples that ran |
|---|---|---|---|
| 1 | MN1 replica 22 um (ng 9), nominal I(MN1) 4.09 mA at typical and 4.15 mA at cold | 6 of 20 | 13.38 to 14.29 dB |
| 2 | MN1 replica 22.5 um (2.5 um fingers as MN1), nominal I(MN1) 4.01 mA at typical and 4.07 mA at cold | 4 of 20 | 13.30 to 14.32 dB |

Both runs were `signoff run signoff/sickle.toml` on the schematic. V(y) - V(x) stayed within -43 to +28 mV in the samples that ran, well inside the 150 mV budget. Larger replicas would cut the sigma, at the cost of bias power that the 13 mW row does not leave (12.78 mW at typical).

## Zx above its 20 ohm target

The plan keeps the transresistance stage's input impedance Zx at 20 ohm or less at 2.44 GHz, for the Miller factor of stage 1. With Rf at 185 ohm and stage 1 attached, an `.ac` of the stage in the sizing script gives 23.0 - 8.2j ohm at typical. The sizing script uses that complex value, so the input match is sized with it, and the gain, S11 and IIP3 rows are met. The target itself is not met. A wider MN2 and MP2 lowers Zx only slowly (about 19 ohm is the floor at 2.5 mA with Rf of 102 ohm), and a lower Rf costs the gain margin.

## Gain of 12.5 dB with slow transistors and fast passives

Rf is rppd, and its sheet resistance moves against the transistors at both CI extremes only in the direction that helps (wcs with ss, bcs with ff). With ss transistors at 1.08 V and 85 C and bcs passives, Rf falls to 169 ohm and the sparam bench gave 12.50 dB with Rf drawn for 185 ohm (`signoff sim crossings/sickle.toml sparam --corner slow_fastpass`, schematic). Extraction would have taken the rest of the margin. Rf was lengthened to 1.52 um (210 ohm at typical, 193 ohm with bcs passives), and the same run now gives 13.20 dB, with 14.14, 14.14, 14.73 and 14.05 dB at typ, slow, cold and fast. The input match moved little (S11 after trim -29.7 dB at typical), and IIP3 at cold fell from -1.35 to -1.86 dBm. On the extracted core, after the changes below, the same crossing gives 12.52 dB (`make crossings`), 0.68 dB under the schematic figure above, from the extraction and those changes together.

## Servo loops with 30 to 48 degrees of phase margin

The servo bench (Tian's method at each servo output, the whole amplifier attached) gave 29.4 to 47.7 degrees over the four corners with 0.6 pF compensation capacitors. The 20 kohm gate resistor loads the servo's output above about 1 MHz, so a small capacitor at that output set no dominant pole, and the replica drain pole and the PMOS mirror pole of the servo stood near unity gain. The tails were cut to 10 uA (a low pair gm), and each compensation capacitor was raised to 5.4 pF, so that each loop crosses unity at 11 to 30 MHz, under the replica drain pole. The servo bench then gave 62.6 to 78.5 degrees on the schematic (`signoff sim signoff/sickle.toml servo --corner typ,slow,cold,fast`, before the core was extracted).

## MN1 replica fed from a short-channel copy

The MN1 replica took its current from a short-channel copy of the MP1 replica, so two short-channel mismatches stood in series ahead of MN1, and that copy's current moved with the supply (+5.3% at fast). The MN1 replica is now fed from a long-channel PMOS mirror of the reference with a cascode diode on its sink (xmrc, xms1c). The two stage-1 replica branches and the servo tails were trimmed together, and the bias current fell from 1.42 to 1.16 mA.

## The supply bench's step hid the servo loops

The supply bench stepped at up to 5 ns with gear integration, which damps a mode at 100 to 200 MHz, so its settle time could not show a servo ringing. It now runs the first 2 us at a 50 ps step and then 20 us at 5 ns. Even so, a fine-step start-up did not expose the weak servos before their repair: a start-up transient is not a stability test, and the servo bench is the one that judges them.

## V(x) under 0.5 V at fast transistors, 1.08 V and 85 C

With MN2 at 240 um, V(x) fell to 0.450 V at ff, 1.08 V and 85 C (`signoff sim crossings/sickle.toml loop --corner fast --at vdd=1.08 --at temp=85`), under the 0.5 V floor of the operating-point check, and the bench stopped. MN2 carried about 10 uA/um there, so its VGS sat near threshold and V(x) followed the threshold down. MN2 was cut to 100 um (40 fingers) and its reference diode fed with 62 uA (xmp2 at 75 um), which keeps MN2's current density at about 25 uA/um and lifts V(x) above 0.5 V at that crossing.

## Input resonance moved down with the drawn gate node

The extracted core adds about 76 fF of wiring at the gate node (25 fF had been estimated), 141 fF at `x` and 129 fF at `y`. With the wire loads taken out of the schematic and the extraction in, the code-4 resonance fell from about 2.49 to 2.23 GHz and the trim ran to an end code. Lg was cut from 7.0 to 6.0 nH, which puts the code-4 resonance at 2.45 GHz on the extracted core (`signoff sim signoff/sickle.toml sparam --corner typ --samples 0`).

## Layout: a KLayout transform that moved nothing

`pya.DTrans(x, y)` with two integers is read as rotation and mirror codes, not as a displacement, so the first placements landed at the origin. Placement now uses `pya.DTrans(pya.DVector(x, y))`.

## Layout: overlapping via arrays

Via arrays drawn separately for each crossing of two wires overlapped where wires crossed twice, and the kit's deck failed V1.a and the like on the merged shapes. Each crossing now draws one array, sized from the overlap of the two wires.

## Layout: wire loads failed LVS

The estimated wire loads were ideal capacitors in the block netlists; LVS refuses ideal elements, and the extraction now gives the wiring. They were removed from the schematic.

## Layout: gate-to-source coupling

The first drawing coupled the gate node to MN1's source plate by 31.8 fF, which adds to Cgs in front of the degeneration. The gap between the gate comb and the source plate was opened to 2.6 um, and the coupling fell to 19.7 fF.

## Mismatch: third attempt

The third attempt is the long-channel feed of the MN1 replica above (no short-channel copy in series). `signoff run signoff/sickle.toml` on the schematic stopped 2 of 20 samples (seed 6 at typical and at cold, I(MN1) 4.248 and 4.229 mA against the 4.2 mA edge of the window); the 18 that ran gave 13.90 to 15.02 dB and V(y) - V(x) of -41 to +36 mV. What is left is MN1's own mismatch: ngspice draws a device's mismatch once for the whole 88-finger instance, as for a single device of that size, which gives about 1.6% sigma of current, and the replica adds about 1.7%. Together they make about 2.3% sigma, and a 5% window then stops about 3% of samples at each of the two edges.

On the extracted core the same attempt runs all 20 samples: 13.79 to 14.55 dB, with V(y) - V(x) of -50 to +12 mV (`signoff run signoff/sickle.toml`, extracted core). Magic extracts each of MN1's 88 fingers as its own device, so the kit's mismatch is drawn for each finger and averages over them, as it does in silicon; the schematic's single 88-finger instance takes one draw for the whole device and overstates MN1's share. The row is judged on the extracted core and is met there. The schematic run (`signoff sim signoff/sickle.toml sparam --schematic`) still stops 2 of 20 samples (seed 6 at typical and at cold, I(MN1) 4.240 mA).

## Probes that the extraction does not have

The first run of the supply bench on the extracted core stopped with `no such function as tran1.v`: it watched the bank's unit nodes as `xdut.xamp.xcore.xbank.n0` and so on, a name that exists only in the schematic's hierarchy, while Magic's flat netlist calls the same net `xbank_n0`. The bank now brings its unit nodes out as ports, the core names them `bank_n0` to `bank_n2d`, the layout labels them so in the top cell, and the bench watches `xdut.xamp.xcore.bank_n0`, which is the same net in both netlists.

## Benches past their time-out on the extracted core

The extracted core has 514 single-finger transistors where the schematic has a few multi-finger instances, and the first whole run on it ran the ip3 bench past its 10 minutes at every corner (two 120 ns runs at a 5 ps step, one after the other) and took about 10 minutes for each supply run (2 us at 50 ps). The ip3 bench now steps at 10 ps and runs its two levels at once: at typical on the extracted core the -30 dBm IIP3 moved from -0.198 to -0.113 dBm against the 5 ps step, and one level takes about 4 minutes on a free core. The supply bench's fine run steps at 200 ps, still 25 points a period of a 200 MHz servo mode, and takes about 3.5 minutes.

## IM3 slope near the edge of its range at cold

At cold the ip3 bench on the extracted core gives an IM3 slope of 3.48 dB/dB between -30 and -25 dBm a tone (`signoff sim signoff/sickle.toml ip3 --corner cold --samples 0`), against the 2.5 to 3.5 range in which the bench takes the figure as third order. IIP3 is -3.44 dBm from -30 dBm and -4.73 dBm from -25 dBm, so fifth-order terms start to show at the higher level. At cold V(out) sits at 0.38 V and the follower's sink has the least room. The row (-10 dBm) and its stretch (-6 dBm) are met; the slope is not a limit, and the bench reports the -30 dBm figure.

## Rf above the plan's range

The plan keeps Rf within 100 to 200 ohm for Zx and the IIP3 budget. Rf is 210 ohm at typical (193 ohm with bcs passives) for the gain at slow transistors with fast passives (see above). On the schematic the longer Rf moved IIP3 at cold from -1.35 to -1.86 dBm. On the extracted core, with MN2 also cut to 100 um, IIP3 at cold is -3.44 dBm, still 6.6 dB inside the -10 dBm row; which of the two changes costs more of it was not separated by a run.

## A planted compensation slip that the servo row cannot see

The first circuit fault planted for the servo_stability row typed xcomp2 at 0.54 pF in place of 5.4 pF. The servo bench still gave 51.7 degrees for the MP1 loop at fast, and 53.2 degrees with the capacitor at 0.054 pF (`signoff sim signoff/sickle.toml servo --corner fast,typ` on a patched copy), so the row never fails. Cutting the servo tails to 10 uA lowered the pair gm enough that each loop is stable without its capacitor; the 5.4 pF capacitors raise the MP1 loop from 53 to 69 degrees at fast and bring its crossing from 209 to 22 MHz, well under the replica drain poles. The fault stays in as a listed miss on signoff/pending, and a second slip in the same block, MP2's gate resistor typed at 200 kohm, is caught by the start-up row (16.4 us at typical and 17.9 us at slow against 10 us, `signoff sim signoff/sickle.toml supply --corner typ,slow` on a patched copy).

## Layout rules: where the measurement and the kit's deck differ

The specification asks for two rules to be measured on the drawn core by the project's own script (`make rules`). Two differences from the kit's KLayout deck were found while that script was written, and each is kept as a test case in tests/test_layout_rules.py. The wide-line space rules (M1.e to M5.e, M5.f): the deck's check is shielded, so a wide line's own edge can hide a wide neighbour, and the test comments record that the deck passes two 12 um Metal3 squares 0.5 um apart; the script measures with shielding off and fails them. LU.b: the deck flags only N+ shapes that do not touch the tie sized by 20 um, so the far end of a long N+ strip can lie 25 um from a tie and pass; the script samples every part of each N+ area. On the drawn core both measure inside their rules (LU.b 16.80 um, the nearest space beside a wide line 0.40 um on Metal1 and Metal2).

## Model: inductance lost in the fit's rounding

The first input-network fit solved X w = L w^2 - 1/C for each code with unscaled columns. The least-squares cutoff dropped the 1/C columns, which are about 1 against w^2 of about 2e20, and returned negative capacitances. The unknowns are now scaled to the band centre. At typical the fit gives 4.79 nH, and the eight capacitances fit c0 plus one step for each bit within 0.8%.

## Model gain 1.7 dB low

At first the model's Gm was the short-circuit current at `x` divided by the input current through the code's capacitance. Holding `x` at AC ground changes Zin through Cgd, so that input current was not the one of the closed amplifier, and the model gave 12.34 dB against 14.05 dB at typical on the extracted core. Gm is now the short-circuit current divided by the model's own gate voltage for a 1 V EMF. By Norton's theorem at `x` the chain then reproduces the amplifier at 2.44 GHz, so the model row's agreement at the fitted code and frequency follows from the construction. The trim map and the two-tone IIP3 of `make model-curves` are the independent checks of the model.

## Model NF 0.26 dB low

The noise fit took Rf's share through the 0.2 GHz values of the transresistance and the follower gain, which overstates it by the poles' roll-off. The model gave 2.65 dB against 2.91 dB on the transistors at typical. The share is now taken through the simulated transfer from `x` to `out` at 2.44 GHz, and the model gives 2.92 dB against 2.91 dB.

## Model output off its window at cold and fast

The model card passed the corner's V(out) as vout_dc but kept vdd_nom at 1.2 V, so the model scaled the output level by the supply twice. At 1.08 V it read 0.345 V and at 1.32 V 0.750 V, outside the operating-point window, and the model bench stopped. The card now sets vdd_nom to the corner's supply.

## Circuit slip for the model: CC3 could not be drawn small

The first choice of a planted slip that moves a figure of the model was CC3 typed ten times too small. At a tenth of its area (11.5 um sides) CC3's plate no longer reaches the `gf` strap, which lands about 31 um from its anchor, and the floating plate stopped the sparam bench with a singular matrix. CC1 at a tenth cost only 0.8 dB at typical and no row saw it. The planted slip is Rf drawn and netlisted as rsil in place of rppd, which takes the model bench's fitted transresistance from 151 to 7.5 ohm and the gain to -9.75 dB at typical (patched copy, `signoff sim signoff/sickle.toml sparam model --corner typ`).

## Serial clock edges counted twice in co-simulation

The first RTL testbench loaded codes 0, 3, 4, 7, 0, 3, 4, 7 where it asked for 0 to 7. The ADC bridge into d_cosim had thresholds of 0.4 and 0.6 of the supply and passed X between them, and Icarus counts both 0 to X and X to 1 as rising edges, so every sclk edge shifted twice. Both thresholds are now at half the supply.

## d_cosim path lowercased

ngspice lowercases a path in a `.model` card's sim_args, with or without quotes, so a compiled register under a folder with capitals could not be opened. d_cosim reports that, and a port-count mismatch, only as warnings. The logic bench names the compiled register relative to its run folder and treats both warnings as errors.

## Flow core snapped below the power ring's size

With CORE_AREA at 20 20 120 120 um the floorplan snapped the core to the site grid and left 99.84 by 94.5 um, under the 100 um that the power ring needs. The corners now lie on the grid (0.48 um sites, 3.78 um rows), which gives a core of 101.28 by 102.06 um in a 142 by 145 um die.

## Density rules in the flow's DRC

The flow's stock `make drc` reported 15 violations on the register, every one a global density or coverage rule (Activ, GatPoly, Metal1 to Metal5, TopMetal1 and TopMetal2) judged over the whole 142 by 145 um die. Those rules hold for the chip after its fill, not for a block alone. The flow bench runs the platform's maximal deck with its density rules turned off and counts every other rule; the density rules are not judged for the register on its own.

## Code bits still settling when the tone started

In the first tran run with the register, b2 read 0.072 V and b1 1.047 V at slow 0.9 ns after the load strobe, because the flip-flop outputs drive the switch gates of the bank directly. That was inside the bench's 10% check with little margin. The bits are now checked where the gain window starts, 20 ns later, where they sat within 1 mV of the rails at every corner; that wait is now 10 ns (see the note on CI time below), and the bench's check of the bits still runs there.

## Supply bench slower with the register

The register's transistor-level netlist adds about 150 transistors, and the supply bench went from about 3.5 to 5.0 minutes on the extracted core. The fine and the long transient now run as two ngspice processes side by side, with the settle time taken in Python (sickle/settle.py). The settle time of every node matches the single-run version, and the bench takes 3.8 to 4.3 minutes.

## Standard cells included twice

With `[spice] include` pointing at the kit's standard-cell SPICE, ngspice warned of a redefined subcircuit on every run, because signoff already copies each kit cell that a listed cell instantiates into the run's cell netlist. The include was removed.

## Transient bench near its time-out, and CI over its time

The first whole run with the register in the tran and supply benches (`signoff run signoff/sickle.toml`) took 26 minutes, and the tran bench ran 591 s at typical against the 10 minutes set for it: the register's transistors and the 5.5 ns load before the tone made each corner's 36 ns run at a 2 ps step about a fifth longer, and the machine was loaded with the ip3 bench's two ngspice runs a corner beside it. No bench step was coarsened to make room. The tran bench now has 20 minutes and the ip3 bench 15, both under signoff's own 30, and `make signoff` runs the two configurations side by side, because neither keeps the eight cores busy through its run: the core configuration's DRC, LVS and extraction run on one core, and the sickle run's faults check kept about four busy for its last five minutes.

The first `.ci/run` on a clean clone with both changes passed but took 30 minutes 5 seconds, over its aim of 30. The tran bench waited 20 ns after the tone started before its 25-period window. Against 20 ns, a 10 ns wait moved the typical gain on the extracted core from 14.0435 to 14.0422 dB and cut the run on a free core from 3.5 to 2.3 minutes (`signoff sim signoff/sickle.toml tran --corner typ`); a 4 ps step in place of 2 ps would have cut it to 1.8 minutes but moved the gain by 0.012 dB, a step error, and was not taken. The bench now waits 10 ns. The next `.ci/run` on a clean clone passed in 1000 s (16 minutes 40 seconds): the spec check took 663 s against 1200 s and the faults check 288 s against 540 s. The faults check runs no tran bench, so part of that drop is the machine's other load during the two runs, which the runs do not control; the tran figures at all four corners round to the same 14.04, 13.78, 14.65 and 13.99 dB.

## Output level followed the supply

The follower's gate was tied to vdd through 20 kohm, so `out` sat one VGS below the supply. At ff, 1.32 V and 85 C it reached 0.7264 V, outside the operating-point window of 0.35 to 0.70 V, and every bench stopped there (`signoff sim signoff/sickle.toml sparam --corner fast --at temp=85`). A servo that centres `out` at 0.5 V cannot work, because MN3's gate would need 1.21 V at ss, 1.08 V and -20 C. The bias now clamps from above only. A one-finger replica of MN3 at MN3's current density makes a copy of `out`, and a comparator pulls the follower's bias node `gfr` down once that copy reaches the x reference. Below that level the comparator carries almost nothing and `gfr` stays at vdd, so the low corners are unchanged. The 20 kohm gate resistor still sits between `gfr` and `gf`.

Two sizes were tried first. A single NMOS whose VGS set the clamp level pulled `out` to 0.414 V at typical, and its VGS rises with temperature, the wrong way. A comparator whose pull-up ran at a quarter of the tail clamped 40 mV under the reference and put `out` at 0.442 V at hot. With the pull-up at half the tail, `headroom --corner C` on the schematic gives the levels below (the headroom bench prints the operating point; passives moved `out` by under 1 mV at the crossings tried). At typical the clamp pulls `out` about 20 mV under its natural level. The clamp is a feedback loop of its own. An earlier figure for it (15 dB of loop gain at fast, unity at 11 MHz with 158 degrees) came from a hand deck that injected a voltage at the replica gate only, which leaves out the loading of the comparator input, and it was wrong. The servo bench now breaks the clamp loop between the MN3 replica's source (`fr`) and the comparator's gate with the same Tian probe as the three servo loops. With the 0.5 pF bypass on `gfr`, `signoff sim signoff/sickle.toml servo --corner C` (extracted core, schematic bias) gives 19.2 dB of loop gain at 1 kHz at fast, unity at 22.8 MHz and 129 degrees of margin. At typ, slow, cold and hot the clamp is idle and its loop gain peaks at -7.1, -30.3, -40.3 and -2.7 dB, so the loop can't oscillate there, and the bench prints that peak in place of a margin.

| Point | V(out) (V) | Room to 0.35 and 0.70 V (mV) |
|---|---|---|
| typ (tt, 1.20 V, 27 C) | 0.531 | 181, 169 |
| slow (ss, 1.08 V, 85 C) | 0.423 | 73, 277 |
| cold (ss, 1.08 V, -20 C) | 0.384 | 34, 316 |
| fast (ff, 1.32 V, -20 C) | 0.573 | 223, 127 |
| hot (ff, 1.08 V, 85 C) | 0.476 | 126, 224 |
| ff, 1.32 V, 85 C | 0.531 | 181, 169 |
| tt, 1.32 V, 85 C | 0.572 | 222, 128 |
| ss, 1.32 V, -20 C | 0.585 | 235, 115 |
| ss, 1.32 V, 85 C | 0.587 | 237, 113 |
| ff, 1.08 V, -20 C | 0.468 | 118, 232 |

## Bias devices in triode

The headroom bench reads VDSAT from the PSP model's `vdss` output. On a 10 um by 3 um NMOS at VGS = VDS = 0.6 V (tt, 27 C) the hand figure (VGS - VT)/n with n = 1.2 gives 0.329 V against 0.330 V from the model. Its first run on the old bias (`signoff sim signoff/sickle.toml headroom --corner C`, schematic) reproduced the faults found in the design review: xms1c at -108 mV at cold (VDS 19.5 mV), the MP1 servo's output device xsv2.xa2 at -67 mV at cold, and the servo tails at -22 mV at hot. The worst margins were 35.0, -132.9, -108.0, 59.8 and -22.2 mV at typ, slow, cold, fast and hot.

- The MP1 gate sits at 0.31 to 0.37 V with slow transistors, below the output range of an NMOS-pair servo whose tail sits near 0.3 V. Driving a sink's gate directly from the servo was tried first. The sink's VGS had to sit 0.2 V above the tail while its VDSAT stayed under the gate voltage, and no width met both (-102 mV at slow, -18 mV at hot). The servo now drives a PMOS (5 uA, 10 kohm in its source) whose current is mirrored 1:8 into a 40 uA sink. The sink pulls on a diode-connected MP1 finger, so the MP1 gate takes the diode's voltage at every corner. The MP2 loop uses the same sink and diode without the PMOS stage, because its gate sits near 0.45 V at cold.
- Removing xms1c was tried. Without it the PMOS mirror's feed follows the supply, and the 3 um NMOS mirror moves 20 to 30% per volt, so I(MN1) would move 5 to 9% over the supply range. xms1c stays, with its room made by a wider mirror diode (90 um by 3 um) and a PMOS mirror at 1 um length. A 2 um NMOS mirror was tried and put every output 10 to 12% high, outside the 5% window.
- xms2 and xms3 were widened to take up the 7% that their drains at V(x) add, and the servo pair and loads were resized so that the tail sits between the tail sink's room and the output device's.

After the repair the least margin is 123.7, 69.8, 80.2, 109.6 and 77.8 mV at typ, slow, cold, fast and hot (same command, schematic), against the headroom row's 50 mV. The bench leaves out diode-connected devices, switches gated by the code bits or the enable, and the clamp's pull-up, which sits in triode wherever the clamp is idle.

## MP1 servo loop after the repair

With the servo driving the new PMOS straight, the MP1 loop had 28.1 degrees at typ and 19.5 degrees at fast (`signoff sim signoff/sickle.toml servo --corner typ,fast`, extracted core). A 20 kohm source resistor on the PMOS gave 50.5 and 39.1 degrees. The servo loads' mirror pole came next, and 12 um by 1 um loads gave 59.5 and 48.5 degrees. A 40 kohm source resistor gave 67.8 and 58.3 degrees but left the servo output in triode at cold, with I(MP1) at 3.76 mA. The loop now has 10 kohm and 13.8 pF at the servo output (two capacitors), and the worst of the three loops is 63.4 degrees at fast, against 61.0 degrees before the repair.

## Standby current through a servo input

The first power-down pulled every gate to its off rail and stopped both mirrors, and the supply bench read 0.74 uA at typical against the 1 uA row. The PMOS mirror's leakage (725 um at xmp4) lifted the MN1 replica's drain towards vdd, which turned on the servo's input pair, and about 68 nA ran through its load into the gate pull-down. The three replica drains are now pulled to vss with `en` low, and typical standby fell to about 0.3 uA.

## Wake-up of 5.7 us at cold

With `en` low, `gt` sits at vdd and `x` near 0.1 V, so CC2 (13.5 pF) swings about 1 V when the bias wakes, and `gt` settled behind its 20 kohm gate resistor with a time constant near 0.75 us. The wake time read 5.73 us at cold against the 5 us row. MP2's gate resistor is now 10 kohm, which moves its high-pass corner with CC2 to 1.2 MHz and adds no noise that the noise bench resolves. The wake time fell to 2.8 us at cold and 1.9 us at typical, and the clamp's pull-up was raised from 5 to 10 uA so that `gf` does not lag. The slow_gate_resistor fault now types xrgt at 100 kohm in place of 10 kohm.

## IM3 slope outside its range at cold

At -30 and -25 dBm a tone, the upper level drove `out` past MN4's saturation edge at cold. The IM3 slope read 3.56 on the schematic, outside the bench's 2.5 to 3.5 check, so the IIP3 row had no value on the schematic at cold. The levels are now -40 and -35 dBm. At -40 dBm the IM3 at `out` is about 4 uV, below the solver's voltage tolerance, so the floor was checked by varying the step and reltol (schematic, cold, code 5, a copy of the bench).

| Step | reltol | Steps | IM3 at -40 dBm (dBm) | IM3 at -35 dBm (dBm) |
|---|---|---|---|---|
| 10 ps | 1e-4 | even | -97.91 | -82.68 |
| 5 ps | 1e-4 | even | -97.75 | -82.38 |
| 5 ps | 1e-5 | even | -97.65 | -82.39 |
| 10 ps | 1e-5 | cut unevenly | -101.22 | -83.79 |
| 10 ps | 1e-6 | cut unevenly | -100.35 | -82.41 |

With even steps IM3 agrees within 0.3 dB, so the bench keeps 10 ps at the configured reltol. Where the solver cuts steps unevenly, IM3 at -40 dBm moves by up to 3.3 dB and the empty-frequency probes do not show it, so the bench now fails a run in which more than 2% of the steps in the window were cut below 9 ps. A run at -50 dBm gives IM3 2 dB off the cubic extrapolation of the -40 dBm figure, so the floor lies about 30 dB under the measured IM3. A 10 ns settle left the IM3 only 16 to 18 dB above the probes at typ, fast and hot on the schematic, short of the bench's 20 dB, because the probes sit in the tones' slow start. The bench now settles for 30 ns, which moved IIP3 by 0.13 dB or less.

## Model row that could not fail

The model's gm was fitted as the transistors' short-circuit current at `x` over the model's own gate voltage, so at the picked code and 2.44 GHz the model gave the transistors' gain whatever its input network did, and the row read 0.0044 dB at every corner. The input network is now fitted over all eight codes from the transistors' own gate voltage, split into the series part from `rfin` to `g` (one R, L and C, within 0.3%) and the shunt part at `g` (the bank in parallel with one series R, L and C, within 0.2 to 0.9% rms). The old form at the gate could not fit it, since the gate's capacitance falls from 0.77 to 0.64 pF over 2.0 to 3.2 GHz at code 4, which would need a negative inductance. Each stage is fitted as one pole over 1.6 to 3.2 GHz from its own run. The product of the transistors' own block responses equals the whole amplifier's gain to 0.0000 dB at all five corners, so the row measures the error of the model's forms alone, 0.001 to 0.029 dB before the bias repair (`signoff sim signoff/sickle.toml model --corner typ,slow,cold,fast,hot`, extracted core). The planted model_tia_pole fault, which drops the transresistance pole, reads 2.40 dB at typ and 2.12 dB at hot on a patched copy.

## Operating point solved again for every analysis

Every ngspice analysis solves the operating point from scratch, and on the extracted amplifier each solve needs gmin stepping, about 3.3 s of CPU. The sparam sweep deck made 17 such solves, about 56 of its 67 s. Each bench now solves `.op` once, checks it, writes the node voltages with `wrnodev`, and hands the amplifier's nodes to its later decks as `.nodeset` lines. Every deck still checks its own operating point. On the extracted core at typ (before the bias repair) the figures were unchanged to six digits and the CPU of a run fell from 66 to 25 s for sparam and from 48 to 17 s for noise. A mismatch sample of the sparam bench now runs the operating point, the trim points and the gain only, since gain_mismatch reads nothing else (about 16 s in place of 75 s).

The tran bench also moved from a 2 ps to a 4 ps step and from 25 to 12 periods in its fit, which the bench had declined earlier for its 0.012 dB step error. The CPU that the quadrature mixer will need outweighs it now, and the error makes the gain read low, not high. At typ the gain went from 14.0422 to 14.0282 dB and the run from 288 to 121 s of CPU. The 10 ns wait after the tone starts stays, because the gain rings with a period near 2 ns for about 10 ns (a 5 ns wait moved it 0.016 dB).

## Input impedance predicted at the wrong Lg

The sizing script solved Lg for a code-4 resonance at 2.44 GHz (6.35 nH) and predicted every code at that value, while the amplifier is built with 6.0 nH. Its claimed 1.5% agreement compared two different inductors. The script now reads Lg from ip/lna_top.sp and evaluates every code there, and prints the solved value beside it. At the drawn Lg the prediction reads 1.8 to 5.1% high on resonance and 8 to 10% low on Re(Zin) (the comparison is in the datasheet).
## Gain of 12.41 dB at the hot corner

The hot corner (ff, 1.08 V, 85 C, passives bcs) gave 12.41 dB on the extracted core with Rf at 1.52 um (210 ohm at typical, 193 ohm there). At 85 C the stage-1 gm/ID falls, and the bcs rppd takes 8% off Rf. Rf was lengthened to 1.78 um: 241 ohm at typical and 221 ohm at hot (`.op` of the two bodies in the kit's rppd model). `signoff sim signoff/sickle.toml sparam --corner hot,typ` on the extracted core then gave 13.09 dB at hot and 14.47 dB at typical (12.41 and 13.85 dB before). DRC and LVS of the drawn core stayed clean (`signoff run signoff/core.toml`). The DC level of `y` does not move, because no DC current flows in Rf. The two Rf faults were retyped for the new length (0.78 um for rf_short, about 124 ohm).

## NF stretch at the slow and hot corners

The noise bench on the extracted core (`signoff sim signoff/sickle.toml noise --corner hot,slow`), before the bias repairs:

| Attempt | Change | NF at hot (dB) | NF at slow (dB) | Taken |
|---|---|---|---|---|
| 0 | Rf 1.52 um (210 ohm) | 3.91 | 3.55 | |
| 1 | Rf 1.78 um (241 ohm) | 3.72 | 3.42 | yes |
| 2 | Rf 2.10 um (about 280 ohm) | 3.56 | | no: a further 1 dB of gain at every corner costs IIP3, and hot still misses |
| 3 | Rf 1.78 um, stage-1 current 10% higher (replica feeds scaled) | 3.65 | | no: 0.58 mW more at typical leaves under 0.05 mW of the power row |

The stretch was met at slow after attempt 1 and missed at hot. At 85 C the channel noise of stage 1 grows with temperature while its gm falls, and the Q = 10 gate inductor (9.2 ohm in series with the 50 ohm source) adds about 0.7 dB that no sizing inside the core removes. Attempts 2 and 3 did not close the last 0.2 dB within the power and IIP3 budgets.

These attempts looked at the core only, and the lever was in the bias. The 20 kohm rhigh from the MN4 replica to `vbs` had nothing but MN4's gate capacitance at its end, so its noise reached the sink's gate almost unfiltered and appeared at `out`. A 5.0 pF cap_cmim from `vbs` to vss (xcbs) now puts that pole at 1.6 MHz. The noise bench prints the NF with each gate resistor of the bias left out (its output noise taken from the total, every other source unchanged). At hot, `signoff sim signoff/sickle.toml noise --corner hot` (extracted core, schematic bias) gives:

| Resistor | Node | NF with its noise (dB) | NF without it (dB) |
|---|---|---|---|
| xrg, 20 kohm | MN1 gate `g` | 3.437 | 3.402 |
| xrgp, 20 kohm | MP1 gate `gp` | 3.437 | 3.408 |
| xrgt, 10 kohm | MP2 gate `gt` | 3.437 | 3.431 |
| xrgf, 20 kohm | MN3 gate `gf` | 3.437 | 3.436 |
| xrbs, 20 kohm, bypassed | MN4 gate `vbs` | 3.437 | 3.437 |

The gate resistors of MN1 and MP1 sit on the input's own nodes, where a bypass would short the signal, and each costs about 0.03 dB. The NF after the bypass, from the same command at each corner, is 2.69, 3.30, 2.28, 2.30 and 3.44 dB at typ, slow, cold, fast and hot, so the stretch goal is met at every corner.

## Model bench stopped by the model fault it should catch

The planted model_tia_pole fault (the transresistance pole dropped from the model) made the model's gain about 3 dB too high at 2.44 GHz. The noise fit then took the transistors' output noise over the model's larger gain, found less than the source's own noise, and stopped the bench, so the faults check read no value at any corner and could not count it as caught. The fit now sets the model's input noise so that its input-referred noise equals the transistors' at 2.44 GHz, with Rf's noise referred through the model's own gain; the gain error stays the model row's to judge. At typ on the extracted core (`signoff sim signoff/sickle.toml model --corner typ`) the clean model reads 0.0217 dB of gain error, NF 2.814 dB against the transistors' 2.804 dB, and on a copy with the fault 3.120 dB, which the row's 1 dB catches.

## Supply bench time in the faults check

The faults check runs the slow_gate_resistor copy's supply bench at five corners one after another, each about 224 s of wall time (402 s of CPU at typ) with its 2 us fine run and 34 us long run side by side, about 19 minutes in all.

- First attempt: a 200 ns ramp in place of 1 us, the fine run over the ramp and 1 us after it, and the idle, standby and wake-up steps 6 us earlier (sleep at 14 us, stop at 28 us). The five corners took 1728 s of CPU, and a clean-clone CI passed in 33 minutes with a faults check of 831 s. But start-up was then judged against each node's value at 14 us in place of 20 us, so a slow tail read earlier: the slow_gate_resistor copy read 7.34 to 13.34 us over the corners with 3 of 5 above the row (9.79 us at typ), where the 20 us reference had given 7.67 to 17.36 us with 4 of 5 above it. A shorter judging window is a weaker check, so this was not kept.
- A tighter step cap on the long run (20 ns in place of 5 ns) halved that run, but gear integration at 20 ns damps a 200 MHz mode and could hide wake-up ringing, so it was not taken.
- Second attempt: the long run split into an idle run to 20 us, where start-up was judged against the values at 20 us again, and a sleep run to 24 us (`en` low 10 to 16 us), three runs side by side. It gave the same figures, but the two long runs came to 44 us of simulation in place of 34 us, and a clean-clone CI of it passed in 34 min 13 s with 202.6 CPU-minutes, over the 200 that a 2-core machine allows in 120 minutes. The split did not shorten the bench's wall time either, since the fine run (153 s at typ) is the longest of the three. Not kept.
- Kept: the 200 ns ramp and the 1.2 us fine run, with the original 34 us long run beside it: start-up judged against the values at 20 us, idle power over 18 to 20 us, `en` low from 20 to 26 us, the standby current over 23 to 26 us, and the wake-up from 26 us. A faster ramp is the harder case for start-up, since less settling happens under it. On the extracted core (`signoff sim signoff/sickle.toml supply` at the five corners) start-up went from 1.46 to 1.76 us at typ and from 2.38 to 2.61 us at cold, the worst corner, and power, standby current and wake-up were unchanged to four digits. The slow_gate_resistor copy reads 10.41 us at typ (`signoff sim signoff/sickle.toml supply --corner typ` on a patched copy), above the row. The fine run takes 153 s at typ on a free core, against about 210 s for the 2 us run before.

## Touchstone views with no point in the band

The first views took only the sparam bench's wide sweep, 25 points a decade from 0.1 to 10 GHz, so the nearest points to the band were 2.29 and 2.51 GHz and no point lay inside 2.40 to 2.48 GHz; a system simulation would have interpolated the input match across its resonance. The bench's narrow sweep (2.0 to 3.6 GHz in 10 MHz steps) now writes all four S-parameters, and `make views` merges it into the wide one: 212 points, 9 in the band. The bench's figures do not change, since they read S11 of the narrow sweep as before. In band the views give a worst |S11| within 0.2 dB of the bench's at each corner (`make views`).

## CI time with the hot corner and power-down

A clean-clone `.ci/run` of f45c13f passed in 33 min 9 s, with 10825 s of user and 118 s of system time (182 CPU-minutes, `/usr/bin/time`). The sickle run's spec check took 1071 s and its faults check 831 s; before the supply bench's shorter ramp and timeline the faults check took 1132 s (design notes, Supply bench time in the faults check). The faults check runs each fault's named row alone, one corner at a time, so slow_gate_resistor's five supply runs (about 2.6 minutes each) and model_tia_pole's five model runs set its length. The run is 3 minutes over the 30-minute aim and 18 CPU-minutes under the 200 that a 2-core machine allows in 120 minutes. That run had the first attempt's supply bench; the final form runs 6 us more of the long transient at each supply run.

## gp above the supply on every wake

The first power-down pulled the MN1 servo's output to vss, so in standby `g` sat at vss and `gp` at vdd, and CC1 held 1.2 V where it operates with -0.15 to 0.06 V across it (`g` 0.606 V and `gp` 0.551 V at typ, 0.577 and 0.730 V at fast, from the supply bench's long run). When `en` rose, `g` climbed to its bias level faster than `gp` could fall, and CC1 carried `gp` above the supply. A deck of the extracted core with the supply bench's `en` sequence at fast (not a bench) gave `gp` 1.695 V and 1.684 V from MP1's gate to its drain, past the 1.6 V that the sg13_lv model card allows. No bench looked at device voltages, so the supply and tran benches now judge every transistor's six terminal pairs at every accepted time point (sickle/soa.py).

The MN1 gate now goes to vdd in standby, beside `gp`, so CC1 keeps about its operating voltage and both gates move down together on a wake. Its pull-up (xoffg) is a weak PMOS, 1 um wide and 2 um long, because on a sleep `gp` must reach vdd first. A strong pull-up lifted `g` while `gp` was still at its bias level, and CC1 then pushed `gp` over the supply on the way down. The MN1 servo now slews `g` down from vdd on its 10 uA tail, so a wake is slower: 3.41 us at cold against 2.84 us before, inside the 5 us row (`signoff sim signoff/sickle.toml supply --corner cold`, extracted core).

## out pushed up on a sleep

With the MN1 gate at vdd in standby, a sleep turns MP1 off within nanoseconds while MN1 still conducts, so `x` collapses and MP2, not yet off, drives `y` towards the supply (1.28 V at fast). CC3 couples that swing onto `gf`, and with the MN3 pull-down (xofff) on `gfr`, behind the 20 kohm gate resistor, `gf` went to -0.34 V. MN3's gate-drain voltage reached -1.66 V, and `out` rose to 0.82 V on the release (same deck at fast). xofff now pulls `gf` itself, 2 um wide, so MN3 turns off within nanoseconds and `gf` stays at vss while `y` swings.

The first power-down also turned MN4 off before MN3, since `vbs` had only MN4's gate capacitance behind its 20 kohm, and the follower then lifted `out` with only the 2 kohm load: from 0.531 to 0.797 V at typ (design review, D9). The 5.0 pF bypass on `vbs` gives MN4 a time constant near 100 ns, so it now turns off after MN3. The supply bench prints the highest V(out) over start-up, sleep, wake and a 50 ns low pulse on `en` (the out_peak row).

## Gain 1.2 dB higher with the vbs bypass

Before the bypass, MN4's gate-drain capacitance coupled `out` onto its undecoupled gate, and MN4's transconductance then loaded `out` like a resistor. With `vbs` held at AC ground MN4 is a plain current sink, and the gain at typ rose from 14.42 to 15.64 dB (`signoff sim signoff/sickle.toml sparam --corner typ`, extracted core). IIP3 falls by about the same amount, and every gain-dependent figure in the README and the datasheet was taken again from the sign-off run.

## A register flip-flop near the voltage limit at fast

The device-voltage check, run on the whole deck, found the least margin at fast inside the trim register rather than the amplifier. While the code is loaded, D of the kit's sg13g2_dfrbpq_1 changes with its clock low; the node between XN5 and XN6 is then left floating and is coupled down to -0.24 V, so XN5 sees 1.558 V from drain to source at 1.32 V (41.7 mV of margin, `signoff sim signoff/sickle.toml supply --corner fast`). The tran bench gives 46.0 mV in the same cell. The amplifier's own devices keep 221.0 mV at fast. The per-cell split of the same run (the check's functions called on each register cell of the two supply runs at fast) puts every flip-flop of the register between 41.7 and 58.0 mV: the update stage (x7 to x9) when its D changes with sload low, the shift stage (x4 to x6) on the falling edge of sclk, when clkpos turns XN5 off while the master takes the new bit. Both are ordinary operation of the cell, so the margin belongs to the kit's flip-flop at ff, 1.32 V and -20 C rather than to the way the register drives it.

Three attempts, each a changed copy of ip/lna_trim_reg.sp run through `signoff sim signoff/sickle.toml supply --corner fast --samples 0` on the extracted core (amplifier unchanged; the register is simulated from its gate-level netlist on the kit's cells at transistor level):

| Attempt | Register | Least margin at fast | Worst device |
|---|---|---|---|
| 1 | update stage clocked by the inverse of sload (an sg13g2_inv_1), so its D changes only while its clock is high | 45.4 mV | x5.xn5, shift stage, falling edge of sclk |
| 2 | every flip-flop sg13g2_dfrbp_1 in place of sg13g2_dfrbpq_1 | 42.7 mV | x6.xn5, shift stage, falling edge of sclk |
| 3 | update stage as sg13g2_dlhrq_1 latches, transparent while sload is high | 21.6 mV | x9.xp4, the latch's input stack |

A scratch deck of single cells (sg13g2_dfrbpq_1, dfrbpq_2, dfrbp_1, sdfrbpq_1, dlhq_1, dllrq_1 and dlhrq_1) at the fast corner, clock and D through 1 kohm with 1 ns edges, gave 44.1 to 65.8 mV, each in a stacked node of the cell's own clocked inverter; that deck was not kept. Every sequential cell of the kit has such a stack, so no choice among them clears 50 mV in a shift register, and the first attempt, the best, also changes the load edge of the serial port. None was kept: the register is unchanged, and soa_margin and soa_margin_tran stay on signoff/pending at fast with their figures. The amplifier's devices are not part of the miss.

## out above the window during start-up at a crossing

`make crossings` with the repairs above put the highest V(out) at 0.733 V at ff, 1.32 V, -20 C with wcs passives (fast_slowpass), 0.48 us into start-up, against the out_peak row's 0.70 V. While stage 1 settles, `y` swings to 1.1 V and `gf` follows it through CC3. The clamp should then pull `gf` down, but its MN3 replica took its sink's gate from `d4` directly, whereas MN4 waits behind rbs and the 5 pF bypass, so the real follower was short of sink current and sat higher than its copy. Three attempts were run with the supply bench at that crossing (`signoff sim crossings/sickle.toml supply --corner fast_slowpass` on patched copies, extracted core):

| Attempt | Change | out_peak at fast_slowpass (V) | out_peak at fast (V) | Taken |
|---|---|---|---|---|
| 0 | as above, xcbs 5.0 pF | 0.733 | 0.688 | |
| 1 | xcbs 1.35 pF | 0.697 | | no: 3 mV inside the row |
| 2 | xcbs 0.5 pF | 0.698 | 0.677 | no: no better than attempt 1 |
| 3 | xcbs 5.0 pF, the replica's sink gate on `vbs` | 0.678 | 0.667 | yes |

Attempt 3 makes the clamp see the same sink state as the follower, keeps the noise bypass and the sleep order, and adds only one gate to `vbs`. It also lowered the standby current. On a sleep the replica's sink now stays on with `vbs` for about 100 ns after the replica itself has turned off, so `fr` ends at vss. Before, `fr` was left floating near 0.3 V, and the supply current with `en` low was still falling at the end of the standby window (0.64 uA at 25.9 us at typ, from 0.92 uA at 23 us). Now it is flat at 0.11 uA from 23 us on (supply bench at typ, long run, before and after).

## Blockers push the MP2 servo out of regulation

A 0 dBm tone at 900 MHz moved the MP2 replica's drain 82 mV off at fast (design review, D10). The tone at `x` reaches `gt` through CC2 and the 10 kohm gate resistor carries part of it to `gtr`, where the diode-connected MP2 finger rectifies it, and the same happens at `gfr` through CC3. 0.2 pF on `gtr` and 0.5 pF on `gfr` were added, small against each servo's own compensation, so the servo and clamp margins did not move (63.4 degrees at worst, at fast). `make blockers` (doc/blockers.md, extracted core) then gives every servo within 10 mV up to -30 dBm at 900 MHz and -20 dBm at 2.44 GHz at both fast and cold. From -10 dBm up the MP2 servo still leaves regulation during the burst, by up to 226 mV at 900 MHz (0 dBm, fast, by the bench's one-period mean), and every node is back within 1 mV 2.0 us or less after the burst. Those largest errors fall within the 10 ns edges of the burst, while the rectified level steps: read from the same waveforms, the one-period mean of `xp2` over 250 to 310 ns of a 0 dBm burst lies within 2 mV at fast and about -17 mV at cold. The review's 82 mV came from a deck of its own with an abrupt burst, so the two figures do not compare directly. No row judges this. A larger bypass on `gtr` would slow the MP2 servo, and none was tried.

## Mixer: the operating point fell back silently on a transient one

The first run of the mixer bench (`signoff sim signoff/sickle.toml mixer --corner typ`, schematic) read every switch gate at 0 V in the `.op` steps that should turn one switch on. ngspice had failed gmin and source stepping, taken a transient operating point from the clocks' values at t = 0 and printed no error. The trim banks' bottom plates (no pull-down, as design review M3 asks) and the IF nodes behind off switches have no DC path but leakage. `.option rshunt=1e12` fixed the nominal run, but 7 of 30 mismatch samples still failed in the `.ac` steps with every switch off. Nodesets (IF nodes and `m` at vcm, bottom plates at 0 V) fixed those; rshunt of 1e9 also converged but moved the switches' conductance by 0.15%, so it was not used. Each IF pin is also held at vcm through 1 Gohm, the next stage's input bias beside its 100 fF, which moves the IF admittance by about 1e-5. The mixer benches now stop on "source stepping failed" or "Transient op started" in the log and check each switch's gate voltage after its `.op`. The lo bench met the same failure at cold, where the `.op` did not converge and the transient then stopped on "timestep too small", and it takes the same bias.

## Mixer: IF nodes started far from vcm

The first mixer_tran run (`signoff sim signoff/sickle.toml mixer_tran --corner typ --samples 2`, seed 1, schematic) had the IF nodes' common mode at 0.198 V 50 ns into the run and still rising at 650 ns, against vcm of 0.3 V at the time, and the fitted rejection moved by 3 dB with the window. At the transient's operating point only one switch is on, the other IF nodes float near 0.13 V, and once the LO runs they share charge with `m`, which recovers only through the 20 kohm rhigh into about 25 pF. The 1 Gohm bias of each IF pin above holds the pins at vcm through the operating point; the common mode then stayed at 0.2885 V from 50 to 650 ns. Holding the clock sources high at DC did not help, since ngspice takes a pulse source's value at t = 0 for the transient's operating point even after an `alter` of its DC value. With the bias in place, the front bench's I gain at typ read 20.576, 20.659, 20.689, 20.697 and 20.694 dB for windows that start 4, 6, 8, 10 and 12 ns after the tone (`signoff sim signoff/sickle.toml front --corner typ`, extracted amplifier), so its window starts 12 ns after the tone.

## Mixer: one inverter after the gate gave 32% pulses

The generator's first cut drove the switch gate from the NAND through one inverter. Its pulses were 32% of the period wide at the switch threshold, with 43 to 50 ps edges and two switches on together for 29 ps at typ (scratch deck, 13 um switch with source and drain at 0.3 V), because the NAND's PMOS charged a 28 fF inverter gate and the trailing edge lagged the leading one by 30 ps. Three inverters with a fanout near 2 followed. A taper of 3 then let the pulse die in the chain at slow, where the internal edges took 60 to 110 ps against a 100 ps pulse, so every stage now has a fanout near 2 and the first inverter is NMOS-heavy. Behind the divider model's sg13g2_inv_4 the clock edges at the gate inputs took 45 to 80 ps and the pulse width moved by up to 8% of a period between typ and slow; the divider model now ends in an sg13g2_inv_8.

## Mixer: the trim's lever in transient was up to three times the model's

With 0.6 pF of CL and 1 um trim switches a unit, mixer_tran gave 43.29 dB (seed 1, code 5) and 35.10 dB (seed 2, code 0) at the codes that the model picked, where the model gave 54.09 and 49.53 dB (`signoff sim signoff/sickle.toml mixer_tran --corner typ --samples 2`, schematic). At mid code the two agreed on the Q path's phase within 2 mrad, but one code step turned Q by 2.5 mrad in the model and by 7.4 and 7.8 mrad in the transient, so the model over-corrected. A run at a 4 MHz IF split the transient's step into about 4.3 mrad that does not depend on the IF and 1.74 mrad per MHz. The first part is a shift of the effective sampling instant: the charge that `m` carries from one phase into the next is shared with the IF node at each turn-on, and a small IF node (0.72 pF against a 97 ps pulse) is pulled further by it. The second fits about 1/(f_LO CM) of extra series resistance. CL went to 2 pF and the trim switches to 2 um a unit, so each node's time constant is long against the pulse. The transient's step is then about 1.2 times the model's at both ends of the code range (+231 against +188 mrad at code 0, -177 against -148 mrad at code 15, nominal typ, a tone at LO + 20 MHz), which the conduction-weighted duty accounts for, and mixer_tran gave 51.0 and 51.7 dB for seeds 1 and 2 at the model's codes. The model keeps the threshold-crossing duty of the generator's pulses, so it still reads the step about 20% low.

## Mixer: conversion gain at 20 MHz short at slow and cold

The IF pole is the loss at a 20 MHz IF: each IF node charges through (Rs + Rsw) / d, and at slow the switch is about 125 ohm and the pulse about 17% of the period at the switch threshold, near 1 kohm. With 13 um switches, vcm at 0.3 V, CL of 1 pF and a 0.55 pF trim unit, `signoff sim signoff/sickle.toml mixer_gain --corner cold,slow` gave 3.16 and 2.55 dB against the 4 dB row. CL of 0.6 pF with a 0.4 pF unit gave 4.03 and 3.62 dB, and vcm lowered to 0.25 V then gave 4.42 and 4.08 dB. The generator's later sizing shortened the slow pulse from 19.4% to 16.8% of the period, and CL went to 2 pF for the trim's sake (the note above); the five corners now give 5.07, 2.61, 3.75, 5.33 and 4.94 dB (typ, slow, cold, fast, hot, schematic). vcm can go little lower, because the dead time at fast falls with it (1.5 ps at 0.2 V). 18 um switches gave +0.34 dB at slow but load the generator's driver 40% more. The generator's second pass (below) reached 3.29 and 3.87 dB at slow and cold. The row stays on signoff/pending at slow and cold.

## Mixer: I/Q skew beyond the trim's range

The generator gives 1.14 ps of random I/Q timing error (one sigma, 30 samples at typ, `signoff sim signoff/sickle.toml lo --corner typ --samples 30`), against the plan's 0.74 ps, and the trim covers about plus and minus 1.4 ps (2.47 mrad a code at typ in the model, 1.2 times that in transient). 13 of 30 samples sit at code 0 or 15, and sample 28 (-3.7 ps) gives 35.0 dB after trim (`signoff sim signoff/sickle.toml mixer --corner typ --samples 30`). A study that switched the kit's mismatch off (`mm_ok=0`) on every transistor outside one group, over 30 seeds of the lo bench's deck at typ, put 0.79 ps on the divider model's two kit inverters alone and 0.95 ps on the generator alone. Inside the generator the kit's length mismatch dominates: it is 2 nm a PMOS at any width, and at 0.13 um a 2 nm change moves a PMOS's current by 2.4% against 0.26% for an NMOS, so each edge that a PMOS makes carries most of the spread, and wider devices do not help. Longer PMOS, fewer stages or shorter PMOS-made delays would. Three attempts on the generator, each on a copy of the project (`signoff sim signoff/sickle.toml lo` and `mixer --corner typ --samples 30`):

| Attempt | Change | I/Q skew, one sigma | Least irr_db of 30 |
|---|---|---|---|
| 1 | NAND start PMOS 0.5 um, stack 3.5 um, second inverter 9.5/4 um (the best sizing of the second pass) | 1.24 ps | 35.45 dB, 2 samples below 40 |
| 2 | each pulse ended on the next clock's rising edge through a local inverter, so that the divider's share cancels (0.12 ps with the divider's mismatch alone) | 1.16 to 1.24 ps, 0.15 to 0.24 mW more | not run |
| 3 | every multi-finger device split into single-finger instances of the same width | 0.95 ps, 2.25 mW | not run |

None was kept. A larger trim bank would cost conversion gain at 20 MHz, which the slow corner already misses and which has 1.07 dB to spare at typ. The irr row stays on signoff/pending with its figure. The candidate of attempt 1 also widened the slow pulse (17.6%) and raised the conversion gain at slow and cold to 3.29 and 3.87 dB, but it put one more sample under 40 dB, so the first pass stays.

## Mixer: edges at the switch gates at slow and cold

The generator is sized for the 2 mW power row at typ (1.928 mW), and its rising edge at the switch gate takes 41.0 ps at slow and 36.5 ps at cold against 30 ps (`signoff sim signoff/sickle.toml lo --corner typ,slow,cold,fast,hot`, schematic). The rise is the slow edge, because the switch's gate capacitance grows as it turns on, and the whole chain limits it: at typ the NAND takes 0.34 mW, the first inverter 0.40, the second 0.63 and the driver 0.58. Scaling every device of the generator by 1.25 gave 34.1 ps at slow for 2.27 mW at typ, by 1.5 gave 31.4 and 29.2 ps at slow and cold for 2.61 mW, and a 17 um driver PMOS alone 38.3 ps at slow for 2.07 mW (the lo bench on copies of the project). The lo_edge row stays on signoff/pending at slow and cold.

## Mixer: the planted LO fault stopped the lo bench at slow

The planted fault lo_gate_inputs (the lo90 gate's two clocks swapped) was first aimed at the lo_iq_error row, which holds every corner. In the faults check of `signoff run signoff/sickle.toml` it gave 345.5, 2941.6, 214.0 and 580.5 fs at typ, cold, fast and hot, but at slow the slipped gate's pulse never reached 90% of its swing, the lo bench stopped on that, and a run without a value is no catch. The fault is now aimed at lo_iq_error_typ, the row's copy at typical, as old_standby_levels is at soa_margin_typ. The lo bench keeps failing on a pulse that it cannot measure, since a runt pulse at the switch gate is itself a fault.
