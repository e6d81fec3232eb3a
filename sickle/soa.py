# Device voltages against the kit's safe-operating limits

import os
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from sickle.netlist import NetlistError, Netlist, Transistor, expand, logical_lines

# The six limits as the PSP model card names them, each checked on the absolute value
PAIRS = (
    ("vgs", "gate", "source"),
    ("vgd", "gate", "drain"),
    ("vds", "drain", "source"),
    ("vgb", "gate", "bulk"),
    ("vdb", "drain", "bulk"),
    ("vsb", "source", "bulk"),
)
TERMINALS = ("drain", "gate", "source", "bulk")

# The kit's sg13_lv subcircuits select one of these model cards (rfmode 0 or 1)
CARD_MODELS = {
    "sg13_lv_nmos": ("sg13g2_lv_nmos_psp", "sg13g2_lv_nmos_psp_rf"),
    "sg13_lv_pmos": ("sg13g2_lv_pmos_psp", "sg13g2_lv_pmos_psp_rf"),
}
CARD_FILE = Path("ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_parm.lib")
STDCELL_FILE = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")

# Errors of reading a deck and of judging its devices alike
SoaError = NetlistError


@dataclass(frozen=True)
class Worst:
    margin: float
    device: Transistor
    pair: str
    volts: float
    limit: float
    time: float
    run: str

    @property
    def margin_mv(self):
        return self.margin * 1e3

    def describe(self):
        _, first, second = next(pair for pair in PAIRS if pair[0] == self.pair)
        return (
            f"{self.device.path} ({self.device.model}), {self.pair.upper()} from "
            f"{self.device.node(first)} to {self.device.node(second)}, {self.volts:.4f} V "
            f"against {self.limit:g} V at {self.time * 1e6:.5f} us in the {self.run} run"
        )


def kit_file(relative):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SoaError(f"PDK_ROOT is not set, so {relative.name} can't be found")
    return Path(root) / relative


# Netlist reading

def read_deck(path, models=(), library=(), text=None):
    """The netlist of a deck, leaving out the model files; library files define what the deck doesn't.

    text, where given, is the deck not yet written to path.
    """
    return Netlist(library).read(path, models, title=True, text=text)


def transistors(deck):
    """Every sg13_lv device of the deck with its four nets as ngspice names them after flattening."""
    library = None

    def definition(model):
        nonlocal library
        if model in deck.subcircuits:
            return deck.subcircuits[model]
        if library is None:
            library = {}
            for file in deck.library:
                library.update(Netlist().read(file).subcircuits)
        return library.get(model)

    searched = ", ".join(str(file) for file in deck.library) or "no library"
    found = expand(deck.top, "", {}, deck.globals, definition, f"in the deck or in {searched}")
    if not found:
        raise SoaError("the deck holds no sg13_lv transistor")
    return found


def terminal_nets(devices):
    """The nets on any terminal of the devices, ground left out, in a fixed order."""
    return sorted({device.node(terminal) for device in devices for terminal in TERMINALS} - {"0"})


def save_lines(text, path, models=(), vectors=(), library=None):
    """ngspice save commands for the given vectors and every transistor terminal of a deck yet to be written."""
    library = [kit_file(STDCELL_FILE)] if library is None else library
    devices = transistors(read_deck(path, models, library, text))
    names = list(dict.fromkeys(list(vectors) + [f"v({net})" for net in terminal_nets(devices)]))
    return [f"save {' '.join(names[start:start + 10])}" for start in range(0, len(names), 10)]


# Model card limits

def card_limits(path=None):
    """{model: {pair: volts}} from the kit's sg13_lv model card, the least over its RF and plain cards."""
    path = Path(path) if path is not None else kit_file(CARD_FILE)
    if not path.is_file():
        raise SoaError(f"{path}: no such model card")

    # Gather the parameters of each .model card, one logical line each, keeping every copy of a name
    cards = {}
    for _, line in logical_lines(path):
        words = line.split()
        if words[0].lower() == ".model" and len(words) > 1:
            parameters = {key.lower(): value for key, value in re.findall(r"(\w+)\s*=\s*(\S+)", line)}
            cards.setdefault(words[1].lower(), []).append(parameters)

    limits = {}
    for model, names in CARD_MODELS.items():
        limits[model] = {}
        for pair, _, _ in PAIRS:
            values = []
            for card in names:
                if card not in cards:
                    raise SoaError(f"{path}: no model card {card}")
                for parameters in cards[card]:
                    text = parameters.get(f"{pair}_max")
                    if text is None:
                        raise SoaError(f"{path}: model card {card} has no {pair.upper()}_MAX")
                    try:
                        values.append(float(text))
                    except ValueError:
                        raise SoaError(f"{path}: {card} gives {pair.upper()}_MAX as {text!r}, not a number") from None
            limits[model][pair] = min(values)
    return limits


# Margins over a transient

def least_margin(devices, runs, limits):
    """The least limit - |V| over every device, pair and time point of the runs.

    runs is a list of (label, Raw) of transients that hold every terminal net. ngspice writes accepted
    time points only, so Newton iterates never reach the check.
    """
    if not devices:
        raise SoaError("no device to judge")
    if not runs:
        raise SoaError("no transient to judge")
    for device in devices:
        if device.model not in limits:
            raise SoaError(f"no limits for {device.model} ({device.path})")
    limit_table = np.array([[limits[device.model][pair] for pair, _, _ in PAIRS] for device in devices])

    worst = None
    for label, raw in runs:
        if not raw.plotname.lower().startswith("transient"):
            raise SoaError(f"{raw.path}: holds {raw.plotname!r}, not a transient")
        times = np.asarray(raw.scale, dtype=float)
        if times.size < 2 or np.any(np.diff(times) <= 0):
            raise SoaError(f"{raw.path}: the time scale has fewer than two points or does not rise")

        # Gather each net once, ground as row 0
        rows = {"0": 0}
        waves = [np.zeros(times.size)]
        for device in devices:
            for terminal in TERMINALS:
                node = device.node(terminal)
                if node in rows:
                    continue
                vector = f"v({node})"
                if vector not in raw:
                    raise SoaError(f"{raw.path}: no {vector} for the {terminal} of {device.path}")
                wave = np.asarray(raw[vector])
                if np.iscomplexobj(wave) or wave.shape != times.shape:
                    raise SoaError(f"{raw.path}: {vector} is not a real transient waveform")
                rows[node] = len(waves)
                waves.append(wave)
        volts = np.vstack(waves)
        index = {terminal: np.array([rows[device.node(terminal)] for device in devices]) for terminal in TERMINALS}

        # Find each pair's least margin and its time point for every device
        for column, (pair, first, second) in enumerate(PAIRS):
            difference = volts[index[first]] - volts[index[second]]
            margin = limit_table[:, column, None] - np.abs(difference)
            point = np.argmin(margin, axis=1)
            least = margin[np.arange(len(devices)), point]
            device = int(np.argmin(least))
            if worst is None or least[device] < worst.margin:
                worst = Worst(
                    float(least[device]), devices[device], pair,
                    float(difference[device, point[device]]), float(limit_table[device, column]),
                    float(times[point[device]]), label,
                )
    return worst


def check_runs(runs, models=(), library=None, limits=None):
    """Judge each (label, deck, Raw) transient against the devices of its own deck; print and return the worst.

    The worst of each top-level instance (the amplifier, the register) is printed as well.
    """
    if not runs:
        raise SoaError("no transient to judge")
    library = [kit_file(STDCELL_FILE)] if library is None else library
    limits = card_limits() if limits is None else limits

    worst = None
    blocks = {}
    for label, deck, raw in runs:
        devices = transistors(read_deck(deck, models, library))

        # Judge each top-level instance apart; the run's worst is the least of them
        inside = {}
        for block in sorted({device.path.split(".")[0] for device in devices}):
            members = [device for device in devices if device.path.split(".")[0] == block]
            inside[block] = least_margin(members, [(label, raw)], limits)
        found = min(inside.values(), key=lambda item: item.margin)
        print(
            f"soa {label}: {len(devices)} transistors over {len(raw.scale)} points, "
            f"least margin {found.margin_mv:.1f} mV",
            flush=True,
        )
        if worst is None or found.margin < worst.margin:
            worst = found
        for block, item in inside.items():
            if block not in blocks or item.margin < blocks[block].margin:
                blocks[block] = item

    for block, inside in blocks.items():
        print(f"soa worst in {block}: {inside.margin_mv:.1f} mV, {inside.describe()}", flush=True)
    print(f"soa worst: {worst.describe()}", flush=True)
    return worst
