# Datasheet plots from the bench runs

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from sickle import bench, rf
from sickle.raw import RawFileError, read_raw

RUNS = Path("build/plots")
OUT = Path("doc/plots")
CORNERS = ("typ", "slow", "cold", "fast", "hot")
CORNER_NAMES = {"typ": "typical", "slow": "slow", "cold": "cold", "fast": "fast", "hot": "hot"}


def run_folder(runs, bench_name, corner):
    folder = runs / bench_name / "spec" / bench_name / corner
    if not folder.is_dir():
        raise FileNotFoundError(f"{folder} is missing: run make plots")
    return folder


def netlist(folder):
    """Whether the run simulated the core from its extraction or from the schematic."""
    cells = (folder / "cells.spice").read_text()
    return "extracted core" if "lna_core, extracted by Magic" in cells else "schematic"


def temperature(folder):
    match = re.search(r"^\s*\.temp\s+(\S+)", (folder / "header.spice").read_text(), re.MULTILINE)
    if not match:
        raise ValueError(f"{folder / 'header.spice'} gives no .temp")
    return float(match.group(1))


def picked_code(folder):
    match = re.search(r"^code = (\d)\s*$", (folder / "command.log").read_text(), re.MULTILINE)
    if not match:
        raise ValueError(f"{folder / 'command.log'} reports no trim code")
    return int(match.group(1))


def one_netlist(folders):
    kinds = {netlist(folder) for folder in folders}
    if len(kinds) != 1:
        raise ValueError(f"the runs mix {' and '.join(sorted(kinds))}")
    return kinds.pop()


def s11_plot(runs):
    folder = run_folder(runs, "sparam", "typ")
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    for code in bench.CODES:
        raw = read_raw(folder / f"narrow_{code}.raw")
        axis.plot(raw.scale / 1e9, 20 * np.log10(np.abs(raw["S_1_1"])), label=f"code {code}")
    axis.axvspan(2.40, 2.48, color="0.9")
    axis.axhline(-9, color="k", linewidth=0.8, linestyle="--")
    axis.set(xlabel="frequency (GHz)", ylabel="S11 (dB)", title=f"S11 per trim code, typical, {netlist(folder)}")
    axis.legend(fontsize=6, ncol=2)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(OUT / "s11_codes.png")
    plt.close(figure)


def gain_nf_plot(runs):
    gain_folders = [run_folder(runs, "sparam", corner) for corner in CORNERS]
    noise_folders = [run_folder(runs, "noise", corner) for corner in CORNERS]
    kind = one_netlist(gain_folders + noise_folders)
    figure, (gain_axis, nf_axis) = plt.subplots(2, 1, figsize=(5, 5), dpi=100, sharex=True)

    # Draw each corner at its picked code
    for index, corner in enumerate(CORNERS):
        gain_raw = read_raw(gain_folders[index] / "gain_plot.raw")
        noise_raw = read_raw(noise_folders[index] / "noise_plot.raw")
        gain = rf.voltage_gain_db(gain_raw["v(out)"], gain_raw["v(emf)"])
        nf = rf.noise_figure_db(noise_raw["inoise_spectrum"], bench.SOURCE_OHMS, temperature(noise_folders[index]))
        label = f"{CORNER_NAMES[corner]}, code {picked_code(gain_folders[index])}"
        gain_axis.plot(gain_raw.scale / 1e9, gain, color=f"C{index}", label=label)
        nf_axis.plot(noise_raw.scale / 1e9, nf, color=f"C{index}", label=label)

    for axis, limit, name in ((gain_axis, 12, "voltage gain (dB)"), (nf_axis, 4.5, "NF (dB)")):
        axis.axvspan(2.40, 2.48, color="0.9")
        axis.axhline(limit, color="k", linewidth=0.8, linestyle="--")
        axis.set(ylabel=name)
        axis.grid(alpha=0.3)
    gain_axis.set_title(f"Gain and NF at the picked code, five corners, {kind}", fontsize=10)
    gain_axis.legend(fontsize=7)
    nf_axis.set(xlabel="frequency (GHz)")
    figure.tight_layout()
    figure.savefig(OUT / "gain_nf.png")
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="Draw the datasheet plots from the sparam and noise runs.")
    parser.add_argument("runs", nargs="?", type=Path, default=RUNS, help="folder of the runs, one --out per bench")
    args = parser.parse_args()
    OUT.mkdir(parents=True, exist_ok=True)
    print("plotting S11 per code", flush=True)
    s11_plot(args.runs)
    print("plotting gain and NF at five corners", flush=True)
    gain_nf_plot(args.runs)
    print(f"wrote {OUT / 's11_codes.png'} and {OUT / 'gain_nf.png'}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (FileNotFoundError, ValueError, RawFileError) as error:
        print(f"plots failed: {error}", file=sys.stderr)
        sys.exit(1)
