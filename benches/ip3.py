# Two-tone IIP3 bench

import concurrent.futures

from sickle import bench, nodeset, rf, spice
from sickle.raw import read_raw

TONES_HZ = (2.43e9, 2.45e9)
# 20 dB or more below MN4's saturation edge at cold, where -25 dBm drove out past it
LEVELS_DBM = (-40.0, -35.0)
# The bias nodes settle slowly after the tones start and leave sidebands beside the IM3 products:
# waiting 30 ns in place of 10 ns lowered the empty probes by 5 to 8 dB on the schematic at fast
SETTLE_S = 30e-9
WINDOW_S = 100e-9
# 41 points a period at 2.45 GHz. At -40 dBm the IM3 at out is a few uV, below the solver's Newton
# tolerance, and it holds only while the steps stay even: where the solver cuts them (reltol 1e-5
# at 10 ps) IM3 moved by 3 dB, so the bench refuses a run whose steps were cut.
STEP_S = 10e-12
SHORT_STEP_SHARE = 0.02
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

    # Refuse a run whose steps the solver cut, since uneven steps leave spurious IM3
    share = rf.short_step_share(raw.scale, STEP_S, SETTLE_S, stop)
    print(f"{level_dbm:g} dBm: {100 * share:.2f}% of the steps cut short", flush=True)
    if share > SHORT_STEP_SHARE:
        raise ValueError(f"the solver cut {100 * share:.1f}% of the steps at {level_dbm:g} dBm, "
                         f"more than {100 * SHORT_STEP_SHARE:g}%")
    return rf.two_tone_powers(raw.scale, raw["v(out)"], *TONES_HZ, SETTLE_S, stop)


def main():
    nodesets = nodeset.operating_point("ip3 op", bench.fixture(bench.MID_CODE, bench.sp_ports()))
    report, _ = bench.trim_sweep("ip3 trim sweep", nodesets)
    code = report["code"]
    bench.figure("code", code)

    # Run both levels at once, one ngspice each
    with concurrent.futures.ThreadPoolExecutor(len(LEVELS_DBM)) as pool:
        powers = list(pool.map(run_level, [code] * len(LEVELS_DBM), range(len(LEVELS_DBM)), LEVELS_DBM))
    iip3 = [level + (p["fundamental_dbm"] - p["im3_dbm"]) / 2 for level, p in zip(LEVELS_DBM, powers)]
    for level, value, p in zip(LEVELS_DBM, iip3, powers):
        print(f"{level:g} dBm per tone: fundamental {p['fundamental_dbm']:.3f} dBm, IM3 {p['im3_dbm']:.3f} dBm, "
              f"floor {p['floor_dbm']:.1f} dBm, IIP3 {value:.2f} dBm", flush=True)

    # Check the IM3 slope
    slope = rf.im3_slope(list(LEVELS_DBM), [p["im3_dbm"] for p in powers])
    bench.figure("im3_slope", slope)
    if not SLOPE_RANGE[0] <= slope <= SLOPE_RANGE[1]:
        raise ValueError(f"IM3 rises {slope:.2f} dB/dB, not about 3: the levels are outside the weakly nonlinear range")
    bench.figure("iip3_high_dbm", iip3[1])
    bench.figure("iip3_dbm", iip3[0])


if __name__ == "__main__":
    bench.run_bench("ip3", main)
