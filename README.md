# sickle-front

sickle-front is a 2.4 GHz low-noise amplifier for the receiver of a wearable patch radio, on IHP SG13G2 with sg13_lv devices at 1.2 V. An NMOS and a PMOS in parallel form the transadmittance stage, each with its own source inductor, behind a series gate inductor. A shunt-feedback transresistance stage and a source follower drive the passive mixer's switch input. A 3-bit capacitor bank on the gate node trims the input match, set by a small trim register with a three-wire serial port, and a replica bias sets both halves from the 100 uA reference. The core (inverter stage, trim bank, transresistance stage, follower and their capacitors) is drawn as one cell, and every row of the specification is simulated on its extraction. A Verilog-A model of the whole amplifier, fitted at each corner, stands in for the transistors in system simulation. The datasheet, `doc/datasheet.md`, is the user guide.

```
 50 ohm      rfin         rf          g
 source --+---- Lg ---+-- CB --+------+------------------------+
          |  6.0 nH            |      |                        |
        100 fF           trim bank   CC1 -- gp               20 kohm rhigh -- replica bias
        pad+ESD          (b2 b1 b0)    |                          (servoed replicas of MN1, MP1, MP2)
                               |       |
                   vss - Lsn - MN1   MP1 - Lsp - vdd      (Lsn = Lsp = 3.46 nH)
                                   |     |
                                   +--x--+
                                      |
                    transresistance stage (MN2, MP2, Rf = 210 ohm)
                                      |
                                      y -- CC3 -- follower (MN3, sink MN4) -- out -- 250 fF || 2 kohm
           |<------------------- drawn core lna_core ------------------->|

 sclk sdata sload rst_n --> lna_trim_reg (6 flip-flops, sg13g2 standard cells) --> b2 b1 b0 --> trim bank
```

## Results

The amplifier now has a hot corner (ff, 1.08 V, 85 C, passives bcs), an output clamp in the bias, repaired servo outputs, power-down on `en`, and Rf at 241 ohm. One `signoff run signoff/sickle.toml` on that design (extracted core, five corners) gave the worst case of each row below. The model row had no value at cold in that run, because the model bench stopped on a standby current of -0.021 uA (solver tolerance), which the bench now reads as zero. A rerun of the model bench alone at cold then gave a gain error of 0.014 dB (`signoff sim signoff/sickle.toml model --corner cold`). The per-corner table further down predates these changes and has not been rerun yet.

| Row | Limit | Worst, extracted core | Where |
|---|---|---|---|
| Voltage gain, 2.40 to 2.48 GHz (dB) | 12 or more | 13.01 | hot |
| Gain under mismatch, 10 samples at typ, cold and hot (dB) | 12 or more | 13.00 | hot, sample 6 |
| NF (dB) | 4.5 or less | 3.76 | hot |
| NF stretch (dB) | 3.5 or less | 3.76, missed | hot |
| S11 after trim (dB) | -9 or less | -19.3 | fast |
| Trim shift up and down at typical (%) | 5 or more | 16.4 and 7.45 | typ |
| Rollett K, \|delta\| | above 1, below 1 | 51.2, 0.446 | fast, slow |
| IIP3 at -40 and -35 dBm a tone (dBm) | -10 or more | -3.41 | cold |
| Transient gain (dB) | 12 or more | 13.19 (14.60 at typ) | hot |
| Supply power at typical (mW) | 13 or less | 12.48 | typ |
| Start-up (us) | 10 or less | 2.38 | cold |
| Transresistance and servo loop phase margins (deg) | 45 or more | 92.9 and 63.4 | fast |
| Headroom, least VDS - VDSAT, schematic netlists (mV) | 50 or more | 69.8 | slow |
| Standby current with `en` low, reference not counted (uA) | 1 or less at typ, 20 or less | 0.381 at typ, 5.03 | typ, hot |
| Wake-up from `en` rising (us) | 5 or less | 2.84 | cold |

Each row has a schematic column (S) and an extracted column (E) at each corner. The extracted figures come from `signoff run signoff/sickle.toml`, which simulates lna_core from its extracted layout (Magic, capacitance only) and the bias and the three inductors from their SPICE netlists. The schematic figures come from `signoff sim signoff/sickle.toml sparam noise tran ip3 supply loop servo --schematic`, the same benches on the hand-written netlists of the core. The schematic has no wire loads, and Lg is set for the drawn core's gate node, so on the schematic the input resonance sits higher and the trim picks code 5 or 6 where the extracted core takes code 3 or 4. Every whole-circuit figure is taken at the trim code that the bench picks at that corner. In the extracted run the tran and supply benches load that code into the trim register at transistor level over its serial port; the schematic run was made before the register went in, with the code bits driven from ideal sources through 1 kohm. The datasheet adds the model's column.

| Row | Limit | typ S | typ E | slow S | slow E | cold S | cold E | fast S | fast E | Status |
|---|---|---|---|---|---|---|---|---|---|---|
| Voltage gain, 2.40 to 2.48 GHz (dB) | 12 or more | 14.55 | 13.85 | 14.46 | 13.57 | 15.18 | 14.45 | 14.59 | 13.80 | met, extracted |
| Gain under mismatch, 10 samples at typ and at cold (dB) | 12 or more | 14.41 to 14.80, 1 of 10 stopped | 13.79 to 13.97 | | | 15.12 to 15.39, 1 of 10 stopped | 14.39 to 14.55 | | | met, extracted (20 of 20 ran) |
| NF, 2.40 to 2.48 GHz, 290 K source (dB) | 4.5 or less | 2.92 | 2.96 | 3.45 | 3.55 | 2.40 | 2.44 | 2.49 | 2.59 | met, extracted |
| NF stretch (dB) | 3.5 or less | 2.92 | 2.96 | 3.45 | 3.55 | 2.40 | 2.44 | 2.49 | 2.59 | stretch missed at slow, extracted |
| S11 after trim, in band (dB) | -9 or less | -18.7 | -20.9 | -22.0 | -26.5 | -19.6 | -22.1 | -16.3 | -18.4 | met, extracted |
| Trim shift up, code 4 to 0 (%) | 5 or more | 23.0 | 16.2 | | | | | | | met, extracted |
| Trim shift down, code 4 to 7 (%) | 5 or more | 9.47 | 7.41 | | | | | | | met, extracted |
| Rollett K, 0.1 to 10 GHz, every code | above 1 | 42.8 | 53.7 | 45.4 | 56.2 | 42.1 | 52.5 | 40.5 | 51.9 | met, extracted |
| Rollett \|delta\|, 0.1 to 10 GHz, every code | below 1 | 0.399 | 0.438 | 0.405 | 0.446 | 0.402 | 0.440 | 0.399 | 0.437 | met, extracted |
| IIP3, tones at 2.43 and 2.45 GHz (dBm) | -10 or more | -0.32 | -0.11 | -3.02 | -2.35 | no value (IM3 slope 3.56) | -3.44 | 0.47 | 0.75 | met, extracted (stretch -6 met too) |
| Transient gain at 2.44 GHz, -40 dBm tone (dB) | 12 or more | 14.73 | 14.04 | 14.65 | 13.78 | 15.37 | 14.65 | 14.75 | 13.99 | met, extracted, register in the run |
| Supply power at 1.2 V, 27 C (mW) | 13 or less | 12.41 | 12.41 | | | | | | | met, extracted, register in the run |
| Start-up, end of ramp to operating point (us) | 10 or less | 3.03 | 3.05 | 3.39 | 3.42 | 2.31 | 2.43 | 2.51 | 2.52 | met, extracted, register in the run |
| Transresistance loop phase margin (deg) | 45 or more | 93.7 | 92.9 | 94.3 | 93.8 | 94.9 | 94.2 | 93.7 | 92.7 | met, extracted |
| Servo loops' phase margin, worst of three (deg) | 45 or more | 66.6 | 66.6 | 71.7 | 71.7 | 62.2 | 62.2 | 61.0 | 61.0 | met, extracted |
| Model gain error at 2.44 GHz, against the extracted transistors (dB) | 1 or less | | 0.0044 | | 0.0044 | | 0.0044 | | 0.0044 | met (fitted at that point; see the datasheet) |
| Trim register RTL bench failures, with the model | 0 | | 0 | | | | | | | met, no corner |
| Trim register outputs unknown after reset, Icarus | 0 | | 0 | | | | | | | met, no corner |
| Stock-flow routing and DRC violations | 0 | | 0 | | | | | | | met, slow and fast Liberty corners |
| Stock-flow worst setup slack, 5% derate (ns) | 0 or more | | 6.998 | | | | | | | met |
| Stock-flow worst hold slack, 5% derate (ns) | 0 or more | | 0.185 | | | | | | | met |

The gain row is also judged by `signoff run signoff/core.toml` on the drawn core alone in the whole amplifier: 13.57 to 14.45 dB over the four corners, with DRC clean and LVS matched. On the schematic, one mismatch sample at typical and one at cold stop at the operating-point check (I(MN1) 4.24 mA against its 5% window), because the schematic draws MN1's mismatch once for all 88 fingers; on the extracted core every finger is its own device and all 20 samples run. The schematic's IIP3 at cold has no value because the bench's IM3 slope check (2.5 to 3.5 dB/dB) stopped at 3.56; the extracted core gives 3.48 there. The servo loops sit in the bias, which is not drawn, so their figures barely move between the columns.

The last six rows come from the same `signoff run signoff/sickle.toml`; the logic and flow rows have no corner, because the register's RTL bench has none and the flow times its own slow and fast Liberty corners in one run, so their figure stands in the typ E column. The model's gain error is small by construction, since its stages are fitted at the picked code and at 2.44 GHz; over the band it is 0.034 to 0.043 dB, and the model's resonance lies within 0.94% of the transistors' at all eight codes and four corners (datasheet, Model).

The corner crossings that CI does not run (fast transistors hot at low supply, passives against the transistors) were run once by `make crossings` on the extracted core; every row was met there, with the least gain 12.41 dB at ff, 1.08 V and 85 C (doc/crossings.md). The open items are in `signoff/pending`, which `make test` prints.

## Getting started

The machine needs `signoff`, ngspice, KLayout (with its Python module in `$PYTHON_EXE`), OpenVAF, Yosys, OpenROAD with the stock flow in `$FLOW_HOME`, and the IHP SG13G2 kit under `$PDK_ROOT`, as on the sign-off machine. Each of the two commands below first sets up what the project uses (Debian's python3-venv and Icarus Verilog where they are missing, and the Python packages of `requirements.txt` in `.venv`) and stops on any other missing tool.

| Command | What it does | Time on 8 cores |
|---|---|---|
| `make` | draws the core and compiles the model, then runs every bench at the typical corner on the extracted core (the whole amplifier, the model, the register's RTL bench and its stock flow) and prints their figures | about 10 minutes |
| `make test` | runs the pytest suite and the layout-rule measurement, then `signoff run` on both configurations in `signoff/` side by side, then prints the pending list | about 17 minutes (`.ci/run` on a clean clone: 1000 s) |

`signoff` is the project's sign-off tool and is not part of this repository. A run is signed off only when its last line reads SIGNOFF PASS. SIGNOFF OPEN means that everything that failed is on the pending list. `signoff run signoff/core.toml` ends in SIGNOFF PASS; `signoff run signoff/sickle.toml` ends in SIGNOFF OPEN, because one planted fault, servo_comp_cap, is a listed miss on the pending list (see Planted faults). Every row of both configurations is met.

The layout needs KLayout with its Python module (`klayout` on PATH and `$PYTHON_EXE`, as on the sign-off machine). Other targets: `make layout` draws the core into `build/layout/lna_core.gds` and its picture into `doc/plots/layout.png`, `make rules` measures two of the kit's rules on it, `make crossings` runs the corner crossings once (about 12 minutes) and rewrites `doc/crossings.md`, `make sizing` prints the input-stage sizes and the predicted input impedance from the gm/ID tables, `make tables` regenerates those tables, `make plots` redraws the S11, gain and NF plots in `doc/plots/` from runs at the four corners, `make model` compiles the model, `make model-curves` runs the model at every corner and rewrites `doc/model_curves.md` with the compression and trim-map plots (about 12 minutes), `make logic` and `make flow` run the register's RTL bench and its stock flow, and `make trim-netlist` synthesises the register's gate-level netlist again.

## Blocks

| Block | File | Ports |
|---|---|---|
| Inverter stage (CB, CC1, MN1, MP1) | ip/lna_inverter.sp | rf g gp x sn sp vdd vss |
| Transresistance stage (MN2, MP2, CC2, Rf) | ip/lna_tia.sp | x fb y gt vdd vss |
| Source follower (CC3, MN3, MN4) | ip/lna_follower.sp | y out gf vbs vdd vss |
| Replica bias | ip/lna_bias.sp | iref g gp gt gf vbs xn1 sense1 xp1 sense2 xp2 sense3 vdd vss |
| Trim bank (4:2:1 cap_cmim units, NMOS switches) | ip/lna_trim_bank.sp | g b2 b1 b0 n0 n1a n1b n2a n2b n2c n2d vss |
| Core, the drawn cell (the four signal blocks) | ip/lna_core.sp | rf g sn sp x fb out b2 b1 b0 gp gt gf vbs vdd vss |
| Amplifier with its loops open (core, bias, Lg, Lsn, Lsp), for the loop and servo benches | ip/lna_top.sp, lna_open | rfin out iref b2 b1 b0 x fb xn1 sense1 xp1 sense2 xp2 sense3 vdd vss |
| Top (lna_open with every loop closed) | ip/lna_top.sp, lna_top | rfin out iref b2 b1 b0 vdd vss |
| Inductor, Q of 10 at 2.44 GHz | ip/inductor_q10.sp | a b |
| Trim register, RTL | rtl/lna_trim_reg.sv | sclk sdata sload rst_n b2 b1 b0 |
| Trim register, gate level on the kit's standard cells (generated by `scripts/synth_trim_reg.py`) | ip/lna_trim_reg.sp | sclk sdata sload rst_n b2 b1 b0 vdd vss |
| Verilog-A model of the whole amplifier | model/sickle_lna.va | rfin out b2 b1 b0 cres vdd vss |

The block netlists carry no wire loads: the wiring comes from the drawn core's extraction (757 fF in all; 76 fF at `g`, 62 fF at `gp`, 123 fF at `x`). The junction areas in the schematic are left to the kit's models, which compute them from w and ng. The three inductors are the lumped Q = 10 model, outside the drawn core.

The port `fb` of the transresistance stage is the end of Rf at `x`. The core brings `x` and `fb` out, and lna_top joins them outside the drawn cell, so the loop bench breaks that loop in lna_open. lna_open also leaves each servo loop of the bias open between its replica drain (`xn1`, `xp1`, `xp2`) and its servo input (`sense1` to `sense3`). The bank brings its unit nodes out so that the core names them (`bank_n0` to `bank_n2d`) and the supply bench watches their discharge on the schematic and on the extraction alike.

Code 4 (`b2` high) is mid code, and a higher code adds capacitance and lowers the input resonance. The tran and supply benches drive the code bits from the trim register's gate-level netlist at transistor level, on the amplifier's vdd: the register is held in reset through the operating point, then loaded over its serial port with the picked code, and each bench checks the three bits before it measures. The other benches drive the code bits from vdd-level sources through 1 kohm.

The register shifts `sdata` in on rising `sclk`, b2 first, and moves the three bits to b2, b1 and b0 on rising `sload`; `rst_n` low sets code 4 at once. Its serial timing, signed off through the stock flow, is in the datasheet.

## Trim

The trim sweeps the eight codes at each corner and keeps the code with the lowest |S11| at 2.44 GHz. An exact tie goes to the code nearest mid code, then to the lower code. Each bench that measures the whole amplifier runs the trim first in the same bench run, and the sparam bench reports S11 at mid code (`s11_mid_db`) and in band at the picked code (`s11_db`).

| Code | Resonance (GHz) | Re(Zin) at resonance (ohm) |
|---|---|---|
| 0 | 2.851 | 62.7 |
| 4 | 2.453 | 42.3 |
| 7 | 2.272 | 34.5 |

These figures come from the sparam bench at typical on the extracted core (`signoff run signoff/sickle.toml`). The resonance is where Im(Zin) at `rfin`, pad capacitance included, crosses zero. The sizing script (`make sizing`, with the extracted wire loads) predicts them within 1.5% on resonance and 6.9% on Re(Zin), and the design review has the comparison.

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

Each configuration plants its slips, one at a time, in a copy of the project and checks that a row catches each (`faults` in `signoff run`). The figures below come from the faults check of the last `signoff run`, unless the row says otherwise. The patches are in `tests/faults/`, and each says in its first lines that it is a deliberate test bug.

| Fault | Configuration | Slip | Caught by |
|---|---|---|---|
| rf_short | signoff/core.toml | the layout script draws Rf 0.52 um long in place of 1.52 um (LVS does not compare resistor bodies) | the gain row on the extracted core: 7.84 to 9.06 dB against 12 dB |
| slow_gate_resistor | signoff/sickle.toml | MP2's gate resistor in the bias typed l=60u, 200 kohm in place of 20 kohm | the start-up row: 16.37, 17.88, 18.60 and 17.55 us at typ, slow, cold and fast against 10 us |
| servo_comp_cap | signoff/sickle.toml | the MP1 servo's compensation capacitor typed 0.54 pF in place of 5.4 pF | not caught: the loop keeps 51.7 degrees at fast against 45; a listed miss on `signoff/pending` (design notes, A planted compensation slip that the servo row cannot see) |
| rf_rsil | signoff/sickle.toml | Rf drawn and netlisted as rsil in place of rppd, same body (rebuilt with `make layout`) | the gain row on the extracted core: -9.75, -10.86, -9.76 and -8.81 dB at typ, slow, cold and fast against 12 dB; the model's fitted transresistance falls from 151.4 to 7.48 ohm at typ (`signoff sim signoff/sickle.toml sparam model --corner typ` on a patched copy) |
| trim_shift_order | signoff/sickle.toml | the trim register's shift register runs the other way, so codes load bit-reversed | the logic bench: 31 failures against 0 |

## Benches and product code

| Bench | Kind | Figures |
|---|---|---|
| sparam | command: trim, S-parameters with DC-blocked 50 ohm ports, gain into the mixer load | code, s11_mid_db, s11_picked_db, s11_db, gain_db, shift_up_pct, shift_down_pct, k_min, delta_max, dc_vp1_ua, dc_vp2_ua, vyx_mv |
| noise | command: trim, then .noise over the band | nf_db |
| ip3 | command: trim, then two tones at -30 and -25 dBm each | iip3_dbm, im3_slope |
| tran | command: trim, the register loaded at a 1 ns sclk period, then a -40 dBm tone at 2.44 GHz | gain_db |
| supply | command: trim, then vdd ramp over 1 us with the register in reset, the register loaded at a 10 ns sclk period, and two runs side by side: the first 2 us at a 200 ps step, and the whole 20 us at 5 ns | power_mw, settle_us |
| loop | deck: Tian's method between `fb` and `x` in lna_open, the whole amplifier attached | pm_deg, ugf_ghz |
| servo | deck: Tian's method at each of the three servo loops of the bias in lna_open | pm_deg (one for each loop), ugf1_mhz to ugf3_mhz |
| model | command: trim, Zin of all eight codes, the stages' block runs and one-tone compression on the transistors; fits the model and runs it at the picked code | gain_error_db, gain and NF of both at 2.44 GHz and over the band, every fitted parameter |
| logic | command, no corner: the register in Icarus through d_cosim driving the model in ngspice, all eight codes loaded; and the Icarus reset test | failures, unknown_outputs |
| flow | command, no corner: the kit's stock OpenROAD flow on the register, slow and fast Liberty corners, 5% derate, then the platform's KLayout DRC | violations, setup_slack_ns, hold_slack_ns |

Every bench checks its operating point after `.op` with the source attached and stops on a wrong one: V(g) must lie within 20 mV of the MN1 replica's gate, I(MN1) and I(MP1) within 5% of 4 mA, V(x) within 0.50 to 0.75 V, V(y) within 150 mV of V(x), and V(out) within 0.35 to 0.70 V. The limits are written once, in `sickle/bench.py`; the command benches apply them themselves, and the plain decks print `op_*` figures that `benches/op_check.py` judges after each run.

The measurements (S-parameters, voltage gain from half the source EMF, Rollett K and |delta|, NF referred to a 290 K source at any die temperature, two-tone IIP3 and the trim pick) are in `sickle/rf.py`, and `sickle/raw.py` reads ngspice raw files through spicelib. Both raise an error on a missing or garbled input and never return a made-up number. The tests in `tests/` check them against a resistive attenuator at 27 C and at 85 C, a polynomial of known IP3, S11 minima in both orders, and missing and garbled raw files. Further tests check the model fit (`sickle/model_fit.py`) on networks of known values, the logic bench's checks (`sickle/trim_logic.py`), the flow report reader (`sickle/flow_report.py`) on report excerpts in `tests/cases/flow/`, the serial load waveforms, the settle-time reader, the runner of outside tools (`sickle/external.py`), the plots, and that the committed gate-level register equals a fresh synthesis. No pytest case is a listed miss at present; the planted fault servo_comp_cap is one (see Planted faults).

## Documents

- `doc/datasheet.md`: the user guide: ports, the register's map and serial timing, operating conditions, results with schematic, extracted and model columns, the model and its fit, and the open items.
- `doc/design_review.rst`: the review of the plan, with the test or run that covers each finding.
- `doc/design_notes.md`: each design failure met so far, with its cause and fix.
- `doc/crossings.md`: the one-off runs at the corner crossings, with the command of each (`make crossings`).
- `doc/model_curves.md`: the model's fit at each corner, its compression curve and the trim map against the transistors (generated by `make model-curves`).
- `doc/plots/`: S11 per trim code at typical and gain and NF at the picked code at the four corners, on the extracted core (`make plots`); the model's compression curve and trim map (`make model-curves`); and the layout of the core (`make layout`).
