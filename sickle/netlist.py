# SPICE netlists: subcircuits, instances and the flattened sg13_lv devices

import re
from dataclasses import dataclass
from pathlib import Path

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
PASSIVE_MODELS = ("rhigh", "rppd", "rsil", "cap_cmim")

IGNORED_DIRECTIVES = {
    ".ac", ".csparam", ".dc", ".func", ".ic", ".meas", ".measure", ".model", ".noise", ".nodeset",
    ".op", ".option", ".options", ".param", ".plot", ".print", ".probe", ".save", ".sp", ".temp",
    ".title", ".tran", ".width",
}
TOKEN = re.compile(r"(?:\{[^}]*\}|'[^']*'|\"[^\"]*\"|[^\s{'\"])+")


class NetlistError(ValueError):
    pass


@dataclass(frozen=True)
class Transistor:
    path: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str

    def node(self, terminal):
        return getattr(self, terminal)


@dataclass(frozen=True)
class Instance:
    name: str
    nodes: tuple
    model: str
    where: str


@dataclass
class Subcircuit:
    name: str
    ports: tuple
    where: str
    body: list


# Reading

def logical_lines(path, title=False, text=None):
    """(where, line) for each line of one file, or of text given in its place, continuations joined.

    The first line of a deck is its title whatever it holds, so title=True drops it.
    """
    text = Path(path).read_text() if text is None else text
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        if title and number == 1:
            continue
        line = re.split(r";|\s\$", raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"{path}:{number}: a continuation line with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((f"{path}:{number}", line))
    return lines


def tokens(where, line):
    """Words of a line, with 'name = value' joined and braces or quotes kept whole."""
    line = re.sub(r"\s*=\s*", "=", line)
    words = TOKEN.findall(line)
    if "".join(words) != re.sub(r"\s", "", line):
        raise NetlistError(f"{where}: unbalanced brace or quote in {line!r}")
    return [word.lower() for word in words]


def positional(where, line):
    """Name and positional words of an element line, which must all come before its parameters."""
    words = tokens(where, line)
    for index, word in enumerate(words):
        if "=" in word:
            stray = [item for item in words[index:] if "=" not in item]
            if stray:
                raise NetlistError(f"{where}: {stray[0]!r} follows the parameters of {words[0]}: {line!r}")
            return words[0], words[1:index]
    return words[0], words[1:]


def instance(where, line):
    name, words = positional(where, line)
    if len(words) < 2:
        raise NetlistError(f"{where}: {name} needs nets and a subcircuit: {line!r}")

    # ngspice takes gnd as another name for ground
    nodes = tuple("0" if node == "gnd" else node for node in words[:-1])
    return Instance(name, nodes, words[-1], where)


class Netlist:
    """Subcircuits, top-level instances and global nets of a deck and the files it includes."""

    def __init__(self, library=()):
        self.subcircuits = {}
        self.top = []
        self.globals = {"0"}
        self.library = list(library)
        self.open_files = []

    def read(self, path, models=(), title=False, text=None):
        path = Path(path)
        if text is None and not path.is_file():
            raise NetlistError(f"{path}: no such netlist file")
        if path.resolve() in self.open_files:
            raise NetlistError(f"{path}: includes itself")
        self.open_files.append(path.resolve())
        skipped = {Path(model).resolve() for model in models}
        current = None
        in_control = False
        for where, line in logical_lines(path, title, text):
            head = line.split()[0].lower()

            # Skip the control block
            if in_control:
                in_control = head != ".endc"
                continue
            if head == ".control":
                in_control = True
                continue
            if head == ".end":
                break

            if head == ".subckt":
                if current is not None:
                    raise NetlistError(f"{where}: .subckt opens inside {current.name}")
                words = [word for word in tokens(where, line)[1:] if "=" not in word and word != "params:"]
                if not words:
                    raise NetlistError(f"{where}: a .subckt line without a name")
                if words[0] in self.subcircuits:
                    raise NetlistError(f"{where}: {words[0]} is defined twice (first at {self.subcircuits[words[0]].where})")
                current = Subcircuit(words[0], tuple(words[1:]), where, [])
                self.subcircuits[current.name] = current
            elif head == ".ends":
                if current is None:
                    raise NetlistError(f"{where}: .ends outside a subcircuit")
                current = None
            elif head == ".include":
                if current is not None:
                    raise NetlistError(f"{where}: .include inside {current.name}")
                target = Path(line.split(None, 1)[1].strip().strip("'\""))
                if not target.is_absolute():
                    target = path.parent / target
                if target.resolve() not in skipped:
                    self.read(target, models)
            elif head == ".global":
                self.globals.update("0" if word == "gnd" else word for word in tokens(where, line)[1:])
            elif head == ".lib":
                # Kit model libraries hold the device cards, and sg13_lv devices are judged as leaves
                continue
            elif head.startswith("."):
                if head not in IGNORED_DIRECTIVES:
                    raise NetlistError(f"{where}: unknown directive {head}")
            elif head[0] == "x":
                item = instance(where, line)
                (current.body if current is not None else self.top).append(item)
            elif head[0] == "m":
                raise NetlistError(f"{where}: {head} is a bare MOSFET, so its limits are unknown: {line!r}")
            elif not head[0].isalpha():
                raise NetlistError(f"{where}: can't parse {line!r}")
        if current is not None:
            raise NetlistError(f"{path}: subcircuit {current.name} has no .ends")
        self.open_files.pop()
        return self


def expand(body, prefix, mapping, global_nets, lookup, where_defined):
    """Every sg13_lv device under body, with its nets as ngspice names them after flattening.

    mapping joins the body's port nets to the caller's nets. lookup(model) gives the Subcircuit of a
    model that is not a device, or None; where_defined says where it was looked for.
    """
    found = []

    def walk(body, prefix, mapping, stack):
        for item in body:
            path = prefix + item.name
            nets = tuple(node if node in global_nets else mapping.get(node, prefix + node) for node in item.nodes)
            if item.model in MOS_MODELS:
                if len(nets) != 4:
                    raise NetlistError(f"{item.where}: {path} needs four nets (d g s b), not {len(nets)}")
                found.append(Transistor(path, item.model, *nets))
                continue
            subcircuit = lookup(item.model)
            if subcircuit is None:
                if item.model in PASSIVE_MODELS:
                    continue
                if item.model.startswith("sg13_"):
                    raise NetlistError(f"{item.where}: {path} is a {item.model}, and only sg13_lv limits are known")
                raise NetlistError(f"{item.where}: {path} instantiates {item.model}, which is not defined {where_defined}")
            if subcircuit.name in stack:
                raise NetlistError(f"{item.where}: {subcircuit.name} instantiates itself")
            if len(nets) != len(subcircuit.ports):
                raise NetlistError(
                    f"{item.where}: {path} gives {len(nets)} nets for the {len(subcircuit.ports)} "
                    f"ports of {subcircuit.name}"
                )
            walk(subcircuit.body, path + ".", dict(zip(subcircuit.ports, nets)), stack | {subcircuit.name})

    walk(body, prefix, mapping, frozenset())
    return found
