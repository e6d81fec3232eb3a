# sickle-front

sickle-front is a 2.4 GHz low-noise amplifier for the receiver of a wearable patch radio, on IHP SG13G2 with sg13_lv devices at 1.2 V. An NMOS and a PMOS in parallel form the transadmittance stage, each with its own source inductor, behind a series gate inductor. A shunt-feedback transresistance stage and a source follower drive the passive mixer's switch input. A 3-bit capacitor bank on the gate node trims the input match, and a replica bias sets both halves from the 100 uA reference.

```
 50 ohm      rfin         rf          g
 source --+---- Lg ---+-- CB --+------+------------------------+
          |   (Q 10)           |      |                        |
        100 fF            trim bank   CC1 -- gp               20 kohm rhigh -- replica bias
        pad+ESD          (b2 b1 b0)    |                          (servoed replicas of MN1, MP1, MP2)
                               |       |
                       vss - Lsn - MN1   MP1 - Lsp - vdd
                                   |     |
                                   +--x--+
                                      |
                    transresistance stage (MN2, MP2, Rf = 185 ohm)
                                      |
                                      y -- CC3 -- follower (MN3, sink MN4) -- out -- 250 fF || 2 kohm
```

## Results

Every figure below comes from one run of `signoff run signoff/sickle.toml` on the schematic (hand-written SPICE of every block on the kit's transistors, with estimated wire loads). Nothing has been drawn or extracted yet, so no figure is from an extracted layout, and none is from the model, which does not exist yet. The whole-circuit figures are taken at the trim code that the bench picks at that corner.

| Row | Limit | typ | slow | cold | fast | Status |
|---|---|---|---|---|---|---|
| Voltage gain, 2.40 to 2.48 GHz (dB) | 12 or more | 13.51 | 13.54 | 14.15 | 13.53 | met, schematic |
| Gain under mismatch, 10 samples at typ and at cold (dB) | 12 or more | 13.30 to 13.70 | | 14.10 to 14.32 | | open: 4 of 20 samples stop at the operating-point check |
| NF, 2.40 to 2.48 GHz, 290 K source (dB) | 4.5 or less | 3.11 | 3.58 | 2.60 | 2.69 | met, schematic |
| NF stretch (dB) | 3.5 or less | 3.11 | 3.58 | 2.60 | 2.69 | missed at slow (stretch) |
| S11 after trim, in band (dB) | -9 or less | -28.6 | -25.2 | -23.2 | -22.7 | met, schematic |
| Trim shift up, code 4 to 0 (%) | 5 or more | 20.6 | | | | met, schematic |
| Trim shift down, code 4 to 7 (%) | 5 or more | 8.97 | | | | met, schematic |
| Rollett K, 0.1 to 10 GHz, every code | above 1 | 59.1 | 61.9 | 57.0 | 56.6 | met, schematic |
| Rollett \|delta\|, 0.1 to 10 GHz, every code | below 1 | 0.408 | 0.412 | 0.410 | 0.412 | met, schematic |
| IIP3, tones at 2.43 and 2.45 GHz (dBm) | -10 or more | 1.97 | -0.19 | -1.35 | 2.53 | met, schematic (stretch -6 met too) |
| Transient gain at 2.44 GHz, -40 dBm tone (dB) | 12 or more | 13.71 | 13.74 | 14.37 | 13.72 | met, schematic |
| Supply power at 1.2 V, 27 C (mW) | 13 or less | 12.78 | | | | met, schematic |
| Start-up, end of ramp to operating point (us) | 10 or less | 2.77 | 3.16 | 3.78 | 2.18 | met, schematic |
| Transresistance loop phase margin (deg) | 45 or more | 93.4 | 93.5 | 93.5 | 93.4 | met, schematic |
| Model gain error (dB) | 1 or less | | | | | open: the model is not built yet |

The rows that the requirements judge on extracted transistors (gain, NF, S11, trim, K and delta) are met on the schematic only. They stay open on the pending list until the core is drawn and extracted. The full list of open items is `signoff/pending`, which `make test` prints.

## Getting started

The machine needs `signoff`, ngspice and the IHP SG13G2 kit under `$PDK_ROOT`. Each of the two commands below first sets up what the project uses (Debian's python3-venv where it is missing, and the Python packages of `requirements.txt` in `.venv`).

| Command | What it does | Time on 8 cores |
|---|---|---|
| `make` | runs every bench of the whole amplifier at the typical corner and prints its figures | about 1 minute |
| `make test` | runs the pytest suite, then `signoff run` on each configuration in `signoff/`, then prints the pending list | about 2 minutes |

`signoff` is the project's sign-off tool and is not part of this repository. A run is signed off only when its last line reads SIGNOFF PASS. SIGNOFF OPEN means that everything that failed is on the pending list, which is the state of this first cut.

Other targets: `make sizing` prints the input-stage sizes and the predicted input impedance from the gm/ID tables, `make tables` regenerates those tables, and `make plots` redraws the plots in `doc/plots/` from the typical-corner runs.

## Blocks

| Block | File | Ports |
|---|---|---|
| Inverter stage (CB, CC1, MN1, MP1) | ip/lna_inverter.sp | rf g gp x sn sp vdd vss |
| Transresistance stage (MN2, MP2, CC2, Rf) | ip/lna_tia.sp | x fb y gt vdd vss |
| Source follower (CC3, MN3, MN4) | ip/lna_follower.sp | y out gf vbs vdd vss |
| Replica bias | ip/lna_bias.sp | iref g gp gt gf vbs vdd vss |
| Trim bank (4:2:1 cap_cmim units, NMOS switches) | ip/lna_trim_bank.sp | g b2 b1 b0 vss |
| Core (the four signal blocks) | ip/lna_core.sp | rf g sn sp out b2 b1 b0 gp gt gf vbs vdd vss |
| Top (core, bias, Lg, Lsn, Lsp) | ip/lna_top.sp | rfin out iref b2 b1 b0 vdd vss |
| Inductor, Q of 10 at 2.44 GHz | ip/inductor_q10.sp | a b |

Estimated wire loads are plain capacitors in each block, and the junction areas are left to the kit's models, which compute them from w and ng. The three inductors are the lumped Q = 10 model, outside the core that will be drawn.

The port `fb` of the transresistance stage is the end of Rf at `x`. The core ties it to `x`, and the loop bench breaks the loop there.

Code 4 (`b2` high) is mid code, and a higher code adds capacitance and lowers the input resonance. The bench drives the code bits from vdd-level sources through 1 kohm.

## Trim

The trim sweeps the eight codes at each corner and keeps the code with the lowest |S11| at 2.44 GHz. An exact tie goes to the code nearest mid code, then to the lower code. Each bench that measures the whole amplifier runs the trim first in the same bench run, and the sparam bench reports S11 at mid code (`s11_mid_db`) and in band at the picked code (`s11_db`).

| Code | Resonance (GHz) | Re(Zin) at resonance (ohm) |
|---|---|---|
| 0 | 2.931 | 77.9 |
| 4 | 2.431 | 48.8 |
| 7 | 2.213 | 38.6 |

These figures come from the sparam bench at typical on the schematic (`signoff run signoff/sickle.toml`). The resonance is where Im(Zin) at `rfin`, pad capacitance included, crosses zero. The sizing script (`make sizing`) predicts them within 1.6% on resonance and 2.3% on Re(Zin), and the design review has the comparison.

## Benches and product code

| Bench | Kind | Figures |
|---|---|---|
| sparam | command: trim, S-parameters with DC-blocked 50 ohm ports, gain into the mixer load | code, s11_mid_db, s11_picked_db, s11_db, gain_db, shift_up_pct, shift_down_pct, k_min, delta_max, dc_vp1_ua, dc_vp2_ua, vyx_mv |
| noise | command: trim, then .noise over the band | nf_db |
| ip3 | command: trim, then two tones at -30 and -25 dBm each | iip3_dbm, im3_slope |
| tran | command: trim, then a -40 dBm tone at 2.44 GHz | gain_db |
| supply | deck: vdd ramp over 1 us, then idle | power_mw, settle_us |
| loop | deck: Tian's method between `fb` and `x`, the whole amplifier attached | pm_deg, ugf_ghz |

Every bench checks its operating point after `.op` with the source attached and stops on a wrong one: V(g) must lie within 20 mV of the MN1 replica's gate, and I(MN1) and I(MP1) within 5% of 4 mA.

The measurements (S-parameters, voltage gain from half the source EMF, Rollett K and |delta|, NF referred to a 290 K source at any die temperature, two-tone IIP3 and the trim pick) are in `sickle/rf.py`, and `sickle/raw.py` reads ngspice raw files through spicelib. Both raise an error on a missing or garbled input and never return a made-up number. The tests in `tests/` check them against a resistive attenuator at 27 C and at 85 C, a polynomial of known IP3, S11 minima in both orders, and missing and garbled raw files. No test case is a listed miss at present.

## Documents

- `doc/design_review.rst`: the review of the plan, with the test or run that covers each finding.
- `doc/design_notes.md`: each design failure met so far, with its cause and fix.
- `doc/plots/`: S11 per trim code, and gain and NF at the picked code, both at typical on the schematic (`make plots`).
