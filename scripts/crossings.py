# Corner crossings outside CI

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
BENCHES = ["sparam", "noise", "loop", "supply", "servo"]
PARALLEL = 3

# Crossing name, corner, extra settings
CROSSINGS = [
    ("fast_hot_low", "fast", {"vdd": 1.08, "temp": 85}),
    ("slow_fastpass", "slow_fastpass", {}),
    ("fast_slowpass", "fast_slowpass", {}),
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
    name, corner_name, settings = crossing
    values = {**corner, **settings}
    passives = [values.get(key, "typ") for key in ("res", "cap", "hbt")]
    if len(set(passives)) == 1:
        passives = passives[:1]
    options = shlex.join(command("BENCH", crossing)[4:-4])
    return (f"`{options}`", values["process"], f"{values['vdd']:g} V", f"{values['temp']:g} C", ", ".join(passives))


def command(bench, crossing):
    name, corner, settings = crossing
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


def write_doc(records, corner_table, stretch, typical):
    names = [name for name, _, _ in CROSSINGS]
    by_key = {(record["bench"], record["crossing"]): record for record in records}
    lines = [
        "# Corner crossings",
        "",
        "The sign-off corners in signoff/sickle.toml move the transistors, the supply, the temperature and the "
        "passives together. The crossings are the combinations that the specification's ranges also allow but "
        "that CI does not run. They are the fast transistors hot at low supply, and the passives at the opposite "
        "extreme to the transistors. Slow and cold is the CI corner `cold` already. Each block's shortest bench "
        "runs once at each crossing, outside CI, before the corners count as closed.",
        "",
        "| Crossing | Options | Process | Supply | Temperature | Passives |",
        "|---|---|---|---|---|---|",
    ]
    lines += [f"| {name} | {' | '.join(corner_table[name])} |" for name in names]
    lines += [
        "",
        "## Running the crossings",
        "",
        "`make crossings` runs scripts/crossings.py. It runs the benches "
        f"{', '.join(BENCHES[:-1])} and {BENCHES[-1]} at each crossing, three at a time, as "
        f"`signoff sim {CONFIG} BENCH OPTIONS --samples 0 --out {OUT}/BENCH_CROSSING`. "
        "It then rewrites this file from what the runs printed, and exits non-zero if any run failed or any row "
        "other than a stretch goal was not met. A failed run prints no figures, and its error stands in the "
        "table of runs. The corners slow_fastpass and fast_slowpass are defined in crossings/sickle.toml, "
        "outside signoff/, so that CI leaves them out. A bench that is missing from the configuration is "
        "recorded as a failed run.",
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
    for bench in BENCHES:
        for name in names:
            record = by_key[(bench, name)]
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
        "specification does not judge it there, so a miss of such a row counts as no failure of the crossing.",
        "",
        f"| Row | Limit | {' | '.join(names)} |",
        "|---|---|" + "---|" * len(names),
    ]
    for bench in BENCHES:
        rows = {}
        for name in names:
            for row in by_key[(bench, name)]["rows"]:
                rows.setdefault(row["name"], {"limit": row["limit"]})
                rows[row["name"]]["limit"] = rows[row["name"]]["limit"] or row["limit"]
                status = row["status"].removesuffix(" on the schematic")
                rows[row["name"]][name] = f"{row['value']}, {status}" if row["value"] else status
        for row_name, entry in rows.items():
            values = " | ".join(cell(entry.get(name, "")) for name in names)
            label = f"{row_name} (stretch)" if row_name in stretch else row_name
            label = f"{label} (typical only)" if row_name in typical else label
            lines.append(f"| {label} | {entry['limit']} | {values} |")

    lines += ["", "### Figures", "", f"| Figure | {' | '.join(names)} |", "|---|" + "---|" * len(names)]
    for bench in BENCHES:
        figures = {}
        for name in names:
            for figure, value in by_key[(bench, name)]["figures"].items():
                figures.setdefault(figure, {})[name] = value
        for figure, values in figures.items():
            lines.append(f"| {bench}.{figure} | {' | '.join(values.get(name, '') for name in names)} |")
    lines.append("")
    DOC.write_text("\n".join(lines))


def main():
    known, stretch, typical = read_config()
    corner_table = {}
    for name, corner, settings in CROSSINGS:
        if corner not in known:
            say(f"ERROR: {CONFIG} has no corner {corner}")
            return 2
        corner_table[name] = describe((name, corner, settings), known[corner])

    jobs = [(bench, crossing) for bench in BENCHES for crossing in CROSSINGS]
    say(f"{len(jobs)} runs, {PARALLEL} at a time, under {OUT}/")
    with concurrent.futures.ThreadPoolExecutor(PARALLEL) as pool:
        records = list(pool.map(lambda job: run(*job), jobs))

    write_doc(records, corner_table, stretch, typical)
    failed = [f"{record['bench']} at {record['crossing']}" for record in records if record["error"]]
    missed = [f"{record['bench']}.{row['name']} at {record['crossing']}" for record in records
              for row in record["rows"]
              if row["status"].startswith(("missed", "not measured")) and row["name"] not in stretch | typical]
    say(f"wrote {DOC.relative_to(ROOT)}")
    for text in failed:
        say(f"failed: {text}")
    for text in missed:
        say(f"row not met: {text}")
    return 1 if failed or missed else 0


if __name__ == "__main__":
    sys.exit(main())
