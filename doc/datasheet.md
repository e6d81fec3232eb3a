# sickle-front 2.4 GHz receive front end datasheet

sickle-front is a receive front end for the 2.40 to 2.48 GHz band, built for a wearable patch radio on IHP SG13G2 with sg13_lv devices at 1.2 V: a low-noise amplifier that drives the switch input of a quadrature passive mixer directly. The mixer and its I/Q trim are described under Quadrature mixer below; the rest of this page is the amplifier's. An NMOS and a PMOS in parallel form the transadmittance stage, each with its own source inductor, behind a series gate inductor. A shunt-feedback transresistance stage and a source follower come after it. A replica bias sets both input halves from a 100 uA reference, and a 3-bit capacitor bank on the gate node lets you trim the input match. The bank is set by a small trim register (lna_trim_reg) that you load over a three-wire serial port. The bias also clamps the output's DC level from above, and powers the amplifier down when `en` is low. For system simulation there is a Verilog-A model fitted at each corner and a Touchstone file for each corner and trim code.

## Block diagram

```
 50 ohm      rfin         rf          g
 source --+---- Lg ---+-- CB --+------+------------------------+
          |  6.0 nH            |      |                        |
        100 fF           trim bank   CC1 -- gp               20 kohm rhigh -- replica bias
        pad+ESD          (b2 b1 b0)    |                          (servoed replicas of MN1, MP1, MP2,
                               |       |                           output clamp, power-down on en)
                   vss - Lsn - MN1   MP1 - Lsp - vdd      (Lsn = Lsp = 3.46 nH)
                                   |     |
                                   +--x--+
                                      |
                    transresistance stage (MN2, MP2, Rf = 241 ohm)
                                      |
                                      y -- CC3 -- follower (MN3, sink MN4) -- out -- 250 fF || 2 kohm
           |<------------------- drawn core lna_core ------------------->|

 sclk sdata sload rst_n --> lna_trim_reg (6 flip-flops, sg13g2 standard cells) --> b2 b1 b0 --> trim bank
 en (vdd level, high = on) --> replica bias
```

The core (inverter stage, trim bank, transresistance stage, follower and their coupling capacitors) is one drawn cell. The three inductors and the replica bias lie outside it. The inductors are simulated as a lumped model with a Q of 10 at 2.44 GHz, because the PDK has no inductor model.

## Ports

### lna_top

| Port | Direction | Description |
|---|---|---|
| rfin | input | RF input, to the antenna side through the pad. Lg is placed between `rfin` and the core. |
| out | output | RF output to the mixer's switch input, DC-coupled at 0.53 V at typical (0.38 V at cold to 0.57 V at fast; the bias clamps it from above) |
| iref | input | bias reference, 100 uA into the pin; sunk to vss inside the bias while `en` is low |
| en | input | enable, vdd level, high for on. Low powers the amplifier down (see Power-down). It drives one inverter and five small PMOS switches, 6.5 um of gate at 0.13 um and 1 um at 2 um. |
| b2, b1, b0 | input | trim code, b2 is the MSB. A higher code adds capacitance at the gate node and lowers the input resonance. Connect them to the trim register's outputs. |
| vdd | supply | 1.2 V |
| vss | supply | ground |

### lna_trim_reg

| Port | Direction | Description |
|---|---|---|
| sclk | input | serial clock. Data is shifted in on the rising edge. |
| sdata | input | serial data, b2 first |
| sload | input | load strobe. The shifted code moves to the outputs on its rising edge. |
| rst_n | input | asynchronous reset, active low. It sets the shift register and the outputs to code 4. |
| b2, b1, b0 | output | trim code to lna_top |
| vdd | supply | the amplifier's vdd |
| vss | supply | ground |

The register is six flip-flops on the PDK's standard cells (sg13g2_stdcell). Its gate-level netlist, ip/lna_trim_reg.sp, is generated from rtl/lna_trim_reg.sv by `python3 scripts/synth_trim_reg.py`, and `make pytest` checks that the committed netlist equals a fresh synthesis.

## Trim register

### Register map

The register holds one 3-bit field. After reset the outputs read code 4, which is mid code.

| Bit | Output | Reset | Function |
|---|---|---|---|
| 2 | b2 | 1 | switches four bank units (about 240 fF) onto the gate node |
| 1 | b1 | 0 | switches two bank units (about 120 fF) |
| 0 | b0 | 0 | switches one bank unit (about 60 fF) |

### Loading a code

To load a code, you release `rst_n`, shift the three bits in on `sdata` with b2 first, one bit per rising edge of `sclk`, and then raise `sload`. The outputs change on the rising edge of `sload` and hold until the next load or reset. Keep `rst_n` low while vdd ramps, so that the register starts at code 4 and the amplifier has a defined match from power-up.

The trim code for a part is the one with the lowest |S11| at 2.44 GHz. The testbenches find it by sweeping the eight codes at each corner (an exact tie goes to the code nearest mid code, then to the lower code) and load it over the serial port at the start of the transient and supply runs.

### Serial timing

The register was run through the kit's stock OpenROAD flow (platform ihp-sg13g2) with the constraints in `flow/constraint.sdc`, timed at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with a 5% derate on each side, in `signoff run signoff/sickle.toml` (the `flow` bench). The constraints describe the waveform below, so the minimums in the table are the ones that the run checked, not the least that the cells need. The slack column is the margin that the slow corner still left on each check; the worst over both corners is 6.998 ns for setup (rst_n recovery at sload, slow corner) and 0.185 ns for hold (fast corner), with no routing or DRC violation.

| Parameter | Symbol | Min | Max | Unit | Slack at slow (ns) |
|---|---|---|---|---|---|
| sclk period | t_clk | 20 | | ns | |
| sclk high and low time | t_high, t_low | 10 | | ns | |
| sdata setup to sclk rising | t_su | 8 | | ns | 7.87 |
| sdata hold after sclk rising (change sdata after sclk falls) | t_h | 10 | | ns | 9.74 |
| last sclk rising to sload rising | t_load | 10 | | ns | 9.39 |
| sload rising to the next sclk rising | t_next | 10 | | ns | 10.15 |
| sload high time | t_sload | 5 | | ns | 4.78 |
| rst_n rising after an sclk rising edge (removal) | t_rem | 0 | 2 | ns | 0.61 |
| rst_n rising to the next sload rising (recovery) | t_rec | 8 | | ns | 7.00 |
| rst_n rising to the next sclk rising (recovery) | t_rec_clk | 18 | | ns | |
| rst_n low pulse width | t_rst | 10 (recommended) | | ns | not timed |

The flow times no low pulse on rst_n, because the constraints do not model one; the cells' Liberty asks for less than 1 ns, and 10 ns is a recommendation with margin, not a checked figure. The outputs b2, b1 and b0 set static switches, so they carry no timing; each drives up to four bank switch gates, about 0.15 pF with its wire, which is the load the flow sized the outputs for.

The transient and supply testbenches load the register far faster than this table allows: a 1 ns sclk period with 100 ps edges in the transient testbench, and a 10 ns period in the supply testbench, because every nanosecond before the tone costs simulation steps. The register loaded the right code at every corner at transistor level at both speeds (each testbench checks the three bits before it measures), but only the timing in the table is signed off.

## Power-down

`en` (active high, vdd level) turns the amplifier on. With `en` low the bias stops the servo tails and mirrors, pulls the three replica drains to vss, sinks the reference current to vss inside the bias, and sets each stage's gate to a standby level chosen so that no edge of `en` or of the supply takes any device past the kit's 1.6 V limits. `gp`, `gt` and, through a weak pull-up, `g` go to vdd, so CC1 keeps about its operating voltage and both stage-1 gates move down together on a wake. `gf` is pulled straight to vss, so MN3 turns off within nanoseconds, and `vbs` follows through its 20 kohm and 5 pF about 100 ns later, so the follower's sink turns off last and `out` falls on a sleep. With `g` high, MN1 conducts in standby and holds `x` at vss; MP1, MP2 and MN3 are off, so no current path remains. No device is added at an RF node. The trim register sits on vdd and has no enable, so it keeps its code through standby; the supply testbench checks the three bits after a sleep and a wake. `en` drives one inverter and five small PMOS switches in the bias, 6.5 um of gate at 0.13 um and 1 um at 2 um.

| Parameter | Condition | typ | slow | cold | fast | hot | Limit |
|---|---|---|---|---|---|---|---|
| Standby current, mean over 23 to 26 us (uA) | `en` low, reference not counted | 0.113 | 0.328 | 0.009 | 0.123 | 4.98 | 1 or less at typ, 20 or less |
| Standby current, largest in that window (uA) | the same | 0.132 | 0.380 | 0.033 | 0.127 | 5.06 | |
| Wake-up time (us) | `en` rising to every node within 1 mV | 2.53 | 2.74 | 3.41 | 2.24 | 1.56 | 5 or less |
| Start-up time (us) | end of a 200 ns vdd ramp, `en` high | 1.76 | 2.10 | 2.61 | 1.36 | 1.03 | 10 or less |
| Highest V(out) (V) | start-up, sleep, wake and a 50 ns `en` pulse | 0.619 | 0.541 | 0.544 | 0.667 | 0.523 | 0.70 or less |
| Least device-voltage margin to 1.6 V (mV) | every transistor, the same sequence | 176.3 | 295.1 | 287.8 | 41.7 | 343.9 | 50 or more |
| The same, the amplifier's devices alone (mV) | the register left out | 326.6 | 377.5 | 328.9 | 221.0 | 482.1 | |
| Gain with `en` low at 2.44 GHz (dB) | -40 dBm tone, transistors | -17.3 | -17.5 | -17.4 | -17.2 | -16.8 | |
| Gain with `en` low, model (dB) | the same, the fitted model | -17.2 | -17.4 | -17.3 | -17.1 | -16.7 | |

The current, time and voltage figures are from the supply testbench in `signoff run signoff/sickle.toml` (`make signoff` in the working tree of the commit that added the device-voltage check, extracted core, the register at transistor level). The device-voltage margin is the least of 1.6 V less the magnitude of VGS, VGD, VDS, VGB, VDB and VSB over every transistor and every accepted time point of both transients. At fast it falls inside a flip-flop of the trim register while the code is loaded (the kit's sg13g2_dfrbpq_1, an internal node coupled to -0.24 V), which misses the project's 50 mV and is on the pending list; the amplifier's own devices keep 221.0 mV there. The standby current is the average of vdd's current over 23 to 26 us of the testbench's long run, 3 us after `en` fell, less the 100 uA of the reference, which the bias sinks from the `iref` pin to vss and which the system may switch off with the amplifier. The wake-up time runs from `en` rising (2 ns edge, through 1 kohm) until every bias, gate, stage and bank node stays within 1 mV of its final value, the same criteria as the start-up row. The hot corner leaks most (ff at 85 C).

With `en` low the input network stays in place (its match with `en` low was not simulated), and the amplifier passes a small part of a signal through to `out`: about 17 dB below the source EMF's half at 2.44 GHz, some 33 dB under the enabled gain. With `en` low, `out` falls to vss only through a DC path in its load, such as the testbenches' 2 kohm. Behind the mixer's CM in front_top it has none, and it does not fall to vss. The model testbench measures both the pass-through and the level of `out` on the transistors with a -40 dBm tone and the 2 kohm DC-coupled (`signoff run signoff/sickle.toml`, model testbench, extracted core), and the model takes them as `a_off` and `vout_off`. `vout_off` is therefore the level with the 2 kohm DC-coupled, and the model, whose `out` is a 1 ohm source, holds `out` there whatever its load.

To use it: keep `en` low while vdd ramps if the receiver starts asleep, or tie it high; raise it 5 us before the first packet; leave `iref` on or off with the amplifier, since the bias sinks it either way.

## Blockers

A large tone at `rfin` reaches the replica bias through the gate resistors, and each servo must then correct the shift of its replica's output. The largest blocker that keeps every servo and the output clamp within 10 mV of regulation at both fast and cold is -30 dBm at 900 MHz and -20 dBm at 2.44 GHz, which covers the -30 dBm out-of-band blocking level that Bluetooth Low Energy receivers are tested with below 2 GHz. From -10 dBm up the MP2 servo leaves regulation during the burst (by up to 226 mV at 900 MHz and 322 mV at 2.44 GHz). The largest errors come at the burst's edges, while the rectified level steps, and every node is back within 1 mV of its operating point 2.0 us or less after a 300 ns burst ends.

| Blocker (dBm) | 900 MHz, fast | 900 MHz, cold | 2.44 GHz, fast | 2.44 GHz, cold |
|---|---|---|---|---|
| -30 | 0.13 mV, back at once | 0.92 mV, back at once | 0.35 mV, back at once | 0.03 mV, back at once |
| -20 | 2.03 mV, 0.09 us | 30.88 mV, 1.05 us | 2.93 mV, 0.04 us | 1.57 mV, 0.06 us |
| -10 | 42.04 mV, 0.50 us | 221.08 mV, 1.87 us | 55.14 mV, 0.58 us | 64.31 mV, 1.34 us |
| 0 | 225.88 mV, 0.80 us | 245.99 mV, 1.96 us | 98.14 mV, 0.46 us | 321.82 mV, 2.00 us |

Each cell gives the largest error of any replica output during the burst and the time after the burst until every node is back within 1 mV. The figures come from `make blockers` on the extracted core (300 ns bursts of available power from the 50 ohm source, at the trim code picked at each corner); doc/blockers.md has every servo's error.

## Operating conditions

| Parameter | Value |
|---|---|
| Supply (vdd) | 1.08 to 1.32 V, 1.2 V typical |
| Die temperature | -20 to 85 C |
| Reference current (iref) | 100 uA |
| Source | 50 ohm behind 100 fF of pad and ESD capacitance |
| Load | 250 fF in parallel with 2 kohm (the mixer's switch input) |
| Band | 2.40 to 2.48 GHz |

The figures below are simulated at five corners: typical (tt, 1.20 V, 27 C), slow (ss, 1.08 V, 85 C, passives wcs), cold (ss, 1.08 V, -20 C, passives wcs), fast (ff, 1.32 V, -20 C, passives bcs) and hot (ff, 1.08 V, 85 C, passives bcs). The crossings that these leave out (the high supply hot, and the passives against the transistors) are in doc/crossings.md.

## Results

Each figure is taken at the trim code that the testbench picks at that corner: code 3 at typ, slow and cold, code 4 at fast and hot. Every corner has an extracted column (E); the model column (M) stands beside it where the model describes the row, and typical has a schematic column (S).

- E: `signoff run signoff/sickle.toml` (`make signoff` in the working tree of the commit that added the device-voltage check), which simulates lna_core from its extracted layout (capacitance only) with the bias, the inductors and, in the transient and supply testbenches, the trim register at transistor level. The headroom row comes from the schematic netlists in the same run, since a capacitance-only extraction leaves DC unchanged.
- S: `signoff sim signoff/sickle.toml sparam noise tran ip3 supply loop servo --schematic --corner typ --samples 0`, the same testbenches on the hand-written netlists of the core, with no wire loads; there the input resonance sits higher and the trim picks code 6. The sparam, noise, tran, ip3 and loop runs of this column were made before the clamp replica's sink took MN4's gate, a change that leaves every operating-point figure at typical unchanged to the fifth digit; supply and servo were run after it.
- M: the Verilog-A model fitted at that corner by the `model` testbench in the same sign-off run (figures `gain_band_model_db` and `nf_band_model_db`); the model's IIP3 at typical comes from `make model-curves` (see Model below). A dash marks a row that the model does not describe: it has no reverse path (so Rollett K is unbounded), no supply ramp and no loops.

| Row | Limit | typ S | typ E | typ M | slow E | slow M | cold E | cold M | fast E | fast M | hot E | hot M |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| Voltage gain, 2.40 to 2.48 GHz (dB) | 12 or more | 16.32 | 15.64 | 15.62 | 15.22 | 15.18 | 16.18 | 16.17 | 15.69 | 15.68 | 14.20 | 14.19 |
| NF, 2.40 to 2.48 GHz, 290 K source (dB) | 4.5 or less (stretch 3.5) | 2.65 | 2.69 | 2.66 | 3.30 | 3.26 | 2.28 | 2.25 | 2.30 | 2.28 | 3.44 | 3.40 |
| S11 after trim, in band (dB) | -9 or less | -19.5 | -21.6 | - | -28.6 | - | -22.8 | - | -19.2 | - | -23.3 | - |
| Trim shift up, code 4 to 0 (%) | 5 or more at typ | 23.3 | 16.4 | | 18.2 | | 19.3 | | 14.6 | | 13.6 | |
| Trim shift down, code 4 to 7 (%) | 5 or more at typ | 9.52 | 7.45 | | 7.86 | | 8.22 | | 6.91 | | 6.56 | |
| Rollett K, 0.1 to 10 GHz, every code | above 1 | 36.9 | 45.6 | - | 48.2 | - | 44.8 | - | 44.0 | - | 50.2 | - |
| Rollett \|delta\|, 0.1 to 10 GHz, every code | below 1 | 0.402 | 0.447 | - | 0.463 | - | 0.450 | - | 0.439 | - | 0.453 | - |
| IIP3, tones at 2.43 and 2.45 GHz, -40 dBm a tone (dBm) | -10 or more (stretch -6) | -0.33 | 0.04 | -1.46 | -2.68 | | -3.70 | | 1.12 | | -0.18 | |
| Transient gain at 2.44 GHz, -40 dBm tone (dB) | 12 or more | 16.50 | 15.83 | | 15.42 | | 16.37 | | 15.87 | | 14.39 | |
| Supply power, reference included (mW) | 13 or less at typ | 12.48 | 12.48 | - | 10.92 | - | 11.00 | - | 13.95 | - | 11.03 | - |
| Start-up, end of the 200 ns ramp to operating point (us) | 10 or less | 1.75 | 1.76 | - | 2.10 | - | 2.61 | - | 1.36 | - | 1.03 | - |
| Standby current, `en` low (uA) | 1 or less at typ, 20 or less | 0.114 | 0.113 | 0.221 | 0.328 | 0.526 | 0.009 | 0.053 | 0.123 | 0.197 | 4.98 | 5.17 |
| Wake-up from `en` rising (us) | 5 or less | 2.52 | 2.53 | - | 2.74 | - | 3.41 | - | 2.24 | - | 1.56 | - |
| Highest V(out), start-up to the 50 ns `en` pulse (V) | 0.70 or less | 0.622 | 0.619 | - | 0.541 | - | 0.544 | - | 0.667 | - | 0.523 | - |
| Device-voltage margin to 1.6 V, supply and tran testbenches (mV) | 50 or more | 166.0 | 176.3 | - | 295.1 | - | 287.8 | - | 41.7 | - | 343.9 | - |
| Transresistance loop phase margin (deg) | 45 or more | 94.4 | 93.8 | - | 95.0 | - | 95.3 | - | 93.2 | - | 94.6 | - |
| Servo and clamp loops' phase margin, worst of four (deg) | 45 or more | 69.8 | 69.8 | - | 71.7 | - | 66.8 | - | 63.4 | - | 66.5 | - |
| Headroom, least VDS - VDSAT, schematic netlists in every column (mV) | 50 or more | 123.7 | 123.7 | - | 69.8 | - | 80.2 | - | 109.6 | - | 77.8 | - |
| Model gain at 2.44 GHz against the extracted transistors (dB) | 1 or less | | 0.020 | | 0.037 | | 0.012 | | 0.007 | | 0.017 | |

The specification states the trim range and the supply power at typical only; the other corners' figures come from the same runs and gate nothing (power at fast is 13.95 mW, above the 13 mW that the specification sets at typical). The model's standby current is its fit of the transistors' standby current from a transient with `en` low (`idd_off`). The device-voltage row gives the least of the supply and tran testbenches; the tran testbench alone gives 186.2, 327.4, 297.9, 46.0 and 356.6 mV at typ, slow, cold, fast and hot, and the fast figures of both lie in the trim register (see Power-down). Under device mismatch (10 fixed-seed samples at each of typ, cold and hot, same run) the extracted core gives 15.64 to 15.80 dB at typ, 16.16 to 16.32 dB at cold and 14.21 to 14.37 dB at hot, against 12 dB. The IM3 slope between -40 and -35 dBm a tone is 3.05 to 3.06 dB/dB on the extracted core. The NF stretch goal of 3.5 dB is met at every corner, with 3.44 dB at hot.

The register's supply current is part of the power row.

### Plots

S11 per trim code at typical on the extracted core:

![S11 per trim code](plots/s11_codes.png)

Voltage gain and NF from 2.3 to 2.6 GHz at the picked code, at each of the five corners on the extracted core. The shaded strip is the band, and the dashed lines are the 12 dB gain and 4.5 dB NF limits. `make plots` redraws both plots from runs of the sparam and noise testbenches at the five corners.

![Gain and NF at five corners](plots/gain_nf.png)

The drawn core, lna_core, 265.3 by 154.1 um (`make layout`, which draws `build/layout/lna_core.gds` and this picture from it):

![Drawn core](plots/layout.png)

The model's compression curve and trim map are in Model below.

## Quadrature mixer

The front end (front_top) places a quadrature passive mixer behind the amplifier. Its LO generator (mix_lo) forms four 25% phases from the synthesizer's 50% quadrature clocks, one NAND2 and three inverters a phase, and drives the gates of four 13 um sg13_lv NMOS switches (mix_switch). The switches sample the amplifier's output, through an 8 pF DC block CM, onto 2 pF of CL and a trim bank at each of the four IF nodes. `m` and, through the on switch, the IF nodes sit at vcm, 0.25 V at 1.2 V from a divider in mix_bias, because the amplifier's `out` sits at 0.4 to 0.7 V and the switches need the gate drive. The differences if0 - if180 and if90 - if270 are the I and Q outputs. A 4-bit bank (mix_trim) on the Q pair turns the Q path's phase at the IF against the I path's, and the same cell sits at mid code on the I pair. The mixer is a first cut on schematic transistors: it is not drawn, and its figures come from the hand-written netlists.

### Ports of front_top

| Port | Direction | Description |
|---|---|---|
| rfin, iref, en, b2, b1, b0 | input | as on lna_top |
| t3, t2, t1, t0 | input | the Q pair's trim code, t3 the MSB, vdd level. A higher code adds 0.4 pF a step to if90 and if270. Mid code is 8. The register does not carry these bits yet. |
| loi_p, loi_n, loq_p, loq_n | input | 50% LO clocks at 2.44 GHz, vdd level: loi_n the inverse of loi_p, and loq_p a quarter period after loi_p |
| ifi_p, ifi_n | output | I output (if0 and if180), DC at vcm |
| ifq_p, ifq_n | output | Q output (if90 and if270), DC at vcm |
| vdd, vss | supply | 1.2 V and ground, shared by the amplifier, the LO generator and the mixer bias |

lo0 is on for the first quarter period after loi_p rises (loi_p and loq_n), lo90 for the next (loq_p and loi_p), then lo180 and lo270, so the Q path lags the I path by a quarter LO period. For a tone above the LO the Q output then leads the I output by 90 degrees at the IF. Load each IF pin with 100 fF or so and give it a DC path to vcm in the next stage (the testbenches use 1 Gohm), because the bank's bottom plates and an IF node behind an off switch have no DC path of their own.

### LO requirements

Each clock must come from a driver with real edges, as a divider's output would; the testbenches take each from an ideal 20 ps ramp through the kit's sg13g2_inv_2 and sg13g2_inv_8 at transistor level on a supply of their own, which gives a 10-90% edge of 38.3 ps at typical (28.0 to 55.2 ps over the corners) at the generator's inputs. The generator itself needs only the four clocks and vdd.

| Parameter | typ | slow | cold | fast | hot | Limit |
|---|---|---|---|---|---|---|
| Dead time at the switch threshold (ps) | 5.62 | 33.57 | 26.12 | 3.26 | 12.02 | 0 or more |
| I/Q timing error, no mismatch (fs) | 2.66 | 3.06 | 3.39 | 1.62 | 2.89 | 100 or less |
| Slowest 10-90% edge at the switch gates (ps) | 25.9 | 41.0 | 36.5 | 18.7 | 27.4 | 30 or less |
| Pulse width at the switch threshold (% of the period) | 23.6 | 16.8 | 18.6 | 24.2 | 22.1 | |
| Switch threshold, V(vcm) plus the switch's VTH (V) | 0.720 | 0.717 | 0.754 | 0.711 | 0.615 | |
| 10-90% clock edge at the generator's inputs (ps) | 38.3 | 55.2 | 51.9 | 28.0 | 40.8 | |
| LO path power, generator and bias (mW) | 1.929 | 1.304 | 1.359 | 2.457 | 1.593 | 2 or less at typ |

These figures are from the lo testbench in `signoff run signoff/sickle.toml` (`make signoff` in the working tree of the commit that added the mixer), with the generator driving the switch quad and no mismatch.

The edge is the slowest 10-90% edge at the four switch gates, and the dead time the least time between one gate falling through the switch threshold (V(vcm) plus the switch's threshold voltage, from an `.op`) and the next one rising through it. The I/Q timing error is the Q pair's mean pulse centre less the I pair's, less a quarter period, with no mismatch. Under mismatch (30 samples at typical, `signoff sim signoff/sickle.toml lo --corner typ --samples 30`) the I/Q timing error spreads by 1.14 ps one sigma (-2.80 to +2.08 ps), about 0.79 ps of it from the divider model's own kit inverters and 0.95 ps from the generator, and the least dead time is 0.12 ps. The edges at slow and cold miss 30 ps and are on the pending list. The power is the generator's and the bias's, and does not count the divider model.

### Trim

The trim is a 4-bit binary bank of 0.4 pF cap_cmim units on each node of the Q pair, each bit's units switched at their bottom plate by 2 um of NMOS a unit. The Q nodes then span about 2.1 to 8.1 pF with CL, and the I nodes sit at about 5.3 pF. There is no pull-down on the bottom plates, so an off unit loads its node only through the off switch. A step turns the Q path's phase at the 2 MHz IF by 2.47 mrad at typical and 1.77 to 5.27 mrad over the corners (the least step between adjacent codes, every step in the same direction, from the time-averaged model in `signoff run signoff/sickle.toml`, mixer testbench). The transient turns it about 1.2 times as far, because the model counts each pulse between its threshold crossings. The whole range takes up about plus and minus 1.4 ps of I/Q timing error at typical.

Pick the code for each part from a measurement of the image rejection at the IF: the testbenches let the time-averaged model pick it, the code with the highest rejection.

### Results

| Parameter | typ | slow | cold | fast | hot | Limit |
|---|---|---|---|---|---|---|
| Conversion gain, `rf` to differential I, 20 MHz IF (dB) | 5.07 | 2.60 | 3.74 | 5.33 | 4.94 | 4 or more |
| Gain change from a small tone to 200 mV peak at `m` (dB) | -0.22 | -0.98 | -0.94 | -0.08 | -0.26 | -1 or more |
| Front-end conversion gain, half the source EMF to differential I (dB) | 20.52 | 17.98 | 19.86 | 20.78 | 19.03 | 16 or more at typ, 14 or more |
| The same to differential Q (dB) | 20.51 | 17.68 | 19.80 | 20.78 | 19.01 | |
| Amplifier gain into the running mixer (dB) | 15.41 | 15.03 | 15.99 | 15.43 | 14.04 | 12 or more |
| Switch on-resistance (ohm) | 80.7 | 126.5 | 124.4 | 59.1 | 95.4 | 100 or less at typ |
| Least trim step at the 2 MHz IF, model (mrad) | 2.47 | 5.27 | 4.70 | 1.77 | 2.68 | 0.5 or more |
| Conversion gain at the 2 MHz IF, model, `rf` to differential I (dB) | 5.65 | 5.71 | 5.67 | 5.75 | 5.63 | |
| IF pole's loss at 2 MHz, model (dB) | 0.005 | 0.023 | 0.018 | 0.003 | 0.007 | |
| Image rejection with no mismatch, mid code, model (dB) | 97.1 | 92.9 | 92.3 | 102.5 | 102.5 | |
| Image rejection with no mismatch, mid code, transient (dB) | 78.75 | 67.80 | 77.65 | 79.25 | 78.72 | |

The figures are from `signoff run signoff/sickle.toml` (`make signoff` in the working tree of the commit that added the mixer) (mixer_gain, front and mixer testbenches, the front testbench with the amplifier's extracted core), except the transient's image rejection at slow, cold, fast and hot, which comes from `make mixer-check` (doc/mixer_check.md); the typical one is in both.

The conversion gain is taken from the mixer's input voltage at `rf` to the differential I output at a 20 MHz IF, with the mixer driven from a 36 ohm source (the amplifier's output impedance, 35.8 - j1.05 ohm at 2.44 GHz by the sparam testbench at typ on the extracted core); the ideal 25% sampler gives 5.1 dB. It misses 4 dB at slow and cold, where the generator's pulse is 17 to 19% of the period at the switch threshold and the IF nodes charge through about 1 kohm. Compression is the change of that gain from a 10 mV source to 200 mV peak at `m`. The front-end gain is from half the source EMF to the differential I output, with a -40 dBm tone at 2.46 GHz and the LO at 2.44 GHz, the amplifier's extracted core and its trim register at transistor level, the Q trim at mid code. The amplifier's gain into the running mixer is from half the source EMF to `out` at the RF tone in the same run. It is higher than the amplifier's gain into the specified 250 fF and 2 kohm (15.41 against 14.04 dB at typ in the tran testbench), since the mixer presents about 640 ohm with little capacitance; the two differ by more than the 0.5 dB that the plan expected.

### Image rejection over mismatch

The image rejection is |Hi + Hq| / |Hi - Hq| with the Q path turned by 90 degrees (*Some Design Aspects on RF CMOS LNAs and Mixers*, Stenman, section 3.4.3, equation 3.44), from the time-averaged model of each mismatch sample at the 2 MHz IF: each switch's on-conductance by `.op`, each LO pulse's centre and duty from a short transient of the generator on the real switches, and each IF node's admittance at every code by `.ac`, all from one netlist and seed (section 3.3, equation 3.36). The worst case over the samples is equation 3.50 on magnitudes.

| State | Mean | Least | One sigma | Equation 3.50 | Samples at 40 dB or more |
|---|---|---|---|---|---|
| Before trim, mid code | 43.76 dB | 31.06 dB | 6.78 dB | 31.63 dB | |
| After trim, the model's code | 52.28 dB | 34.98 dB | 7.21 dB | 37.29 dB | 29 of 30 |

These come from the mixer testbench at 30 fixed-seed samples at typical in `signoff run signoff/sickle.toml` (`make signoff` in the working tree of the commit that added the mixer), summarised by `make mixer-summary`, which `make test` runs after the sign-off. Mean, least and one sigma are taken on the samples' rejection in dB; equation 3.50 on the magnitudes.

The transient of the mixer with its generator, at the model's code for the same devices, gives 51.05, 51.66 and 53.54 dB at seeds 1, 2 and 3, against 53.95, 49.34 and 51.66 dB from the model for the same devices. The transient turns the Q path about 1.2 times as far a step as the model, and the charge that `m` carries from one phase into the next is not in the model, so the two differ by up to 2.9 dB. Seeds 1 and 2 run in CI (row irr_tran, 35 dB or more); the switches' on-conductances that the model's run and the transient print agree to every digit, so both runs hold the same devices (doc/mixer_check.md, `make mixer-check`).

One sample of 30 misses 40 dB: its I/Q timing error, -3.7 ps, lies beyond the trim's range. The row is on the pending list.

### Noise

ngspice has no periodic noise analysis, so the mixer's noise is an estimate: `.noise` on the time-averaged model (each switch as (1/g)/d, the source resistance and the IF admittances) at the 2 MHz IF, referred to the mixer's input, then to the front end's input by the amplifier's gain into the running mixer. It counts the switches and the source resistance only, not the amplifier's noise folded from the LO's harmonics.

| Corner | Mixer input noise | Amplifier gain into the mixer | At the front end's input |
|---|---|---|---|
| typ | 1.754 nV/rtHz | 15.41 dB | 0.298 nV/rtHz |
| slow | 2.819 nV/rtHz | 15.03 dB | 0.500 nV/rtHz |
| cold | 2.245 nV/rtHz | 15.99 dB | 0.356 nV/rtHz |
| fast | 1.347 nV/rtHz | 15.43 dB | 0.228 nV/rtHz |
| hot | 2.161 nV/rtHz | 14.04 dB | 0.429 nV/rtHz |

The input figure is referred to half the source EMF, as the gain is. Against the 50 ohm source's own 0.455 nV/rtHz at that point (290 K), the estimate at typical adds a noise factor of about 0.43 to the amplifier's 1.86 (NF 2.69 dB), which would put the front end near 3.6 dB; that sum is worked from the figures above and was not simulated. The figures are from `signoff run signoff/sickle.toml` (`make signoff` in the working tree of the commit that added the mixer), mixer and front testbenches, through `make mixer-summary`.

## Touchstone views

`make views` writes S-parameter files of the amplifier for system simulation, one for each corner and trim code, into `build/views/lna_CORNER_codeN.s2p` (40 files; they are not committed). It runs the sparam testbench on the extracted core (`signoff sim signoff/sickle.toml sparam --corner typ,slow,cold,fast,hot --samples 0`) and converts its two sweeps of each code, 0.1 to 10 GHz at 25 points a decade and 2.0 to 3.6 GHz in 10 MHz steps (212 points in all, 9 in the band), to Touchstone 1.0 in real and imaginary parts with a 50 ohm reference. Each file's comment lines give the corner, process, supply, temperature, passives and code, and say that the core was extracted; the script refuses a schematic run.

- Port 1 is `rfin` with the 100 fF pad and the 1 Mohm ESD leak included, so the file is the amplifier as seen from the antenna side of the pad. Port 2 is `out` with the mixer's input (250 fF in parallel with 2 kohm) inside the two-port, so a system simulation that terminates port 2 in a high impedance sees the amplifier driving the mixer.
- The testbench's 1 nF DC blocks at both ports are de-embedded. `out` sits at a DC level near 0.5 V, so a system simulation that puts a DC path on port 2 must block it.
- The files hold no noise parameters, since ngspice's `.noise` gives the noise figure from one source impedance only; take the NF from the Results table. They are small-signal views at the operating point with `en` high.

S21 is referred to 50 ohm at both ports, so it differs from the specification's gain from half the source EMF into the mixer load alone. In the band, the views of `make views` give at the picked codes a worst |S11| of -21.7, -28.7, -22.9, -19.3 and -23.4 dB at typ, slow, cold, fast and hot, within 0.2 dB of the sparam testbench's in-band S11 with its blocks in place, and |S21| of 11.1 to 11.5 dB at typ (9.5 to 9.9 dB at hot).

## Model

`model/sickle_lna.va` is a Verilog-A model of the whole amplifier for system simulation in place of the transistors. `make model` compiles it with OpenVAF into `build/model/sickle_lna.osdi`. In ngspice, load it with `pre_osdi build/model/sickle_lna.osdi` in the `.control` block (or `osdi` in `.spiceinit`), and place it as

```
.model lna_fit sickle_lna gm=51.52m rt=210.5 ...
nlna rfin out en b2 b1 b0 cres vdd vss lna_fit
```

| Terminal | Description |
|---|---|
| rfin | RF input, Lg included: connect the source and the pad capacitance directly |
| out | output, a 1 ohm source at `vout_dc` (scaled with vdd) plus the signal; `vout_off` with `en` low |
| en | enable, decided smoothly at vdd/2 like the code bits |
| b2, b1, b0 | trim code; each bit is decided smoothly at vdd/2 |
| cres | a voltage equal to the code's bank capacitance at the gate in pF (c0 plus the switched units), for the logic testbench |
| vdd, vss | supply; the model draws `idd` with `en` high and `idd_off` with it low, scaled with vdd |

The model reads as its equations:

- Series branch from `rfin` to the gate (Lg and CB): r_s + j w l_s + 1 / (j w c_s).
- Shunt branch at the gate: the bank, j w C with C = c0 + b2 c_b2 + b1 c_b1 + b0 c_b0, in parallel with the input devices seen from the gate (their source inductors included) as one series r_m, l_m, c_m, and r_dc for the gate's DC level.
- Transconductor: the gate voltage through one pole, v_p = v_g / (1 + j f / fg), then i_x = a gm (vip3 / 2) tanh(2 v_p / vip3), whose cubic term puts the two-tone IIP3 at an amplitude of vip3 at p. a is 1 with `en` high and a_off with it low.
- Transresistance stage: v_y = i_x rt / (1 + j f / ft).
- Follower: v_out = af v_y / (1 + j f / fo), plus vout_dc (`en` high) or vout_off (`en` low), both scaled with vdd / vdd_nom.
- Noise: a series input noise voltage vn (white) in the series branch and the thermal noise of Rf (rf = 241 ohm) at y.

The `model` testbench fits every parameter at each corner from simulations of the transistors, with the extracted core, at the code that the trim picks:

| Parameter | Fitted from | typ | slow | cold | fast | hot |
|---|---|---|---|---|---|---|
| picked code | trim sweep | 3 | 3 | 3 | 4 | 4 |
| r_s (ohm), l_s (nH), c_s (pF) | Zin at `rfin` and the gate voltage of all eight codes, 2.0 to 3.2 GHz: series part | 9.01, 6.008, 5.192 | 9.03, 6.007, 5.698 | 9.04, 6.007, 5.706 | 8.98, 6.008, 4.684 | 8.97, 6.009, 4.676 |
| c0 (fF) | the same sweep: shunt part | 408.3 | 406.2 | 407.0 | 407.1 | 408.0 |
| c_b2, c_b1, c_b0 (fF) | the same | 202.0, 101.2, 50.4 | 223.0, 111.8, 55.7 | 224.0, 112.3, 55.9 | 180.0, 90.1, 44.9 | 179.1, 89.7, 44.6 |
| r_m (ohm), l_m (nH), c_m (fF) | the same | 195.5, 3.477, 587.9 | 183.5, 3.709, 598.5 | 200.3, 3.410, 606.0 | 203.7, 3.046, 586.7 | 184.2, 3.304, 598.1 |
| gm (mS), fg (GHz) | stage current into `x` held at AC ground over the transistors' own gate voltage, 1.6 to 3.2 GHz | 51.52, 1.704 | 49.15, 1.768 | 53.20, 1.641 | 53.40, 1.656 | 48.60, 1.809 |
| rt (ohm), ft (GHz) | a current fed into `x` with the gate held, voltage at y | 210.5, 2.368 | 232.6, 2.054 | 231.2, 2.156 | 190.3, 2.722 | 186.3, 2.557 |
| af, fo (GHz) | out against y in the same run | 0.682, 13.64 | 0.682, 12.37 | 0.692, 13.68 | 0.683, 14.45 | 0.663, 12.44 |
| vip3 (mV) | one-tone gain at -40 and -15 dBm, transient | 269.1 | 184.1 | 154.7 | 304.7 | 270.2 |
| vn (nV/rtHz) | the transistors' input-referred noise at 2.44 GHz, less the source's and Rf's | 0.796 | 0.905 | 0.699 | 0.731 | 0.978 |
| vout_dc (V), idd (mA) | operating point | 0.531, 10.30 | 0.423, 10.01 | 0.384, 10.09 | 0.573, 10.47 | 0.476, 10.11 |
| a_off, idd_off (uA), vout_off (mV) | a -40 dBm tone with `en` low, transient | 0.0092, 0.090, 0.008 | 0.0086, 0.447, 0.010 | 0.0080, 0, 0.000 | 0.0096, 0.065, 0.005 | 0.0108, 5.115, 0.480 |

The figures come from `signoff run signoff/sickle.toml` (model testbench, each corner, extracted core). The model's defaults are the typical fit. `idd` is the supply current of the amplifier and its bias with `en` high, reference excluded.

### How well it agrees

| Check | typ | slow | cold | fast | hot | Run |
|---|---|---|---|---|---|---|
| Gain at 2.44 GHz, transistors / model (dB) | 15.85 / 15.83 | 15.44 / 15.40 | 16.39 / 16.38 | 15.88 / 15.88 | 14.41 / 14.39 | `signoff run signoff/sickle.toml` |
| Gain error at 2.44 GHz (dB), limit 1 | 0.020 | 0.037 | 0.012 | 0.007 | 0.017 | the same |
| Least gain over the band, transistors / model (dB) | 15.64 / 15.62 | 15.22 / 15.18 | 16.18 / 16.17 | 15.69 / 15.68 | 14.20 / 14.19 | the same |
| Largest gain error over the band (dB) | 0.021 | 0.039 | 0.013 | 0.008 | 0.020 | the same |
| NF at 2.44 GHz, transistors / model (dB) | 2.64 / 2.65 | 3.24 / 3.25 | 2.23 / 2.24 | 2.26 / 2.27 | 3.38 / 3.39 | the same |
| Largest NF over the band, transistors / model (dB) | 2.69 / 2.66 | 3.30 / 3.26 | 2.28 / 2.25 | 2.30 / 2.28 | 3.44 / 3.40 | the same |
| Gain with `en` low at 2.44 GHz, transistors / model (dB) | -17.28 / -17.18 | -17.47 / -17.38 | -17.41 / -17.29 | -17.25 / -17.14 | -16.80 / -16.70 | the same |
| Input resonance, all eight codes | model within 1.4% of the transistors at every corner | | | | | `make model-curves` |
| Re(Zin) at resonance, all eight codes (ohm) | model -0.9 to +1.3 from the transistors at every corner | | | | | `make model-curves` |
| S11 at 2.44 GHz, all eight codes | within 0.5 dB at every corner (-31.3 against -30.8 dB at slow code 3, a deep null) | | | | | `make model-curves` |
| IIP3 at typical, transistors / model (dBm) | 0.04 / -1.46 | | | | | ip3 testbench in the sign-off run, and `make model-curves` |

The model row compares the composed model with the whole transistor amplifier. Each stage is fitted from its own block run over 1.6 to 3.2 GHz, and the input network over all eight codes, so no parameter is set to make the whole amplifier's gain come out right: the errors above are the error of the model's forms. The planted fault model_tia_pole, which drops the transresistance stage's pole from the model, reads 2.50 to 3.71 dB over the five corners in the faults check of the sign-off run, which counts it as caught. The model's NF matches the transistors' at 2.44 GHz by the fit of vn; over the band it stays within 0.04 dB. ngspice's `.noise` sees the model's `white_noise` sources; the testbench checks that the model's NF is no lower than its input noise alone gives.

The model's input 1 dB compression point is -10.7 dBm at typical (`make model-curves`). Above about -15 dBm it extrapolates the tanh of the fit: the transistors' P1dB was not simulated.

![Compression](plots/compression.png)

The trim map gives each corner's resonance and Re(Zin) for all eight codes, transistors as points and the model as lines (`make model-curves`, which also writes the tables in `doc/model_curves.md`):

![Trim map](plots/trim_map.png)

## Logic

The trim register's RTL, `rtl/lna_trim_reg.sv`, is checked by the `logic` testbench in `signoff run signoff/sickle.toml`:

- a self-checking bench in ngspice with the register in Icarus through d_cosim, driving the model's code inputs. It loads each of the eight codes in turn, checks the register's outputs just before each strobe (still the previous code) and after it (the new code), and checks that the model's resonating capacitance (`cres`) rises by one code step at each load: 0.4083 pF at code 0 to 0.7619 pF at code 7 in steps of 50.4 to 50.8 fF. Failures: 0.
- the reset test in Icarus, which checks every output after reset and counts any X or Z: 0.

The model in the logic bench keeps its default, typical parameters, so the bench has no corner. Through the stock flow (`flow` testbench, same run) the register synthesises to 6 flip-flops (sg13g2_dfrbpq_1) and 2 inverters, to which the flow adds input buffers and a clock tree for each of sclk and sload, on a 142 by 145 um die (the power ring needs a 100 um core); it has no routing or DRC violation, a worst setup slack of 6.998 ns and a worst hold slack of 0.185 ns over the slow and fast corners. The DRC is the platform's deck with its density rules left out: on a die this small the 15 density results are die-level fill rules, which the register's placement inside a larger chip decides.


## Input impedance per trim code

The trim bank moves the input resonance, and with it Re(Zin). The predicted values come from `make sizing`, which solves the full small-signal input network from the gm/ID tables with the extracted wire loads, at typical, at the drawn Lg of 6.0 nH (it also prints the Lg that would put code 4 at 2.44 GHz). The simulated values are the transistors' at typical on the extracted core, from the model testbench's Zin sweep of all eight codes (`make model-curves`); at codes 0, 4 and 7 the sparam testbench in `signoff run signoff/sickle.toml` gives the same within 0.4% on resonance and 0.7 ohm on Re(Zin) (`f0_code*_ghz`, `rezin_code*_ohm`). The model values are the typical model's, from the same command. The resonance is where Im(Zin) at `rfin`, pad capacitance included, crosses zero. The prediction reads 1.7 to 4.9% high on resonance and 8.1 to 10.3% low on Re(Zin) at every code; the design review (finding D5) has the comparison at codes 0, 4 and 7 against the sparam testbench.

| Code | Predicted resonance (GHz) | Simulated resonance (GHz) | Model resonance (GHz) | Predicted Re(Zin) (ohm) | Simulated Re(Zin) (ohm) | Model Re(Zin) (ohm) |
|---|---|---|---|---|---|---|
| 0 | 3.006 | 2.866 | 2.848 | 57.4 | 63.9 | 64.5 |
| 1 | 2.854 | 2.737 | 2.731 | 51.4 | 57.1 | 57.4 |
| 2 | 2.727 | 2.629 | 2.630 | 46.7 | 51.5 | 51.7 |
| 3 | 2.622 | 2.537 | 2.542 | 42.7 | 47.0 | 47.0 |
| 4 | 2.528 | 2.459 | 2.464 | 39.6 | 43.2 | 43.2 |
| 5 | 2.449 | 2.391 | 2.394 | 36.8 | 40.2 | 39.9 |
| 6 | 2.377 | 2.330 | 2.331 | 34.5 | 37.5 | 37.2 |
| 7 | 2.315 | 2.275 | 2.275 | 32.4 | 35.3 | 34.8 |

Re(Zin) falls as the code rises, because the bank's capacitance is shunt capacitance at the gate node and divides Re(Zin) as Cgd does in the Cgd-aware form below.

## Changes from the 0.35 um symmetric amplifier

The design follows the symmetric amplifier of *Some Design Aspects on RF CMOS LNAs and Mixers* (Stenman, Lund University, 2001), chapter 2: an inverter with inductive source degeneration (sections 2.2.2 and 2.4), followed by a transresistance stage (section 2.5) and a voltage follower (section 2.6). That design was simulated in a 0.35 um process at 1.8 GHz with a 2.5 to 3 V supply, and section 2.7.2 with Table 2.4 gives its results. The changes below carry it to SG13G2 at 1.2 V and 2.44 GHz.

| Change | 0.35 um design | This design | Reason |
|---|---|---|---|
| Source inductors | one coupled pair in a transformer layout (sections 2.2.2 and 2.2.4) | two separate, uncoupled inductors, Lsn to vss and Lsp to vdd, 3.46 nH each | The PDK has no inductor model, so a coupling factor could not be simulated or verified. Each inductor is sized for its own half of the inverter. |
| Second stage | tuned common-gate current follower with an LC tank (section 2.5) | shunt-feedback transresistance stage (MN2, MP2, Rf = 241 ohm) | A complementary current follower cannot be stacked on the inverter (section 2.2.3), so it needs its own current in either form. The feedback stage needs no fourth inductor, its gain is set by Rf rather than by a tank's Q, and its input impedance stays near 23 - 8j ohm at typical, which keeps the Miller factor on the inverter's Cgd low. Section 2.7.2 reports that a large tank resistance raised the current follower's input impedance and cost gain. |
| Input DC block and bias | outside the small-signal analysis (section 2.2.3 mentions individual biasing of the two transistors) | CB (5.0 pF) between `rf` and `g`, and a replica bias that sets each half's gate through 20 kohm rhigh resistors | The 50 ohm source is a DC path to ground through Lg. The replicas, each held by a servo loop, set 4 mA in each half from the 100 uA reference at every corner. |
| Trim bank | none | 3-bit cap_cmim bank on `g`, switched by sg13_lv NMOS | The gate node's capacitance includes Miller-scaled Cgd and wiring, which moved the resonance by about 10% between the schematic and the extracted core. The bank moves the resonance by 16.4% up and 7.45% down from mid code on the extracted core at typical. |
| Follower | DC-coupled common-drain follower on the tank (section 2.6) | follower AC-coupled by CC3 (2.0 pF), with its gate biased separately | At 1.2 V a DC-coupled follower would put `out` one VGS below `y` (0.61 V at typical), which leaves its current sink no room. AC coupling lets the bias put `out` at 0.38 to 0.57 V over the corners, with a clamp from above that keeps it under 0.59 V at the high supply hot. |
| Re(Zin) design form | Rin = gm Ls / (Cgs (1 + Cgd/Cgs)^2), equation 2.66 and 2.116 | the full small-signal input network, with the equation printed as a reference column | Cgd is about 0.55 of Cgs in this PDK, mostly overlap, and the transresistance stage multiplies it by about 2.7. With w gm Ls near 2.3 the simple form was 30% off. |

Section 2.4.1.3 already warns that Cgd can reach 1/5 to 1/7 of Cgs in smaller processes and lower Rin by up to 30%. In SG13G2 the ratio is larger still, so the design sizes on the whole network. Table 2.4 reports a simulated gain of 28.4 dBV and an IP3 of -18.7 dBm for the 0.35 um symmetric amplifier. This design gives 13.01 to 15.00 dB from half the source EMF and an IIP3 of -3.41 dBm or more on the extracted core. Because the two gains are defined differently, compare them only as an indication.

## Open items

| Item | Reason |
|---|---|
| Planted fault servo_comp_cap is not caught | The MP1 servo's compensation capacitor typed at w=7.5u in place of 75u (6.2 pF in all in place of 13.8 pF) leaves that loop at 46.9 degrees at fast and 57.4 degrees at typical, above the 45 degrees of the servo row, so no row sees it. The 10 kohm in the servo's PMOS source sets much of the loop's damping. It stays a listed miss in `signoff/pending`. |
| Device-voltage margin at fast | 41.7 mV in the supply testbench and 46.0 mV in the tran testbench against the project's 50 mV, inside the kit's flip-flop sg13g2_dfrbpq_1 of the trim register while the code is loaded; every device stays inside the kit's 1.6 V, and the amplifier's own devices keep 221.0 mV. Three changed registers (the update stage on the inverse of sload, every flip-flop sg13g2_dfrbp_1, the update stage as latches) gave 45.4, 42.7 and 21.6 mV at fast (`signoff sim signoff/sickle.toml supply --corner fast` on changed copies, extracted core), since each of the kit's sequential cells couples a stacked node past a rail on its own clock and data edges; none was kept. Both rows are on `signoff/pending`. |
| Supply power at fast | 13.95 mW at fast, 1.32 V; the specification states the 13 mW at typical, where it is 12.48 mW. |
| Density rules of the register's DRC | The flow's DRC runs the platform's deck without its density rules: on the register's own small die they are die-level fill results that the chip around it decides. |
| rst_n low pulse width | The flow's constraints time no low pulse on rst_n; the 10 ns in the serial timing table is a recommendation. |
| Model P1dB, model band S11, input match with `en` low | The model's P1dB lies beyond the -15 dBm to which its third-order term is fitted, and no transistor P1dB was simulated. The model testbench computes no in-band S11 of the model. The input match with `en` low was not simulated. |
| Touchstone noise data | The views carry no noise parameters; ngspice gives NF from one source impedance only. |
| Image rejection at one sample of 30 | 34.98 dB after trim at sample 28 against 40 dB: its I/Q timing error of -3.7 ps lies beyond the trim's range of about plus and minus 1.4 ps. The generator's random skew is 1.14 ps one sigma against the plan's 0.74 ps; three changed generators gave no better (design notes, Mixer: I/Q skew beyond the trim's range). The stretch goal of 50 dB is missed at 12 of 30 samples. |
| Mixer conversion gain at slow and cold | 2.61 and 3.75 dB against 4 dB at a 20 MHz IF, because the generator's pulse is short there. |
| LO edges at slow and cold | 41.0 and 36.5 ps against 30 ps at the switch gates; faster edges cost more than the 2 mW of the LO path at typical. |
| The mixer's layout, register and model | The mixer and its bias are not drawn, the trim register does not carry t3 to t0, and the Verilog-A model has no mixer. |
