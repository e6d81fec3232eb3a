# Corner crossings outside CI

import argparse
import concurrent.futures
import re
import shlex
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "crossings/sickle.toml"
OUT = Path("build/crossings")
DOC = ROOT / "doc" / "crossings.md"
BENCHES = ["sparam", "noise", "ip3", "loop", "supply", "servo"]
SHORT_BENCHES = ["sparam", "noise", "loop", "supply", "servo"]
PARALLEL = 3

# Crossing name, corner, extra settings, benches run there
CROSSINGS = [
    ("fast_hot_high", "fast", {"temp": 85}, BENCHES),
    ("typ_hot_high", "typ_hot_high", {}, BENCHES),
    ("slow_fastpass", "slow_fastpass", {}, SHORT_BENCHES),
    ("fast_slowpass", "fast_slowpass", {}, SHORT_BENCHES),
]
CORE_CELLS = ["lna_core", "lna_inverter", "lna_trim_bank", "lna_tia", "lna_follower"]

FIGURE = re.compile(r"(\w+)=(\S+)")
ROW = re.compile(r"row (\S+), ([^:]+): (.*)")
DETAIL = re.compile(r"(\S+)(?: (\S+))? \(([^)]*)\) at ")
NETLISTS = re.compile(r"Not a sign-off\. (.*); runs in ")


def say(text):
    print(f"crossings: {text}", flush=True)


def read_config():
    """Corners, stretch rows and typical-only rows of the crossings configuration, through its includes."""
    corners, stretch, typical, pending = {}, set(), set(), [CONFIG]
    while pending:
        with open(ROOT / pending.pop(), "rb") as handle:
            config = tomllib.load(handle)
        include = config.get("include", [])
        pending += [include] if isinstance(include, str) else include
        for corner in config.get("corner", []):
            corners[corner["name"]] = corner
        stretch |= {row["name"] for row in config.get("spec", []) if row.get("stretch")}
        typical |= {row["name"] for row in config.get("spec", []) if row.get("corners") == ["typ"]}
    return corners, stretch, typical


def describe(crossing, corner):
    name, corner_name, settings, benches = crossing
    values = {**corner, **settings}
    passives = [values.get(key, "typ") for key in ("res", "cap", "hbt")]
    if len(set(passives)) == 1:
        passives = passives[:1]
    options = shlex.join(command("BENCH", crossing)[4:-4])
    return (f"`{options}`", values["process"], f"{values['vdd']:g} V", f"{values['temp']:g} C", ", ".join(passives),
            ", ".join(benches))


def command(bench, crossing):
    name, corner, settings, _ = crossing
    words = ["signoff", "sim", CONFIG, bench, "--corner", corner]
    for key, value in settings.items():
        words += ["--at", f"{key}={value:g}"]
    return words + ["--samples", "0", "--out", str(OUT / f"{bench}_{name}")]


def run(bench, crossing):
    words = command(bench, crossing)
    say(f"start {bench} at {crossing[0]}")
    try:
        result = subprocess.run(words, cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        return {"bench": bench, "crossing": crossing[0], "command": words, "figures": {}, "rows": [],
                "netlists": "", "error": f"signoff could not start: {error}"}
    record = parse(bench, result.stdout)
    record.update(bench=bench, crossing=crossing[0], command=words)

    # A run that ends badly without saying why keeps signoff's own last words
    if result.returncode != 0 and not record["error"] and not any(row["status"].startswith("missed") for row in record["rows"]):
        tail = (result.stderr.strip() or result.stdout.strip() or "no output").splitlines()[-1]
        record["error"] = f"signoff exited {result.returncode}: {tail}"
    if not record["figures"] and not record["error"]:
        record["error"] = "signoff printed no figures"
    state = f"failed: {record['error']}" if record["error"] else f"{len(record['figures'])} figures"
    say(f"done {bench} at {crossing[0]}, {state}")
    return record


def parse(bench, output):
    record = {"figures": {}, "rows": [], "netlists": "", "error": ""}
    for line in output.splitlines():
        if line.startswith("SIGNOFF ERROR"):
            record["error"] = line.removeprefix("SIGNOFF ERROR:").strip()
        elif line.startswith(f"{bench} ") and ": " in line:
            where, text = line[len(bench) + 1:].split(": ", 1)
            pairs = [FIGURE.fullmatch(item) for item in text.split(", ")]
            if all(pairs):
                record["figures"].update((pair.group(1), pair.group(2)) for pair in pairs)
            else:
                record["error"] = text
        elif match := ROW.match(line):
            row = {"name": match.group(1), "status": match.group(2), "value": "", "limit": "", "detail": match.group(3)}
            if detail := DETAIL.match(match.group(3)):
                row["value"] = " ".join(part for part in detail.group(1, 2) if part)
                row["limit"] = detail.group(3)
            record["rows"].append(row)
        elif match := NETLISTS.match(line):
            record["netlists"] = match.group(1)
    return record


def netlist_sentence(records):
    printed = sorted({record["netlists"] for record in records if record["netlists"]})
    if not printed:
        return "No run reported which netlists it simulated."
    quoted = " and ".join(f"\"{text}\"" for text in printed)
    named = any(cell in text for text in printed for cell in CORE_CELLS)
    if named:
        return f"The figures are from the schematic of the core, as signoff reported ({quoted})."
    return f"signoff reported {quoted}, which names none of the core's cells, so the core was simulated from its extracted layout."


def cell(text):
    return text.replace("|", "\\|")


def write_doc(records, crossings, corner_table, stretch, typical, doc):
    names = [name for name, _, _, _ in crossings]
    by_key = {(record["bench"], record["crossing"]): record for record in records}
    benches = [bench for bench in BENCHES if any((bench, name) in by_key for name in names)]
    lines = [
        "# Corner crossings",
        "",
        "The sign-off corners in signoff/sickle.toml move the transistors, the supply, the temperature and the "
        "passives together. The crossings are the combinations that the specification's ranges also allow but "
        "that CI does not run. They are the fast and typical transistors hot at the high supply, where `out` "
        "sits highest, and the passives at the opposite extreme to the transistors. The fast transistors hot at "
        "the low supply are the sign-off corner `hot`, and slow and cold is the sign-off corner `cold`, so CI "
        "runs both. The high-supply crossings take the fast passives (bcs), which gave the least gain and the "
        "highest noise figure at the `hot` corner. The benches named for each crossing run there once, outside "
        "CI, before the corners count as closed, and the tables below hold only what those runs printed.",
        "",
        "| Crossing | Options | Process | Supply | Temperature | Passives | Benches |",
        "|---|---|---|---|---|---|---|",
    ]
    lines += [f"| {name} | {' | '.join(corner_table[name])} |" for name in names]
    lines += [
        "",
        "## Running the crossings",
        "",
        "`make crossings` runs scripts/crossings.py. It runs each crossing's benches, three runs at a time, as "
        f"`signoff sim {CONFIG} BENCH OPTIONS --samples 0 --out {OUT}/BENCH_CROSSING`. "
        "It then rewrites this file from what the runs printed, and exits non-zero if any run failed or any row "
        "other than a stretch goal was not met. A failed run prints no figures, and its error stands in the "
        "table of runs. The corners typ_hot_high, slow_fastpass and fast_slowpass are defined in "
        "crossings/sickle.toml, outside signoff/, so that CI leaves them out. A bench that is missing from the "
        "configuration is recorded as a failed run.",
        "",
        "## Results",
        "",
        netlist_sentence(records),
        "",
        "### Runs",
        "",
        "| Bench | Crossing | Command | Result |",
        "|---|---|---|---|",
    ]
    for bench in benches:
        for name in names:
            record = by_key.get((bench, name))
            if record is None:
                continue
            missed = [row["name"] for row in record["rows"]
                      if row["status"].startswith("missed") and row["name"] not in stretch | typical]
            if record["error"]:
                result = f"failed: {record['error']}"
            elif missed:
                result = f"missed {', '.join(missed)}"
            else:
                result = "ran"
            lines.append(f"| {bench} | {name} | `{shlex.join(record['command'])}` | {cell(result)} |")

    lines += [
        "",
        "### Rows",
        "",
        "A row marked (typical only) is one that the specification states at the typical corner alone, such as "
        "the supply power at 1.2 V and 27 C. signoff sim prints it at a crossing against the same limit, but the "
        "specification does not judge it there, so a miss of such a row counts as no failure of the crossing. "
        "A cell reads \"not run\" where the row's bench does not run at that crossing.",
        "",
        f"| Row | Limit | {' | '.join(names)} |",
        "|---|---|" + "---|" * len(names),
    ]
    for bench in benches:
        rows = {}
        ran = [name for name in names if (bench, name) in by_key]
        for name in ran:
            for row in by_key[(bench, name)]["rows"]:
                rows.setdefault(row["name"], {"limit": row["limit"]})
                rows[row["name"]]["limit"] = rows[row["name"]]["limit"] or row["limit"]
                status = row["status"].removesuffix(" on the schematic")
                rows[row["name"]][name] = f"{row['value']}, {status}" if row["value"] else status
        for row_name, entry in rows.items():
            values = " | ".join(cell(entry.get(name, "")) if name in ran else "not run" for name in names)
            label = f"{row_name} (stretch)" if row_name in stretch else row_name
            label = f"{label} (typical only)" if row_name in typical else label
            lines.append(f"| {label} | {entry['limit']} | {values} |")

    lines += ["", "### Figures", "", f"| Figure | {' | '.join(names)} |", "|---|" + "---|" * len(names)]
    for bench in benches:
        figures = {}
        ran = [name for name in names if (bench, name) in by_key]
        for name in ran:
            for figure, value in by_key[(bench, name)]["figures"].items():
                figures.setdefault(figure, {})[name] = value
        for figure, values in figures.items():
            cells = [values.get(name, "") if name in ran else "not run" for name in names]
            lines.append(f"| {bench}.{figure} | {' | '.join(cells)} |")
    lines.append("")
    doc.parent.mkdir(parents=True, exist_ok=True)
    doc.write_text("\n".join(lines))


def names(text):
    return [item for item in (text or "").split(",") if item]


def select(crossings, crossing_names, bench_names):
    """The crossings and benches asked for on the command line; an unknown name is an error."""
    known = {name for name, _, _, _ in crossings}
    unknown = sorted(set(crossing_names or ()) - known) + sorted(set(bench_names or ()) - set(BENCHES))
    if unknown:
        raise ValueError(f"unknown crossing or bench: {', '.join(unknown)}")
    chosen = []
    for name, corner, settings, benches in crossings:
        if crossing_names and name not in crossing_names:
            continue
        benches = [bench for bench in benches if not bench_names or bench in bench_names]
        if benches:
            chosen.append((name, corner, settings, benches))
    if not chosen:
        raise ValueError("no crossing runs any of the benches asked for")
    return chosen


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the corner crossings and rewrite their table.")
    parser.add_argument("--crossing", help="only these crossings, with commas between them")
    parser.add_argument("--bench", help="only these benches, with commas between them")
    parser.add_argument("--doc", type=Path, default=DOC, help="table to write (default doc/crossings.md)")
    args = parser.parse_args(argv)
    try:
        crossings = select(CROSSINGS, names(args.crossing), names(args.bench))
    except ValueError as error:
        say(f"ERROR: {error}")
        return 2
    doc = args.doc if args.doc.is_absolute() else ROOT / args.doc

    known, stretch, typical = read_config()
    corner_table = {}
    for crossing in crossings:
        if crossing[1] not in known:
            say(f"ERROR: {CONFIG} has no corner {crossing[1]}")
            return 2
        corner_table[crossing[0]] = describe(crossing, known[crossing[1]])

    jobs = [(bench, crossing) for bench in BENCHES for crossing in crossings if bench in crossing[3]]
    say(f"{len(jobs)} runs, {PARALLEL} at a time, under {OUT}/")
    with concurrent.futures.ThreadPoolExecutor(PARALLEL) as pool:
        records = list(pool.map(lambda job: run(*job), jobs))

    write_doc(records, crossings, corner_table, stretch, typical, doc)
    failed = [f"{record['bench']} at {record['crossing']}" for record in records if record["error"]]
    missed = [f"{record['bench']}.{row['name']} at {record['crossing']}" for record in records
              for row in record["rows"]
              if row["status"].startswith(("missed", "not measured")) and row["name"] not in stretch | typical]
    say(f"wrote {doc.relative_to(ROOT) if doc.is_relative_to(ROOT) else doc}")
    for text in failed:
        say(f"failed: {text}")
    for text in missed:
        say(f"row not met: {text}")
    return 1 if failed or missed else 0


if __name__ == "__main__":
    sys.exit(main())
