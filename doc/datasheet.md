# sickle-front 2.4 GHz LNA datasheet

sickle-front is a low-noise amplifier for the 2.40 to 2.48 GHz band, built for the receiver of a wearable patch radio on IHP SG13G2 with sg13_lv devices at 1.2 V. It drives the switch input of a passive mixer directly. An NMOS and a PMOS in parallel form the transadmittance stage, each with its own source inductor, behind a series gate inductor. A shunt-feedback transresistance stage and a source follower come after it. A replica bias sets both input halves from a 100 uA reference, and a 3-bit capacitor bank on the gate node lets you trim the input match. The bank is set by a small trim register (lna_trim_reg) that you load over a three-wire serial port.

## Block diagram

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

The core (inverter stage, trim bank, transresistance stage, follower and their coupling capacitors) is one drawn cell. The three inductors and the replica bias lie outside it. The inductors are simulated as a lumped model with a Q of 10 at 2.44 GHz, because the PDK has no inductor model.

## Ports

### lna_top

| Port | Direction | Description |
|---|---|---|
| rfin | input | RF input, to the antenna side through the pad. Lg is placed between `rfin` and the core. |
| out | output | RF output to the mixer's switch input, DC-coupled at about 0.55 V at typical |
| iref | input | bias reference, 100 uA into the pin |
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

## Operating conditions

| Parameter | Value |
|---|---|
| Supply (vdd) | 1.08 to 1.32 V, 1.2 V typical |
| Die temperature | -20 to 85 C |
| Reference current (iref) | 100 uA |
| Source | 50 ohm behind 100 fF of pad and ESD capacitance |
| Load | 250 fF in parallel with 2 kohm (the mixer's switch input) |
| Band | 2.40 to 2.48 GHz |

The figures below are simulated at four corners: typical (tt, 1.20 V, 27 C), slow (ss, 1.08 V, 85 C, passives wcs), cold (ss, 1.08 V, -20 C, passives wcs) and fast (ff, 1.32 V, -20 C, passives bcs).

## Results

Each figure is taken at the trim code that the testbench picks at that corner. Every corner has a schematic column (S), an extracted column (E) and a model column (M).

- E: `signoff run signoff/sickle.toml`, which simulates lna_core from its extracted layout (capacitance only) with the bias, the inductors and, in the transient and supply testbenches, the trim register at transistor level.
- S: `signoff sim signoff/sickle.toml sparam noise tran ip3 supply loop servo --schematic`, the same testbenches on the hand-written netlists of the core, run before the trim register went into the transient and supply testbenches: in this column the code bits come from ideal sources through 1 kohm in every row.
- M: the Verilog-A model fitted at that corner by the `model` testbench. Gain and NF over the band come from `signoff sim signoff/sickle.toml model --corner typ,slow,cold,fast` (figures `gain_band_model_db` and `nf_band_model_db`); the trim shifts, IIP3 and transient gain come from `make model-curves` (see Model below). A dash marks a row that the model does not describe: it has no reverse path (so Rollett K is unbounded), no supply ramp and no loops.

| Row | Limit | typ S | typ E | typ M | slow S | slow E | slow M | cold S | cold E | cold M | fast S | fast E | fast M |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| Voltage gain, 2.40 to 2.48 GHz (dB) | 12 or more | 14.55 | 13.85 | 13.81 | 14.46 | 13.57 | 13.53 | 15.18 | 14.45 | 14.41 | 14.59 | 13.80 | 13.76 |
| NF, 2.40 to 2.48 GHz, 290 K source (dB) | 4.5 or less | 2.92 | 2.96 | 2.93 | 3.45 | 3.55 | 3.51 | 2.40 | 2.44 | 2.42 | 2.49 | 2.59 | 2.57 |
| S11 after trim, in band (dB) | -9 or less | -18.7 | -20.9 | - | -22.0 | -26.5 | - | -19.6 | -22.1 | - | -16.3 | -18.4 | - |
| Trim shift up, code 4 to 0 (%) | 5 or more | 23.0 | 16.2 | 15.5 | | | | | | | | | |
| Trim shift down, code 4 to 7 (%) | 5 or more | 9.47 | 7.41 | 7.71 | | | | | | | | | |
| Rollett K, 0.1 to 10 GHz, every code | above 1 | 42.8 | 53.7 | - | 45.4 | 56.2 | - | 42.1 | 52.5 | - | 40.5 | 51.9 | - |
| Rollett \|delta\|, 0.1 to 10 GHz, every code | below 1 | 0.399 | 0.438 | - | 0.405 | 0.446 | - | 0.402 | 0.440 | - | 0.399 | 0.437 | - |
| IIP3, tones at 2.43 and 2.45 GHz (dBm) | -10 or more | -0.32 | -0.11 | -0.73 | -3.02 | -2.35 | | no value | -3.44 | | 0.47 | 0.75 | |
| Transient gain at 2.44 GHz, -40 dBm tone (dB) | 12 or more | 14.73 | 14.04 | 14.01 | 14.65 | 13.78 | | 15.37 | 14.65 | | 14.75 | 13.99 | |
| Supply power at 1.2 V, 27 C (mW) | 13 or less | 12.41 | 12.41 | - | | | | | | | | | |
| Start-up, end of ramp to operating point (us) | 10 or less | 3.03 | 3.05 | - | 3.39 | 3.42 | - | 2.31 | 2.43 | - | 2.51 | 2.52 | - |
| Transresistance loop phase margin (deg) | 45 or more | 93.7 | 92.9 | - | 94.3 | 93.8 | - | 94.9 | 94.2 | - | 93.7 | 92.7 | - |
| Servo loops' phase margin, worst of three (deg) | 45 or more | 66.6 | 66.6 | - | 71.7 | 71.7 | - | 62.2 | 62.2 | - | 61.0 | 61.0 | - |
| Model gain at 2.44 GHz against the extracted transistors (dB) | 1 or less | | 0.0044 | | | 0.0044 | | | 0.0044 | | | 0.0044 | |

The model's IIP3 and transient gain were computed at typical only. The S11 row has no model figure because the model testbench does not compute S11 over the band; the model's S11 at 2.44 GHz for every code is in the trim map below.

The schematic's IIP3 at cold has no value because the testbench's IM3 slope check (2.5 to 3.5 dB/dB) stopped at 3.56. Under device mismatch (10 fixed-seed samples at typical and 10 at cold, `signoff run signoff/sickle.toml`) the extracted core gives 13.79 to 13.97 dB at typical and 14.39 to 14.55 dB at cold, against 12 dB. The NF stretch goal of 3.5 dB is missed at slow (3.55 dB extracted); it gates nothing.

The register's supply current is part of the power row. With the code bits driven from ideal sources (the sign-off run before the register went in), the extracted transient gains were 14.04, 13.78, 14.65 and 13.99 dB and the start-up times 3.05, 3.43, 2.44 and 2.52 us, within 0.01 dB and 0.01 us of the figures with the register.

### Plots

S11 per trim code at typical on the extracted core:

![S11 per trim code](plots/s11_codes.png)

Voltage gain and NF from 2.3 to 2.6 GHz at the picked code, at each of the four corners on the extracted core. The shaded strip is the band, and the dashed lines are the 12 dB gain and 4.5 dB NF limits. `make plots` redraws both plots from runs of the sparam and noise testbenches.

![Gain and NF at four corners](plots/gain_nf.png)

The drawn core, lna_core, 265.3 by 154.1 um (`make layout`, which draws `build/layout/lna_core.gds` and this picture from it):

![Drawn core](plots/layout.png)

The model's compression curve and trim map are in Model below.

## Model

`model/sickle_lna.va` is a Verilog-A model of the whole amplifier for system simulation in place of the transistors. `make model` compiles it with OpenVAF into `build/model/sickle_lna.osdi`. In ngspice, load it with `pre_osdi build/model/sickle_lna.osdi` in the `.control` block (or `osdi` in `.spiceinit`), and place it as

```
.model lna_fit sickle_lna gm=48.32m rt=151.4 ...
nlna rfin out b2 b1 b0 cres vdd vss lna_fit
```

| Terminal | Description |
|---|---|
| rfin | RF input, Lg included: connect the source and the pad capacitance directly |
| out | output, a 1 ohm source at `vout_dc` (scaled with vdd) plus the signal |
| b2, b1, b0 | trim code; each bit is decided smoothly at vdd/2 |
| cres | a voltage equal to the code's resonating capacitance in pF, for the logic testbench |
| vdd, vss | supply; the model draws `idd` scaled with vdd |

The model reads as its equations:

- Input: the series RLC of the gate node, Zin = r_in (c0 / C)^r_exp + j w l_in + 1 / (j w C), with C = c0 + b2 c_b2 + b1 c_b1 + b0 c_b0. The resistance falls as the code adds capacitance, as the transistors' does (see Input impedance per trim code).
- Transconductor: i_x = gm (vip3 / 2) tanh(2 v_g / vip3), whose cubic term puts the two-tone IIP3 at a gate amplitude of vip3.
- Transresistance stage: v_y = i_x rt / (1 + j f / ft).
- Follower: v_out = af v_y / (1 + j f / fo).
- Noise: a series input noise voltage vn (white) and the thermal noise of Rf at y.

The `model` testbench fits every parameter at each corner from block simulations of the transistors, with the extracted core, at the code that the trim picks:

| Parameter | Fitted from | typ | slow | cold | fast |
|---|---|---|---|---|---|
| picked code | trim sweep | 3 | 3 | 3 | 4 |
| c0 (fF) | Zin at `rfin` of all eight codes, 2.0 to 3.2 GHz | 724.5 | 756.5 | 719.0 | 697.4 |
| c_b2, c_b1, c_b0 (fF) | the same sweep | 190.9, 94.9, 47.5 | 223.3, 111.0, 55.5 | 227.1, 112.9, 56.4 | 160.8, 79.9, 40.0 |
| l_in (nH) | the same sweep | 4.792 | 4.793 | 4.786 | 4.803 |
| r_in (ohm), r_exp | the same sweep | 64.73, 1.785 | 65.84, 1.676 | 65.46, 1.649 | 63.56, 1.882 |
| gm (mS) | stage current into `x` held at AC ground, against the model's gate voltage | 48.32 | 49.48 | 49.34 | 46.17 |
| rt (ohm), ft (GHz) | a current fed into `x`, voltage at y | 151.4, 2.157 | 161.5, 1.975 | 164.7, 2.032 | 140.1, 2.413 |
| af, fo (GHz) | out against y in the same run | 0.730, 5.69 | 0.724, 5.85 | 0.725, 6.68 | 0.743, 5.33 |
| vip3 (mV) | one-tone gain at -40 and -15 dBm, transient | 425.5 | 272.8 | 239.6 | 503.7 |
| vn (nV/rtHz) | noise at `out` with a current source at `x` | 0.842 | 0.956 | 0.738 | 0.771 |
| vout_dc (V) | operating point of `out` | 0.550 | 0.426 | 0.384 | 0.682 |

The figures come from `signoff run signoff/sickle.toml` (model testbench, each corner). gm is fitted against the model's own gate voltage, so it takes in the part of the input network that the series RLC leaves out; the transistors' own gate transconductance is 29.4 mS at typical. The model's defaults are the typical fit. `idd` is not fitted: its default, 10.34 mA, is the typical supply current.

### How well it agrees

| Check | typ | slow | cold | fast | Run |
|---|---|---|---|---|---|
| Gain at 2.44 GHz, transistors / model (dB) | 14.05 / 14.04 | 13.78 / 13.78 | 14.65 / 14.65 | 13.99 / 13.99 | `signoff run signoff/sickle.toml` |
| Gain error at 2.44 GHz (dB), limit 1 | 0.0044 | 0.0044 | 0.0044 | 0.0044 | the same |
| Least gain over the band, transistors / model (dB) | 13.85 / 13.81 | 13.57 / 13.53 | 14.45 / 14.41 | 13.80 / 13.76 | `signoff sim signoff/sickle.toml model --corner typ,slow,cold,fast` |
| Largest gain error over the band (dB) | 0.043 | 0.039 | 0.034 | 0.042 | the same |
| NF at 2.44 GHz, transistors / model (dB) | 2.91 / 2.92 | 3.48 / 3.50 | 2.40 / 2.41 | 2.55 / 2.57 | `signoff run signoff/sickle.toml` |
| Largest NF over the band, transistors / model (dB) | 2.96 / 2.93 | 3.55 / 3.51 | 2.44 / 2.42 | 2.59 / 2.57 | `signoff sim signoff/sickle.toml model --corner typ,slow,cold,fast` |
| Input resonance, all eight codes | within 0.94% | | | | `make model-curves` |
| Re(Zin) at resonance, all eight codes (ohm) | model -2.0 to +4.1 from the transistors | | | | `make model-curves` |
| S11 at 2.44 GHz, all eight codes | within 1.1 dB, except 1.8 dB at slow code 3 (-29.7 against -31.5 dB, a deep null) | | | | `make model-curves` |
| IIP3 at typical, transistors / model (dBm) | -0.11 / -0.73 | | | | ip3 testbench and `make model-curves` |

Read the gain error with care: the stage parameters are fitted at the picked code and at 2.44 GHz, so the model gives the transistors' gain there nearly by construction, and the 0.0044 dB shows that the fit chain is consistent, not that the model predicts. The checks that the fit does not fix are the gain and NF over the band, the input network at the seven codes other than the picked one, and the two-tone IIP3 (the third-order term is fitted to one-tone compression). ngspice's `.noise` sees the model's `white_noise` sources; the testbench checks that the model's NF is no lower than its input noise alone gives.

The model's input 1 dB compression point is -10.2 dBm at typical. Above about -15 dBm it extrapolates the tanh of the fit: the transistors' P1dB was not simulated.

![Compression](plots/compression.png)

The trim map gives each corner's resonance and Re(Zin) for all eight codes, transistors as points and the model as lines (`make model-curves`, which also writes the tables in `doc/model_curves.md`):

![Trim map](plots/trim_map.png)

## Logic

The trim register's RTL, `rtl/lna_trim_reg.sv`, is checked by the `logic` testbench in `signoff run signoff/sickle.toml`:

- a self-checking bench in ngspice with the register in Icarus through d_cosim, driving the model's code inputs. It loads each of the eight codes in turn, checks the register's outputs just before each strobe (still the previous code) and after it (the new code), and checks that the model's resonating capacitance (`cres`) rises by one code step at each load: 0.7245 pF at code 0 to 1.0578 pF at code 7 in steps of 47.4 to 48.5 fF. Failures: 0.
- the reset test in Icarus, which checks every output after reset and counts any X or Z: 0.

The model in the logic bench keeps its default, typical parameters, so the bench has no corner. Through the stock flow (`flow` testbench, same run) the register synthesises to 6 flip-flops (sg13g2_dfrbpq_1) and 2 inverters, to which the flow adds input buffers and a clock tree for each of sclk and sload, on a 142 by 145 um die (the power ring needs a 100 um core); it has no routing or DRC violation, a worst setup slack of 6.998 ns and a worst hold slack of 0.185 ns over the slow and fast corners. The DRC is the platform's deck with its density rules left out: on a die this small the 15 density results are die-level fill rules, which the register's placement inside a larger chip decides.


## Input impedance per trim code

The trim bank moves the input resonance, and with it Re(Zin). The predicted values come from `make sizing`, which solves the full small-signal input network from the gm/ID tables with the extracted wire loads, at typical. It solves Lg for a code-4 resonance at 2.44 GHz (6.35 nH), while the amplifier uses 6.0 nH. The simulated values are the transistors' at typical on the extracted core, from the model testbench's Zin sweep of all eight codes (`make model-curves`); at codes 0, 4 and 7 they equal the sparam testbench's figures in `signoff run signoff/sickle.toml` (`f0_code*_ghz`, `rezin_code*_ohm`). The model values are the typical model's, from the same command. The resonance is where Im(Zin) at `rfin`, pad capacitance included, crosses zero. The prediction is within 1.5% on resonance and 6.9% on Re(Zin); it reads low on Re(Zin) at every code.

| Code | Predicted resonance (GHz) | Simulated resonance (GHz) | Model resonance (GHz) | Predicted Re(Zin) (ohm) | Simulated Re(Zin) (ohm) | Model Re(Zin) (ohm) |
|---|---|---|---|---|---|---|
| 0 | 2.885 | 2.851 | 2.829 | 58.4 | 62.7 | 65.6 |
| 1 | 2.745 | 2.725 | 2.714 | 52.3 | 56.0 | 58.4 |
| 2 | 2.627 | 2.621 | 2.615 | 47.5 | 50.5 | 52.3 |
| 3 | 2.529 | 2.530 | 2.529 | 43.5 | 46.1 | 47.3 |
| 4 | 2.440 | 2.453 | 2.450 | 40.2 | 42.3 | 42.8 |
| 5 | 2.365 | 2.386 | 2.381 | 37.4 | 39.4 | 39.1 |
| 6 | 2.298 | 2.326 | 2.319 | 35.0 | 36.8 | 35.8 |
| 7 | 2.239 | 2.272 | 2.261 | 33.0 | 34.5 | 33.0 |

Re(Zin) falls as the code rises, because the bank's capacitance is shunt capacitance at the gate node and divides Re(Zin) as Cgd does in the Cgd-aware form below.

## Changes from the 0.35 um symmetric amplifier

The design follows the symmetric amplifier of *Some Design Aspects on RF CMOS LNAs and Mixers* (Stenman, Lund University, 2001), chapter 2: an inverter with inductive source degeneration (sections 2.2.2 and 2.4), followed by a transresistance stage (section 2.5) and a voltage follower (section 2.6). That design was simulated in a 0.35 um process at 1.8 GHz with a 2.5 to 3 V supply, and section 2.7.2 with Table 2.4 gives its results. The changes below carry it to SG13G2 at 1.2 V and 2.44 GHz.

| Change | 0.35 um design | This design | Reason |
|---|---|---|---|
| Source inductors | one coupled pair in a transformer layout (sections 2.2.2 and 2.2.4) | two separate, uncoupled inductors, Lsn to vss and Lsp to vdd, 3.46 nH each | The PDK has no inductor model, so a coupling factor could not be simulated or verified. Each inductor is sized for its own half of the inverter. |
| Second stage | tuned common-gate current follower with an LC tank (section 2.5) | shunt-feedback transresistance stage (MN2, MP2, Rf = 210 ohm) | A complementary current follower cannot be stacked on the inverter (section 2.2.3), so it needs its own current in either form. The feedback stage needs no fourth inductor, its gain is set by Rf rather than by a tank's Q, and its input impedance stays near 23 - 8j ohm at typical, which keeps the Miller factor on the inverter's Cgd low. Section 2.7.2 reports that a large tank resistance raised the current follower's input impedance and cost gain. |
| Input DC block and bias | outside the small-signal analysis (section 2.2.3 mentions individual biasing of the two transistors) | CB (5.0 pF) between `rf` and `g`, and a replica bias that sets each half's gate through 20 kohm rhigh resistors | The 50 ohm source is a DC path to ground through Lg. The replicas, each held by a servo loop, set 4 mA in each half from the 100 uA reference at every corner. |
| Trim bank | none | 3-bit cap_cmim bank on `g`, switched by sg13_lv NMOS | The gate node's capacitance includes Miller-scaled Cgd and wiring, which moved the resonance by about 10% between the schematic and the extracted core. The bank moves the resonance by 16.2% up and 7.41% down from mid code on the extracted core at typical. |
| Follower | DC-coupled common-drain follower on the tank (section 2.6) | follower AC-coupled by CC3 (2.0 pF), with its gate biased separately | At 1.2 V a DC-coupled follower would put `out` one VGS below `y` (0.61 V at typical), which leaves its current sink no room. AC coupling lets the bias put `out` at 0.38 to 0.68 V over the corners. |
| Re(Zin) design form | Rin = gm Ls / (Cgs (1 + Cgd/Cgs)^2), equation 2.66 and 2.116 | the full small-signal input network, with the equation printed as a reference column | Cgd is about 0.55 of Cgs in this PDK, mostly overlap, and the transresistance stage multiplies it by about 2.7. With w gm Ls near 2.3 the simple form was 30% off. |

Section 2.4.1.3 already warns that Cgd can reach 1/5 to 1/7 of Cgs in smaller processes and lower Rin by up to 30%. In SG13G2 the ratio is larger still, so the design sizes on the whole network. Table 2.4 reports a simulated gain of 28.4 dBV and an IP3 of -18.7 dBm for the 0.35 um symmetric amplifier. This design gives 13.57 to 14.45 dB from half the source EMF and an IIP3 of -3.44 dBm or more on the extracted core. Because the two gains are defined differently, compare them only as an indication.

## Open items

| Item | Reason |
|---|---|
| Planted fault servo_comp_cap is not caught | The MP1 servo's compensation capacitor typed 0.54 pF in place of 5.4 pF leaves that loop at 51.7 degrees at fast, above the 45 degrees of the servo row, so no row sees it. It stays a listed miss in `signoff/pending`. |
| NF stretch goal (3.5 dB) at slow | The extracted core gives 3.55 dB at slow. The stretch goal gates nothing. |
| Density rules of the register's DRC | The flow's DRC runs the platform's deck without its density rules: on the register's own small die they are die-level fill results that the chip around it decides. |
| rst_n low pulse width | The flow's constraints time no low pulse on rst_n; the 10 ns in the serial timing table is a recommendation. |
| Model transistor P1dB, model band S11 | The model's P1dB (-10.2 dBm) lies beyond the -15 dBm to which its third-order term is fitted, and no transistor P1dB was simulated. The model testbench computes no in-band S11 of the model. |
| Model supply current | `idd` is the typical supply current at every corner; it is not fitted. |
