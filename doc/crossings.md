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
| gain | at least 12 | 14.693 dB, met | 14.7178 dB, met | 14.2752 dB, met | 16.63 dB, met |
| s11 | at most -9 | -22.2345 dB, met | -21.9239 dB, met | -22.7759 dB, met | -22.4573 dB, met |
| trim_up (typical only) | at least 5 | 13.6685 %, met | 13.7973 %, met | 13.9659 %, met | 18.7279 %, met |
| trim_down (typical only) | at least 5 | 6.60893 %, met | 6.64358 %, met | 6.63141 %, met | 8.16279 %, met |
| k | at least 1 | 48.1383, met | 49.0628, met | 52.2968, met | 40.6481, met |
| delta | at most 1 | 0.451285, met | 0.453399, met | 0.462616, met | 0.439241, met |
| nf | at most 4.5 | 3.3467 dB, met | 3.36455 dB, met | 3.50148 dB, met | 2.16748 dB, met |
| nf_stretch (stretch) | at most 3.5 | 3.3467 dB, met | 3.36455 dB, met | 3.50148 dB, missed | 2.16748 dB, met |
| iip3 | at least -10 | 1.21581 dBm, met | 1.58328 dBm, met | not run | not run |
| iip3_stretch (stretch) | at least -6 | 1.21581 dBm, met | 1.58328 dBm, met | not run | not run |
| tia_stability | at least 45 | 93.4486 deg, met | 92.948 deg, met | 93.8962 deg, met | 93.9604 deg, met |
| power (typical only) | at most 13 | 13.6872 mW, missed | 13.7115 mW, missed | 10.8373 mW, met | 14.067 mW, missed |
| startup | at most 10 | 1.06924 us, met | 1.07506 us, met | 1.15139 us, met | 2.86807 us, met |
| standby_typ (typical only) | at most 1 | 5.5169 uA, missed | 1.2079 uA, missed | 0.3141 uA, met | 0.1281 uA, met |
| standby | at most 20 | 5.5169 uA, met | 1.2079 uA, met | 0.3141 uA, met | 0.1281 uA, met |
| wake | at most 5 | 1.8775 us, met | 1.81873 us, met | 1.57089 us, met | 3.95498 us, met |
| soa_margin | at least 50 | 96.4152 mV, met | 69.9631 mV, met | 295.719 mV, met | 50.8288 mV, met |
| soa_margin_typ (typical only) | at least 50 | 96.4152 mV, met | 69.9631 mV, met | 295.719 mV, met | 50.8288 mV, met |
| out_peak | at most 0.7 | 0.620076 V, met | 0.649597 V, met | 0.526849 V, met | 0.677949 V, met |
| servo_stability | at least 45 | 62.6719 deg, met | 63.4928 deg, met | 70.223 deg, met | 67.013 deg, met |

### Figures

| Figure | fast_hot_high | typ_hot_high | slow_fastpass | fast_slowpass |
|---|---|---|---|---|
| sparam.dc_vp1_ua | 0 | 0 | 0 | 0 |
| sparam.dc_vp2_ua | 0 | 0 | 0 | 0 |
| sparam.code | 4 | 4 | 4 | 3 |
| sparam.s11_mid_db | -24.199 | -23.907 | -24.989 | -21.045 |
| sparam.s11_picked_db | -24.199 | -23.907 | -24.989 | -24.871 |
| sparam.s11_db | -22.235 | -21.924 | -22.776 | -22.457 |
| sparam.s11_min_mid_ghz | 2.49 | 2.5 | 2.49 | 2.41 |
| sparam.s11_min_picked_ghz | 2.49 | 2.5 | 2.49 | 2.5 |
| sparam.f0_code0_ghz | 2.8278 | 2.8369 | 2.8323 | 2.8714 |
| sparam.rezin_code0_ohm | 64.737 | 64.913 | 65.195 | 63.873 |
| sparam.f0_code4_ghz | 2.4878 | 2.4929 | 2.4852 | 2.4184 |
| sparam.rezin_code4_ohm | 44.942 | 44.914 | 45.448 | 41.979 |
| sparam.f0_code7_ghz | 2.3233 | 2.3273 | 2.3204 | 2.221 |
| sparam.rezin_code7_ohm | 36.962 | 36.884 | 37.464 | 33.951 |
| sparam.shift_up_pct | 13.668 | 13.797 | 13.966 | 18.728 |
| sparam.shift_down_pct | 6.6089 | 6.6436 | 6.6314 | 8.1628 |
| sparam.k_min | 48.138 | 49.063 | 52.297 | 40.648 |
| sparam.delta_max | 0.45128 | 0.4534 | 0.46262 | 0.43924 |
| sparam.vyx_mv | 31.169 | 22.219 | -2.9069 | 24.825 |
| sparam.gain_db | 14.693 | 14.718 | 14.275 | 16.63 |
| noise.code | 4 | 4 | 4 | 3 |
| noise.nf_centre_db | 3.288 | 3.3061 | 3.4391 | 2.1268 |
| noise.nf_db | 3.3467 | 3.3645 | 3.5015 | 2.1675 |
| ip3.code | 4 | 4 | not run | not run |
| ip3.im3_slope | 3.0663 | 3.0622 | not run | not run |
| ip3.iip3_high_dbm | 1.0478 | 1.4259 | not run | not run |
| ip3.iip3_dbm | 1.2158 | 1.5833 | not run | not run |
| loop.op_v_g | 0.52352 | 0.57667 | 0.62777 | 0.5799 |
| loop.op_v_replica | 0.52352 | 0.57667 | 0.62777 | 0.57991 |
| loop.op_i_mn1 | 0.0040562 | 0.0040162 | 0.0038854 | 0.0041814 |
| loop.op_i_mp1 | 0.0039148 | 0.0039154 | 0.0038986 | 0.0040865 |
| loop.op_v_x | 0.5221 | 0.57962 | 0.64117 | 0.57711 |
| loop.op_v_y | 0.55327 | 0.60183 | 0.63826 | 0.60193 |
| loop.op_v_out | 0.53095 | 0.57206 | 0.42342 | 0.57331 |
| loop.pm_deg | 93.449 | 92.948 | 93.896 | 93.96 |
| loop.ugf_ghz | 1.5291 | 1.5305 | 1.4936 | 1.3959 |
| supply.code | 4 | 4 | 4 | 3 |
| supply.settle_us | 1.0692 | 1.0751 | 1.1514 | 2.8681 |
| supply.power_mw | 13.687 | 13.711 | 10.837 | 14.067 |
| supply.standby_ua | 5.5169 | 1.2079 | 0.3141 | 0.1281 |
| supply.wake_us | 1.8775 | 1.8187 | 1.5709 | 3.955 |
| supply.soa_margin_mv | 96.415 | 69.963 | 295.72 | 50.829 |
| supply.out_peak_v | 0.62008 | 0.6496 | 0.52685 | 0.67795 |
| servo.op_v_g | 0.52352 | 0.57667 | 0.62777 | 0.5799 |
| servo.op_v_replica | 0.52352 | 0.57667 | 0.62777 | 0.57991 |
| servo.op_i_mn1 | 0.0040562 | 0.0040162 | 0.0038854 | 0.0041814 |
| servo.op_i_mp1 | 0.0039148 | 0.0039154 | 0.0038986 | 0.0040865 |
| servo.op_v_x | 0.5221 | 0.57962 | 0.64117 | 0.57711 |
| servo.op_v_y | 0.55327 | 0.60183 | 0.63826 | 0.60193 |
| servo.op_v_out | 0.53095 | 0.57206 | 0.42342 | 0.57331 |
| servo.pm_deg | 62.672..127.98 | 63.493..132.36 | 70.223..78.703 | 67.013..115.16 |
| servo.ugf1_mhz | 16.415 | 16.36 | 15.922 | 19.95 |
| servo.ugf2_mhz | 8.2577 | 8.0577 | 6.2314 | 6.8705 |
| servo.ugf3_mhz | 5.2363 | 5.0373 | 4.2531 | 9.4431 |
| servo.clamp_ugf_mhz | 6.9431 | 5.3201 |  | 25.418 |
| servo.clamp_peak_db |  |  | -30.33 |  |
