# ngspice runs for the benches

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUN_SECONDS = 600

# Lines that void a run, as ngspice words them
ERROR_PATTERNS = re.compile(
    r"^(error|.*\berror\b.*:|.*simulation interrupted|.*timestep too small|.*no convergence|"
    r".*singular matrix|.*could not find|.*unknown (model|subckt|device))",
    re.IGNORECASE,
)


class SpiceError(RuntimeError):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SpiceError(f"{name} is not set: run the bench through signoff")
    return value


def run_dir():
    path = Path(environment("SIGNOFF_DIR"))
    path.mkdir(parents=True, exist_ok=True)
    return path


def spiceinit_text():
    osdi = Path(environment("PDK_ROOT")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    for model in ("mosvar", "psp103", "psp103_nqs", "r3_cmc"):
        path = osdi / f"{model}.osdi"
        if not path.is_file():
            raise SpiceError(f"missing kit model {path}")
        lines.append(f"osdi {path}")
    return "\n".join(lines) + "\n"


def deck_head(title, tops=("lna_top",)):
    """Title, corner header, the cells and the given levels above them."""
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    lines = [f"* {title}", f".include {header}", f".include {netlist}"]

    # Take lna_core from the netlist where signoff gives it, extracted, and from ip/ otherwise
    levels = list(tops)
    if "lna_top" in levels and not re.search(
        r"^\s*\.subckt\s+lna_core\b", Path(netlist).read_text(), re.IGNORECASE | re.MULTILINE
    ):
        levels.insert(0, "lna_core")
    for level in levels:
        lines.append(f".include {ROOT / 'ip' / (level + '.sp')}")
    return "\n".join(lines) + "\n"


def run(deck, name, folder=None):
    """Run one deck in batch mode; return its log, or raise on any error."""
    folder = Path(folder) if folder else run_dir()

    # Replace .spiceinit whole, so that an ngspice started by a parallel run never reads it half written
    staged = folder / f".spiceinit.{name}"
    staged.write_text(spiceinit_text())
    os.replace(staged, folder / ".spiceinit")
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log_path = folder / f"{name}.log"
    print(f"ngspice {name}", flush=True)
    try:
        result = subprocess.run(
            ["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
            timeout=RUN_SECONDS,
        )
    except FileNotFoundError:
        raise SpiceError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise SpiceError(f"{name}: ngspice ran past {RUN_SECONDS} s") from None
    log = result.stdout + result.stderr
    log_path.write_text(log)
    if result.returncode != 0:
        raise SpiceError(f"{name}: ngspice exited {result.returncode}, see {log_path}")
    bad = [line for line in log.splitlines() if ERROR_PATTERNS.match(line.strip())]
    if bad:
        raise SpiceError(f"{name}: {bad[0].strip()} (see {log_path})")
    return log


def values(log, names):
    """Pull 'name = number' lines that a deck printed; every name must be there."""
    found = {}
    for line in log.splitlines():
        match = re.match(r"^\s*([\w.#()@\[\]\-]+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise SpiceError(f"the log lacks {', '.join(missing)}")
    return {name: found[name.lower()] for name in names}
