# Touchstone views per corner and trim code

import argparse
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from sickle import bench, touchstone  # noqa: E402
from sickle.raw import RawFileError  # noqa: E402

CONFIG = "signoff/sickle.toml"
CORNERS = ("typ", "slow", "cold", "fast", "hot")
CODES = range(8)
OUT = Path("build/views")
RUNS = OUT / "runs"
SPAN_HZ = (1e8, 1e10)


def say(text):
    print(f"views: {text}", flush=True)


def simulate(corners, jobs=None):
    words = ["signoff", "sim", CONFIG, "sparam", "--corner", ",".join(corners), "--samples", "0",
             "--out", str(RUNS)]
    if jobs:
        words += ["-j", str(jobs)]
    say("running " + " ".join(words))
    try:
        result = subprocess.run(words, cwd=ROOT)
    except OSError as error:
        raise touchstone.ViewError(f"signoff could not start: {error}") from None
    if result.returncode != 0:
        say(f"signoff sim exited {result.returncode}, each corner's run is checked below")


def write_corner(corner):
    folder = ROOT / RUNS / "spec" / "sparam" / corner
    touchstone.check_bench_log(folder / "command.log")
    conditions = touchstone.run_conditions(folder)
    if conditions["corner"] != corner:
        raise touchstone.ViewError(f"{folder}: the header is for corner {conditions['corner']}")

    # Refuse a schematic run, since the views claim the extracted core
    if not conditions["extracted"]:
        raise touchstone.ViewError(f"{folder}: the core was not extracted in this run")

    written = []
    for code in CODES:
        wide = touchstone.read_two_port(folder / f"wide_{code}.raw")
        low, high = wide.f[0], wide.f[-1]
        if abs(low - SPAN_HZ[0]) > 1 or abs(high - SPAN_HZ[1]) > 1:
            raise touchstone.ViewError(f"{folder}: wide_{code}.raw spans {low:g} to {high:g} Hz")

        # The 10 MHz steps of the narrow sweep around the band, in the wide sweep's 25 points a decade
        narrow = touchstone.read_two_port(folder / f"narrow_{code}.raw")
        if narrow.f[0] > bench.BAND_HZ[0] or narrow.f[-1] < bench.BAND_HZ[1]:
            raise touchstone.ViewError(f"{folder}: narrow_{code}.raw does not cover the band")
        net = touchstone.merge_sweeps(wide, narrow)
        view = touchstone.deembed_blocks(net)
        path = ROOT / OUT / f"lna_{corner}_code{code}.s2p"
        touchstone.write_view(view, path, touchstone.header_lines(conditions, code, deembedded=True))
        written.append(path)
    say(f"{corner}: wrote {len(written)} files, {conditions['process']} {conditions['vdd']:g} V "
        f"{conditions['temp']:g} C")
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write Touchstone views of the amplifier from sparam runs.")
    parser.add_argument("--corner", default=",".join(CORNERS), help="corners, with commas between them")
    parser.add_argument("--no-sim", action="store_true", help=f"read the runs already in {RUNS}")
    parser.add_argument("--jobs", type=int, help="cores for signoff sim (default: its own)")
    args = parser.parse_args(argv)
    corners = [name for name in args.corner.split(",") if name]
    try:
        if not args.no_sim:
            simulate(corners, args.jobs)
        count = sum(len(write_corner(corner)) for corner in corners)
    except (touchstone.ViewError, RawFileError) as error:
        say(f"FAIL {error}")
        return 1
    say(f"{count} views in {OUT}/")
    return 0


if __name__ == "__main__":
    sys.exit(main())
