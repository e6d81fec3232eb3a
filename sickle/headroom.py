# Saturation headroom from the schematic netlists

import re
from dataclasses import dataclass
from pathlib import Path

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
PASSIVE_MODELS = ("rhigh", "rppd", "rsil", "cap_cmim")


class NetlistError(ValueError):
    pass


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


def logical_lines(text):
    """Netlist lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError(f"a continuation line with nothing to continue: {raw!r}")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def read_subcircuits(paths):
    """{name: (ports, [(instance, [words])])} from the given netlist files."""
    subcircuits = {}
    current = None
    for path in paths:
        for line in logical_lines(Path(path).read_text()):
            words = line.split()
            head = words[0].lower()
            if head == ".subckt":
                if current is not None:
                    raise NetlistError(f"{path}: .subckt {words[1]} opens inside {current}")
                if len(words) < 2:
                    raise NetlistError(f"{path}: a .subckt line without a name")
                current = words[1].lower()
                ports = [word.lower() for word in words[2:] if "=" not in word]
                subcircuits[current] = (ports, [])
            elif head == ".ends":
                if current is None:
                    raise NetlistError(f"{path}: .ends outside a subcircuit")
                current = None
            elif head.startswith("x") and current is not None:
                subcircuits[current][1].append((head, [word.lower() for word in words[1:]]))
        if current is not None:
            raise NetlistError(f"{path}: subcircuit {current} has no .ends")
    return subcircuits


def flatten(subcircuits, top, instance, nets):
    """Every MOS device under one instance of top, whose ports join the given nets."""
    if top not in subcircuits:
        raise NetlistError(f"no subcircuit {top}")
    ports, body = subcircuits[top]
    if len(ports) != len(nets):
        raise NetlistError(f"{instance}: {len(nets)} nets for the {len(ports)} ports of {top}")
    mapping = dict(zip(ports, nets))
    devices = []
    for name, words in body:
        nodes = [word for word in words if "=" not in word]
        if not nodes:
            raise NetlistError(f"{instance}.{name} has no subcircuit name")
        model, nodes = nodes[-1], nodes[:-1]
        path = f"{instance}.{name}"
        local = [node if node == "0" else mapping.get(node, f"{instance}.{node}") for node in nodes]
        if model in MOS_MODELS:
            if len(local) != 4:
                raise NetlistError(f"{path}: a transistor needs four nets, not {len(local)}")
            devices.append(Device(path, model, local[0], local[1], local[2]))
        elif model in subcircuits:
            devices += flatten(subcircuits, model, path, local)
        elif model not in PASSIVE_MODELS:
            raise NetlistError(f"{path}: no subcircuit {model}")
    return devices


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

