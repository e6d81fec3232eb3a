# Two-tone IIP3 bench

import concurrent.futures

from sickle import bench, rf, spice
from sickle.raw import read_raw

TONES_HZ = (2.43e9, 2.45e9)
LEVELS_DBM = (-30.0, -25.0)
SETTLE_S = 20e-9
WINDOW_S = 100e-9
# 41 points a period at 2.45 GHz: against 5 ps, IIP3 moved by 0.09 dB at typical on the extracted core
STEP_S = 10e-12
SLOPE_RANGE = (2.5, 3.5)


def two_tones(level_dbm):
    emf = bench.tone_emf(level_dbm)
    low, high = TONES_HZ
    return [
        "* 50 ohm source, two tones",
        f"vsrc emf mid dc 0 sin(0 {emf:.6g} {low:g})",
        f"vsrc2 mid 0 dc 0 sin(0 {emf:.6g} {high:g})",
        f"rsrc emf rfin {bench.SOURCE_OHMS:g}",
    ]


def run_level(code, index, level_dbm):
    stop = SETTLE_S + WINDOW_S
    control = [".control"] + bench.op_lines()
    control += [f"tran {STEP_S:g} {stop + 0.1e-9:g} 0 {STEP_S:g}", f"write ip3_{index}.raw v(out)", ".endc", ".end"]
    deck = spice.deck_head(f"ip3 at {level_dbm:g} dBm") + bench.fixture(code, two_tones(level_dbm))
    log = spice.run(deck + "\n".join(control) + "\n", f"ip3_{index}")
    bench.check_op(log)
    raw = read_raw(spice.run_dir() / f"ip3_{index}.raw")
    return rf.two_tone_powers(raw.scale, raw["v(out)"], *TONES_HZ, SETTLE_S, stop)


def main():
    report, _ = bench.trim_sweep("ip3 trim sweep")
    code = report["code"]
    bench.figure("code", code)

    # Run both levels at once, one ngspice each, and check the IM3 slope
    with concurrent.futures.ThreadPoolExecutor(len(LEVELS_DBM)) as pool:
        powers = list(pool.map(run_level, [code] * len(LEVELS_DBM), range(len(LEVELS_DBM)), LEVELS_DBM))
    iip3 = [level + (p["fundamental_dbm"] - p["im3_dbm"]) / 2 for level, p in zip(LEVELS_DBM, powers)]
    for level, value in zip(LEVELS_DBM, iip3):
        print(f"IIP3 from {level:g} dBm per tone: {value:.2f} dBm", flush=True)
    slope = rf.im3_slope(list(LEVELS_DBM), [p["im3_dbm"] for p in powers])
    bench.figure("im3_slope", slope)
    if not SLOPE_RANGE[0] <= slope <= SLOPE_RANGE[1]:
        raise ValueError(f"IM3 rises {slope:.2f} dB/dB, not about 3: the levels are outside the weakly nonlinear range")
    bench.figure("iip3_high_dbm", iip3[1])
    bench.figure("iip3_dbm", iip3[0])


if __name__ == "__main__":
    bench.run_bench("ip3", main)
