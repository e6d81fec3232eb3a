# Saturation headroom from the schematic netlists

from dataclasses import dataclass

from sickle.netlist import NetlistError, Netlist, expand


@dataclass(frozen=True)
class Device:
    """One transistor of the flattened netlist, with its instance path and its nets."""

    path: str
    model: str
    drain: str
    gate: str
    source: str

    @property
    def vector(self):
        """The ngspice operating-point vector prefix of the kit's inner PSP device."""
        return f"@n.{self.path}.n{self.model}"


def read_subcircuits(paths):
    """{name: Subcircuit} from the given netlist files."""
    netlist = Netlist()
    for path in paths:
        netlist.read(path)
    return netlist.subcircuits


def flatten(subcircuits, top, instance, nets):
    """Every MOS device under one instance of top, whose ports join the given nets."""
    if top not in subcircuits:
        raise NetlistError(f"no subcircuit {top}")
    ports = subcircuits[top].ports
    if len(ports) != len(nets):
        raise NetlistError(f"{instance}: {len(nets)} nets for the {len(ports)} ports of {top}")
    devices = expand(subcircuits[top].body, f"{instance}.", dict(zip(ports, nets)), {"0"}, subcircuits.get,
                     "in the netlist files")
    return [Device(device.path, device.model, device.drain, device.gate, device.source) for device in devices]


def margins(devices, vds, vdsat):
    """VDS - VDSAT in volts for each device, from operating-point values keyed by device path."""
    result = {}
    for device in devices:
        if device.path not in vds or device.path not in vdsat:
            raise NetlistError(f"no operating point for {device.path}")
        result[device.path] = vds[device.path] - vdsat[device.path]
    return result


def worst(margin_by_device):
    """The device with the least margin, and that margin."""
    if not margin_by_device:
        raise NetlistError("no device to judge")
    name = min(margin_by_device, key=margin_by_device.get)
    return name, margin_by_device[name]


def is_diode(device):
    return device.gate == device.drain


def gated_by(device, nets):
    return device.gate in nets

