# sickle-front

sickle-front is a 2.4 GHz receive front end for a wearable patch radio, on IHP SG13G2 with sg13_lv devices at 1.2 V: a low-noise amplifier with a trimmed input match, driving a quadrature passive mixer with an I/Q gain trim. In the amplifier an NMOS and a PMOS in parallel form the transadmittance stage, each with its own source inductor, behind a series gate inductor, and a shunt-feedback transresistance stage and a source follower drive the mixer's switch input. A 3-bit capacitor bank on the gate node trims the input match, set by a small trim register with a three-wire serial port, and a replica bias sets both halves from the 100 uA reference, clamps the output level from above, and powers the amplifier down when `en` is low. The mixer forms four 25% LO phases from the synthesizer's 50% quadrature clocks and samples the amplifier's output through four NMOS switches onto the capacitors of its four IF nodes, which give the differential I and Q outputs. A 4-bit capacitor bank on the Q pair turns the Q path's phase at the IF against the I path's, so that the image rejection holds over mismatch. The amplifier's core (inverter stage, trim bank, transresistance stage, follower and their capacitors) is drawn as one cell, and every row of the amplifier's specification is simulated on its extraction; the mixer is a first cut on schematic transistors, not drawn yet. A Verilog-A model of the whole amplifier, fitted at each corner, and Touchstone files per corner and trim code stand in for the amplifier's transistors in system simulation. The datasheet, `doc/datasheet.md`, is the user guide.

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
                                      y -- CC3 -- follower (MN3, sink MN4) -- out --> mixer (250 fF || 2 kohm in the amplifier's benches)
           |<------------------- drawn core lna_core ------------------->|

 sclk sdata sload rst_n --> lna_trim_reg (6 flip-flops, sg13g2 standard cells) --> b2 b1 b0 --> trim bank
 en (vdd level, high = on) --> replica bias

 out -- CM 8 pF -- m --+-- 20 kohm rhigh -- vcm (mix_bias, 0.25 V)
                       +-- SW0 ---- if0 ---- ifi_p     each IF node: CL 2 pF and a trim bank to vss,
                       +-- SW90 --- if90 --- ifq_p     the Q pair's bank at code t3..t0,
                       +-- SW180 -- if180 -- ifi_n     the I pair's bank held at mid code 8
                       +-- SW270 -- if270 -- ifq_n
                          (13 um sg13_lv NMOS, gates lo0 lo90 lo180 lo270)

 loi_p loi_n loq_p loq_n (50%, quadrature) --> mix_lo (NAND2 and three inverters a phase) --> lo0 lo90 lo180 lo270 (25%)
 |<------------------------- front end front_top: lna_top, mix_bias, mix_lo, mix_switch, two mix_trim ------------------------->|
```

## Results

All figures in this section come from one `signoff run signoff/sickle.toml` at five corners (`make signoff` in the working tree of the commit that added the mixer), which simulates lna_core from its extracted layout (Magic, capacitance only) and the bias, the three inductors, the mixer's blocks and, in the tran, supply and front benches, the trim register from their SPICE netlists. The amplifier's figures are the same as in the run before the mixer was added, since its circuits did not change. Every row of the specification is met, the NF stretch goal included. Two rows of the project's own, the device-voltage margins, are missed at fast inside a flip-flop of the trim register (see below). The headroom row is the one row taken on the schematic netlists, since a capacitance-only extraction leaves DC unchanged. The mixer's rows follow the amplifier's tables.

| Row | Limit | Worst, extracted core | Where |
|---|---|---|---|
| Voltage gain, 2.40 to 2.48 GHz (dB) | 12 or more | 14.20 | hot |
| Gain under mismatch, 10 samples at typ, cold and hot (dB) | 12 or more | 14.21 | hot, sample 6 |
| NF (dB) | 4.5 or less | 3.44 | hot |
| NF stretch (dB) | 3.5 or less | 3.44 | hot |
| S11 after trim (dB) | -9 or less | -19.2 | fast |
| Trim shift up and down at typical (%) | 5 or more | 16.4 and 7.45 | typ |
| Rollett K, \|delta\| | above 1, below 1 | 44.0, 0.463 | fast, slow |
| IIP3 at -40 and -35 dBm a tone (dBm) | -10 or more | -3.70 | cold |
| Transient gain (dB) | 12 or more | 14.39 (15.83 at typ) | hot |
| Supply power at typical (mW) | 13 or less | 12.48 | typ |
| Start-up (us) | 10 or less | 2.61 | cold |
| Transresistance, servo and clamp loop phase margins (deg) | 45 or more | 93.2 and 63.4 | fast |
| Headroom, least VDS - VDSAT, schematic netlists (mV) | 50 or more | 69.8 | slow |
| Standby current with `en` low, reference not counted (uA) | 1 or less at typ, 20 or less | 0.113 at typ, 4.98 | typ, hot |
| Wake-up from `en` rising (us) | 5 or less | 3.41 | cold |
| Device-voltage margin to the kit's 1.6 V, supply and tran benches (mV) | 50 or more | 41.7 and 46.0, missed (amplifier alone 221.0) | fast |
| Highest V(out) through start-up, sleep, wake and a 50 ns `en` pulse (V) | 0.70 or less | 0.667 | fast |
| Model gain error at 2.44 GHz (dB) | 1 or less | 0.037 | slow |

The corners are typ (tt, 1.20 V, 27 C), slow (ss, 1.08 V, 85 C, passives wcs), cold (ss, 1.08 V, -20 C, wcs), fast (ff, 1.32 V, -20 C, bcs) and hot (ff, 1.08 V, 85 C, bcs). Each figure is taken at the trim code that the bench picks at that corner (code 3 at typ, slow and cold, code 4 at fast and hot). The tran and supply benches load that code into the trim register at transistor level over its serial port; the other benches drive the code bits from vdd-level sources through 1 kohm.

| Row | Limit | typ | slow | cold | fast | hot |
|---|---|---|---|---|---|---|
| Voltage gain, 2.40 to 2.48 GHz (dB) | 12 or more | 15.64 | 15.22 | 16.18 | 15.69 | 14.20 |
| Gain under mismatch, 10 samples (dB) | 12 or more | 15.64 to 15.80 | | 16.16 to 16.32 | | 14.21 to 14.37 |
| NF, 2.40 to 2.48 GHz, 290 K source (dB) | 4.5 or less (stretch 3.5) | 2.69 | 3.30 | 2.28 | 2.30 | 3.44 |
| S11 after trim, in band (dB) | -9 or less | -21.6 | -28.6 | -22.8 | -19.2 | -23.3 |
| Trim shift up, code 4 to 0 (%) | 5 or more | 16.4 | 18.2 | 19.3 | 14.6 | 13.6 |
| Trim shift down, code 4 to 7 (%) | 5 or more | 7.45 | 7.86 | 8.22 | 6.91 | 6.56 |
| Rollett K, 0.1 to 10 GHz, every code | above 1 | 45.6 | 48.2 | 44.8 | 44.0 | 50.2 |
| Rollett \|delta\|, 0.1 to 10 GHz, every code | below 1 | 0.447 | 0.463 | 0.450 | 0.439 | 0.453 |
| IIP3, tones at 2.43 and 2.45 GHz, -40 dBm a tone (dBm) | -10 or more (stretch -6) | 0.04 | -2.68 | -3.70 | 1.12 | -0.18 |
| IM3 slope, -40 to -35 dBm (dB/dB) | 2.5 to 3.5 (bench check) | 3.05 | 3.05 | 3.06 | 3.05 | 3.05 |
| Transient gain at 2.44 GHz, -40 dBm tone (dB) | 12 or more | 15.83 | 15.42 | 16.37 | 15.87 | 14.39 |
| Supply power, reference included (mW) | 13 or less at typ | 12.48 | 10.92 | 11.00 | 13.95 | 11.03 |
| Start-up, end of the 200 ns ramp to operating point (us) | 10 or less | 1.76 | 2.10 | 2.61 | 1.36 | 1.03 |
| Transresistance loop phase margin (deg) | 45 or more | 93.8 | 95.0 | 95.3 | 93.2 | 94.6 |
| Servo and clamp loops' phase margin, worst of four (deg) | 45 or more | 69.8 | 71.7 | 66.8 | 63.4 | 66.5 |
| Headroom, least VDS - VDSAT of 53 devices, schematic (mV) | 50 or more | 123.7 | 69.8 | 80.2 | 109.6 | 77.8 |
| Standby current, `en` low, reference not counted (uA) | 1 or less at typ, 20 or less | 0.113 | 0.328 | 0.009 | 0.123 | 4.98 |
| Wake-up, `en` rising to operating point (us) | 5 or less | 2.53 | 2.74 | 3.41 | 2.24 | 1.56 |
| Device-voltage margin, supply bench (mV) | 50 or more | 176.3 | 295.1 | 287.8 | 41.7 | 343.9 |
| Device-voltage margin, tran bench (mV) | 50 or more | 186.2 | 327.4 | 297.9 | 46.0 | 356.6 |
| Highest V(out), supply bench (V) | 0.70 or less | 0.619 | 0.541 | 0.544 | 0.667 | 0.523 |
| Model gain error at 2.44 GHz, against the transistors (dB) | 1 or less | 0.020 | 0.037 | 0.012 | 0.007 | 0.017 |

The specification states the trim range and power at typical only; the other corners' trim shifts come from the same sparam runs and the other corners' power from the supply runs, and gate nothing. The clamp loop is engaged at fast only, where it crosses unity at 22.8 MHz with 129.4 degrees; at the other corners its loop gain stays under unity. The register's RTL bench (0 failures), its reset test in Icarus (0 unknown outputs) and the stock flow (0 violations, setup slack 6.998 ns, hold slack 0.185 ns over the slow and fast Liberty corners) have no corner. The gain row is also judged by `signoff run signoff/core.toml` on the drawn core alone, with DRC clean and LVS matched.

The device-voltage check reads every transistor of each bench's deck and judges its six terminal pairs at every accepted time point against the kit's 1.6 V. At fast its least margin lies inside the kit's flip-flop sg13g2_dfrbpq_1 of the trim register while the code is loaded: with the cell's clock low and its D falling, an internal node floats and is coupled to -0.24 V, so one device sees 1.558 V at the 1.32 V supply. The amplifier's own devices keep 221.0 mV at fast and 326.6 mV or more elsewhere. Both rows stay on the pending list.

The corner crossings that CI does not run (the high supply hot, fast and typical transistors; passives against the transistors) were run by `make crossings` on the extracted core after the same change: every row was met at all four, with the least gain 14.28 dB (ss, 1.08 V, 85 C, bcs passives), IIP3 1.22 dBm or more at the two hot high-supply points, V(out) at most 0.678 V and the least device-voltage margin 50.8 mV (ff, 1.32 V, -20 C, wcs passives, in the trim register). The NF stretch goal is missed by 0.002 dB at ss, 1.08 V, 85 C with bcs passives (3.502 dB). The figures are in doc/crossings.md. The open items are in `signoff/pending`, which `make test` prints: the two device-voltage rows at fast, the NF stretch at that crossing, the planted fault servo_comp_cap, which no row catches, and the mixer, not built yet.

### The mixer, first cut

The mixer's rows are the project's own. Its blocks are schematic; the front bench runs them behind the amplifier's extracted core. Rows met at typical are the first cut's bar, and every row missed anywhere is on `signoff/pending` with its figure.

| Row | Limit | typ | slow | cold | fast | hot |
|---|---|---|---|---|---|---|
| Front-end conversion gain, half the source EMF to differential I, 20 MHz IF (dB) | 16 or more at typ, 14 or more | 20.52 | 17.98 | 19.86 | 20.78 | 19.03 |
| Amplifier gain into the running mixer (dB) | 12 or more | 15.41 | 15.03 | 15.99 | 15.43 | 14.04 |
| Conversion gain, mixer input to differential I, 20 MHz IF (dB) | 4 or more | 5.07 | 2.60, missed | 3.74, missed | 5.33 | 4.94 |
| Gain change from a small tone to 200 mV peak at `m` (dB) | -1 or more | -0.22 | -0.98 | -0.94 | -0.08 | -0.26 |
| Image rejection after trim, model, 30 samples at typ (dB) | 40 or more at every sample (stretch 50) | 34.98 at sample 28, missed; 29 of 30 at 40 or more | | | | |
| Image rejection in transient at the model's code, seeds 1 and 2 (dB) | 35 or more | 51.05 and 51.66 | | | | |
| Image rejection in transient, no mismatch (dB) | 35 or more at typ | 78.75 | | | | |
| Least trim step at the IF, model (mrad) | 0.5 or more | 2.47 | 5.27 | 4.70 | 1.77 | 2.68 |
| LO dead time at the switch threshold (ps) | 0 or more | 5.62 | 33.57 | 26.12 | 3.26 | 12.02 |
| LO I/Q timing error, no mismatch (fs) | 100 or less | 2.66 | 3.06 | 3.39 | 1.62 | 2.89 |
| Slowest edge at the switch gates, 10-90% (ps) | 30 or less | 25.9 | 41.0, missed | 36.5, missed | 18.7 | 27.4 |
| LO path power, generator and bias (mW) | 2 or less at typ | 1.929 | 1.304 | 1.359 | 2.457 | 1.593 |

Equation 3.50 of Stenman's thesis over the 30 samples gives 37.29 dB after trim and 31.63 dB before (`make mixer-summary`, which `make test` runs after the sign-off). The one sample under 40 dB has an I/Q timing error of -3.7 ps, beyond the trim's range of about plus and minus 1.4 ps: the generator's random skew is 1.14 ps one sigma against the 0.74 ps that the trim was planned for. The conversion gain misses at slow and cold, where the generator's pulse is short (17 to 19% of the period at the switch threshold), and the LO edges miss there too; the generator's power at typ leaves little room (design notes, the Mixer sections). `make mixer-check` ran three samples and the nominal circuit at every corner in transient (doc/mixer_check.md): 51.05, 51.66 and 53.54 dB at seeds 1 to 3 against 53.95, 49.34 and 51.66 dB from the model, and 67.80 dB or more with no mismatch. The mixer's noise, an estimate from `.noise` on the time-averaged model, is 0.298 nV/rtHz at typ referred to half the source EMF, as the datasheet explains.

## Getting started

The machine needs `signoff`, ngspice, KLayout (with its Python module in `$PYTHON_EXE`), OpenVAF, Yosys, OpenROAD with the stock flow in `$FLOW_HOME`, and the IHP SG13G2 kit under `$PDK_ROOT`, as on the sign-off machine. Each of the two commands below first sets up what the project uses (Debian's python3-venv and Icarus Verilog where they are missing, and the Python packages of `requirements.txt` in `.venv`) and stops on any other missing tool.

| Command | What it does | Time on 8 cores |
|---|---|---|
| `make` | draws the core and compiles the model, then runs every bench at the typical corner (the whole amplifier on its extracted core, the model, the register's RTL bench and its stock flow, the mixer's benches without mismatch and the whole front end) and prints their figures | about 8 minutes (7 min 32 s, 23 CPU-minutes by `/usr/bin/time make typ`; the front bench is the longest) |
| `make test` | runs the pytest suite and the layout-rule measurement, then `signoff run` on both configurations in `signoff/` side by side, then prints equation 3.50 over the mixer's samples with its noise estimate, and the pending list | about 28 minutes (`.ci/run` on a clean clone of 27e1bdb on 8 idle cores: 28 min 11 s, 149 CPU-minutes of user and system time by `/usr/bin/time`; the sickle run's spec check 1206 s, its faults check 446 s) |

`signoff` is the project's sign-off tool and is not part of this repository. A run is signed off only when its last line reads SIGNOFF PASS. SIGNOFF OPEN means that everything that failed is on the pending list. `signoff run signoff/core.toml` ends in SIGNOFF PASS; `signoff run signoff/sickle.toml` ends in SIGNOFF OPEN, because the two device-voltage rows miss at fast inside the trim register (see Results), one planted fault, servo_comp_cap, is a listed miss (see Planted faults), and three of the mixer's rows miss (the image rejection at one sample of 30, the conversion gain and the LO edges at slow and cold), all on the pending list. Every other row of both configurations is met. CI aims at 30 minutes on 8 cores and stays under 200 CPU-minutes, so that a 2-core machine still ends inside 120 minutes.

The layout needs KLayout with its Python module (`klayout` on PATH and `$PYTHON_EXE`, as on the sign-off machine). Other targets: `make layout` draws the core into `build/layout/lna_core.gds` and its picture into `doc/plots/layout.png`, `make rules` measures two of the kit's rules on it, `make crossings` runs the corner crossings once (about 10 minutes, 45 CPU-minutes) and rewrites `doc/crossings.md`, `make blockers` runs the blocker bursts at fast and cold and rewrites `doc/blockers.md` (48 minutes and 178 CPU-minutes on 8 cores shared with other runs), `make sizing` prints the input-stage sizes and the predicted input impedance from the gm/ID tables, `make tables` regenerates those tables, `make plots` redraws the S11, gain and NF plots in `doc/plots/` from runs at the five corners, `make views` writes the Touchstone files of the extracted amplifier for every corner and trim code into `build/views/` (about 1 minute), `make model` compiles the model, `make model-curves` runs the model at every corner and rewrites `doc/model_curves.md` with the compression and trim-map plots (about 14 minutes), `make logic` and `make flow` run the register's RTL bench and its stock flow, `make trim-netlist` synthesises the register's gate-level netlist again, `make mixer-check` runs the mixer's transient at three mismatch samples and the nominal circuit at every corner and rewrites `doc/mixer_check.md` (about 28 CPU-minutes, two runs at a time), and `make mixer-summary` prints equation 3.50 over the mixer's samples and its noise estimate from the last sign-off run.

## Blocks

| Block | File | Ports |
|---|---|---|
| Inverter stage (CB, CC1, MN1, MP1) | ip/lna_inverter.sp | rf g gp x sn sp vdd vss |
| Transresistance stage (MN2, MP2, CC2, Rf) | ip/lna_tia.sp | x fb y gt vdd vss |
| Source follower (CC3, MN3, MN4) | ip/lna_follower.sp | y out gf vbs vdd vss |
| Replica bias, output clamp and power-down | ip/lna_bias.sp | iref en g gp gt gf vbs xn1 sense1 xp1 sense2 xp2 sense3 fr sense4 vdd vss |
| Trim bank (4:2:1 cap_cmim units, NMOS switches) | ip/lna_trim_bank.sp | g b2 b1 b0 n0 n1a n1b n2a n2b n2c n2d vss |
| Core, the drawn cell (the four signal blocks) | ip/lna_core.sp | rf g sn sp x fb out b2 b1 b0 gp gt gf vbs vdd vss |
| Amplifier with its loops open (core, bias, Lg, Lsn, Lsp), for the loop and servo benches | ip/lna_top.sp, lna_open | rfin out iref en b2 b1 b0 x fb xn1 sense1 xp1 sense2 xp2 sense3 fr sense4 vdd vss |
| Top (lna_open with every loop closed) | ip/lna_top.sp, lna_top | rfin out iref en b2 b1 b0 vdd vss |
| Inductor, Q of 10 at 2.44 GHz | ip/inductor_q10.sp | a b |
| Trim register, RTL | rtl/lna_trim_reg.sv | sclk sdata sload rst_n b2 b1 b0 |
| Trim register, gate level on the kit's standard cells (generated by `scripts/synth_trim_reg.py`) | ip/lna_trim_reg.sp | sclk sdata sload rst_n b2 b1 b0 vdd vss |
| Verilog-A model of the whole amplifier | model/sickle_lna.va | rfin out en b2 b1 b0 cres vdd vss |
| LO phase generator (four NAND2 gates, each with three inverters to its switch gate) | ip/mix_lo.sp | loi_p loi_n loq_p loq_n lo0 lo90 lo180 lo270 vdd vss |
| Switch quad (CM, four switches, CL at each IF node, the rhigh from `m` to vcm) | ip/mix_switch.sp | rf m if0 if90 if180 if270 lo0 lo90 lo180 lo270 vcm vss |
| I/Q trim bank (4-bit, 0.4 pF cap_cmim units, NMOS-switched) | ip/mix_trim.sp | ifp ifn t3 t2 t1 t0 vss |
| Mixer bias (vcm, a fifth of vdd) | ip/mix_bias.sp | vcm vdd vss |
| Front end (lna_top driving the mixer) | ip/front_top.sp | rfin iref en b2 b1 b0 t3 t2 t1 t0 loi_p loi_n loq_p loq_n ifi_p ifi_n ifq_p ifq_n vdd vss |

The amplifier's block netlists carry no wire loads: the wiring comes from the drawn core's extraction (757 fF in all; 76 fF at `g`, 62 fF at `gp`, 123 fF at `x`). The junction areas in the schematic are left to the kit's models, which compute them from w and ng. The three inductors are the lumped Q = 10 model, outside the drawn core.

The mixer's blocks are not drawn yet, so their netlists carry estimated wire loads as plain capacitors (8 fF on each LO line to a switch gate, 10 fF at `m`), and their junction areas, like the amplifier's, come from the kit's models. In front_top the I pair's trim bank is tied at mid code 8, so that both pairs carry the same bank.

The port `fb` of the transresistance stage is the end of Rf at `x`. The core brings `x` and `fb` out, and lna_top joins them outside the drawn cell, so the loop bench breaks that loop in lna_open. lna_open also leaves each servo loop of the bias open between its replica drain (`xn1`, `xp1`, `xp2`) and its servo input (`sense1` to `sense3`), and the output clamp's loop between the MN3 replica's source (`fr`) and the comparator's gate (`sense4`). The bank brings its unit nodes out so that the core names them (`bank_n0` to `bank_n2d`) and the supply bench watches their discharge on the schematic and on the extraction alike.

Code 4 (`b2` high) is mid code, and a higher code adds capacitance and lowers the input resonance. The tran and supply benches drive the code bits from the trim register's gate-level netlist at transistor level, on the amplifier's vdd: the register is held in reset through the operating point, then loaded over its serial port with the picked code, and each bench checks the three bits before it measures. The other benches drive the code bits from vdd-level sources through 1 kohm.

The register shifts `sdata` in on rising `sclk`, b2 first, and moves the three bits to b2, b1 and b0 on rising `sload`; `rst_n` low sets code 4 at once. Its serial timing, signed off through the stock flow, is in the datasheet.

## Trim

The trim sweeps the eight codes at each corner and keeps the code with the lowest |S11| at 2.44 GHz. An exact tie goes to the code nearest mid code, then to the lower code. Each bench that measures the whole amplifier runs the trim first in the same bench run, and the sparam bench reports S11 at mid code (`s11_mid_db`) and in band at the picked code (`s11_db`).

| Code | Resonance (GHz) | Re(Zin) at resonance (ohm) |
|---|---|---|
| 0 | 2.856 | 64.6 |
| 4 | 2.453 | 43.6 |
| 7 | 2.270 | 35.5 |

These figures come from the sparam bench at typical on the extracted core (`signoff run signoff/sickle.toml`). The resonance is where Im(Zin) at `rfin`, pad capacitance included, crosses zero. The sizing script (`make sizing`, with the extracted wire loads, at the drawn Lg of 6.0 nH) predicts them 2.0 to 5.2% high on resonance and 8.9 to 11.3% low on Re(Zin); the design review has the comparison.

## Power-down

`en` is a vdd-level input on lna_top and lna_bias, high for on. With `en` low the bias stops the servos and mirrors, sinks the reference current inside the bias, and holds each stage's gate at a level that keeps its coupling capacitor near its operating voltage: `g`, `gp` and `gt` at vdd, `gf` at vss, and `vbs` following to vss about 100 ns after MN3 has turned off. The amplifier then draws 0.113 uA at typical and 4.98 uA at hot (the leakiest corner) besides the reference. No device sits at an RF node for it. The trim register has no enable and keeps its code. `en` rising brings every node back within 1 mV of its operating point in 3.41 us at worst (cold).

The supply bench runs two transients side by side on the extracted core with the register at transistor level, each from a 200 ns supply ramp with `en` high and the register held in reset, then the code loaded over the serial port: the first 1.2 us at a 200 ps step for start-up, and 36 us at up to 5 ns with start-up's tail and the idle power (18 to 20 us), `en` low from 20 to 26 us with the standby current averaged over 23 to 26 us, the wake-up timed from 26 us, and a 50 ns low pulse on `en` at 34 us. Both runs are judged for device voltages and for the highest V(out). The datasheet's Power-down section has the figures at every corner and the model's standby parameters.

## Layout

`make layout` runs `layout/lna_core.py` in KLayout, which places the kit's PCells (sg13_lv_nmos, sg13_lv_pmos, cap_cmim, rppd, rhigh) and draws the wires between them into `build/layout/lna_core.gds`, and draws `doc/plots/layout.png` from that GDS. The GDS is not committed. The core is 265.3 by 154.1 um (40877 um2 by LVS).

![Drawn core](doc/plots/layout.png)

- One band of transistors, NMOS below and PMOS above: MN1 and MP1 are mirrored about the `x` comb, MN2 and MP2 about the `y` comb, and the follower sits at the right end. Each row is centred on the other, so that the fingers sit symmetric about the shared comb.
- The seven bank units form one row at one orientation, ordered dummy, n2a, n1a, n2b, n0, n2c, n1b, n2d, dummy, so that each bit's units share a centre; the two dummies have both plates on vss and LVS drops them.
- Each MIM's bottom plate is on the node where its substrate capacitance costs least (the reason stands beside each device in `ip/`). CC2 is two units, because one plate of its size would pass the kit's largest MIM.
- Every port is labelled on metal in the top cell, as are `y` and the bank nodes `bank_n0` to `bank_n2d`; vss is the only substrate net.
- The source paths of MN1 and MP1 reach their ports through strips, via arrays at every level and a TopMetal2 spread. `make layout` prints their resistance from the kit's typical sheet and via resistances: 128 mohm for `sn` and 115 mohm for `sp`, under the 0.2 ohm that the replicas' source resistors can ignore. This is the script's own sum over the shapes it draws; the sign-off extraction is capacitance only.

`signoff run signoff/core.toml` runs the kit's DRC (no violation), LVS (33 devices and 16 ports match) and extraction (757 fF of wiring) on lna_core, and the gain row around the extracted core. `make rules` runs `scripts/layout_rules.py`, which measures two of the kit's rules on the GDS and fails when a figure breaks its rule:

| Rule | What is measured | Measured | Limit |
|---|---|---|---|
| LU.b | farthest part of an N+ area outside NWell from a substrate tie | 16.80 um | 20 um or less |
| M1.e | space beside Metal1 wider than 0.3 um over a run above 1 um | 0.40 um | 0.22 um or more |
| M2.e | space beside Metal2 wider than 0.39 um over a run above 1 um | 0.40 um | 0.24 um or more |
| M3.e | space beside Metal3 wider than 0.39 um over a run above 1 um | above 0.96 um (none nearer) | 0.24 um or more |
| M4.e | space beside Metal4 wider than 0.39 um over a run above 1 um | 0.80 um | 0.24 um or more |
| M5.e | space beside Metal5 wider than 0.39 um over a run above 1 um | 0.54 um | 0.24 um or more |
| M5.f | space beside Metal5 where width and run pass 10 um | 1.00 um | 0.6 um or more |
| M1.f to M4.f | lines of Metal1 to Metal4 wider than 10 um | none | |
| TM2.bR | TopMetal2 lines wider than 5 um | none | |

## Planted faults

Each configuration plants its slips, one at a time, in a copy of the project and checks that a row catches each (`faults` in `signoff run`); signoff runs only the named row's bench in the copy. The figures below come from the faults check of the sign-off run named in Results. The patches are in `tests/faults/`, and each says in its first lines that it is a deliberate test bug.

| Fault | Configuration | Slip | Caught by |
|---|---|---|---|
| rf_short | signoff/core.toml | the layout script draws Rf 0.78 um long in place of 1.78 um, about 124 ohm in place of 241 ohm (LVS does not compare resistor bodies) | the gain row on the extracted core: 10.03 to 12.49 dB over the five corners, four of them under 12 dB |
| slow_gate_resistor | signoff/sickle.toml | MP2's gate resistor in the bias typed l=30u, about 100 kohm in place of 10 kohm | the start-up row: 7.47 to 18.05 us over the five corners, four of them above 10 us |
| mp2_gate_pullup | signoff/sickle.toml | the power-down pull-up on MP2's gate left out of the bias, so MP2 and its replica conduct in standby | the typical standby row: 91.4 uA against 1 uA |
| old_standby_levels | signoff/sickle.toml | the first standby levels of the power-down: the MN1 servo output pulled to vss, so `g` sits at vss beside `gp` at vdd, and the MN3 pull-down behind the 20 kohm gate resistor | the typical device-voltage row: 18.1 mV against 50 mV, MP1 at 1.582 V between `gp` and `x` 0.46 us after the wake (the row's own copy at typ, one supply run; the same run puts V(out) at 0.703 V on the sleep) |
| servo_comp_cap | signoff/sickle.toml | the MP1 servo's first compensation capacitor typed w=7.5u in place of 75u (6.2 pF in all in place of 13.8 pF) | not caught: the loop keeps 46.9 degrees at fast against 45; a listed miss on `signoff/pending` (design notes, A planted compensation slip that the servo row cannot see) |
| rf_rsil | signoff/sickle.toml | Rf drawn and netlisted as rsil in place of rppd, same body (rebuilt with `make layout`) | the gain row on the extracted core: -10.77 to -8.12 dB over the five corners against 12 dB |
| model_tia_pole | signoff/sickle.toml | the capacitive term of the model's transresistance stage left out, so the model's stage has no pole (rebuilt with `make model`) | the model row: 2.50 to 3.71 dB over the five corners against 1 dB |
| trim_shift_order | signoff/sickle.toml | the trim register's shift register runs the other way, so codes load bit-reversed | the logic bench: 31 failures against 0 |
| lo_gate_inputs | signoff/sickle.toml | the lo90 gate's two clocks swapped in the LO generator, so loq_p, whose rise starts the pulse, drives the bottom NMOS of the NAND's stack unlike the other three phases | the typical I/Q timing row's copy: 345.5 fs against 100 fs (2941.6, 214.0 and 580.5 fs at cold, fast and hot; at slow the slipped gate's pulse no longer reaches 90% of its swing and the bench stops, which is why the fault is aimed at typical) |

## Benches and product code

| Bench | Kind | Figures | CPU a corner, extracted core |
|---|---|---|---|
| sparam | command: `.op` once, handed on as nodesets; trim; S-parameters with DC-blocked 50 ohm ports at every code (0.1 to 10 GHz and 2.0 to 3.6 GHz); gain into the mixer load. A mismatch sample runs the trim points and the gain only | code, s11_mid_db, s11_picked_db, s11_db, gain_db, shift_up_pct, shift_down_pct, f0_code*_ghz, rezin_code*_ohm, k_min, delta_max, dc_vp1_ua, dc_vp2_ua, vyx_mv | 16 s |
| noise | command: trim, then `.noise` over the band; prints the NF with each gate resistor of the bias left out | nf_db, nf_centre_db | 12 s |
| ip3 | command: trim, then two tones at 2.43 and 2.45 GHz at -40 and -35 dBm a tone, two runs side by side, 30 ns settle and a 10 ps step; fails a run whose steps were cut unevenly | iip3_dbm, iip3_high_dbm, im3_slope | 4.7 min (2.5 min of wall time) |
| tran | command: trim, the register loaded at a 1 ns sclk period, then a -40 dBm tone at 2.44 GHz, 4 ps step, 12 periods fitted after a 10 ns wait; every transistor's terminal voltages judged | gain_db, out_mv, soa_margin_mv | 1.3 min |
| supply | command: trim, then a 200 ns vdd ramp with the register in reset and the code loaded at a 10 ns sclk period, in two runs side by side: the first 1.2 us at a 200 ps step, and 36 us at up to 5 ns (start-up against the values at 20 us, idle power, `en` low 20 to 26 us for the standby current, wake-up, a 50 ns `en` pulse at 34 us); every transistor's terminal voltages and the highest V(out) over both runs | power_mw, settle_us, standby_ua, wake_us, soa_margin_mv, out_peak_v | 3.6 min (2.2 min of wall time) |
| headroom | command, schematic netlists: `.op`, then VDS - VDSAT (from the PSP model's `vdss`) of every device that must be saturated | min_margin_mv, devices | 2 s (schematic) |
| loop | deck: Tian's method between `fb` and `x` in lna_open, the whole amplifier attached | pm_deg, ugf_ghz | 15 s |
| servo | deck: Tian's method at each of the three servo loops and the clamp loop of the bias in lna_open; the clamp prints its peak loop gain where it never reaches unity | pm_deg (one for each loop that crosses unity), ugf1_mhz to ugf3_mhz, clamp_ugf_mhz or clamp_peak_db | 39 s |
| model | command: trim, Zin of all eight codes, the stages' block runs, one-tone compression and a run with `en` low on the transistors; fits the model, runs it enabled and with `en` low, and compares it with the whole transistor amplifier | gain_error_db, gain and NF of both at 2.44 GHz and over the band, every fitted parameter | 2.6 min (1.5 min of wall time) |
| logic | command, no corner: the register in Icarus through d_cosim driving the model in ngspice, all eight codes loaded; and the Icarus reset test | failures, unknown_outputs | |
| flow | command, no corner: the kit's stock OpenROAD flow on the register, slow and fast Liberty corners, 5% derate, then the platform's KLayout DRC | violations, setup_slack_ns, hold_slack_ns | |
| lo | command, schematic mixer: the LO generator and the mixer bias on their own supply, driven by the divider model and loaded by the switch quad; `.op` for the switch threshold, then 7 LO periods at a 1 ps step | dead_time_ps, iq_error_fs, iq_skew_fs, edge_ps, power_mw, duty_lo*, threshold_v, clock_edge_ps | 6 s |
| mixer | command, schematic mixer, every corner and 30 mismatch samples at typ: `.op` with each switch on through the generator, `.ac` of each IF node at every code with every switch off, and 7 LO periods of the generator on the switches, in one run; then the time-averaged model at the 2 MHz IF for every code, the trim pick and a `.noise` estimate | irr_db, irr_mid_db, code, trim_step_mrad, sum_picked, difference_picked, sum_mid, difference_mid, ron_ohms, iq_error_fs, conversion_gain_model_db, if_pole_loss_db, noise_in_nv | 11 s a sample |
| mixer_tran | command, schematic mixer: the mixer bench's run, then the same deck and seed in transient at the model's code, a tone at LO + 2 MHz behind 36 ohm, 351 ns at up to 5 ps, I and Q fitted with a DC term over 300 ns | irr_db, irr_model_db, irr_model_mid_db, code, g_model_lo*_ms, g_tran_lo*_ms | 3.5 min |
| mixer_gain | command, schematic mixer: a tone at LO + 20 MHz behind 36 ohm at two levels, 80 ns each, the I output fitted over one IF period | gain_db, gain_large_db, m_large_mv, compression_db | 89 s |
| front | command: the whole front end, extracted amplifier core and schematic mixer, the register loading the amplifier's code; a -40 dBm tone at 2.46 GHz with the LO at 2.44 GHz, 67.6 ns at a 4 ps step, fitted over 50 ns from 12 ns after the tone | code, gain_db, gain_q_db, lna_gain_db | 7.6 min |

The CPU column gives user and system time of single runs at typical from `/usr/bin/time signoff sim signoff/sickle.toml BENCH --corner typ --samples 0`, each bench alone on the 8-core machine, on the circuit as committed. A mismatch sample of sparam (the trim points and the gain only) was last timed at 16 s, before the bias repairs and the power-down, and has not been timed again.

Every bench checks its operating point after `.op` with the source attached and stops on a wrong one: V(g) must lie within 20 mV of the MN1 replica's gate, I(MN1) and I(MP1) within 5% of 4 mA, V(x) within 0.50 to 0.75 V, V(y) within 150 mV of V(x), and V(out) within 0.35 to 0.70 V. The limits are written once, in `sickle/bench.py`; the command benches apply them themselves, and the plain decks print `op_*` figures that `benches/op_check.py` judges after each run.

The measurements (S-parameters, voltage gain from half the source EMF, Rollett K and |delta|, NF referred to a 290 K source at any die temperature, two-tone IIP3 and the trim pick) are in `sickle/rf.py`, and `sickle/raw.py` reads ngspice raw files through spicelib. Both raise an error on a missing or garbled input and never return a made-up number. The tests in `tests/` check them against a resistive attenuator at 27 C and at 85 C, a polynomial of known IP3, S11 minima in both orders, and missing and garbled raw files. Further tests check the model fit (`sickle/model_fit.py`) on networks of known values, the logic bench's checks (`sickle/trim_logic.py`), the flow report reader (`sickle/flow_report.py`) on report excerpts in `tests/cases/flow/`, the serial load waveforms, the settle-time reader, the device-voltage check (`sickle/soa.py`, which flattens the deck through `sickle/netlist.py`, the netlist reader that the headroom bench's `sickle/headroom.py` uses too: the worst device and pair in either order, margins worked by hand, the kit's standard cells, the kit's model card, and a missing node, garbled netlist, undefined subcircuit, empty raw file or card without a limit, each of which must fail), the runner of outside tools (`sickle/external.py`), the plots, and that the committed gate-level register equals a fresh synthesis. The mixer's measurements are product code too, with tests of known answers: the image rejection from I and Q phasors, from the paths' gains and by equation 3.50 over samples, and the tone and DC fit over part of an IF period (`sickle/image.py`: a 1% and 1 degree imbalance in both signs and orders, a tone above and below the LO, pure quadrature, I and Q waveforms with LO ripple, three samples worked by hand); the LO pulses' centres, duties, edges, dead time and I/Q timing error (`sickle/lo_pulses.py`: trapezoid pulses of known timing, an overlap, unequal edges in both orders); the time-averaged model and the trim search (`sickle/mixer_model.py`: an ideal set with no image, the ideal sampler's 5.1 dB, a 1 ps skew of known rejection in both signs, conductance mismatch, the trim's direction, and the deck of `sickle/mixer_deck.py` keeping its element order for every code); and `scripts/mixer_summary.py`, which prints equation 3.50 over the samples and the noise estimate after a sign-off run and writes doc/mixer_check.md (made-up logs in `tests/cases/mixer_summary/`). Each raises on a missing, garbled or too short input. No pytest case is a listed miss at present; the planted fault servo_comp_cap is one (see Planted faults).

## Documents

- `doc/datasheet.md`: the user guide: ports, the register's map and serial timing, power-down, operating conditions, results with schematic, extracted and model columns, the quadrature mixer (its ports, LO requirements, trim, results, image rejection over mismatch and noise estimate), the Touchstone views, the model and its fit, and the open items.
- `doc/design_review.rst`: the reviews of the plan, of the built amplifier and of the plan for the mixer, with the test or run that covers each finding.
- `doc/design_notes.md`: each design failure met so far, with its cause and fix.
- `doc/mixer_check.md`: the mixer's transient at three mismatch samples and at every corner beside the model (generated by `make mixer-check`).
- `doc/crossings.md`: the one-off runs at the corner crossings, with the command of each (`make crossings`).
- `doc/model_curves.md`: the model's fit at each corner, its compression curve and the trim map against the transistors (generated by `make model-curves`).
- `doc/plots/`: S11 per trim code at typical and gain and NF at the picked code at the five corners, on the extracted core (`make plots`); the model's compression curve and trim map (`make model-curves`); and the layout of the core (`make layout`).
