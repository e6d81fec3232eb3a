# Transient gain bench

import numpy as np

from sickle import bench, nodeset, rf, serial, soa, spice
from sickle.raw import read_raw

TONE_HZ = 2.44e9
TONE_DBM = -40.0
# Wait 10 ns after the tone starts: against 20 ns, the typical gain on the extracted core moved from 14.0435 to 14.0422 dB
# (signoff sim signoff/sickle.toml tran --corner typ), and the run took 2.3 in place of 3.5 minutes on a free core
SETTLE_S = 10e-9
# Fit 12 periods at a 4 ps step: against 25 periods at 2 ps, the same typical run gave 14.0282 in place of 14.0422 dB
# in about 40% of the time
PERIODS = 12
STEP_S = 4e-12

# Load the register on a 1 GHz serial clock, because every nanosecond before the tone costs 250 steps of 4 ps
LOAD = serial.Load(start=0.5e-9)
TONE_START_S = LOAD.end + 0.4e-9


def main():
    nodesets = nodeset.operating_point("tran op", bench.fixture(bench.MID_CODE, bench.sp_ports()))
    report, _ = bench.trim_sweep("tran trim sweep", nodesets)
    code = report["code"]

    # Size the EMF for -40 dBm available from 50 ohm
    emf = bench.tone_emf(TONE_DBM)

    # Start the tone once the register holds the code
    begin = TONE_START_S + SETTLE_S
    stop = begin + PERIODS / TONE_HZ
    source = bench.emf_source(ac=0, tran=f"sin(0 {emf:.6g} {TONE_HZ:g} {TONE_START_S:g})")
    register = serial.register_lines(code, LOAD)

    # Save the output, the code and every transistor terminal for the device voltage check
    folder = spice.run_dir()
    header = spice.environment("SIGNOFF_HEADER")
    deck = spice.deck_head("tran") + bench.fixture(code, source + nodesets, register)
    probes = ["v(out)"] + [f"v({bit})" for bit in serial.BITS]
    saves = soa.save_lines(deck, folder / "tran.sp", [header], probes)

    # Run the transient from the operating point, register in reset
    control = [".control"] + bench.op_lines() + saves
    control += [f"tran {STEP_S:g} {stop + 0.1e-9:g} 0 {STEP_S:g}", "write tran.raw"]
    control += [".endc", ".end"]
    log = spice.run(deck + "\n".join(control) + "\n", "tran")
    bench.check_op(log)
    raw = read_raw(folder / "tran.raw")

    # Check the loaded code where the gain is measured
    index = int(np.searchsorted(raw.scale, begin))
    serial.check_bits(code, {bit: float(raw[f"v({bit})"][index]) for bit in serial.BITS}, bench.supply())

    # Judge every transistor's terminal voltages over the whole transient
    worst_device = soa.check_runs([("tran", folder / "tran.sp", raw)], models=[header])

    out = rf.tone_phasor(raw.scale, raw["v(out)"], TONE_HZ, begin, stop)
    bench.figure("code", code)
    bench.figure("out_mv", abs(out) * 1e3)
    bench.figure("gain_db", float(rf.voltage_gain_db(out, emf)))
    bench.figure("soa_margin_mv", worst_device.margin_mv)


if __name__ == "__main__":
    bench.run_bench("tran", main)
