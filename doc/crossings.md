# Corner crossings

The sign-off corners in signoff/sickle.toml move the transistors, the supply, the temperature and the passives together. The crossings are the combinations that the specification's ranges also allow but that CI does not run. They are the fast and typical transistors hot at the high supply, where `out` sits highest, and the passives at the opposite extreme to the transistors. The fast transistors hot at the low supply are the sign-off corner `hot`, and slow and cold is the sign-off corner `cold`, so CI runs both. The high-supply crossings take the fast passives (bcs), which gave the least gain and the highest noise figure at the `hot` corner. The benches named for each crossing run there once, outside CI, before the corners count as closed, and the tables below hold only what those runs printed.

| Crossing | Options | Process | Supply | Temperature | Passives | Benches |
|---|---|---|---|---|---|---|
| fast_hot_high | `--corner fast --at temp=85` | ff | 1.32 V | 85 C | bcs | sparam, noise, ip3, loop, supply, servo |
| typ_hot_high | `--corner typ_hot_high` | tt | 1.32 V | 85 C | bcs | sparam, noise, ip3, loop, supply, servo |
| slow_fastpass | `--corner slow_fastpass` | ss | 1.08 V | 85 C | bcs | sparam, noise, loop, supply, servo |
| fast_slowpass | `--corner fast_slowpass` | ff | 1.32 V | -20 C | wcs | sparam, noise, loop, supply, servo |

## Running the crossings

`make crossings` runs scripts/crossings.py. It runs each crossing's benches, three runs at a time, as `signoff sim crossings/sickle.toml BENCH OPTIONS --samples 0 --out build/crossings/BENCH_CROSSING`. It then rewrites this file from what the runs printed, and exits non-zero if any run failed or any row other than a stretch goal was not met. A failed run prints no figures, and its error stands in the table of runs. The corners typ_hot_high, slow_fastpass and fast_slowpass are defined in crossings/sickle.toml, outside signoff/, so that CI leaves them out. A bench that is missing from the configuration is recorded as a failed run.

## Results

signoff reported "Schematic of inductor_q10, lna_bias" and "Schematic of inductor_q10, lna_bias, lna_trim_reg" and "Schematic of lna_bias, inductor_q10", which names none of the core's cells, so the core was simulated from its extracted layout.

### Runs

| Bench | Crossing | Command | Result |
|---|---|---|---|
| sparam | fast_hot_high | `signoff sim crossings/sickle.toml sparam --corner fast --at temp=85 --samples 0 --out build/crossings/sparam_fast_hot_high` | ran |
| sparam | typ_hot_high | `signoff sim crossings/sickle.toml sparam --corner typ_hot_high --samples 0 --out build/crossings/sparam_typ_hot_high` | ran |
| sparam | slow_fastpass | `signoff sim crossings/sickle.toml sparam --corner slow_fastpass --samples 0 --out build/crossings/sparam_slow_fastpass` | ran |
| sparam | fast_slowpass | `signoff sim crossings/sickle.toml sparam --corner fast_slowpass --samples 0 --out build/crossings/sparam_fast_slowpass` | ran |
| noise | fast_hot_high | `signoff sim crossings/sickle.toml noise --corner fast --at temp=85 --samples 0 --out build/crossings/noise_fast_hot_high` | ran |
| noise | typ_hot_high | `signoff sim crossings/sickle.toml noise --corner typ_hot_high --samples 0 --out build/crossings/noise_typ_hot_high` | ran |
| noise | slow_fastpass | `signoff sim crossings/sickle.toml noise --corner slow_fastpass --samples 0 --out build/crossings/noise_slow_fastpass` | ran |
| noise | fast_slowpass | `signoff sim crossings/sickle.toml noise --corner fast_slowpass --samples 0 --out build/crossings/noise_fast_slowpass` | ran |
| ip3 | fast_hot_high | `signoff sim crossings/sickle.toml ip3 --corner fast --at temp=85 --samples 0 --out build/crossings/ip3_fast_hot_high` | ran |
| ip3 | typ_hot_high | `signoff sim crossings/sickle.toml ip3 --corner typ_hot_high --samples 0 --out build/crossings/ip3_typ_hot_high` | ran |
| loop | fast_hot_high | `signoff sim crossings/sickle.toml loop --corner fast --at temp=85 --samples 0 --out build/crossings/loop_fast_hot_high` | ran |
| loop | typ_hot_high | `signoff sim crossings/sickle.toml loop --corner typ_hot_high --samples 0 --out build/crossings/loop_typ_hot_high` | ran |
| loop | slow_fastpass | `signoff sim crossings/sickle.toml loop --corner slow_fastpass --samples 0 --out build/crossings/loop_slow_fastpass` | ran |
| loop | fast_slowpass | `signoff sim crossings/sickle.toml loop --corner fast_slowpass --samples 0 --out build/crossings/loop_fast_slowpass` | ran |
| supply | fast_hot_high | `signoff sim crossings/sickle.toml supply --corner fast --at temp=85 --samples 0 --out build/crossings/supply_fast_hot_high` | ran |
| supply | typ_hot_high | `signoff sim crossings/sickle.toml supply --corner typ_hot_high --samples 0 --out build/crossings/supply_typ_hot_high` | ran |
| supply | slow_fastpass | `signoff sim crossings/sickle.toml supply --corner slow_fastpass --samples 0 --out build/crossings/supply_slow_fastpass` | ran |
| supply | fast_slowpass | `signoff sim crossings/sickle.toml supply --corner fast_slowpass --samples 0 --out build/crossings/supply_fast_slowpass` | ran |
| servo | fast_hot_high | `signoff sim crossings/sickle.toml servo --corner fast --at temp=85 --samples 0 --out build/crossings/servo_fast_hot_high` | ran |
| servo | typ_hot_high | `signoff sim crossings/sickle.toml servo --corner typ_hot_high --samples 0 --out build/crossings/servo_typ_hot_high` | ran |
| servo | slow_fastpass | `signoff sim crossings/sickle.toml servo --corner slow_fastpass --samples 0 --out build/crossings/servo_slow_fastpass` | ran |
| servo | fast_slowpass | `signoff sim crossings/sickle.toml servo --corner fast_slowpass --samples 0 --out build/crossings/servo_fast_slowpass` | ran |

### Rows

A row marked (typical only) is one that the specification states at the typical corner alone, such as the supply power at 1.2 V and 27 C. signoff sim prints it at a crossing against the same limit, but the specification does not judge it there, so a miss of such a row counts as no failure of the crossing. A cell reads "not run" where the row's bench does not run at that crossing.

| Row | Limit | fast_hot_high | typ_hot_high | slow_fastpass | fast_slowpass |
|---|---|---|---|---|---|
| gain | at least 12 | 13.46 dB, met | 13.5173 dB, met | 13.1658 dB, met | 15.348 dB, met |
| s11 | at most -9 | -22.3518 dB, met | -22.0223 dB, met | -22.854 dB, met | -22.5548 dB, met |
| trim_up (typical only) | at least 5 | 13.6616 %, met | 13.7924 %, met | 13.9654 %, met | 18.7212 %, met |
| trim_down (typical only) | at least 5 | 6.6053 %, met | 6.64049 %, met | 6.6297 %, met | 8.15863 %, met |
| k | at least 1 | 55.6684, met | 56.5188, met | 59.6107, met | 47.2514, met |
| delta | at most 1 | 0.439152, met | 0.440878, met | 0.446821, met | 0.437363, met |
| nf | at most 4.5 | 3.67521 dB, met | 3.68441 dB, met | 3.78317 dB, met | 2.25912 dB, met |
| nf_stretch (stretch) | at most 3.5 | 3.67521 dB, missed | 3.68441 dB, missed | 3.78317 dB, missed | 2.25912 dB, met |
| iip3 | at least -10 | 1.10612 dBm, met | 1.05027 dBm, met | not run | not run |
| iip3_stretch (stretch) | at least -6 | 1.10612 dBm, met | 1.05027 dBm, met | not run | not run |
| tia_stability | at least 45 | 93.0923 deg, met | 92.6501 deg, met | 93.6709 deg, met | 93.7866 deg, met |
| power (typical only) | at most 13 | 13.6874 mW, missed | 13.7115 mW, missed | 10.8373 mW, met | 14.067 mW, missed |
| startup | at most 10 | 1.06756 us, met | 1.07292 us, met | 1.14706 us, met | 2.85788 us, met |
| standby_typ (typical only) | at most 1 | 5.7935 uA, missed | 1.8631 uA, missed | 0.4361 uA, met | 0.4692 uA, met |
| standby | at most 20 | 5.7935 uA, met | 1.8631 uA, met | 0.4361 uA, met | 0.4692 uA, met |
| wake | at most 5 | 1.17777 us, met | 1.29844 us, met | 1.3645 us, met | 2.62314 us, met |
| servo_stability | at least 45 | 62.6783 deg, met | 63.4971 deg, met | 70.2217 deg, met | 67.0484 deg, met |

### Figures

| Figure | fast_hot_high | typ_hot_high | slow_fastpass | fast_slowpass |
|---|---|---|---|---|
| sparam.dc_vp1_ua | 0 | 0 | 0 | 0 |
| sparam.dc_vp2_ua | 0 | 0 | 0 | 0 |
| sparam.code | 4 | 4 | 4 | 3 |
| sparam.s11_mid_db | -24.339 | -24.029 | -25.091 | -21.097 |
| sparam.s11_picked_db | -24.339 | -24.029 | -25.091 | -25 |
| sparam.s11_db | -22.352 | -22.022 | -22.854 | -22.555 |
| sparam.s11_min_mid_ghz | 2.49 | 2.5 | 2.49 | 2.41 |
| sparam.s11_min_picked_ghz | 2.49 | 2.5 | 2.49 | 2.5 |
| sparam.f0_code0_ghz | 2.8264 | 2.8358 | 2.8317 | 2.8702 |
| sparam.rezin_code0_ohm | 64.851 | 65.019 | 65.281 | 63.979 |
| sparam.f0_code4_ghz | 2.4867 | 2.4921 | 2.4847 | 2.4176 |
| sparam.rezin_code4_ohm | 45.011 | 44.977 | 45.499 | 42.031 |
| sparam.f0_code7_ghz | 2.3225 | 2.3266 | 2.32 | 2.2204 |
| sparam.rezin_code7_ohm | 37.012 | 36.93 | 37.502 | 33.986 |
| sparam.shift_up_pct | 13.662 | 13.792 | 13.965 | 18.721 |
| sparam.shift_down_pct | 6.6053 | 6.6405 | 6.6297 | 8.1586 |
| sparam.k_min | 55.668 | 56.519 | 59.611 | 47.251 |
| sparam.delta_max | 0.43915 | 0.44088 | 0.44682 | 0.43736 |
| sparam.vyx_mv | 31.162 | 22.218 | -2.9071 | 24.825 |
| sparam.gain_db | 13.46 | 13.517 | 13.166 | 15.348 |
| noise.code | 4 | 4 | 4 | 3 |
| noise.nf_centre_db | 3.6168 | 3.6261 | 3.721 | 2.218 |
| noise.nf_db | 3.6752 | 3.6844 | 3.7832 | 2.2591 |
| ip3.code | 4 | 4 | not run | not run |
| ip3.im3_slope | 3.0574 | 3.0077 | not run | not run |
| ip3.iip3_high_dbm | 0.96027 | 1.0287 | not run | not run |
| ip3.iip3_dbm | 1.1061 | 1.0503 | not run | not run |
| loop.op_v_g | 0.52352 | 0.57667 | 0.62777 | 0.5799 |
| loop.op_v_replica | 0.52352 | 0.57667 | 0.62777 | 0.57991 |
| loop.op_i_mn1 | 0.0040561 | 0.0040161 | 0.0038854 | 0.0041814 |
| loop.op_i_mp1 | 0.0039148 | 0.0039154 | 0.0038986 | 0.0040865 |
| loop.op_v_x | 0.5221 | 0.57962 | 0.64117 | 0.57711 |
| loop.op_v_y | 0.55327 | 0.60183 | 0.63826 | 0.60193 |
| loop.op_v_out | 0.53101 | 0.57207 | 0.42342 | 0.57331 |
| loop.pm_deg | 93.092 | 92.65 | 93.671 | 93.787 |
| loop.ugf_ghz | 1.5253 | 1.5268 | 1.491 | 1.3919 |
| supply.code | 4 | 4 | 4 | 3 |
| supply.settle_us | 1.0676 | 1.0729 | 1.1471 | 2.8579 |
| supply.power_mw | 13.687 | 13.711 | 10.837 | 14.067 |
| supply.standby_ua | 5.7935 | 1.8631 | 0.4361 | 0.4692 |
| supply.wake_us | 1.1778 | 1.2984 | 1.3645 | 2.6231 |
| servo.op_v_g | 0.52352 | 0.57667 | 0.62777 | 0.5799 |
| servo.op_v_replica | 0.52352 | 0.57667 | 0.62777 | 0.57991 |
| servo.op_i_mn1 | 0.0040561 | 0.0040161 | 0.0038854 | 0.0041814 |
| servo.op_i_mp1 | 0.0039148 | 0.0039154 | 0.0038986 | 0.0040865 |
| servo.op_v_x | 0.5221 | 0.57962 | 0.64117 | 0.57711 |
| servo.op_v_y | 0.55327 | 0.60183 | 0.63826 | 0.60193 |
| servo.op_v_out | 0.53101 | 0.57207 | 0.42342 | 0.57331 |
| servo.pm_deg | 62.678..78.061 | 63.497..78.408 | 70.222..79.573 | 67.048..78.475 |
| servo.ugf1_mhz | 16.427 | 16.38 | 15.944 | 19.967 |
| servo.ugf2_mhz | 8.2564 | 8.0567 | 6.2314 | 6.8704 |
| servo.ugf3_mhz | 5.2484 | 5.0485 | 4.2608 | 9.4745 |
