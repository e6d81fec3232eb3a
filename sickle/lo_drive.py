# LO clocks as the synthesizer's divider delivers them

import os
import re
from pathlib import Path

from sickle import spice

LO_HZ = 2.44e9

# Each clock leaves an ideal 20 ps ramp (0 to 100%) through two of the kit's inverters at transistor level,
# on a supply of its own, so its edge at the generator's input is a real one and its power is not the mixer's.
# The output cell is an inv_8: behind an inv_4 the clock edges at the generator were so slow that the pulse
# width moved with the corner, as the NAND's switching point does.
RAMP_S = 20e-12
FIRST_EDGE_S = 0.1e-9
CELLS = ("sg13g2_inv_2", "sg13g2_inv_8")
STDCELL_FILE = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")

# Rising edge of each clock after the first edge, in periods; I leads Q by a quarter period
PHASES = {"loi_p": 0.0, "loq_p": 0.25, "loi_n": 0.5, "loq_n": 0.75}


def _pulse(phase, period, level):
    """A 50% ideal clock that rises at FIRST_EDGE_S + phase * period, starting where a running clock would be."""
    half = period / 2
    if phase < 0.5:
        rise = FIRST_EDGE_S + phase * period
        return f"pulse(0 {level} {rise - RAMP_S / 2:.6g} {RAMP_S:g} {RAMP_S:g} {half - RAMP_S:.6g} {period:.6g})"
    fall = FIRST_EDGE_S + (phase - 0.5) * period
    return f"pulse({level} 0 {fall - RAMP_S / 2:.6g} {RAMP_S:g} {RAMP_S:g} {half - RAMP_S:.6g} {period:.6g})"


def clock_lines(lo_hz=LO_HZ, supply="vdiv", level="{vdd}"):
    """The four 50% quadrature clocks on nets loi_p loi_n loq_p loq_n, from the divider's model."""
    period = 1 / lo_hz
    lines = ["* divider model: ideal ramps through two kit inverters each, on their own supply",
             f"v{supply} {supply} 0 {level}"]
    for net, phase in PHASES.items():
        lines += [
            f"vck_{net} ck_{net} 0 dc 0 {_pulse(phase, period, level)}",
            f"xck1_{net} ckb_{net} ck_{net} {supply} 0 {CELLS[0]}",
            f"xck2_{net} {net} ckb_{net} {supply} 0 {CELLS[1]}",
        ]
    return lines


def rise_time(phase_net, lo_hz=LO_HZ):
    """Time of a clock's first rising edge at the ideal source, before the two inverter delays."""
    return FIRST_EDGE_S + PHASES[phase_net] * (1 / lo_hz)


def cell_lines(netlist_text):
    """The kit's inverter subcircuits that the divider model needs and the netlist lacks."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise spice.SpiceError("PDK_ROOT is not set, so the kit's standard cells can't be read")
    path = Path(root) / STDCELL_FILE
    if not path.is_file():
        raise spice.SpiceError(f"missing kit file {path}")
    library = path.read_text()
    lines = []
    for cell in CELLS:
        if re.search(rf"^\s*\.subckt\s+{cell}\b", netlist_text, re.IGNORECASE | re.MULTILINE):
            continue
        match = re.search(rf"^\.subckt\s+{cell}\b.*?^\.ends\b[^\n]*", library, re.IGNORECASE | re.MULTILINE | re.DOTALL)
        if not match:
            raise spice.SpiceError(f"the kit's standard cells lack {cell}")
        lines.append(match.group(0))
    return lines
