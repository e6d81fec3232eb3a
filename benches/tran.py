# Transient gain bench

import math

from sickle import bench, rf, spice
from sickle.raw import read_raw

TONE_HZ = 2.44e9
TONE_DBM = -40.0
SETTLE_S = 20e-9
PERIODS = 25
STEP_S = 2e-12


def main():
    report, _ = bench.trim_sweep("tran trim sweep")
    code = report["code"]

    # Size the EMF for -40 dBm available from 50 ohm
    emf = math.sqrt(8 * bench.SOURCE_OHMS * 1e-3 * 10 ** (TONE_DBM / 10))
    stop = SETTLE_S + PERIODS / TONE_HZ
    source = bench.emf_source(ac=0, tran=f"sin(0 {emf:.6g} {TONE_HZ:g})")

    # Run the transient from the operating point
    control = [".control"] + bench.op_lines()
    control += [f"tran {STEP_S:g} {stop + 0.1e-9:g} 0 {STEP_S:g}", "write tran.raw v(out)", ".endc", ".end"]
    deck = spice.deck_head("tran") + bench.fixture(code, source)
    log = spice.run(deck + "\n".join(control) + "\n", "tran")
    bench.check_op(log)
    raw = read_raw(spice.run_dir() / "tran.raw")

    out = rf.tone_phasor(raw.scale, raw["v(out)"], TONE_HZ, SETTLE_S, stop)
    bench.figure("code", code)
    bench.figure("out_mv", abs(out) * 1e3)
    bench.figure("gain_db", float(rf.voltage_gain_db(out, emf)))


if __name__ == "__main__":
    bench.run_bench("tran", main)
