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

This note is open. The gain_mismatch row runs the sparam bench on 10 fixed-seed samples at typical and 10 at cold. Every bench stops when I(MN1) or I(MP1) is more than 5% off 4 mA, and the replica chain of MN1 (its own replica, the copy of the MP1 replica that feeds it, and the sink) mismatches MN1 by about 3% sigma.

| Attempt | Change | Samples stopped | Gain of the samples that ran |
|---|---|---|---|
| 1 | MN1 replica 22 um (ng 9), nominal I(MN1) 4.09 mA at typical and 4.15 mA at cold | 6 of 20 | 13.38 to 14.29 dB |
| 2 | MN1 replica 22.5 um (2.5 um fingers as MN1), nominal I(MN1) 4.01 mA at typical and 4.07 mA at cold | 4 of 20 | 13.30 to 14.32 dB |

Both runs were `signoff run signoff/sickle.toml` on the schematic. V(y) - V(x) stayed within -43 to +28 mV in the samples that ran, well inside the 150 mV budget. Larger replicas would cut the sigma, at the cost of bias power that the 13 mW row does not leave (12.78 mW at typical).

## Zx above its 20 ohm target

The plan keeps the transresistance stage's input impedance Zx at 20 ohm or less at 2.44 GHz, for the Miller factor of stage 1. With Rf at 185 ohm and stage 1 attached, an `.ac` of the stage in the sizing script gives 23.0 - 8.2j ohm at typical. The sizing script uses that complex value, so the input match is sized with it, and the gain, S11 and IIP3 rows are met. The target itself is not met. A wider MN2 and MP2 lowers Zx only slowly (about 19 ohm is the floor at 2.5 mA with Rf of 102 ohm), and a lower Rf costs the gain margin.

## Gain of 12.5 dB with slow transistors and fast passives

Rf is rppd, and its sheet resistance moves against the transistors at both CI extremes only in the direction that helps (wcs with ss, bcs with ff). With ss transistors at 1.08 V and 85 C and bcs passives, Rf falls to 169 ohm and the sparam bench gave 12.50 dB with Rf drawn for 185 ohm (`signoff sim crossings/sickle.toml sparam --corner slow_fastpass`, schematic). Extraction would have taken the rest of the margin. Rf was lengthened to 1.52 um (210 ohm at typical, 193 ohm with bcs passives), and the same run now gives 13.20 dB, with 14.14, 14.14, 14.73 and 14.05 dB at typ, slow, cold and fast. The input match moved little (S11 after trim -29.7 dB at typical), and IIP3 at cold fell from -1.35 to -1.86 dBm.
