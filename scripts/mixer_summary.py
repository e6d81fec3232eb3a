# Mixer image rejection over the samples

import argparse
import math
import re
import resource
import statistics
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from sickle import image  # noqa: E402

MIXER = "mixer"
FRONT = "front"
TRAN = "mixer_tran"
CORNERS = ["typ", "slow", "cold", "fast", "hot"]

# Figures of the mixer bench per sample, before trim (mid code) and after (picked code)
STATES = {
    "before trim": {"irr": "irr_mid_db", "sum": "sum_mid", "difference": "difference_mid"},
    "after trim": {"irr": "irr_db", "sum": "sum_picked", "difference": "difference_picked"},
}
NOISE = "noise_in_nv"
LNA_GAIN = "lna_gain_db"
TRAN_FIGURES = ["irr_db", "irr_model_db", "irr_model_mid_db", "code"]
CHECK_SAMPLES = 3
CHECK_CORES = 2
CONFIG = ROOT / "signoff" / "sickle.toml"

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(.*?)\s*$")
SAMPLE = re.compile(r"^(\w+)_sample_(\d+)$")


class SummaryError(RuntimeError):
    pass


def say(text):
    print(f"mixer summary: {text}", flush=True)


def read_figures(log):
    """Every "name = number" line of a bench's log; a figure line whose value is not a finite number fails."""
    log = Path(log)
    if not log.is_file():
        raise SummaryError(f"no log {log}")
    figures = {}
    for number, line in enumerate(log.read_text(errors="replace").splitlines(), 1):
        match = FIGURE.match(line)
        if not match:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise SummaryError(f"{log}:{number}: {name} = {text!r} is not a number") from None
        if not math.isfinite(value):
            raise SummaryError(f"{log}:{number}: {name} is {text}")
        figures[name] = value
    return figures


def need(figures, names, where):
    missing = [name for name in names if name not in figures]
    if missing:
        raise SummaryError(f"{where} lacks {', '.join(missing)}")
    return [figures[name] for name in names]


def bench_folders(runs, bench):
    """The folders of one bench's runs under the given run folders, as spec/BENCH/RUN."""
    folders = []
    for run in runs:
        run = Path(run)
        if not run.is_dir():
            raise SummaryError(f"no run folder {run}")
        found = run / "spec" / bench
        if found.is_dir():
            folders += sorted(path for path in found.iterdir() if path.is_dir())
    return folders


def samples(runs, bench=MIXER, corner="typ"):
    """Figures of each mismatch sample at a corner, keyed by seed."""
    found = {}
    for folder in bench_folders(runs, bench):
        match = SAMPLE.match(folder.name)
        if match and match.group(1) == corner:
            found[int(match.group(2))] = read_figures(folder / "command.log")
    if not found:
        raise SummaryError(f"no {bench} sample at {corner} under {', '.join(map(str, runs))}")
    return dict(sorted(found.items()))


def corners(runs, bench):
    """Figures of each corner run without mismatch, keyed by corner."""
    found = {}
    for folder in bench_folders(runs, bench):
        if folder.name in CORNERS:
            found[folder.name] = read_figures(folder / "command.log")
    return found


def spread(by_seed):
    """Equation 3.50 and the spread of the image rejection before and after trim."""
    result = {}
    for state, names in STATES.items():
        rows = [need(figures, [names["irr"], names["sum"], names["difference"]], f"{MIXER} sample {seed}")
                for seed, figures in by_seed.items()]
        irr = [row[0] for row in rows]
        result[state] = {
            "mean_db": statistics.fmean(irr),
            "least_db": min(irr),
            "sigma_db": statistics.stdev(irr) if len(irr) > 1 else math.nan,
            "equation_db": image.worst_case_db([row[1] for row in rows], [row[2] for row in rows]),
        }
    return result


def noise_estimates(mixer_corners, front_corners):
    """The mixer's input noise referred to the front end's input by the amplifier's gain into the mixer."""
    if not mixer_corners:
        raise SummaryError(f"no {MIXER} run at a corner")
    rows = {}
    for corner, figures in mixer_corners.items():
        (noise,) = need(figures, [NOISE], f"{MIXER} at {corner}")
        if corner not in front_corners:
            raise SummaryError(f"no {FRONT} run at {corner} for the amplifier's gain")
        (gain,) = need(front_corners[corner], [LNA_GAIN], f"{FRONT} at {corner}")
        rows[corner] = {"mixer_nv": noise, "lna_gain_db": gain, "referred_nv": noise / 10 ** (gain / 20)}
    return {corner: rows[corner] for corner in CORNERS if corner in rows}


def summary_lines(by_seed, result, noise):
    seeds = list(by_seed)
    named = f"{seeds[0]} to {seeds[-1]}" if seeds == list(range(seeds[0], seeds[-1] + 1)) else ", ".join(map(str, seeds))
    lines = [f"Image rejection over {len(seeds)} samples at typ (seeds {named}), time-averaged model", "",
             "| State | Mean | Least | One sigma | Equation 3.50 |", "|---|---|---|---|---|"]
    for state, row in result.items():
        lines.append(f"| {state} | {row['mean_db']:.2f} dB | {row['least_db']:.2f} dB | {row['sigma_db']:.2f} dB | "
                     f"{row['equation_db']:.2f} dB |")
    lines += ["", "Mixer noise referred to the front end's input, an estimate from .noise on the time-averaged model",
              "", "| Corner | Mixer input noise | Amplifier gain into the mixer | At the front end's input |",
              "|---|---|---|---|"]
    for corner, row in noise.items():
        lines.append(f"| {corner} | {row['mixer_nv']:.3f} nV/rtHz | {row['lna_gain_db']:.2f} dB | "
                     f"{row['referred_nv']:.3f} nV/rtHz |")
    return lines


def tran_table(runs):
    """Each transient sample's figures as table rows, and what failed."""
    found = {}
    for folder in bench_folders(runs, TRAN):
        match = SAMPLE.match(folder.name)
        if match:
            found[int(match.group(2))] = folder
    if not found:
        raise SummaryError(f"no {TRAN} sample under {', '.join(map(str, runs))}")
    rows = ["| Seed | Code | Transient | Model | Transient less model | Model at mid code |", "|---|---|---|---|---|---|"]
    failures = []
    for seed, folder in sorted(found.items()):
        try:
            irr, model, mid, code = need(read_figures(folder / "command.log"), TRAN_FIGURES, f"{TRAN} sample {seed}")
        except SummaryError as error:
            log = folder / "command.log"
            lines = log.read_text(errors="replace").strip().splitlines() if log.is_file() else []
            last = f" The log ends with: {lines[-1].strip()}" if lines else ""
            failures.append(f"Sample {seed} failed: {error}.{last}")
            rows.append(f"| {seed} | | failed | | | |")
            continue
        rows.append(f"| {seed} | {code:.0f} | {irr:.2f} dB | {model:.2f} dB | {irr - model:+.2f} dB | {mid:.2f} dB |")
    return rows, failures


def row_limit(name):
    rows = [row for row in tomllib.loads(CONFIG.read_text()).get("spec", []) if row.get("name") == name]
    if len(rows) != 1 or "min" not in rows[0]:
        raise SummaryError(f"{CONFIG} has no row {name} with a min")
    return rows[0]["min"]


def corner_table(folder):
    """The nominal transient's figures at each corner as table rows, and what failed."""
    rows = ["| Corner | Code | Transient | Model |", "|---|---|---|---|"]
    failures = []
    for corner in CORNERS:
        log = folder / "spec" / TRAN / corner / "command.log"
        try:
            irr, model, _, code = need(read_figures(log), TRAN_FIGURES, f"{TRAN} at {corner}")
        except SummaryError as error:
            failures.append(f"The nominal run at {corner} failed: {error}.")
            rows.append(f"| {corner} | | failed | |")
            continue
        rows.append(f"| {corner} | {code:.0f} | {irr:.2f} dB | {model:.2f} dB |")
    return rows, failures


def check_doc(out, sampled, nominal, date):
    """The recorded transient check, failures included."""
    lines = [
        "# Mixer transient check",
        "",
        f"The mixer with its LO generator is simulated in transient at a 2 MHz IF for {CHECK_SAMPLES} mismatch samples at "
        "the typical corner, each at the trim code that the time-averaged model picks for that sample. The image "
        "rejection from the transient's I and Q phasors is printed beside the model's figure for the same devices "
        f"(the same netlist and seed). The row irr_tran asks for {row_limit('irr_tran'):g} dB or more in transient. "
        "The nominal circuit, with no mismatch, is run the same way at every corner. "
        "You can repeat both with `make mixer-check`, which rewrites this page.",
        "",
        "## Mismatch samples at typical",
        "",
    ]
    try:
        rows, failures = tran_table([out / "samples"])
    except SummaryError as error:
        rows, failures = [], [f"No sample could be read: {error}."]
    lines += rows
    lines += ["", "## Nominal circuit at every corner", ""]
    rows, corner_failures = corner_table(out / "corners")
    lines += rows
    failures += corner_failures
    for command, status, _ in (sampled, nominal):
        if status != 0:
            failures.append(f"`{command}` exited with status {status}.")
    if failures:
        lines += ["", "## Failures", ""] + [f"- {failure}" for failure in failures]
    lines += ["", "## Runs", "",
              f"The figures are from the schematic, run on {date}:", ""]
    lines += [f"- `{command}`, {cpu:.1f} CPU-minutes" for command, _, cpu in (sampled, nominal)]
    return lines, not failures


def run_signoff(words):
    """Run one signoff command; its exit status and the CPU-minutes of it and its children."""
    command = " ".join(words)
    say(f"start {command}")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        status = subprocess.run(words, cwd=ROOT).returncode
    except OSError as error:
        say(f"signoff could not start: {error}")
        status = 127
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime) / 60
    say(f"signoff exited {status} after {cpu:.1f} CPU-minutes")
    return command, status, cpu


def run_check(out, doc):
    date = time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime())
    base = ["signoff", "sim", "signoff/sickle.toml", TRAN, "-j", str(CHECK_CORES)]

    # Run the mismatch samples at typical, then the nominal circuit at every corner
    sampled = run_signoff(base + ["--corner", "typ", "--samples", str(CHECK_SAMPLES), "--out", str(out / "samples")])
    nominal = run_signoff(base + ["--corner", ",".join(CORNERS), "--samples", "0", "--out", str(out / "corners")])
    lines, passed = check_doc(ROOT / out, sampled, nominal, date)
    Path(doc).write_text("\n".join(lines) + "\n")
    say(f"wrote {doc}")
    return 0 if passed else 1


def main(argv=None):
    parser = argparse.ArgumentParser(description="Equation 3.50 over the mixer's samples, and its noise estimate")
    parser.add_argument("runs", nargs="*", type=Path, help="run folders, each holding spec/BENCH/...")
    parser.add_argument("--check", type=Path, help="run the transient check into this folder")
    parser.add_argument("--doc", type=Path, default=ROOT / "doc" / "mixer_check.md", help="the check's record")
    args = parser.parse_args(argv)
    if args.check:
        return run_check(args.check, args.doc)
    if not args.runs:
        parser.error("give a run folder, or --check")
    try:
        say(f"reading {', '.join(map(str, args.runs))}")
        by_seed = samples(args.runs)
        result = spread(by_seed)
        noise = noise_estimates(corners(args.runs, MIXER), corners(args.runs, FRONT))
    except (SummaryError, image.ImageError) as error:
        print(f"mixer summary failed: {error}", file=sys.stderr)
        return 1
    print("\n".join(summary_lines(by_seed, result, noise)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
