# Operating point handed on as nodesets

import math
import os
import re
from pathlib import Path

import numpy as np

from sickle import bench, rf, spice
from sickle.raw import read_raw

NODE_FILE = "op_nodes.ic"
AMPLIFIER = "xdut."
IC_LINE = re.compile(r"^\.ic\s+v\(([^()\s]+)\)\s*=\s*(\S+)$", re.IGNORECASE)


def mismatch_sample():
    """Whether signoff runs this bench for one mismatch sample, which it marks by setting SIGNOFF_SEED."""
    return bool(os.environ.get("SIGNOFF_SEED", "").strip())


def read_nodesets(path, prefix=AMPLIFIER):
    """Nodeset lines for the amplifier's nodes, from the .ic lines that ngspice's wrnodev writes."""
    path = Path(path)
    if not path.is_file():
        raise spice.SpiceError(f"{path}: no such file, the operating point was not written")
    lines = []
    for number, text in enumerate(path.read_text().splitlines(), 1):
        text = text.strip()
        if not text or text.startswith("*"):
            continue
        match = IC_LINE.match(text)
        if not match:
            raise spice.SpiceError(f"{path}:{number}: not a node voltage: {text!r}")
        node, value = match.groups()
        try:
            volts = float(value)
        except ValueError:
            raise spice.SpiceError(f"{path}:{number}: {value!r} is not a number") from None
        if not math.isfinite(volts):
            raise spice.SpiceError(f"{path}:{number}: V({node}) is {value}")
        if node.lower().startswith(prefix):
            lines.append(f".nodeset v({node})={volts:.9g}")
    if not lines:
        raise spice.SpiceError(f"{path}: holds no node of the amplifier ({prefix}*)")
    return lines


def operating_point(title, netlist):
    """Solve .op once on a bench netlist, check it, and return nodesets for the decks that follow.

    Every analysis solves .op again from scratch, and on the extracted amplifier each such solve
    needs gmin stepping (about 3 s); seeded with these nodesets it converges at once.
    """
    folder = spice.run_dir()
    path = folder / NODE_FILE
    path.unlink(missing_ok=True)
    control = [".control"] + bench.op_lines() + [f"wrnodev {NODE_FILE}", ".endc", ".end"]
    log = spice.run(spice.deck_head(title) + netlist + "\n".join(control) + "\n", "op")
    bench.check_op(log)
    return read_nodesets(path)


def trim_sweep(title, nodesets):
    """S11 at 2.44 GHz at every code, from the given nodesets, and the code that the trim picks."""
    folder = spice.run_dir()
    control = [".control"] + bench.op_lines()
    for code in bench.CODES:
        control += bench.alter_code(code)
        control += ["sp lin 3 2.43e9 2.45e9", f"write trim_{code}.raw S_1_1", "destroy"]
    control += [".endc", ".end"]
    netlist = bench.fixture(bench.MID_CODE, bench.sp_ports() + list(nodesets))
    log = spice.run(spice.deck_head(title) + netlist + "\n".join(control) + "\n", "trim")
    op = bench.check_op(log)

    s11 = {}
    for code in bench.CODES:
        raw = read_raw(folder / f"trim_{code}.raw")
        index = int(np.argmin(np.abs(raw.scale - bench.CENTRE_HZ)))
        if abs(raw.scale[index] - bench.CENTRE_HZ) > 1.0:
            raise spice.SpiceError("the trim sweep has no point at 2.44 GHz")
        s11[code] = raw["S_1_1"][index]
    report = rf.trim_report(s11, bench.MID_CODE)
    print(
        f"trim: code {report['code']}, S11 {report['s11_mid_db']:.2f} dB at mid code, "
        f"{report['s11_picked_db']:.2f} dB picked",
        flush=True,
    )
    return report, op
