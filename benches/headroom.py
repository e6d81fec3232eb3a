# Saturation headroom of every biased transistor

import re
from pathlib import Path

from sickle import bench, headroom, spice

CORE_FILES = ["lna_inverter", "lna_trim_bank", "lna_tia", "lna_follower", "lna_core", "lna_top"]
TOP = ("xdut", "lna_top", ["rfin", "out", "iref", "en", "b2", "b1", "b0", "vdd", "0"])

# Logic nets: a transistor gated by one of them is a switch, fully on or off
SWITCH_NETS = {"b2", "b1", "b0", "en", "xdut.xamp.xbias.enb"}

# Devices that leave saturation by design in normal operation
TRIODE_BY_DESIGN = {
    "xdut.xamp.xbias.xclu": "the clamp's pull-up, which sits in triode wherever the clamp is idle",
}


def netlist_files():
    """The simulated bias and inductors, and the hand-written core: extraction leaves DC as it is."""
    netlist = Path(spice.environment("SIGNOFF_NETLIST"))
    if re.search(r"^\s*\.subckt\s+lna_core\b", netlist.read_text(), re.IGNORECASE | re.MULTILINE):
        raise spice.SpiceError("the netlist holds lna_core: leave it out of the bench's cells, so the schematic core is read")
    return [netlist] + [spice.ROOT / "ip" / f"{name}.sp" for name in CORE_FILES]


def judged_devices(files):
    """Split the flattened devices into those that must be saturated and those left out, with why."""
    instance, top, nets = TOP
    devices = headroom.flatten(headroom.read_subcircuits(files), top, instance, nets)
    judged, left_out = [], {}
    for device in devices:
        if device.path in TRIODE_BY_DESIGN:
            left_out[device.path] = TRIODE_BY_DESIGN[device.path]
        elif headroom.gated_by(device, SWITCH_NETS):
            left_out[device.path] = "a switch"
        elif headroom.is_diode(device):
            left_out[device.path] = "diode-connected, saturated by construction"
        else:
            judged.append(device)
    return judged, left_out


def main():
    files = netlist_files()
    judged, left_out = judged_devices(files)
    for path, why in left_out.items():
        print(f"left out {path}: {why}", flush=True)

    # Operating point, then VDS and VDSAT of each judged device
    control = [".control"] + bench.op_lines()
    for device in judged:
        control.append(f"print {device.vector}[vds] {device.vector}[vdss]")
    control += [".endc", ".end"]
    head = [f"* headroom", f".include {spice.environment('SIGNOFF_HEADER')}"]
    head += [f".include {path}" for path in files]
    deck = "\n".join(head) + "\n" + bench.fixture(bench.MID_CODE, []) + "\n".join(control) + "\n"
    log = spice.run(deck, "headroom")
    bench.check_op(log)

    names = [f"{device.vector}[{item}]" for device in judged for item in ("vds", "vdss")]
    found = spice.values(log, names)
    vds = {device.path: found[f"{device.vector}[vds]"] for device in judged}
    vdsat = {device.path: found[f"{device.vector}[vdss]"] for device in judged}
    margin = headroom.margins(judged, vds, vdsat)
    for device in sorted(judged, key=lambda item: margin[item.path]):
        print(
            f"margin {device.path}: VDS {vds[device.path] * 1e3:.1f} mV, "
            f"VDSAT {vdsat[device.path] * 1e3:.1f} mV, {margin[device.path] * 1e3:.1f} mV",
            flush=True,
        )

    name, least = headroom.worst(margin)
    print(f"least margin at {name}", flush=True)
    bench.figure("devices", len(judged))
    bench.figure("min_margin_mv", least * 1e3)


if __name__ == "__main__":
    bench.run_bench("headroom", main)
