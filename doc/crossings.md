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

signoff reported "Schematic of inductor_q10, lna_bias" and "Schematic of lna_bias, inductor_q10", which names none of the core's cells, so the core was simulated from its extracted layout.

### Runs

| Bench | Crossing | Command | Result |
|---|---|---|---|
| sparam | fast_hot_low | `signoff sim crossings/sickle.toml sparam --corner fast --at vdd=1.08 --at temp=85 --samples 0 --out build/crossings/sparam_fast_hot_low` | ran |
| sparam | slow_fastpass | `signoff sim crossings/sickle.toml sparam --corner slow_fastpass --samples 0 --out build/crossings/sparam_slow_fastpass` | ran |
| sparam | fast_slowpass | `signoff sim crossings/sickle.toml sparam --corner fast_slowpass --samples 0 --out build/crossings/sparam_fast_slowpass` | ran |
| noise | fast_hot_low | `signoff sim crossings/sickle.toml noise --corner fast --at vdd=1.08 --at temp=85 --samples 0 --out build/crossings/noise_fast_hot_low` | ran |
| noise | slow_fastpass | `signoff sim crossings/sickle.toml noise --corner slow_fastpass --samples 0 --out build/crossings/noise_slow_fastpass` | ran |
| noise | fast_slowpass | `signoff sim crossings/sickle.toml noise --corner fast_slowpass --samples 0 --out build/crossings/noise_fast_slowpass` | ran |
| loop | fast_hot_low | `signoff sim crossings/sickle.toml loop --corner fast --at vdd=1.08 --at temp=85 --samples 0 --out build/crossings/loop_fast_hot_low` | ran |
| loop | slow_fastpass | `signoff sim crossings/sickle.toml loop --corner slow_fastpass --samples 0 --out build/crossings/loop_slow_fastpass` | ran |
| loop | fast_slowpass | `signoff sim crossings/sickle.toml loop --corner fast_slowpass --samples 0 --out build/crossings/loop_fast_slowpass` | ran |
| supply | fast_hot_low | `signoff sim crossings/sickle.toml supply --corner fast --at vdd=1.08 --at temp=85 --samples 0 --out build/crossings/supply_fast_hot_low` | ran |
| supply | slow_fastpass | `signoff sim crossings/sickle.toml supply --corner slow_fastpass --samples 0 --out build/crossings/supply_slow_fastpass` | ran |
| supply | fast_slowpass | `signoff sim crossings/sickle.toml supply --corner fast_slowpass --samples 0 --out build/crossings/supply_fast_slowpass` | ran |
| servo | fast_hot_low | `signoff sim crossings/sickle.toml servo --corner fast --at vdd=1.08 --at temp=85 --samples 0 --out build/crossings/servo_fast_hot_low` | ran |
| servo | slow_fastpass | `signoff sim crossings/sickle.toml servo --corner slow_fastpass --samples 0 --out build/crossings/servo_slow_fastpass` | ran |
| servo | fast_slowpass | `signoff sim crossings/sickle.toml servo --corner fast_slowpass --samples 0 --out build/crossings/servo_fast_slowpass` | ran |

### Rows

A row marked (typical only) is one that the specification states at the typical corner alone, such as the supply power at 1.2 V and 27 C. signoff sim prints it at a crossing against the same limit, but the specification does not judge it there, so a miss of such a row counts as no failure of the crossing.

| Row | Limit | fast_hot_low | slow_fastpass | fast_slowpass |
|---|---|---|---|---|
| gain | at least 12 | 12.4077 dB, met | 12.5211 dB, met | 14.8481 dB, met |
| s11 | at most -9 | -21.8085 dB, met | -21.4089 dB, met | -21.4947 dB, met |
| trim_up (typical only) | at least 5 | 13.4985 %, met | 13.8146 %, met | 18.4188 %, met |
| trim_down (typical only) | at least 5 | 6.53873 %, met | 6.60864 %, met | 8.10391 %, met |
| k | at least 1 | 58.9579, met | 61.2023, met | 47.8159, met |
| delta | at most 1 | 0.439248, met | 0.446728, met | 0.437139, met |
| nf | at most 4.5 | 3.90872 dB, met | 3.92774 dB, met | 2.32659 dB, met |
| nf_stretch (stretch) | at most 3.5 | 3.90872 dB, missed | 3.92774 dB, missed | 2.32659 dB, met |
| tia_stability | at least 45 | 93.6441 deg, met | 92.9596 deg, met | 93.093 deg, met |
| power (typical only) | at most 13 | 11.01033 mW, met | 10.71982 mW, met | 14.08142 mW, missed |
| startup | at most 10 | 1.900828 us, met | 1.912814 us, met | 5.088582 us, met |
| servo_stability | at least 45 | 68.6319 deg, met | 71.4288 deg, met | 63.02 deg, met |

### Figures

| Figure | fast_hot_low | slow_fastpass | fast_slowpass |
|---|---|---|---|
| sparam.dc_vp1_ua | 0 | 0 | 0 |
| sparam.dc_vp2_ua | 0 | 0 | 0 |
| sparam.code | 4 | 4 | 3 |
| sparam.s11_mid_db | -23.359 | -23.1 | -19.775 |
| sparam.s11_picked_db | -23.359 | -23.1 | -23.368 |
| sparam.s11_db | -21.808 | -21.409 | -21.495 |
| sparam.s11_min_mid_ghz | 2.48 | 2.49 | 2.41 |
| sparam.s11_min_picked_ghz | 2.48 | 2.49 | 2.5 |
| sparam.f0_code0_ghz | 2.8124 | 2.8308 | 2.8612 |
| sparam.rezin_code0_ohm | 62.944 | 63.255 | 62.109 |
| sparam.f0_code4_ghz | 2.4779 | 2.4872 | 2.4161 |
| sparam.rezin_code4_ohm | 44.092 | 44.168 | 40.817 |
| sparam.f0_code7_ghz | 2.3159 | 2.3228 | 2.2203 |
| sparam.rezin_code7_ohm | 36.434 | 36.457 | 33.04 |
| sparam.shift_up_pct | 13.498 | 13.815 | 18.419 |
| sparam.shift_down_pct | 6.5387 | 6.6086 | 8.1039 |
| sparam.k_min | 58.958 | 61.202 | 47.816 |
| sparam.delta_max | 0.43925 | 0.44673 | 0.43714 |
| sparam.vyx_mv | 1.6241 | -8.4494 | 0.90194 |
| sparam.gain_db | 12.408 | 12.521 | 14.848 |
| noise.code | 4 | 4 | 3 |
| noise.nf_centre_db | 3.8468 | 3.8639 | 2.2846 |
| noise.nf_db | 3.9087 | 3.9277 | 2.3266 |
| loop.op_v_g | 0.51991 | 0.62737 | 0.57826 |
| loop.op_v_replica | 0.51991 | 0.62737 | 0.57826 |
| loop.op_i_mn1 | 0.0039598 | 0.0038785 | 0.0041316 |
| loop.op_i_mp1 | 0.0039514 | 0.0039223 | 0.0041277 |
| loop.op_v_x | 0.53056 | 0.64425 | 0.58195 |
| loop.op_v_y | 0.53219 | 0.6358 | 0.58285 |
| loop.op_v_out | 0.51629 | 0.42598 | 0.68215 |
| loop.pm_deg | 93.644 | 92.96 | 93.093 |
| loop.ugf_ghz | 1.6248 | 1.6339 | 1.5378 |
| supply.op_v_g | 0.51991 | 0.62737 | 0.57826 |
| supply.op_v_replica | 0.51991 | 0.62737 | 0.57826 |
| supply.op_i_mn1 | 0.0039598 | 0.0038785 | 0.0041316 |
| supply.op_i_mp1 | 0.0039514 | 0.0039223 | 0.0041277 |
| supply.op_v_x | 0.53056 | 0.64425 | 0.58195 |
| supply.op_v_y | 0.53219 | 0.6358 | 0.58285 |
| supply.op_v_out | 0.51629 | 0.42598 | 0.68215 |
| supply.settle_us | 1.9008 | 1.9128 | 5.0886 |
| supply.power_w | 0.01101 | 0.01072 | 0.014081 |
| supply.power_mw | 11.01 | 10.72 | 14.081 |
| servo.op_v_g | 0.51991 | 0.62737 | 0.57826 |
| servo.op_v_replica | 0.51991 | 0.62737 | 0.57826 |
| servo.op_i_mn1 | 0.0039598 | 0.0038785 | 0.0041316 |
| servo.op_i_mp1 | 0.0039514 | 0.0039223 | 0.0041277 |
| servo.op_v_x | 0.53056 | 0.64425 | 0.58195 |
| servo.op_v_y | 0.53219 | 0.6358 | 0.58285 |
| servo.op_v_out | 0.51629 | 0.42598 | 0.68215 |
| servo.pm_deg | 68.632..76.734 | 71.429..81.992 | 63.02..70.284 |
| servo.ugf1_mhz | 17.621 | 18.464 | 24.491 |
| servo.ugf2_mhz | 15.145 | 13.167 | 19.113 |
| servo.ugf3_mhz | 21.047 | 19.125 | 25.483 |
