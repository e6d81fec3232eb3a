# Verilog-A model bench

import concurrent.futures
import math
import time

import numpy as np

from sickle import bench, model_fit, rf, spice
from sickle.raw import read_raw

OSDI = spice.ROOT / "build" / "model" / "sickle_lna.osdi"
TOP_LINE = "xdut rfin out iref en b2 b1 b0 vdd 0 lna_top"
ZIN_SWEEP = "sp lin 49 2.0e9 3.2e9"
BLOCK_AC = "ac lin 3 0.2e9 2.44e9"
BAND_AC = "ac lin 9 2.40e9 2.48e9"
DEEMBED_FARADS = 1e-9
PAD_FARADS = 100e-15
ESD_OHMS = 1e6
HOLD_FARADS = 1e-6
FEEDBACK_OHMS = 210.0
BOLTZMANN = 1.38064852e-23

# One tone at two levels for the third-order term, the lower level as the reference
TONE_LEVELS_DBM = (-40.0, -15.0)
SETTLE_S = 10e-9
PERIODS = 12
STEP_S = 5e-12

# Model parameters printed as figures, with their scale to the printed unit
PRINTED = {
    "c0": ("c0_ff", 1e15),
    "c_b2": ("c_b2_ff", 1e15),
    "c_b1": ("c_b1_ff", 1e15),
    "c_b0": ("c_b0_ff", 1e15),
    "l_in": ("l_in_nh", 1e9),
    "r_in": ("r_in_ohm", 1.0),
    "r_exp": ("r_exp", 1.0),
    "gm": ("gm_ms", 1e3),
    "rt": ("rt_ohm", 1.0),
    "ft": ("ft_ghz", 1e-9),
    "af": ("follower_gain", 1.0),
    "fo": ("fo_ghz", 1e-9),
    "vip3": ("vip3_mv", 1e3),
    "vn": ("vn_nv", 1e9),
    "vout_dc": ("vout_dc_v", 1.0),
}

PROBE = """
* lna_top with x brought out through a 0 V source, so that the bench can hold x or feed it
.subckt lna_probe rfin out iref en b2 b1 b0 xp vdd vss
xamp rfin out iref en b2 b1 b0 x x xn1 xn1 xp1 xp1 xp2 xp2 vdd vss lna_open
vx x xp 0
.ends lna_probe
"""


def probe_fixture(code, source):
    text = bench.fixture(code, source)
    if TOP_LINE not in text:
        raise spice.SpiceError("the fixture no longer instantiates lna_top as the bench expects")
    return PROBE + text.replace(TOP_LINE, "xdut rfin out iref en b2 b1 b0 xp vdd 0 lna_probe")


def at_centre(raw, name):
    index = int(np.argmin(np.abs(raw.scale - bench.CENTRE_HZ)))
    if abs(raw.scale[index] - bench.CENTRE_HZ) > 1.0:
        raise spice.SpiceError(f"{raw.path.name} has no point at 2.44 GHz")
    return raw[name][index]


def at_lowest(raw, name):
    return raw[name][0]


# Transistor simulations

def zin_sweep():
    """Zin of the amplifier at rfin for every code, with the port's DC block and the pad taken out."""
    control = [".control"] + bench.op_lines()
    for code in bench.CODES:
        control += bench.alter_code(code)
        control += [ZIN_SWEEP, f"write zin_{code}.raw S_1_1", "destroy"]
    control += [".endc", ".end"]
    deck = spice.deck_head("model zin sweep") + bench.fixture(bench.MID_CODE, bench.sp_ports())
    log = spice.run(deck + "\n".join(control) + "\n", "zin")
    bench.check_op(log)

    zin = {}
    for code in bench.CODES:
        raw = read_raw(spice.run_dir() / f"zin_{code}.raw")
        omega = 2 * np.pi * raw.scale
        zport = rf.zin_from_s11(raw["S_1_1"]) - 1 / (1j * omega * DEEMBED_FARADS)
        zin[code] = 1 / (1 / zport - 1j * omega * PAD_FARADS - 1 / ESD_OHMS)
        freq = raw.scale
    return freq, zin


def whole_amplifier(code):
    """Voltage gain and input noise of the whole transistor amplifier at the code."""
    control = [".control"] + bench.op_lines()
    control += [BAND_AC, "write top_ac.raw v(out) v(emf)", "destroy"]
    control += ["noise v(out) vsrc lin 9 2.40e9 2.48e9", "setplot noise1", "write top_noise.raw inoise_spectrum",
                ".endc", ".end"]
    deck = spice.deck_head("model whole amplifier") + bench.fixture(code, bench.emf_source())
    log = spice.run(deck + "\n".join(control) + "\n", "top")
    bench.check_op(log)
    return read_raw(spice.run_dir() / "top_ac.raw"), read_raw(spice.run_dir() / "top_noise.raw")


def blocks(code):
    """Stage current with x held, transresistance and follower with a current into x, and the noise at x."""
    source = bench.emf_source() + [f"cx xp 0 {HOLD_FARADS:g}", "iinj 0 xp dc 0 ac 0"]
    control = [".control"] + bench.op_lines()

    # Hold x at AC ground behind a large capacitor and drive the source
    control += [BLOCK_AC, "let ix = v.xdut.vx#branch",
                "write gm.raw ix v(xdut.xamp.g)", "destroy"]

    # Free x, quiet the source and feed a current into x
    control += ["alter cx 1e-18", "alter vsrc acmag = 0", "alter iinj acmag = 1"]
    control += [BLOCK_AC, "write rt.raw v(xdut.xamp.xcore.y) v(out)", "destroy"]
    control += ["noise v(out) iinj lin 9 2.40e9 2.48e9", "setplot noise1", "write x_noise.raw inoise_spectrum",
                ".endc", ".end"]
    deck = spice.deck_head("model blocks") + probe_fixture(code, source)
    log = spice.run(deck + "\n".join(control) + "\n", "blocks")
    bench.check_op(log)
    folder = spice.run_dir()
    return read_raw(folder / "gm.raw"), read_raw(folder / "rt.raw"), read_raw(folder / "x_noise.raw")


def one_tone(code, level_dbm, name, model_lines=None):
    """Output phasor at 2.44 GHz of a tone at the level, on the transistors or on the model."""
    stop = SETTLE_S + PERIODS / bench.CENTRE_HZ
    source = bench.emf_source(ac=0, tran=f"sin(0 {bench.tone_emf(level_dbm):.6g} {bench.CENTRE_HZ:g})")
    control = [".control"]
    if model_lines is None:
        control += bench.op_lines()
        deck = spice.deck_head(f"model tone at {level_dbm:g} dBm") + bench.fixture(code, source)
    else:
        control += [f"pre_osdi {OSDI}", "op"]
        deck = model_head(f"model tone at {level_dbm:g} dBm") + model_fixture(code, source, model_lines)
    control += [f"tran {STEP_S:g} {stop + 0.1e-9:g} 0 {STEP_S:g}", f"write {name}.raw v(out)", ".endc", ".end"]
    log = spice.run(deck + "\n".join(control) + "\n", name)
    if model_lines is None:
        bench.check_op(log)
    raw = read_raw(spice.run_dir() / f"{name}.raw")
    return rf.tone_phasor(raw.scale, raw["v(out)"], bench.CENTRE_HZ, SETTLE_S, stop)


# Model simulations

def model_card(params):
    names = ["c0", "c_b2", "c_b1", "c_b0", "l_in", "r_in", "r_exp", "gm", "vip3", "rt", "ft", "af", "fo", "vn"]
    values = " ".join(f"{name}={params[name]:.6g}" for name in names)
    return [f".model lna_fit sickle_lna {values} vout_dc={params['vout_dc']:.6g} vdd_nom={bench.supply():g} "
            f"rf={FEEDBACK_OHMS:g}"]


def model_head(title):
    return f"* {title}\n.include {spice.environment('SIGNOFF_HEADER')}\n"


def model_fixture(code, source, model_lines):
    """The bench's fixture with the model in place of lna_top and no reference current."""
    if not OSDI.is_file():
        raise spice.SpiceError(f"{OSDI} is missing: run make model")
    lines = bench.fixture(code, source).splitlines()
    if lines[0] != TOP_LINE or not lines[2].startswith("iref "):
        raise spice.SpiceError("the fixture no longer starts with lna_top and its reference as the bench expects")
    body = ["ndut rfin out b2 b1 b0 cres vdd 0 lna_fit"] + [lines[1]] + lines[3:]
    return "\n".join(model_lines + body) + "\n"


def model_run(code, params):
    control = [".control", f"pre_osdi {OSDI}", "op", "print v(cres) v(out)"]
    control += [BAND_AC, "write model_ac.raw v(out) v(emf)", "destroy"]
    control += ["noise v(out) vsrc lin 9 2.40e9 2.48e9", "setplot noise1", "write model_noise.raw inoise_spectrum",
                ".endc", ".end"]
    deck = model_head("model at the picked code") + model_fixture(code, bench.emf_source(), model_card(params))
    log = spice.run(deck + "\n".join(control) + "\n", "model")
    op = spice.values(log, ["v(cres)", "v(out)"])
    low, high = bench.OUT_VOLTS
    if not low <= op["v(out)"] <= high:
        raise spice.SpiceError(f"the model's V(out) {op['v(out)']:.4f} V is outside {low} to {high} V")
    folder = spice.run_dir()
    return op, read_raw(folder / "model_ac.raw"), read_raw(folder / "model_noise.raw")


def centre_gain_db(raw):
    return float(rf.voltage_gain_db(at_centre(raw, "v(out)"), at_centre(raw, "v(emf)")))


def main():
    start = time.monotonic()
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        pick = pool.submit(bench.trim_sweep, "model trim sweep")
        sweep = pool.submit(zin_sweep)
        report, _ = pick.result()
        freq, zin = sweep.result()
        code = report["code"]
        bench.figure("code", code)

        top = pool.submit(whole_amplifier, code)
        parts = pool.submit(blocks, code)
        top_ac, top_noise = top.result()
        gm_raw, rt_raw, x_noise = parts.result()

        tones = [pool.submit(one_tone, code, level, f"tone_{index}") for index, level in enumerate(TONE_LEVELS_DBM)]
        phasors = [tone.result() for tone in tones]
    print(f"transistor runs took {time.monotonic() - start:.0f} s", flush=True)

    # Fit the input network over every code
    params = model_fit.input_network(freq, zin)
    bench.figure("cap_fit_error_pct", 100 * params["cap_error"])
    bits = model_fit.code_bits(code)
    capacitance = params["c0"] + sum(params[name] * bit for name, bit in zip(("c_b2", "c_b1", "c_b0"), bits))

    # Fit the stages at the code
    f_centre = bench.CENTRE_HZ
    # The source EMF is 1 V, so the model's gate transfer is its gate voltage
    gate = model_fit.gate_transfer(params, code, f_centre)
    params["gm"] = model_fit.transconductance(at_centre(gm_raw, "i(ix)"), gate)
    bench.figure("gm_gate_ms", 1e3 * abs(at_centre(gm_raw, "i(ix)") / at_centre(gm_raw, "v(xdut.xamp.g)")))
    y = rt_raw["v(xdut.xamp.xcore.y)"]
    params["rt"], params["ft"] = model_fit.one_pole(y[0], at_centre(rt_raw, "v(xdut.xamp.xcore.y)"), f_centre)
    follower = rt_raw["v(out)"] / y
    params["af"], params["fo"] = model_fit.one_pole(follower[0], follower[-1], f_centre)
    params["vout_dc"] = float(spice.values(spice.run_dir().joinpath("top.log").read_text(), ["op_v_out"])["op_v_out"])

    # Fit the third-order term from the tone's compression
    tone_gains = [float(rf.voltage_gain_db(phasor, bench.tone_emf(level))) for phasor, level in zip(phasors, TONE_LEVELS_DBM)]
    bench.figure("tone_gain_small_db", tone_gains[0])
    bench.figure("tone_gain_large_db", tone_gains[1])
    compression = tone_gains[0] - tone_gains[1]
    bench.figure("compression_db", compression)
    amplitude = abs(gate) * bench.tone_emf(TONE_LEVELS_DBM[1])
    params["vip3"] = model_fit.gate_amplitude_at_iip3(compression, amplitude)

    # Fit the input noise from the noise at x, with the model's own gain
    params["vn"] = 0.0
    _, quiet_ac, _ = model_run(code, params)
    model_gain = abs(at_centre(quiet_ac, "v(out)") / at_centre(quiet_ac, "v(emf)"))
    chain = abs(at_centre(rt_raw, "v(out)"))
    out_noise = at_centre(x_noise, "inoise_spectrum") * chain
    temp_c = float(spice.environment("SIGNOFF_TEMP"))
    feedback = math.sqrt(4 * BOLTZMANN * (temp_c + 273.15) / FEEDBACK_OHMS) * chain
    params["vn"] = model_fit.series_noise(out_noise, model_gain, bench.SOURCE_OHMS, temp_c, feedback)
    for name, (label, scale) in PRINTED.items():
        bench.figure(label, params[name] * scale)

    # Run the fitted model
    op, model_ac, model_noise = model_run(code, params)
    if abs(op["v(cres)"] - capacitance * 1e12) > 1e-3 * capacitance * 1e12:
        raise spice.SpiceError(f"the model's cres reads {op['v(cres)']:.4f} V at code {code}, "
                               f"the fit gives {capacitance * 1e12:.4f} pF")

    # Compare gain and NF
    transistor_db = centre_gain_db(top_ac)
    model_db = centre_gain_db(model_ac)
    bench.figure("gain_transistors_db", transistor_db)
    bench.figure("gain_model_db", model_db)
    nf = {}
    for label, raw in (("transistors", top_noise), ("model", model_noise)):
        spectrum = rf.noise_figure_db(raw["inoise_spectrum"], bench.SOURCE_OHMS, temp_c, source_noisy=True)
        nf[label] = float(np.interp(f_centre, raw.scale, spectrum))
        bench.figure(f"nf_{label}_db", nf[label])

    # Over the band, as the gain and NF rows take it: least gain, largest NF, and the model's worst gain error
    band = {}
    for label, ac, noise in (("transistors", top_ac, top_noise), ("model", model_ac, model_noise)):
        if len(ac.scale) != len(top_ac.scale) or np.any(np.abs(ac.scale - top_ac.scale) > 1.0):
            raise spice.SpiceError(f"the {label} band sweep does not match the transistors' frequencies")
        band[label] = rf.voltage_gain_db(ac["v(out)"], ac["v(emf)"])
        spectrum = rf.noise_figure_db(noise["inoise_spectrum"], bench.SOURCE_OHMS, temp_c, source_noisy=True)
        bench.figure(f"gain_band_{label}_db", float(np.min(band[label])))
        bench.figure(f"nf_band_{label}_db", float(np.max(spectrum)))
    bench.figure("gain_band_error_db", float(np.max(np.abs(band["model"] - band["transistors"]))))

    # Check that .noise sees the model's own sources, at least the input voltage noise
    floor_db = 10 * math.log10(1 + params["vn"] ** 2 / (4 * BOLTZMANN * rf.T0_KELVIN * bench.SOURCE_OHMS))
    if nf["model"] < 0.9 * floor_db:
        raise spice.SpiceError(f"the model's NF is {nf['model']:.3f} dB, below the {floor_db:.3f} dB of its input "
                               "noise alone: .noise does not see the model's white_noise sources")
    bench.figure("gain_error_db", abs(model_db - transistor_db))
    print(f"model bench took {time.monotonic() - start:.0f} s", flush=True)


if __name__ == "__main__":
    bench.run_bench("model", main)
