# Touchstone views of the amplifier

import re
from pathlib import Path

import numpy as np
import skrf

from sickle import rf
from sickle.raw import read_raw

BLOCK_FARADS = 1e-9
EXTRACTED_MARK = "lna_core, extracted by Magic"


class ViewError(ValueError):
    pass


def read_two_port(path):
    """Two-port network from a raw file holding S_1_1, S_1_2, S_2_1 and S_2_2 of an ngspice sp sweep."""
    raw = read_raw(path)
    names = ("S_1_1", "S_1_2", "S_2_1", "S_2_2")
    missing = [name for name in names if name not in raw]
    if missing:
        raise ViewError(f"{path}: lacks {', '.join(missing)}")
    if raw.scale.size < 2 or np.any(np.diff(raw.scale) <= 0) or raw.scale[0] <= 0:
        raise ViewError(f"{path}: the frequencies are not a rising sweep above 0 Hz")
    return rf.network(raw.scale, *(raw[name] for name in names))


def merge_sweeps(wide, narrow):
    """One two-port on the union of two sweeps' frequencies; a frequency in both is taken from the narrow one."""
    if wide.nports != 2 or narrow.nports != 2:
        raise ViewError("both sweeps must be two-ports")
    keep = ~np.isin(np.round(wide.f), np.round(narrow.f))
    freq = np.concatenate([wide.f[keep], narrow.f])
    s = np.concatenate([wide.s[keep], narrow.s])
    order = np.argsort(freq)
    return skrf.Network(frequency=skrf.Frequency.from_f(freq[order], unit="hz"), s=s[order],
                        z0=wide.z0[0, 0].real)


def series_capacitor(frequency, farads, z0=rf.REFERENCE_OHMS):
    if farads <= 0:
        raise ViewError("a series capacitor needs a positive value")
    return skrf.media.DefinedGammaZ0(frequency, z0=z0).capacitor(farads)


def deembed_blocks(net, farads=BLOCK_FARADS):
    """Take a series capacitor off each port, as the bench places its DC blocks."""
    block = series_capacitor(net.frequency, farads, net.z0[0, 0].real)
    return block.inv ** net ** block.inv


def check_bench_log(path):
    """Fail unless the sparam bench ran to its last figure, since it writes its sweeps before it checks them."""
    path = Path(path)
    if not path.is_file():
        raise ViewError(f"{path}: no such file, the bench did not run")
    lines = path.read_text().splitlines()
    if any(line.startswith("sparam failed") for line in lines):
        raise ViewError(f"{path}: the bench failed")
    if not any(re.match(r"^gain_db = \S+$", line) for line in lines):
        raise ViewError(f"{path}: the bench stopped before its last figure")


def run_conditions(folder):
    """Corner, process, passives, supply and temperature from a run's header, and whether the core was extracted."""
    folder = Path(folder)
    header_path, cells_path = folder / "header.spice", folder / "cells.spice"
    for path in (header_path, cells_path):
        if not path.is_file():
            raise ViewError(f"{path}: no such file")
    header = header_path.read_text()
    found = {
        "corner": re.search(r"^\*\s*(\S+)", header),
        "process": re.search(r"cornerMOSlv\.lib\s+mos_(\w+)", header),
        "res": re.search(r"cornerRES\.lib\s+res_(\w+)", header),
        "cap": re.search(r"cornerCAP\.lib\s+cap_(\w+)", header),
        "temp": re.search(r"^\s*\.temp\s+(\S+)", header, re.MULTILINE),
        "vdd": re.search(r"^\s*\.param\s+vdd\s*=\s*(\S+)", header, re.MULTILINE),
    }
    missing = [name for name, match in found.items() if not match]
    if missing:
        raise ViewError(f"{header_path}: gives no {', '.join(missing)}")
    values = {name: match.group(1) for name, match in found.items()}
    try:
        values["temp"] = float(values["temp"])
        values["vdd"] = float(values["vdd"])
    except ValueError as error:
        raise ViewError(f"{header_path}: {error}") from None
    values["extracted"] = EXTRACTED_MARK in cells_path.read_text()
    return values


def header_lines(conditions, code, deembedded):
    passives = conditions["res"] if conditions["res"] == conditions["cap"] else (
        f"res {conditions['res']}, cap {conditions['cap']}")
    core = ("extracted core (lna_core from Magic, capacitance only)" if conditions["extracted"]
            else "schematic core (no extraction)")
    blocks = ("the bench's 1 nF DC blocks at both ports de-embedded" if deembedded
              else "the bench's 1 nF DC blocks at both ports included")
    return [
        f"sickle-front LNA, corner {conditions['corner']}, trim code {code}",
        f"process {conditions['process']}, supply {conditions['vdd']:g} V, temperature {conditions['temp']:g} C, "
        f"passives {passives}",
        f"from the {core}, sparam testbench",
        f"port 1 rfin (pad 100 fF and 1 Mohm included), port 2 out (mixer load 250 fF || 2 kohm included), "
        f"{rf.REFERENCE_OHMS:g} ohm",
        blocks,
        "no noise parameters",
    ]


def write_view(net, path, comments):
    """Write a two-port as Touchstone 1.0 in real and imaginary parts, with the comment lines first."""
    if net.nports != 2:
        raise ViewError(f"{net.nports} ports given, a view is a two-port")
    path = Path(path)
    if path.suffix != ".s2p":
        raise ViewError(f"{path}: a two-port view ends in .s2p")
    path.parent.mkdir(parents=True, exist_ok=True)
    view = net.copy()
    view.noise = None
    view.comments = "\n".join(f" {line}" for line in comments)
    view.write_touchstone(str(path), skrf_comment=False, form="ri")
    return path
