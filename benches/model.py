# Verilog-A model bench

import concurrent.futures
import math
import time

import numpy as np

from sickle import bench, model_fit, rf, spice
from sickle.raw import read_raw

OSDI = spice.ROOT / "build" / "model" / "sickle_lna.osdi"
TOP_LINE = "xdut rfin out iref en b2 b1 b0 vdd 0 lna_top"
ENABLE_LINE = "ven nen 0 {vdd}"
GATE_NODE = "xdut.xamp.g"
INPUT_AC = "ac lin 61 2.0e9 3.2e9"
BLOCK_AC = "ac lin 76 0.2e9 3.2e9"
BAND_AC = "ac lin 9 2.40e9 2.48e9"
PAD_FARADS = 100e-15
ESD_OHMS = 1e6
HOLD_FARADS = 1e-6
FEEDBACK_OHMS = 241.0
GATE_DC_OHMS = 1e6
OFF_CURRENT_TOLERANCE_AMPS = 0.1e-6
BOLTZMANN = 1.38064852e-23

# Each stage's gain and pole are fitted over this band, wider than the one the model is judged in
STAGE_BAND_HZ = (1.6e9, 3.2e9)

# One tone at two levels for the third-order term, the lower level as the reference
TONE_LEVELS_DBM = (-40.0, -15.0)
SETTLE_S = 10e-9
PERIODS = 12
STEP_S = 10e-12

# With en low the path is passive, so the tone settles with the input network alone
STANDBY_SETTLE_S = 2e-9

# Model parameters printed as figures, with their scale to the printed unit
PRINTED = {
    "r_s": ("r_s_ohm", 1.0),
    "l_s": ("l_s_nh", 1e9),
    "c_s": ("c_s_pf", 1e12),
    "c0": ("c0_ff", 1e15),
    "c_b2": ("c_b2_ff", 1e15),
    "c_b1": ("c_b1_ff", 1e15),
    "c_b0": ("c_b0_ff", 1e15),
    "r_m": ("r_m_ohm", 1.0),
    "l_m": ("l_m_nh", 1e9),
    "c_m": ("c_m_ff", 1e15),
    "gm": ("gm_ms", 1e3),
    "fg": ("fg_ghz", 1e-9),
    "rt": ("rt_ohm", 1.0),
    "ft": ("ft_ghz", 1e-9),
    "af": ("follower_gain", 1.0),
    "fo": ("fo_ghz", 1e-9),
    "vip3": ("vip3_mv", 1e3),
    "vn": ("vn_nv", 1e9),
    "vout_dc": ("vout_dc_v", 1.0),
    "idd": ("idd_ma", 1e3),
    "idd_off": ("idd_off_ua", 1e6),
    "a_off": ("a_off", 1.0),
    "vout_off": ("vout_off_v", 1.0),
}

PROBE = """
* lna_top with x brought out through a 0 V source, so that the bench can hold x or feed it
.subckt lna_probe rfin out iref en b2 b1 b0 xp vdd vss
xamp rfin out iref en b2 b1 b0 x x xn1 xn1 xp1 xp1 xp2 xp2 fr fr vdd vss lna_open
vx x xp 0
.ends lna_probe
"""


def probe_fixture(code, source):
    text = bench.fixture(code, source)
    if TOP_LINE not in text:
        raise spice.SpiceError("the fixture no longer instantiates lna_top as the bench expects")
    return PROBE + text.replace(TOP_LINE, "xdut rfin out iref en b2 b1 b0 xp vdd 0 lna_probe")


def disabled(text):
    """The fixture with en driven low."""
    if ENABLE_LINE not in text:
        raise spice.SpiceError("the fixture no longer drives en as the bench expects")
    return text.replace(ENABLE_LINE, "ven nen 0 0")


def at_centre(raw, name):
    index = int(np.argmin(np.abs(raw.scale - bench.CENTRE_HZ)))
    if abs(raw.scale[index] - bench.CENTRE_HZ) > 1.0:
        raise spice.SpiceError(f"{raw.path.name} has no point at 2.44 GHz")
    return raw[name][index]


def supply_lines(name, reference=0.0):
    """Control lines that print the supply current at the operating point, less the reference current."""
    return [f"let {name} = -i(vdd) - {reference:g}", f"print {name}"]


# Transistor simulations

def input_sweep():
    """Source, rfin and gate voltages of the whole amplifier at every code."""
    control = [".control"] + bench.op_lines()
    for code in bench.CODES:
        control += bench.alter_code(code)
        control += [INPUT_AC, f"write input_{code}.raw v(emf) v(rfin) v({GATE_NODE}) v(out)", "destroy"]
    control += [".endc", ".end"]
    deck = spice.deck_head("model input sweep") + bench.fixture(bench.MID_CODE, bench.emf_source())
    log = spice.run(deck + "\n".join(control) + "\n", "input")
    bench.check_op(log)
    return {code: read_raw(spice.run_dir() / f"input_{code}.raw") for code in bench.CODES}


def whole_amplifier(code):
    """Voltage gain, input noise and supply current of the whole transistor amplifier at the code."""
    control = [".control"] + bench.op_lines() + supply_lines("op_idd", bench.IREF_AMPS)
    control += [BAND_AC, "write top_ac.raw v(out) v(emf)", "destroy"]
    control += ["noise v(out) vsrc lin 9 2.40e9 2.48e9", "setplot noise1", "write top_noise.raw inoise_spectrum",
                ".endc", ".end"]
    deck = spice.deck_head("model whole amplifier") + bench.fixture(code, bench.emf_source())
    log = spice.run(deck + "\n".join(control) + "\n", "top")
    op = bench.check_op(log)
    op["idd"] = spice.values(log, ["op_idd"])["op_idd"]
    return read_raw(spice.run_dir() / "top_ac.raw"), read_raw(spice.run_dir() / "top_noise.raw"), op


def blocks(code):
    """The transadmittance stage into x held at AC ground, then a current into x with the gate held."""
    source = bench.emf_source() + [f"cx xp 0 {HOLD_FARADS:g}", f"cgate {GATE_NODE} 0 1e-18", "iinj 0 xp dc 0 ac 0"]
    control = [".control"] + bench.op_lines()

    # Hold x and drive the source, so that the stage sees its own gate voltage
    control += [BLOCK_AC, "let ix = v.xdut.vx#branch", f"write gm.raw ix v({GATE_NODE})", "destroy"]

    # Free x, hold the gate, quiet the source and feed a current into x
    control += ["alter cx 1e-18", f"alter cgate {HOLD_FARADS:g}", "alter vsrc acmag = 0", "alter iinj acmag = 1"]
    control += [BLOCK_AC, "write rt.raw v(xdut.xamp.xcore.y) v(out)", ".endc", ".end"]
    deck = spice.deck_head("model blocks") + probe_fixture(code, source)
    log = spice.run(deck + "\n".join(control) + "\n", "blocks")
    bench.check_op(log)
    folder = spice.run_dir()
    return read_raw(folder / "gm.raw"), read_raw(folder / "rt.raw")


def tone_source(level_dbm):
    return bench.emf_source(ac=0, tran=f"sin(0 {bench.tone_emf(level_dbm):.6g} {bench.CENTRE_HZ:g})")


def one_tone(code, level_dbm, name, model_lines=None):
    """Output phasor at 2.44 GHz of a tone at the level, on the transistors or on the model."""
    stop = SETTLE_S + PERIODS / bench.CENTRE_HZ
    source = tone_source(level_dbm)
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


def standby(code):
    """Output phasor of the lower tone, mean supply current less the reference and mean output, with en low."""
    stop = STANDBY_SETTLE_S + PERIODS / bench.CENTRE_HZ
    control = [".control", f"tran {STEP_S:g} {stop + 0.1e-9:g} 0 {STEP_S:g}", "write standby.raw v(out) i(vdd)",
               ".endc", ".end"]
    deck = spice.deck_head("model standby") + disabled(bench.fixture(code, tone_source(TONE_LEVELS_DBM[0])))
    spice.run(deck + "\n".join(control) + "\n", "standby")
    raw = read_raw(spice.run_dir() / "standby.raw")
    phasor = rf.tone_phasor(raw.scale, raw["v(out)"], bench.CENTRE_HZ, STANDBY_SETTLE_S, stop)
    inside = (raw.scale >= STANDBY_SETTLE_S) & (raw.scale <= stop)
    time_span = raw.scale[inside][-1] - raw.scale[inside][0]
    current = -np.trapezoid(raw["i(vdd)"][inside], raw.scale[inside]) / time_span
    level = np.trapezoid(raw["v(out)"][inside], raw.scale[inside]) / time_span
    return phasor, float(current) - bench.IREF_AMPS, float(level)


# Model simulations

def model_card(params):
    values = " ".join(f"{name}={params[name]:.6g}" for name in PRINTED)
    return [f".model lna_fit sickle_lna {values} vdd_nom={bench.supply():g} rf={FEEDBACK_OHMS:g} "
            f"r_dc={GATE_DC_OHMS:g}"]


def model_head(title):
    return f"* {title}\n.include {spice.environment('SIGNOFF_HEADER')}\n"


def model_fixture(code, source, model_lines):
    """The bench's fixture with the model in place of lna_top and no reference current."""
    if not OSDI.is_file():
        raise spice.SpiceError(f"{OSDI} is missing: run make model")
    lines = bench.fixture(code, source).splitlines()
    if lines[0] != TOP_LINE or not lines[2].startswith("iref "):
        raise spice.SpiceError("the fixture no longer starts with lna_top and its reference as the bench expects")
    body = ["ndut rfin out en b2 b1 b0 cres vdd 0 lna_fit"] + [lines[1]] + lines[3:]
    return "\n".join(model_lines + body) + "\n"


def model_run(code, params):
    control = [".control", f"pre_osdi {OSDI}", "op", "print v(cres) v(out)"] + supply_lines("model_idd")
    control += [BAND_AC, "write model_ac.raw v(out) v(emf)", "destroy"]
    control += ["noise v(out) vsrc lin 9 2.40e9 2.48e9", "setplot noise1", "write model_noise.raw inoise_spectrum",
                ".endc", ".end"]
    deck = model_head("model at the picked code") + model_fixture(code, bench.emf_source(), model_card(params))
    log = spice.run(deck + "\n".join(control) + "\n", "model")
    op = spice.values(log, ["v(cres)", "v(out)", "model_idd"])
    low, high = bench.OUT_VOLTS
    if not low <= op["v(out)"] <= high:
        raise spice.SpiceError(f"the model's V(out) {op['v(out)']:.4f} V is outside {low} to {high} V")
    folder = spice.run_dir()
    return op, read_raw(folder / "model_ac.raw"), read_raw(folder / "model_noise.raw")


def model_standby(code, params):
    """The model's gain at 2.44 GHz and supply current with en low."""
    control = [".control", f"pre_osdi {OSDI}", "op"] + supply_lines("model_idd_off")
    control += [BAND_AC, "write model_off.raw v(out) v(emf)", ".endc", ".end"]
    fixture = disabled(model_fixture(code, bench.emf_source(), model_card(params)))
    log = spice.run(model_head("model with en low") + fixture + "\n".join(control) + "\n", "model_off")
    current = spice.values(log, ["model_idd_off"])["model_idd_off"]
    return centre_gain_db(read_raw(spice.run_dir() / "model_off.raw")), current


def centre_gain_db(raw):
    return float(rf.voltage_gain_db(at_centre(raw, "v(out)"), at_centre(raw, "v(emf)")))


# Fit

def fit_input(sweeps):
    """Split Zin at the transistors' own gate node and fit each part over every code."""
    series, shunt = {}, {}
    for code, raw in sweeps.items():
        series[code], shunt[code] = model_fit.input_parts(
            raw.scale, raw["v(emf)"], raw["v(rfin)"], raw[f"v({GATE_NODE})"], bench.SOURCE_OHMS, PAD_FARADS,
            ESD_OHMS)
    freq = sweeps[bench.MID_CODE].scale
    params = model_fit.series_branch(freq, series)
    params.update(model_fit.gate_network(freq, shunt))
    params["r_dc"] = GATE_DC_OHMS
    return params


def fit_stages(params, gm_raw, rt_raw):
    freq = gm_raw.scale
    if len(rt_raw.scale) != len(freq) or np.any(np.abs(rt_raw.scale - freq) > 1.0):
        raise spice.SpiceError("the two block sweeps do not share their frequencies")
    admittance = model_fit.transadmittance(freq, gm_raw["i(ix)"], gm_raw[f"v({GATE_NODE})"])
    y = rt_raw["v(xdut.xamp.xcore.y)"]
    follower = rt_raw["v(out)"] / y
    stages = (("gm", "fg", admittance), ("rt", "ft", y), ("af", "fo", follower))
    centre = int(np.argmin(np.abs(freq - bench.CENTRE_HZ)))
    for gain, pole, response in stages:
        params[gain], params[pole] = model_fit.one_pole(freq, response, STAGE_BAND_HZ)
        fitted = abs(model_fit.one_pole_response(freq[centre], params[gain], params[pole]))
        bench.figure(f"{gain}_fit_error_db", 20 * math.log10(fitted / abs(response[centre])))
    bench.figure("gm_gate_ms", 1e3 * abs(admittance[centre]))


def composed_gain(params, code, freq):
    """EMF to out of the fitted stages in cascade, as the model's equations give it small-signal."""
    gate = model_fit.gate_transfer(params, code, freq, bench.SOURCE_OHMS, PAD_FARADS, ESD_OHMS)
    chain = 1.0
    for gain, pole in (("gm", "fg"), ("rt", "ft"), ("af", "fo")):
        chain = chain * model_fit.one_pole_response(freq, params[gain], params[pole])
    return gate * chain


def main():
    start = time.monotonic()
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        pick = pool.submit(bench.trim_sweep, "model trim sweep")
        sweep = pool.submit(input_sweep)
        report, _ = pick.result()
        sweeps = sweep.result()
        code = report["code"]
        bench.figure("code", code)

        top = pool.submit(whole_amplifier, code)
        parts = pool.submit(blocks, code)
        top_ac, top_noise, top_op = top.result()
        gm_raw, rt_raw = parts.result()

        tones = [pool.submit(one_tone, code, level, f"tone_{index}") for index, level in enumerate(TONE_LEVELS_DBM)]
        off = pool.submit(standby, code)
        phasors = [tone.result() for tone in tones]
        off_phasor, off_current, off_level = off.result()
    print(f"transistor runs took {time.monotonic() - start:.0f} s", flush=True)

    # Fit the input network over every code, split at the gate
    params = fit_input(sweeps)
    bench.figure("gate_fit_error_pct", 100 * params["gate_error"])
    bench.figure("series_fit_error_pct", 100 * params["series_error"])

    # Fit each stage from its own block run
    fit_stages(params, gm_raw, rt_raw)
    f_centre = bench.CENTRE_HZ
    params["vout_dc"] = top_op["v_out"]
    params["idd"] = top_op["idd"]

    # Fit the third-order term from the tone's compression, at the model's own node p
    tone_gains = [float(rf.voltage_gain_db(phasor, bench.tone_emf(level))) for phasor, level in zip(phasors, TONE_LEVELS_DBM)]
    bench.figure("tone_gain_small_db", tone_gains[0])
    bench.figure("tone_gain_large_db", tone_gains[1])
    compression = tone_gains[0] - tone_gains[1]
    bench.figure("compression_db", compression)
    gate = model_fit.gate_transfer(params, code, f_centre, bench.SOURCE_OHMS, PAD_FARADS, ESD_OHMS)
    pole = model_fit.one_pole_response(f_centre, 1.0, params["fg"])
    params["vip3"] = model_fit.gate_amplitude_at_iip3(compression, abs(gate * pole) * bench.tone_emf(TONE_LEVELS_DBM[1]))

    # Take the standby values from the run with en low
    off_gain = float(rf.voltage_gain_db(off_phasor, bench.tone_emf(TONE_LEVELS_DBM[0])))
    bench.figure("gain_off_db", off_gain)
    params["a_off"] = min(1.0, 10 ** ((off_gain - tone_gains[0]) / 20))
    # Take a reading within the solver's current tolerance of zero as zero; the cold corner's
    # leakage sits under it, since the reading is the difference of two currents near 100 uA
    if off_current < -OFF_CURRENT_TOLERANCE_AMPS:
        raise spice.SpiceError(f"the supply current with en low is {off_current * 1e6:.3f} uA, below zero")
    params["idd_off"] = max(off_current, 0.0)
    params["vout_off"] = off_level

    # Fit the input noise so that the model's input-referred noise equals the transistors' at the
    # centre: the feedback noise is referred through the model's own gain, so that the fit holds
    # (and the model's NF matches) whatever error the model's gain has; the gain row judges that
    params["vn"] = 0.0
    _, quiet_ac, _ = model_run(code, params)
    model_gain = abs(at_centre(quiet_ac, "v(out)") / at_centre(quiet_ac, "v(emf)"))
    out_noise = at_centre(top_noise, "inoise_spectrum") * model_gain
    temp_c = float(spice.environment("SIGNOFF_TEMP"))
    chain = abs(model_fit.one_pole_response(f_centre, params["rt"], params["ft"])
                * model_fit.one_pole_response(f_centre, params["af"], params["fo"]))
    feedback = math.sqrt(4 * BOLTZMANN * (temp_c + 273.15) / FEEDBACK_OHMS) * chain
    params["vn"] = model_fit.series_noise(out_noise, model_gain, bench.SOURCE_OHMS, temp_c, feedback)
    for name, (label, scale) in PRINTED.items():
        bench.figure(label, params[name] * scale)

    # Run the fitted model, enabled and in standby
    op, model_ac, model_noise = model_run(code, params)
    capacitance = model_fit.code_capacitance(params, code)
    if abs(op["v(cres)"] - capacitance * 1e12) > 1e-3 * capacitance * 1e12:
        raise spice.SpiceError(f"the model's cres reads {op['v(cres)']:.4f} V at code {code}, "
                               f"the fit gives {capacitance * 1e12:.4f} pF")
    model_off_db, model_off_current = model_standby(code, params)
    bench.figure("gain_off_model_db", model_off_db)
    bench.figure("idd_model_ma", 1e3 * op["model_idd"])
    bench.figure("idd_off_model_ua", 1e6 * model_off_current)

    # Compare gain and NF
    transistor_db = centre_gain_db(top_ac)
    model_db = centre_gain_db(model_ac)

    # Check that en reaches the model's gain and supply current
    expected_off_db = model_db + 20 * math.log10(max(params["a_off"], 1e-12))
    if abs(model_off_db - expected_off_db) > 0.05:
        raise spice.SpiceError(f"with en low the model gives {model_off_db:.3f} dB, its fit {expected_off_db:.3f} dB")
    if abs(model_off_current - params["idd_off"]) > 0.01 * params["idd_off"] + 1e-9:
        raise spice.SpiceError(f"with en low the model draws {model_off_current * 1e6:.3f} uA, "
                               f"its fit {params['idd_off'] * 1e6:.3f} uA")
    bench.figure("gain_transistors_db", transistor_db)
    bench.figure("gain_model_db", model_db)
    bench.figure("gain_composed_db", float(20 * np.log10(2 * abs(composed_gain(params, code, f_centre)))))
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
