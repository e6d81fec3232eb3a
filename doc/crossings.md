# Corner crossings

The sign-off corners in signoff/sickle.toml move the transistors, the supply, the temperature and the passives together. The crossings are the combinations that the specification's ranges also allow but that CI does not run. They are the fast transistors hot at low supply, and the passives at the opposite extreme to the transistors. Slow and cold is the CI corner `cold` already. Each block's shortest bench runs once at each crossing, outside CI, before the corners count as closed.

| Crossing | Options | Process | Supply | Temperature | Passives |
|---|---|---|---|---|---|
| fast_hot_low | `--corner fast --at vdd=1.08 --at temp=85` | ff | 1.08 V | 85 C | bcs |
| slow_fastpass | `--corner slow_fastpass` | ss | 1.08 V | 85 C | bcs |
| fast_slowpass | `--corner fast_slowpass` | ff | 1.32 V | -20 C | wcs |

## Running the crossings

`make crossings` runs scripts/crossings.py. It runs the benches sparam, noise, loop, supply and servo at each crossing, three at a time, as `signoff sim crossings/sickle.toml BENCH OPTIONS --samples 0 --out build/crossings/BENCH_CROSSING`. It then rewrites this file from what the runs printed, and exits non-zero if any run failed or any row other than a stretch goal was not met. A failed run prints no figures, and its error stands in the table of runs. The corners slow_fastpass and fast_slowpass are defined in crossings/sickle.toml, outside signoff/, so that CI leaves them out. A bench that is missing from the configuration is recorded as a failed run.

## Results

The figures are from the schematic of the core, as signoff reported ("Schematic of inductor_q10, lna_inverter, lna_trim_bank, lna_tia, lna_follower and 1 more" and "Schematic of lna_bias, inductor_q10, lna_inverter, lna_trim_bank, lna_tia and 1 more").

### Runs

| Bench | Crossing | Command | Result |
|---|---|---|---|
| sparam | fast_hot_low | `signoff sim crossings/sickle.toml sparam --corner fast --at vdd=1.08 --at temp=85 --samples 0 --out build/crossings/sparam_fast_hot_low` | failed: the command of bench sparam exited with 1: sparam failed: wrong operating point: V(x) 0.4497 V is outside 0.5 to 0.75 V; see build/crossings/sparam_fast_hot_low/spec/sparam/fast_temp_85.0_vdd_1.08/command.log |
| sparam | slow_fastpass | `signoff sim crossings/sickle.toml sparam --corner slow_fastpass --samples 0 --out build/crossings/sparam_slow_fastpass` | ran |
| sparam | fast_slowpass | `signoff sim crossings/sickle.toml sparam --corner fast_slowpass --samples 0 --out build/crossings/sparam_fast_slowpass` | ran |
| noise | fast_hot_low | `signoff sim crossings/sickle.toml noise --corner fast --at vdd=1.08 --at temp=85 --samples 0 --out build/crossings/noise_fast_hot_low` | failed: the command of bench noise exited with 1: noise failed: wrong operating point: V(x) 0.4497 V is outside 0.5 to 0.75 V; see build/crossings/noise_fast_hot_low/spec/noise/fast_temp_85.0_vdd_1.08/command.log |
| noise | slow_fastpass | `signoff sim crossings/sickle.toml noise --corner slow_fastpass --samples 0 --out build/crossings/noise_slow_fastpass` | ran |
| noise | fast_slowpass | `signoff sim crossings/sickle.toml noise --corner fast_slowpass --samples 0 --out build/crossings/noise_fast_slowpass` | ran |
| loop | fast_hot_low | `signoff sim crossings/sickle.toml loop --corner fast --at vdd=1.08 --at temp=85 --samples 0 --out build/crossings/loop_fast_hot_low` | failed: the post of bench loop exited with 1: op_check failed: wrong operating point: V(x) 0.4497 V is outside 0.5 to 0.75 V; see build/crossings/loop_fast_hot_low/spec/loop/fast_temp_85.0_vdd_1.08/post.log |
| loop | slow_fastpass | `signoff sim crossings/sickle.toml loop --corner slow_fastpass --samples 0 --out build/crossings/loop_slow_fastpass` | ran |
| loop | fast_slowpass | `signoff sim crossings/sickle.toml loop --corner fast_slowpass --samples 0 --out build/crossings/loop_fast_slowpass` | ran |
| supply | fast_hot_low | `signoff sim crossings/sickle.toml supply --corner fast --at vdd=1.08 --at temp=85 --samples 0 --out build/crossings/supply_fast_hot_low` | failed: the post of bench supply exited with 1: op_check failed: wrong operating point: V(x) 0.4497 V is outside 0.5 to 0.75 V; see build/crossings/supply_fast_hot_low/spec/supply/fast_temp_85.0_vdd_1.08/post.log |
| supply | slow_fastpass | `signoff sim crossings/sickle.toml supply --corner slow_fastpass --samples 0 --out build/crossings/supply_slow_fastpass` | ran |
| supply | fast_slowpass | `signoff sim crossings/sickle.toml supply --corner fast_slowpass --samples 0 --out build/crossings/supply_fast_slowpass` | missed power |
| servo | fast_hot_low | `signoff sim crossings/sickle.toml servo --corner fast --at vdd=1.08 --at temp=85 --samples 0 --out build/crossings/servo_fast_hot_low` | failed: the post of bench servo exited with 1: op_check failed: wrong operating point: V(x) 0.4497 V is outside 0.5 to 0.75 V; see build/crossings/servo_fast_hot_low/spec/servo/fast_temp_85.0_vdd_1.08/post.log |
| servo | slow_fastpass | `signoff sim crossings/sickle.toml servo --corner slow_fastpass --samples 0 --out build/crossings/servo_slow_fastpass` | ran |
| servo | fast_slowpass | `signoff sim crossings/sickle.toml servo --corner fast_slowpass --samples 0 --out build/crossings/servo_fast_slowpass` | ran |

### Rows

| Row | Limit | fast_hot_low | slow_fastpass | fast_slowpass |
|---|---|---|---|---|
| gain | at least 12 | not measured | 13.1842 dB, met | 14.9046 dB, met |
| s11 | at most -9 | not measured | -25.1083 dB, met | -22.9282 dB, met |
| trim_up | at least 5 | not measured | 17.9025 %, met | 23.3398 %, met |
| trim_down | at least 5 | not measured | 8.16815 %, met | 9.69423 %, met |
| k | at least 1 | not measured | 65.6026, met | 51.0655, met |
| delta | at most 1 | not measured | 0.412649, met | 0.408978, met |
| nf | at most 4.5 | not measured | 3.78723 dB, met | 2.42865 dB, met |
| nf_stretch (stretch) | at most 3.5 | not measured | 3.78723 dB, missed | 2.42865 dB, met |
| tia_stability | at least 45 | not measured | 93.1671 deg, met | 93.9092 deg, met |
| power | at most 13 | not measured | 10.69699 mW, met | 13.99929 mW, missed |
| startup | at most 10 | not measured | 1.685782 us, met | 4.549722 us, met |
| servo_stability | at least 45 | not measured | 70.4695 deg, met | 63.6153 deg, met |

### Figures

| Figure | fast_hot_low | slow_fastpass | fast_slowpass |
|---|---|---|---|
| sparam.dc_vp1_ua |  | 0 | 0 |
| sparam.dc_vp2_ua |  | 0 | 0 |
| sparam.code |  | 4 | 4 |
| sparam.s11_mid_db |  | -30.01 | -26.982 |
| sparam.s11_picked_db |  | -30.01 | -26.982 |
| sparam.s11_db |  | -25.108 | -22.928 |
| sparam.s11_min_mid_ghz |  | 2.47 | 2.39 |
| sparam.s11_min_picked_ghz |  | 2.47 | 2.39 |
| sparam.f0_code0_ghz |  | 2.9175 | 2.9437 |
| sparam.rezin_code0_ohm |  | 80.306 | 78.344 |
| sparam.f0_code4_ghz |  | 2.4745 | 2.3867 |
| sparam.rezin_code4_ohm |  | 52.095 | 47.828 |
| sparam.f0_code7_ghz |  | 2.2724 | 2.1553 |
| sparam.rezin_code7_ohm |  | 41.561 | 37.62 |
| sparam.shift_up_pct |  | 17.902 | 23.34 |
| sparam.shift_down_pct |  | 8.1682 | 9.6942 |
| sparam.k_min |  | 65.603 | 51.066 |
| sparam.delta_max |  | 0.41265 | 0.40898 |
| sparam.vyx_mv |  | -13.057 | -0.064112 |
| sparam.gain_db |  | 13.184 | 14.905 |
| noise.code |  | 4 | 4 |
| noise.nf_centre_db |  | 3.7197 | 2.3729 |
| noise.nf_db |  | 3.7872 | 2.4287 |
| loop.op_v_g |  | 0.63286 | 0.58259 |
| loop.op_v_replica |  | 0.63286 | 0.58259 |
| loop.op_i_mn1 |  | 0.0038968 | 0.0041429 |
| loop.op_i_mp1 |  | 0.0039646 | 0.0041431 |
| loop.op_v_x |  | 0.56374 | 0.50895 |
| loop.op_v_y |  | 0.55068 | 0.50888 |
| loop.op_v_out |  | 0.42598 | 0.68215 |
| loop.pm_deg |  | 93.167 | 93.909 |
| loop.ugf_ghz |  | 1.6151 | 1.4548 |
| supply.op_v_g |  | 0.63286 | 0.58259 |
| supply.op_v_replica |  | 0.63286 | 0.58259 |
| supply.op_i_mn1 |  | 0.0038968 | 0.0041429 |
| supply.op_i_mp1 |  | 0.0039646 | 0.0041431 |
| supply.op_v_x |  | 0.56374 | 0.50895 |
| supply.op_v_y |  | 0.55068 | 0.50888 |
| supply.op_v_out |  | 0.42598 | 0.68215 |
| supply.settle_us |  | 1.6858 | 4.5497 |
| supply.power_w |  | 0.010697 | 0.013999 |
| supply.power_mw |  | 10.697 | 13.999 |
| servo.op_v_g |  | 0.63286 | 0.58259 |
| servo.op_v_replica |  | 0.63286 | 0.58259 |
| servo.op_i_mn1 |  | 0.0038968 | 0.0041429 |
| servo.op_i_mp1 |  | 0.0039646 | 0.0041431 |
| servo.op_v_x |  | 0.56374 | 0.50895 |
| servo.op_v_y |  | 0.55068 | 0.50888 |
| servo.op_v_out |  | 0.42598 | 0.68215 |
| servo.pm_deg |  | 70.469..79.136 | 63.615..70.126 |
| servo.ugf1_mhz |  | 17.333 | 23.155 |
| servo.ugf2_mhz |  | 13.043 | 18.761 |
| servo.ugf3_mhz |  | 18.906 | 25.138 |
