# Operating point handed on as nodesets

import math
import os
import re
from pathlib import Path

from sickle import bench, spice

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
