# S-parameter bench

import numpy as np

from sickle import bench, nodeset, rf, spice
from sickle.raw import read_raw

PORT_DC_LIMIT_AMPS = 1e-6
WIDE = "sp dec 25 1e8 1e10"
NARROW = "sp lin 161 2.0e9 3.6e9"
TRIM = "sp lin 3 2.43e9 2.45e9"
GAIN = "ac lin 9 2.40e9 2.48e9"
PLOT_GAIN = "ac lin 31 2.30e9 2.60e9"
DEEMBED_FARADS = 1e-9
REPORTED_CODES = (0, bench.MID_CODE, 7)


def sweep_codes(nodesets, full=True):
    """S-parameters at every code: the wide and narrow sweeps, or only the trim points around 2.44 GHz."""
    folder = spice.run_dir()
    control = [".control"] + bench.op_lines()
    control += ["print i(vp1) i(vp2)"]
    for code in bench.CODES:
        control += bench.alter_code(code)
        if full:
            control += [WIDE, f"write wide_{code}.raw S_1_1 S_1_2 S_2_1 S_2_2", "destroy"]
            control += [NARROW, f"write narrow_{code}.raw S_1_1 S_1_2 S_2_1 S_2_2", "destroy"]
        else:
            control += [TRIM, f"write trim_{code}.raw S_1_1", "destroy"]
    control += [".endc", ".end"]
    deck = spice.deck_head("sparam sweep") + bench.fixture(bench.MID_CODE, bench.sp_ports() + nodesets)
    log = spice.run(deck + "\n".join(control) + "\n", "sweep")
    bench.check_op(log)

    # Port DC currents: a port that pulls DC moves the follower off its point
    currents = spice.values(log, ["i(vp1)", "i(vp2)"])
    for port, current in currents.items():
        bench.figure(f"dc_{port[2:5]}_ua", abs(current) * 1e6)
        if abs(current) > PORT_DC_LIMIT_AMPS:
            raise spice.SpiceError(f"{port} carries {current * 1e6:.3f} uA of DC")

    if not full:
        return {}, {code: read_raw(folder / f"trim_{code}.raw") for code in bench.CODES}
    wide = {code: read_raw(folder / f"wide_{code}.raw") for code in bench.CODES}
    narrow = {code: read_raw(folder / f"narrow_{code}.raw") for code in bench.CODES}
    return wide, narrow


def input_impedance(raw):
    """Zin at rfin, with the bench's DC block taken out."""
    freq = raw.scale
    zport = rf.zin_from_s11(raw["S_1_1"])
    return freq, zport - 1 / (2j * np.pi * freq * DEEMBED_FARADS)


def at_centre(raw, name):
    index = int(np.argmin(np.abs(raw.scale - bench.CENTRE_HZ)))
    if abs(raw.scale[index] - bench.CENTRE_HZ) > 1.0:
        raise spice.SpiceError("the sweep has no point at 2.44 GHz")
    return raw[name][index]


def in_band(raw):
    low, high = bench.BAND_HZ
    mask = (raw.scale >= low - 1.0) & (raw.scale <= high + 1.0)
    if mask.sum() < 5:
        raise spice.SpiceError("the sweep has too few points in the band")
    return mask


def gain_at(code, nodesets, plot=True):
    folder = spice.run_dir()
    control = [".control"] + bench.op_lines()
    control += ["let vyx_mv = 1000 * (op_v_y - op_v_x)", "print vyx_mv"]
    control += [GAIN, "write gain.raw v(out) v(emf)", "destroy"]
    if plot:
        control += [PLOT_GAIN, "write gain_plot.raw v(out) v(emf)"]
    control += [".endc", ".end"]
    deck = spice.deck_head("sparam gain") + bench.fixture(code, bench.emf_source() + nodesets)
    log = spice.run(deck + "\n".join(control) + "\n", "gain")
    bench.check_op(log)
    bench.figure("vyx_mv", spice.values(log, ["vyx_mv"])["vyx_mv"])
    raw = read_raw(folder / "gain.raw")
    return np.min(rf.voltage_gain_db(raw["v(out)"], raw["v(emf)"]))


def main():
    # A mismatch sample feeds only the gain rows, so it skips the sweeps that feed S11, trim range and stability
    full = not nodeset.mismatch_sample()
    if not full:
        print("mismatch sample: trim pick and gain only", flush=True)
    nodesets = nodeset.operating_point("sparam op", bench.fixture(bench.MID_CODE, bench.sp_ports()))
    wide, narrow = sweep_codes(nodesets, full)

    # Pick the trim code
    report = rf.trim_report({code: at_centre(narrow[code], "S_1_1") for code in bench.CODES})
    code = report["code"]
    print(f"trim picks code {code}", flush=True)
    bench.figure("code", code)
    bench.figure("s11_mid_db", report["s11_mid_db"])
    bench.figure("s11_picked_db", report["s11_picked_db"])
    if full:
        band_figures(narrow, code)
        stability_figures(wide)

    bench.figure("gain_db", gain_at(code, nodesets, plot=full))


def band_figures(narrow, code):
    bench.figure("s11_db", np.max(20 * np.log10(np.abs(narrow[code]["S_1_1"][in_band(narrow[code])]))))
    for label, pick in (("mid", bench.MID_CODE), ("picked", code)):
        magnitude = np.abs(narrow[pick]["S_1_1"])
        bench.figure(f"s11_min_{label}_ghz", narrow[pick].scale[int(np.argmin(magnitude))] / 1e9)

    # Resonance and Re(Zin) per code
    resonance = {}
    for reported in REPORTED_CODES:
        freq, zin = input_impedance(narrow[reported])
        resonance[reported] = rf.resonance_hz(freq, zin, near=bench.CENTRE_HZ)
        rezin = np.interp(resonance[reported], freq, zin.real)
        bench.figure(f"f0_code{reported}_ghz", resonance[reported] / 1e9)
        bench.figure(f"rezin_code{reported}_ohm", rezin)
    mid = resonance[bench.MID_CODE]
    bench.figure("shift_up_pct", 100 * (resonance[0] / mid - 1))
    bench.figure("shift_down_pct", 100 * (1 - resonance[7] / mid))


def stability_figures(wide):
    # Rollett K and |delta| over every code
    k_min, delta_max = np.inf, 0.0
    for raw in wide.values():
        net = rf.network(raw.scale, raw["S_1_1"], raw["S_1_2"], raw["S_2_1"], raw["S_2_2"])
        k, delta = rf.rollett(net)
        k_min = min(k_min, float(np.min(k)))
        delta_max = max(delta_max, float(np.max(delta)))
    bench.figure("k_min", k_min)
    bench.figure("delta_max", delta_max)


if __name__ == "__main__":
    bench.run_bench("sparam", main)
