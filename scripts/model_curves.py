# Model compression curve and trim map

import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import ip3, model  # noqa: E402
from sickle import bench, model_fit, rf, spice  # noqa: E402
from sickle.raw import read_raw  # noqa: E402

CONFIG = "signoff/sickle.toml"
OUT = ROOT / "build" / "work" / "model" / "curves"
DOC = ROOT / "doc" / "model_curves.md"
PLOTS = ROOT / "doc" / "plots"
CORNERS = ("typ", "slow", "cold", "fast", "hot")
COMPRESSION_DBM = np.arange(-40.0, 2.0, 2.0)
FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+|nan|inf)\s*$", re.MULTILINE)
NETLISTS = re.compile(r"Not a sign-off\. (.*); runs in ")


def say(text):
    print(f"model-curves: {text}", flush=True)


# Runs through signoff

def signoff_sim(bench_name, corner):
    """Run one bench at one corner; return its figures, its run folder and an error or an empty string."""
    out = OUT / f"{bench_name}_{corner}"
    words = ["signoff", "sim", CONFIG, bench_name, "--corner", corner, "--samples", "0", "-j", "1", "--out", str(out)]
    say(f"start {bench_name} at {corner}")
    started = time.monotonic()
    try:
        result = subprocess.run(words, cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        return {}, None, f"signoff could not start: {error}", ""
    folder = out / "spec" / bench_name / corner
    log = folder / "command.log"
    text = log.read_text() if log.is_file() else ""
    figures = {name: float(value) for name, value in FIGURE.findall(text)}
    netlists = NETLISTS.search(result.stdout)
    error = ""
    failure = [line for line in text.splitlines() if line.startswith(f"{bench_name} failed:")]
    if failure:
        error = failure[0]
    elif result.returncode != 0:
        tail = (result.stderr.strip() or result.stdout.strip() or "no output").splitlines()[-1]
        error = f"signoff exited {result.returncode}: {tail}"
    elif not figures:
        error = "the run printed no figures"
    say(f"done {bench_name} at {corner} in {time.monotonic() - started:.0f} s" + (f", failed: {error}" if error else ""))
    return figures, folder, error, netlists.group(1) if netlists else ""


def fitted(figures):
    params = {}
    for name, (label, scale) in model.PRINTED.items():
        if label not in figures:
            raise ValueError(f"the model bench printed no {label}")
        params[name] = figures[label] / scale
    return params


def use_corner(folder, name):
    """Point the bench helpers at a corner's header and at a folder of the script's own."""
    header = (folder / "header.spice").read_text()
    match = re.search(r"^\.param vdd=(\S+)", header, re.MULTILINE)
    temp = re.search(r"^\.temp (\S+)", header, re.MULTILINE)
    if not match or not temp:
        raise ValueError(f"{folder / 'header.spice'} gives no vdd or temperature")
    own = OUT / name
    own.mkdir(parents=True, exist_ok=True)
    os.environ.update(SIGNOFF_HEADER=str(folder / "header.spice"), SIGNOFF_VDD=match.group(1),
                      SIGNOFF_TEMP=temp.group(1), SIGNOFF_DIR=str(own))
    return own


# Trim map

def trim_point(freq, v_emf, v_rfin):
    """Resonance and Re(Zin) there, with the pad, and S11 at 2.44 GHz, as the sparam bench reports them."""
    zport = v_rfin * bench.SOURCE_OHMS / (v_emf - v_rfin)
    resonance = rf.resonance_hz(freq, zport, near=bench.CENTRE_HZ)
    index = int(np.argmin(np.abs(freq - bench.CENTRE_HZ)))
    s11 = (zport[index] - bench.SOURCE_OHMS) / (zport[index] + bench.SOURCE_OHMS)
    return {
        "f0_ghz": resonance / 1e9,
        "rezin_ohm": float(np.interp(resonance, freq, zport.real)),
        "s11_db": float(20 * np.log10(abs(s11))),
    }


def model_trim(params):
    control = [".control", f"pre_osdi {model.OSDI}", "op"]
    for code in bench.CODES:
        control += bench.alter_code(code)
        control += [model.INPUT_AC, f"write model_input_{code}.raw v(emf) v(rfin)", "destroy"]
    control += [".endc", ".end"]
    deck = model.model_head("model trim map") + model.model_fixture(bench.MID_CODE, bench.emf_source(),
                                                                      model.model_card(params))
    spice.run(deck + "\n".join(control) + "\n", "model_trim")
    folder = spice.run_dir()
    return {code: read_raw(folder / f"model_input_{code}.raw") for code in bench.CODES}


def trim_map(folder, params):
    rows = {}
    for code, raw in model_trim(params).items():
        transistors = read_raw(folder / f"input_{code}.raw")
        rows[code] = {"transistors": trim_point(transistors.scale, transistors["v(emf)"], transistors["v(rfin)"]),
                      "model": trim_point(raw.scale, raw["v(emf)"], raw["v(rfin)"])}
    return rows


# Compression and two tones on the model

def model_two_tone(code, params):
    """The model's IIP3 at the ip3 bench's lower level, the level of that bench's iip3_dbm figure."""
    level = ip3.LEVELS_DBM[0]
    stop = ip3.SETTLE_S + ip3.WINDOW_S
    control = [".control", f"pre_osdi {model.OSDI}", "op",
               f"tran {ip3.STEP_S:g} {stop + 0.1e-9:g} 0 {ip3.STEP_S:g}", "write model_ip3_0.raw v(out)",
               ".endc", ".end"]
    card = model.model_card(params)
    deck = model.model_head(f"model two tones at {level:g} dBm") + model.model_fixture(code, ip3.two_tones(level), card)
    spice.run(deck + "\n".join(control) + "\n", "model_ip3_0")
    raw = read_raw(spice.run_dir() / "model_ip3_0.raw")
    return rf.iip3_dbm(raw.scale, raw["v(out)"], *ip3.TONES_HZ, level, ip3.SETTLE_S, stop)


def compression(code, params):
    card = model.model_card(params)
    gains = []
    for index, level in enumerate(COMPRESSION_DBM):
        phasor = model.one_tone(code, level, f"model_tone_{index}", card)
        gains.append(float(rf.voltage_gain_db(phasor, bench.tone_emf(level))))
    return np.array(gains), model_fit.p1db_dbm(COMPRESSION_DBM, gains)


# Plots

def compression_plot(gains, p1db, figures, path):
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    axis.plot(COMPRESSION_DBM, gains, label="model")
    levels = model.TONE_LEVELS_DBM
    axis.plot(levels, [figures["tone_gain_small_db"], figures["tone_gain_large_db"]], "o",
              label="transistors, extracted core")
    axis.axvline(p1db, color="k", linewidth=0.8, linestyle="--")
    axis.annotate(f"P1dB {p1db:.1f} dBm", (p1db, gains[0] - 1), xytext=(4, -12), textcoords="offset points",
                  fontsize=8)
    axis.set(xlabel="available input power (dBm)", ylabel="voltage gain at 2.44 GHz (dB)",
             title="Compression, typical corner, picked code")
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def trim_plot(maps, path):
    figure, (f0_axis, r_axis) = plt.subplots(1, 2, figsize=(7, 3.0), dpi=100)
    for index, (corner, rows) in enumerate(maps.items()):
        colour = f"C{index}"
        codes = sorted(rows)
        for source, style in (("transistors", "o"), ("model", "-")):
            f0 = [rows[code][source]["f0_ghz"] for code in codes]
            rezin = [rows[code][source]["rezin_ohm"] for code in codes]
            label = f"{corner}, {source}"
            f0_axis.plot(codes, f0, style, color=colour, label=label, markersize=4)
            r_axis.plot(codes, rezin, style, color=colour, markersize=4)
    f0_axis.axhline(2.44, color="k", linewidth=0.8, linestyle="--")
    f0_axis.set(xlabel="trim code", ylabel="input resonance (GHz)")
    r_axis.set(xlabel="trim code", ylabel="Re(Zin) at resonance (ohm)")
    f0_axis.legend(fontsize=5, ncol=2)
    for axis in (f0_axis, r_axis):
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


# Document

def write_doc(runs, maps, curve, seconds):
    lines = [
        "<!-- Generated by scripts/model_curves.py (make model-curves). Do not edit by hand. -->",
        "",
        "# Model curves",
        "",
        "The Verilog-A model (model/sickle_lna.va) is fitted by the `model` bench at each corner to block "
        "simulations of the whole amplifier on the extracted core, at the code that the trim picks there. "
        "`make model-curves` runs that bench at every corner, then sweeps the fitted model well beyond the "
        "small-signal point that the bench judges. The transistor figures below come from the same runs, "
        "except the two-tone IIP3, which comes from the ip3 bench at the typical corner.",
        "",
        "## Runs",
        "",
        "| Bench | Corner | Command | Result |",
        "|---|---|---|---|",
    ]
    for run in runs:
        command = (f"`signoff sim {CONFIG} {run['bench']} --corner {run['corner']} --samples 0 -j 1 "
                   f"--out {run['out']}`")
        result = f"failed: {run['error']}" if run["error"] else "ran"
        lines.append(f"| {run['bench']} | {run['corner']} | {command} | {result.replace('|', '/')} |")
    netlists = sorted({run["netlists"] for run in runs if run["netlists"]})
    lines += ["", "signoff reported " + " and ".join(f'"{text}"' for text in netlists)
              + ", so lna_core was simulated from its extracted layout." if netlists
              else "No run reported which netlists it simulated.", ""]

    lines += ["## Fit and gain at each corner", "",
              "| Corner | Code | Gain, transistors (dB) | Gain, model (dB) | Error (dB) | gm (mS) | rt (ohm) | "
              "Follower gain | NF, transistors (dB) | NF, model (dB) |",
              "|---|---|---|---|---|---|---|---|---|---|"]
    for run in runs:
        if run["bench"] != "model":
            continue
        figures = run["figures"]
        if run["error"]:
            lines.append(f"| {run['corner']} | failed | | | | | | | | |")
            continue
        lines.append(
            f"| {run['corner']} | {figures['code']:.0f} | {figures['gain_transistors_db']:.2f} | "
            f"{figures['gain_model_db']:.2f} | {figures['gain_error_db']:.3f} | {figures['gm_ms']:.1f} | "
            f"{figures['rt_ohm']:.1f} | {figures['follower_gain']:.3f} | {figures['nf_transistors_db']:.2f} | "
            f"{figures['nf_model_db']:.2f} |")
    lines += ["", "Gain and NF are taken at 2.44 GHz, and NF is referred to a 290 K source.", ""]

    lines += ["## Compression at the typical corner", ""]
    if curve.get("error"):
        lines += [f"The compression curve failed: {curve['error']}", ""]
    else:
        lines += [
            f"The model's input 1 dB compression point is {curve['p1db']:.1f} dBm and its two-tone IIP3 is "
            f"{curve['iip3_model']:.2f} dBm, with tones at 2.43 and 2.45 GHz at {ip3.LEVELS_DBM[0]:g} dBm each. "
            + (f"The ip3 bench gives {curve['iip3_transistors']:.2f} dBm on the transistors, so the model is "
               f"{curve['iip3_model'] - curve['iip3_transistors']:+.2f} dB off. "
               if curve.get("iip3_transistors") is not None else "The ip3 bench gave no value. ")
            + "The model's third-order term is fitted to the transistors' one-tone compression between "
            f"{model.TONE_LEVELS_DBM[0]:g} and {model.TONE_LEVELS_DBM[1]:g} dBm, so the two-tone figure checks it.",
            "",
            "| Input (dBm) | Model gain (dB) |",
            "|---|---|",
        ]
        lines += [f"| {level:g} | {gain:.2f} |" for level, gain in zip(COMPRESSION_DBM[::2], curve["gains"][::2])]
        lines += ["", "![Compression](plots/compression.png)", ""]

    lines += ["## Trim map", "",
              "Each corner's model is its own fit. The resonance is where Im(Zin) rises through zero, "
              "Re(Zin) is taken there, and both include the 100 fF pad, as in the sparam bench. "
              "S11 is taken at 2.44 GHz.", ""]
    for corner in CORNERS:
        lines += [f"### {corner}", ""]
        rows = maps.get(corner)
        if isinstance(rows, str):
            lines += [f"The trim map failed: {rows}", ""]
            continue
        lines += ["| Code | Resonance, transistors (GHz) | Resonance, model (GHz) | Re(Zin), transistors (ohm) | "
                  "Re(Zin), model (ohm) | S11, transistors (dB) | S11, model (dB) |",
                  "|---|---|---|---|---|---|---|"]
        for code, row in rows.items():
            t, m = row["transistors"], row["model"]
            lines.append(f"| {code} | {t['f0_ghz']:.3f} | {m['f0_ghz']:.3f} | {t['rezin_ohm']:.1f} | "
                         f"{m['rezin_ohm']:.1f} | {t['s11_db']:.1f} | {m['s11_db']:.1f} |")
        lines.append("")
    lines += ["![Trim map](plots/trim_map.png)", "", f"The whole run took {seconds / 60:.1f} minutes.", ""]
    DOC.write_text("\n".join(lines))


def main():
    started = time.monotonic()
    OUT.mkdir(parents=True, exist_ok=True)
    PLOTS.mkdir(parents=True, exist_ok=True)
    runs, maps, curve, failed = [], {}, {}, False

    # Fit the model at every corner, one run at a time
    typ_params = typ_folder = None
    for corner in CORNERS:
        figures, folder, error, netlists = signoff_sim("model", corner)
        runs.append({"bench": "model", "corner": corner, "out": (OUT / f"model_{corner}").relative_to(ROOT),
                     "figures": figures, "error": error, "netlists": netlists})
        if error:
            maps[corner], failed = error, True
            continue
        try:
            params = fitted(figures)
            use_corner(folder, f"own_{corner}")
            maps[corner] = trim_map(folder, params)
            say(f"trim map at {corner} done")
        except (ValueError, spice.SpiceError) as problem:
            maps[corner], failed = str(problem), True
            say(f"trim map at {corner} failed: {problem}")
            continue
        if corner == "typ":
            typ_params, typ_figures, typ_folder = params, figures, folder

    # Sweep the typical model and compare its IIP3 with the transistors'
    figures, _, error, netlists = signoff_sim("ip3", "typ")
    runs.append({"bench": "ip3", "corner": "typ", "out": (OUT / "ip3_typ").relative_to(ROOT),
                 "figures": figures, "error": error, "netlists": netlists})
    failed |= bool(error)
    if typ_params is None:
        curve["error"] = "the model bench failed at the typical corner"
        failed = True
    else:
        try:
            use_corner(typ_folder, "own_typ")
            code = int(typ_figures["code"])
            curve["gains"], curve["p1db"] = compression(code, typ_params)
            curve["iip3_model"] = model_two_tone(code, typ_params)
            curve["iip3_transistors"] = None if error else figures.get("iip3_dbm")
            compression_plot(curve["gains"], curve["p1db"], typ_figures, PLOTS / "compression.png")
            say(f"compression: P1dB {curve['p1db']:.2f} dBm, model IIP3 {curve['iip3_model']:.2f} dBm")
        except (ValueError, spice.SpiceError) as problem:
            curve["error"], failed = str(problem), True
            say(f"compression failed: {problem}")

    good = {corner: rows for corner, rows in maps.items() if not isinstance(rows, str)}
    if good:
        trim_plot(good, PLOTS / "trim_map.png")
    write_doc(runs, maps, curve, time.monotonic() - started)
    say(f"wrote {DOC.relative_to(ROOT)} after {(time.monotonic() - started) / 60:.1f} minutes")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
