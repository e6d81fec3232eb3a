# Datasheet plots from the typical-corner bench runs

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from sickle import rf
from sickle.raw import read_raw

RUNS = Path("build/signoff")
OUT = Path("doc/plots")


def run_folder(bench):
    folder = RUNS / f"sickle.sim.{bench}" / "spec" / bench / "typ"
    if not folder.is_dir():
        raise FileNotFoundError(f"{folder} is missing: run make typ first")
    return folder


def netlist(folder):
    """Whether the run simulated the core from its extraction or from the schematic."""
    cells = (folder / "cells.spice").read_text()
    return "extracted core" if "lna_core, extracted by Magic" in cells else "schematic"


def s11_plot():
    folder = run_folder("sparam")
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    for code in range(8):
        raw = read_raw(folder / f"narrow_{code}.raw")
        axis.plot(raw.scale / 1e9, 20 * np.log10(np.abs(raw["S_1_1"])), label=f"code {code}")
    axis.axvspan(2.40, 2.48, color="0.9")
    axis.axhline(-9, color="k", linewidth=0.8, linestyle="--")
    axis.set(xlabel="frequency (GHz)", ylabel="S11 (dB)", title=f"S11 per trim code, typical, {netlist(folder)}")
    axis.legend(fontsize=6, ncol=2)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(OUT / "s11_codes.png")


def gain_nf_plot():
    folder = run_folder("sparam")
    gain_raw = read_raw(folder / "gain.raw")
    noise_raw = read_raw(run_folder("noise") / "noise.raw")
    gain = rf.voltage_gain_db(gain_raw["v(out)"], gain_raw["v(emf)"])
    nf = rf.noise_figure_db(noise_raw["inoise_spectrum"], 50.0, 27.0)
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    axis.plot(gain_raw.scale / 1e9, gain, "o-", label="voltage gain (dB)")
    axis.plot(noise_raw.scale / 1e9, nf, "s-", label="NF (dB)")
    axis.axhline(12, color="C0", linewidth=0.8, linestyle="--")
    axis.axhline(4.5, color="C1", linewidth=0.8, linestyle="--")
    axis.set(xlabel="frequency (GHz)", ylabel="dB", title=f"Gain and NF at the picked code, typical, {netlist(folder)}")
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(OUT / "gain_nf.png")


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    print("plotting S11 per code", flush=True)
    s11_plot()
    print("plotting gain and NF", flush=True)
    gain_nf_plot()


if __name__ == "__main__":
    try:
        main()
    except (FileNotFoundError, ValueError) as error:
        print(f"plots failed: {error}", file=sys.stderr)
        sys.exit(1)
