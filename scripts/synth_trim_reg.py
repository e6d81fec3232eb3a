#!/usr/bin/env python3
# Trim register synthesis

import argparse
import json
import os
import re
import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sickle import external  # noqa: E402

RTL = ROOT / "rtl" / "lna_trim_reg.sv"
NETLIST = ROOT / "ip" / "lna_trim_reg.sp"
# Yosys's script, log and JSON netlist stay here for a look after a failure
WORK = ROOT / "build" / "trim-netlist"
TOP = "lna_trim_reg"
PORTS = ["sclk", "sdata", "sload", "rst_n", "b2", "b1", "b0"]
SUPPLIES = {"VDD": "vdd", "VSS": "vss"}
COMMAND = "python3 scripts/synth_trim_reg.py"
YOSYS_SECONDS = 120


class SynthError(RuntimeError):
    pass


def kit_file(*parts):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SynthError("PDK_ROOT is not set")
    path = Path(root, "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", *parts)
    if not path.is_file():
        raise SynthError(f"missing kit file {path}")
    return path


def synthesise(liberty, folder):
    """Map the RTL onto the kit's cells and return Yosys's JSON netlist."""
    json_path = folder / "netlist.json"
    script = "\n".join([
        f"read_liberty -lib {liberty}",
        f"read_slang {RTL}",
        f"synth -top {TOP} -flatten",
        f"dfflibmap -liberty {liberty}",
        f"abc -liberty {liberty}",
        "opt_clean -purge",
        "hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO",
        "opt_clean -purge",
        "check -assert",
        f"write_json {json_path}",
    ]) + "\n"
    script_path = folder / "synth.ys"
    script_path.write_text(script)
    print(f"yosys: mapping {RTL.relative_to(ROOT)} onto {liberty.name}", flush=True)
    try:
        external.run(["yosys", "-q", "-s", str(script_path)], folder, folder / "yosys.log", YOSYS_SECONDS)
    except external.ToolError as error:
        raise SynthError(str(error)) from None
    return json.loads(json_path.read_text())


def cell_ports(spice):
    """Port order of every subcircuit in the kit's SPICE, which is not always the Verilog's."""
    ports = {}
    for line in spice.read_text().splitlines():
        match = re.match(r"^\s*\.subckt\s+(\S+)\s+(.*)$", line, re.IGNORECASE)
        if match:
            ports[match.group(1)] = match.group(2).split()
    return ports


def net_names(module):
    """A SPICE name for every bit: ports and named registers keep theirs, the rest are numbered."""
    names = {}
    for name in PORTS:
        bits = module["ports"].get(name, {}).get("bits", [])
        if len(bits) != 1:
            raise SynthError(f"port {name} is missing or not one bit")
        names[bits[0]] = name
    for name, net in sorted(module["netnames"].items()):
        if net["hide_name"]:
            continue
        for index, bit in enumerate(net["bits"]):
            if isinstance(bit, int) and bit not in names:
                names[bit] = name if len(net["bits"]) == 1 else f"{name}_{index}"

    # Number the hidden nets in cell order, so that the names follow the netlist and not Yosys's counters
    count = 0
    for cell in module["cells"].values():
        for pin in sorted(cell["connections"]):
            for bit in cell["connections"][pin]:
                if isinstance(bit, int) and bit not in names:
                    count += 1
                    names[bit] = f"net{count}"
    return names


def write_netlist(design, ports):
    module = design["modules"].get(TOP)
    if module is None:
        raise SynthError(f"Yosys wrote no module {TOP}")
    names = net_names(module)
    lines = [
        f"* {TOP}, gate-level netlist on the SG13G2 standard cells",
        f"* Generated from rtl/lna_trim_reg.sv by `{COMMAND}`; do not edit by hand.",
        "* The cells come from the kit's sg13g2_stdcell.spice, pins connected by name.",
        "",
        f".subckt {TOP} {' '.join(PORTS)} vdd vss",
    ]
    for index, cell in enumerate(module["cells"].values(), start=1):
        kind = cell["type"]
        if kind not in ports:
            raise SynthError(f"{kind} is not in the kit's SPICE")
        nodes = []
        for pin in ports[kind]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
                continue
            bits = cell["connections"].get(pin)
            if bits is None or len(bits) != 1:
                raise SynthError(f"{kind} pin {pin} is unconnected")
            bit = bits[0]
            if not isinstance(bit, int):
                raise SynthError(f"{kind} pin {pin} is tied to constant {bit}")
            nodes.append(names[bit])
        lines.append(f"x{index} {' '.join(nodes)} {kind}")
    lines += [f".ends {TOP}", ""]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="Synthesise the trim register to a SPICE subcircuit.")
    parser.add_argument("--out", type=Path, default=NETLIST)
    args = parser.parse_args()
    try:
        liberty = kit_file("lib", "sg13g2_stdcell_typ_1p20V_25C.lib")
        ports = cell_ports(kit_file("spice", "sg13g2_stdcell.spice"))
        shutil.rmtree(WORK, ignore_errors=True)
        WORK.mkdir(parents=True)
        design = synthesise(liberty, WORK)
        text = write_netlist(design, ports)
    except (SynthError, OSError, KeyError, ValueError) as error:
        print(f"synth_trim_reg failed: {error}", file=sys.stderr)
        sys.exit(1)
    args.out.write_text(text)
    cells = sum(1 for line in text.splitlines() if line.startswith("x"))
    print(f"wrote {args.out} ({cells} cells)", flush=True)


if __name__ == "__main__":
    main()
