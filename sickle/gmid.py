# gm/ID tables from the kit's models

import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

ROOT = Path(__file__).resolve().parents[1]
TABLE_DIR = ROOT / "build" / "gmid"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = KIT / "libs.tech" / "ngspice" / "models"
OSDI = KIT / "libs.tech" / "ngspice" / "osdi"

DEVICES = {"sg13_lv_nmos": +1, "sg13_lv_pmos": -1}
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
LENGTHS = (0.13e-6, 1.0e-6)
VDS = (0.0, 0.3, 0.6, 0.9)
VGS_STEP = 0.01
VGS_MAX = 1.2

# Reference device with fingers of 2.5 um, as in the input pair. Overlap and source junction
# per width still fall with the finger count, so take wide devices from operating_points().
W_REF = 10e-6
NG_REF = 4

# Quantities read from the PSP instance
PSP_OUTPUTS = ("ids", "gm", "gds", "gmb", "vth", "vdss",
               "cgg", "cgs", "cgd", "cgb", "cdd", "cdg", "cds", "cdb", "css", "csg", "csd",
               "cgsol", "cgdol", "cjd", "cjs")

CHECK_VGS = 0.6
CHECK_VDS = 0.6
CHECK_FREQ = 1e9
CHECK_TOL = 0.03


class TableError(RuntimeError):
    pass


def corner_name(process, temp):
    return f"{process}_{temp:g}C".replace("-", "m")


def table_path(device, process="tt", temp=27.0):
    return TABLE_DIR / f"{device}_{corner_name(process, temp)}.npz"


def instance(device, index):
    return f"@n.xm{index}.n{device}"


def write_deck(folder, device, process, temp):
    sign = DEVICES[device]
    lines = [
        f"* gm/ID sweep of {device} at {process} {temp:g} C",
        f".lib {MODELS}/cornerMOSlv.lib mos_{process}",
        f".temp {temp:g}",
        f"vd d 0 {sign * CHECK_VDS:g}",
        f"vg g 0 {sign * CHECK_VGS:g} ac 1",
    ]
    for index, length in enumerate(LENGTHS, start=1):
        lines += [
            f"vsd{index} d d{index} 0",
            f"vsg{index} g g{index} 0",
            f"xm{index} d{index} g{index} 0 0 {device} w={W_REF:g} l={length:g} ng={NG_REF}",
        ]

    vectors = [f"{instance(device, i)}[{name}]"
               for i in range(1, len(LENGTHS) + 1) for name in PSP_OUTPUTS]
    branches = [f"vs{kind}{i}#branch" for i in range(1, len(LENGTHS) + 1) for kind in "gd"]
    vgs_stop = sign * VGS_MAX
    vds_values = [sign * v for v in VDS]
    vds_step = vds_values[1] - vds_values[0]

    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save " + " ".join(vectors + branches),
        f"dc vg 0 {vgs_stop:g} {sign * VGS_STEP:g} vd {vds_values[0]:g} {vds_values[-1]:g} {vds_step:g}",
        "wrdata sweep.txt " + " ".join(vectors),
        f"dc vd {sign * (CHECK_VDS - 0.02):g} {sign * (CHECK_VDS + 0.02):g} {sign * 0.01:g}",
        "wrdata output.txt " + " ".join(vectors + branches),
        f"ac lin 1 {CHECK_FREQ:g} {CHECK_FREQ:g}",
        "wrdata acgate.txt " + " ".join(f"real({b}) imag({b})" for b in branches),
        "alter vg acmag=0",
        "alter vd acmag=1",
        f"ac lin 1 {CHECK_FREQ:g} {CHECK_FREQ:g}",
        "wrdata acdrain.txt " + " ".join(f"real({b}) imag({b})" for b in branches),
        ".endc",
        ".end",
    ]
    (folder / "sweep.sp").write_text("\n".join(lines) + "\n")
    write_spiceinit(folder)


def write_spiceinit(folder):
    # Load the PSP models by path, because the kit's own .spiceinit depends on $PDK
    init = ["set ngbehavior=hsa", "set num_threads=1"]
    init += [f"osdi '{OSDI / name}'" for name in
             ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")


def read_wrdata(path, expected_rows):
    if not path.is_file():
        raise TableError(f"{path} was not written")
    text = path.read_text().splitlines()
    if len(text) < 2:
        raise TableError(f"{path} is empty")
    names = text[0].split()
    try:
        data = np.array([[float(v) for v in line.split()] for line in text[1:] if line.strip()])
    except ValueError as error:
        raise TableError(f"{path}: unparsed line ({error})") from error
    if data.ndim != 2 or data.shape[1] != len(names) or data.shape[0] != expected_rows:
        raise TableError(f"{path}: expected {expected_rows} rows of {len(names)} columns, "
                         f"got {data.shape}")
    if not np.all(np.isfinite(data)):
        raise TableError(f"{path}: non-finite values")
    return {name: data[:, k] for k, name in enumerate(names)}


def run_ngspice(folder, deck="sweep.sp", timeout=120):
    try:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True,
                                text=True, timeout=timeout)
    except FileNotFoundError as error:
        raise TableError("ngspice is not installed") from error
    except subprocess.TimeoutExpired as error:
        raise TableError(f"ngspice timed out in {folder}") from error
    (folder / "ngspice.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise TableError(f"ngspice failed (exit {result.returncode}), see {folder}/ngspice.log")
    for bad in ("Error", "error:", "singular matrix", "Timestep too small"):
        if bad in result.stdout or bad in result.stderr:
            raise TableError(f"ngspice reported '{bad}', see {folder}/ngspice.log")


def totals(raw):
    # Combine the intrinsic, overlap and junction parts into terminal capacitances
    out = dict(raw)
    out["id"] = np.abs(raw["ids"])
    out["vth"] = np.abs(raw["vth"])
    out["vdsat"] = np.abs(raw["vdss"])
    out["cgs_total"] = raw["cgs"] + raw["cgsol"]
    out["cgd_total"] = raw["cgd"] + raw["cgdol"]
    out["cgg_total"] = raw["cgg"] + raw["cgsol"] + raw["cgdol"]
    out["cdd_total"] = raw["cdd"] + raw["cgdol"] + raw["cjd"]
    out["cdb_total"] = raw["cjd"]
    return out


def check_against_model(device, table, output, acgate, acdrain):
    omega = 2 * np.pi * CHECK_FREQ
    failures = []
    report = []

    def compare(label, value, reference):
        error = value / reference - 1
        report.append(f"  {label:<38s} {value:11.4e} {reference:11.4e} {100 * error:+6.2f} %")
        if not abs(error) <= CHECK_TOL:
            failures.append(label)

    vgs = table["vgs"]
    k_vds = list(VDS).index(CHECK_VDS)
    k_vgs = int(round(CHECK_VGS / VGS_STEP))
    for li, length in enumerate(LENGTHS):
        index = li + 1
        tag = f"L={length * 1e6:g}u"
        row = {name: table[name][li, k_vds] * W_REF / 1e-6 for name in
               ("id", "gm", "gds", "cgg_total", "cgd_total", "cdd_total")}

        # Derivative of ID over VGS where the device is in moderate or strong inversion
        gm_fd = np.gradient(row["id"], vgs)
        window = (row["gm"] / row["id"] > 4) & (row["gm"] / row["id"] < 20)
        window[[0, -1]] = False
        worst = np.argmax(np.abs(gm_fd[window] / row["gm"][window] - 1))
        compare(f"{tag} gm vs dID/dVGS (worst)", gm_fd[window][worst], row["gm"][window][worst])

        # Derivative of ID over VDS from the short drain sweep
        ids = output[f"{instance(device, index)}[ids]"]
        gds_fd = abs(ids[3] - ids[1]) / 0.02
        compare(f"{tag} gds vs dID/dVDS", gds_fd, output[f"{instance(device, index)}[gds]"][2])

        # Small-signal currents at CHECK_FREQ
        gate_ac = acgate[f"imag(vsg{index}#branch)"][0] / omega
        compare(f"{tag} Cgg vs Im(Ig)/w, gate driven", gate_ac, row["cgg_total"][k_vgs])
        compare(f"{tag} gm vs Re(Id), gate driven",
                acgate[f"real(vsd{index}#branch)"][0], row["gm"][k_vgs])
        compare(f"{tag} Cgd vs -Im(Ig)/w, drain driven",
                -acdrain[f"imag(vsg{index}#branch)"][0] / omega, row["cgd_total"][k_vgs])
        compare(f"{tag} Cdd vs Im(Id)/w, drain driven",
                acdrain[f"imag(vsd{index}#branch)"][0] / omega, row["cdd_total"][k_vgs])
        compare(f"{tag} gds vs Re(Id), drain driven",
                acdrain[f"real(vsd{index}#branch)"][0], row["gds"][k_vgs])

    print(f"  {'check at |VGS| = |VDS| = 0.6 V':<38s} {'model':>11s} {'table':>11s}")
    print("\n".join(report))
    if failures:
        raise TableError(f"{device}: table disagrees with the model: {', '.join(failures)}")


def generate(device, process="tt", temp=27.0):
    if device not in DEVICES:
        raise TableError(f"unknown device {device}")
    if process not in PROCESSES:
        raise TableError(f"unknown process corner {process}")
    if not (MODELS / "cornerMOSlv.lib").is_file():
        raise TableError(f"kit models not found under {MODELS}")

    folder = TABLE_DIR / f"run_{device}_{corner_name(process, temp)}"
    folder.mkdir(parents=True, exist_ok=True)
    for stale in ("sweep.txt", "output.txt", "acgate.txt", "acdrain.txt"):
        (folder / stale).unlink(missing_ok=True)
    write_deck(folder, device, process, temp)
    print(f"gmid: {device} {process} {temp:g} C, running ngspice in {folder}", flush=True)
    run_ngspice(folder)

    n_vgs = int(round(VGS_MAX / VGS_STEP)) + 1
    sweep = read_wrdata(folder / "sweep.txt", n_vgs * len(VDS))
    output = read_wrdata(folder / "output.txt", 5)
    acgate = read_wrdata(folder / "acgate.txt", 1)
    acdrain = read_wrdata(folder / "acdrain.txt", 1)

    # Reshape to (length, vds, vgs) per micrometre of width
    vgs = np.abs(sweep[next(iter(sweep))][:n_vgs])
    if not np.allclose(vgs, np.arange(n_vgs) * VGS_STEP, atol=1e-6):
        raise TableError("unexpected VGS column in sweep.txt")
    raw = {}
    for name in PSP_OUTPUTS:
        stack = [sweep[f"{instance(device, i)}[{name}]"].reshape(len(VDS), n_vgs)
                 for i in range(1, len(LENGTHS) + 1)]
        raw[name] = np.array(stack)
    table = totals(raw)
    for name in table:
        if name not in ("vth", "vdss", "vdsat"):
            table[name] = table[name] / (W_REF / 1e-6)
    table["vgs"] = vgs
    table["vds"] = np.array(VDS)
    table["l"] = np.array(LENGTHS)

    check_against_model(device, table, output, acgate, acdrain)

    path = table_path(device, process, temp)
    np.savez(path, device=device, process=process, temp=temp, w_ref=W_REF, ng_ref=NG_REF,
             width_unit=1e-6, **table)
    print(f"gmid: wrote {path}", flush=True)
    return path


def operating_points(devices, process="tt", temp=27.0, tag="op"):
    """Operating points of real device sizes by one .op run.

    devices maps an instance name to (device, w, ng, length, |vgs|, |vds|), with the source and
    bulk at ground. Quantities come back for the whole device, not per width.
    """
    folder = TABLE_DIR / f"run_{tag}_{corner_name(process, temp)}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "op.txt").unlink(missing_ok=True)
    lines = [f"* operating points at {process} {temp:g} C",
             f".lib {MODELS}/cornerMOSlv.lib mos_{process}",
             f".temp {temp:g}"]
    vectors = []
    for k, (name, (device, w, ng, length, vgs, vds)) in enumerate(devices.items()):
        if device not in DEVICES:
            raise TableError(f"unknown device {device}")
        sign = DEVICES[device]
        lines += [f"vd{k} d{k} 0 {sign * vds:.6g}",
                  f"vg{k} g{k} 0 {sign * vgs:.6g}",
                  f"x{name} d{k} g{k} 0 0 {device} w={w:.6g} l={length:.6g} ng={int(ng)}"]
        vectors += [f"@n.x{name}.n{device}[{q}]" for q in PSP_OUTPUTS]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "save " + " ".join(vectors), "op", "wrdata op.txt " + " ".join(vectors),
              ".endc", ".end"]
    (folder / "op.sp").write_text("\n".join(lines) + "\n")
    write_spiceinit(folder)
    run_ngspice(folder, "op.sp")
    data = read_wrdata(folder / "op.txt", 1)

    points = {}
    for name, (device, *_rest) in devices.items():
        raw = {q: data[f"@n.x{name}.n{device}[{q}]"][0] for q in PSP_OUTPUTS}
        points[name] = {key: float(value) for key, value in totals(raw).items()}
    return points


def load(device, process="tt", temp=27.0, regenerate=True):
    path = table_path(device, process, temp)
    if not path.is_file():
        if not regenerate:
            raise TableError(f"{path} is missing")
        print(f"gmid: {path.name} is missing, generating it", flush=True)
        generate(device, process, temp)
    with np.load(path) as data:
        return {name: data[name] for name in data.files}


def _column(table, name, li, vds):
    # Interpolate linearly between the stored drain voltages
    if name in ("w", "1"):
        return np.ones_like(table["vgs"])
    if name == "vgs":
        return table["vgs"]
    if name not in table:
        raise KeyError(f"no quantity {name} in the {table['device']} table")
    data = table[name]
    grid = table["vds"]
    if not grid[0] <= vds <= grid[-1]:
        raise ValueError(f"VDS {vds} V outside the table ({grid[0]} to {grid[-1]} V)")
    k = min(np.searchsorted(grid, vds, side="right") - 1, len(grid) - 2)
    t = (vds - grid[k]) / (grid[k + 1] - grid[k])
    return (1 - t) * data[li, k] + t * data[li, k + 1]


def evaluate(table, expression, length=0.13e-6, vds=0.6):
    """Column of a name or ratio of names ("gm/id", "cgs_total/w", "gm/cgg_total") against VGS."""
    matches = np.flatnonzero(np.isclose(table["l"], length, rtol=1e-3))
    if matches.size != 1:
        raise ValueError(f"L = {length} not in the table ({table['l']})")
    li = int(matches[0])
    parts = expression.replace(" ", "").split("/")
    if len(parts) > 2 or not all(parts):
        raise ValueError(f"cannot read expression {expression}")
    value = _column(table, parts[0], li, vds)
    if len(parts) == 2:
        with np.errstate(divide="ignore", invalid="ignore"):
            value = value / _column(table, parts[1], li, vds)
    return value


def lookup(table, expression, at, by="gm/id", length=0.13e-6, vds=0.6):
    """Value of expression where `by` equals `at`, at the given length and drain voltage.

    `by` is "vgs" or a quantity that changes monotonically with VGS over the used range
    (gm/id is taken from its peak up to the top of the sweep, where it falls).
    """
    x = evaluate(table, by, length, vds)
    y = evaluate(table, expression, length, vds)
    if by == "vgs":
        keep = np.ones_like(x, dtype=bool)
    elif by == "gm/id":
        peak = int(np.nanargmax(np.where(table["vgs"] > 0.1, x, -np.inf)))
        keep = np.arange(x.size) >= peak
    else:
        keep = np.isfinite(x)
    keep &= np.isfinite(x) & np.isfinite(y)
    x, y = x[keep], y[keep]
    order = np.argsort(x)
    x, y = x[order], y[order]
    if np.any(np.diff(x) <= 0):
        raise ValueError(f"{by} is not monotonic over the chosen range")
    at = np.asarray(at, dtype=float)
    if np.any(at < x[0]) or np.any(at > x[-1]):
        raise ValueError(f"{by} = {at} outside the table ({x[0]:.4g} to {x[-1]:.4g})")
    return PchipInterpolator(x, y)(at)[()]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Generate gm/ID tables from the kit's models.")
    parser.add_argument("--device", choices=sorted(DEVICES), action="append")
    parser.add_argument("--corner", choices=PROCESSES, default="tt")
    parser.add_argument("--temp", type=float, default=27.0)
    args = parser.parse_args(argv)
    try:
        for device in args.device or sorted(DEVICES):
            generate(device, args.corner, args.temp)
    except TableError as error:
        print(f"gmid: FAIL {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
