# Input stage sizing

import argparse
import copy
import json
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.optimize import brentq, minimize_scalar

from sickle import gmid

F0 = 2.44e9
OMEGA0 = 2 * np.pi * F0
ID_INPUT = 4.0e-3
GM_TARGET = 85e-3
GMID_RANGE = (10.0, 14.0)
PMOS_GMID_STEP = 0.125
PMOS_GMID_FLOOR = 7.0
L_INPUT = 0.13e-6
L_SWITCH = 0.13e-6
VDS_INPUT = 0.6
FINGER = 2.5e-6
Q_INDUCTOR = 10.0
R_TARGET = 50.0
R_MARGIN = 0.10
C_PAD = 100e-15
CB_TARGET = 5e-12
CC1_RATIO = 8.0
R_BIAS = 20e3
R_PULLDOWN = 50e3
R_CMIM = 55e-3
Q_SWITCH_MIN = 20.0
LSB_FRACTION = 0.07
SHIFT_DOWN_MIN = 6.5
SEARCH_RANGE = (1.2e9, 4.0e9)

# Bank and source inductors as drawn on the first cut, held when MP1 is narrowed
HELD_UNIT_SIDE = 6.26
HELD_SWITCH_W, HELD_SWITCH_NG = 12e-6, 4
HELD_LS = 3.46e-9

# Wire loads of the drawn core, each net's extracted capacitance summed over all its neighbours
# (signoff extract signoff/core.toml lna_core, C only); the sizing grounds them all
C_WIRE_G = 76e-15
C_WIRE_GP = 62e-15
C_WIRE_X = 123e-15

# Transresistance stage run
IREF = 100e-6
C_MIXER, R_MIXER = 250e-15, 2e3
ZX_SWEEP = (1.0e9, 4.2e9, 161)
TIA_CELLS = ("lna_tia", "lna_follower", "lna_bias")

# Long-channel noise parameters, as in Stenman's noise figure table (section 2.7.3)
GAMMA, DELTA, ALPHA, C_CORRELATION = 2 / 3, 4 / 3, 1.0, 0.4

MODELS = gmid.MODELS
MAGIC_EXTRACT = gmid.KIT / "libs.tech" / "magic" / "ihp-sg13g2-extract.tech"
OUTPUT = gmid.ROOT / "build" / "sizing.json"
CELLS = gmid.ROOT / "ip"
TOP = CELLS / "lna_top.sp"


class SizingError(RuntimeError):
    pass


# Kit constants

def _number(text):
    value = 1.0
    for factor in text.split("*"):
        value *= float(factor)
    return value


def cmim_constants(cap_corner="typ"):
    corner = (MODELS / "cornerCAP.lib").read_text()
    block = re.search(rf"\.LIB cap_{cap_corner}\s(.*?)\.ENDL", corner, re.S)
    model = (MODELS / "capacitors_mod.lib").read_text()
    edge = re.search(r"\.model\s+cmim_core\s+C\s*\(.*?CJSW\s*=\s*([0-9.eE+-]+)", model)
    extract = MAGIC_EXTRACT.read_text() if MAGIC_EXTRACT.is_file() else ""
    plate_area = re.search(r"defaultareacap\s+allm5\s+metal5\s+([0-9.]+)", extract)
    plate_edge = re.search(r"defaultperimeter\s+allm5\s+metal5\s+([0-9.]+)", extract)
    if not (block and edge and plate_area and plate_edge):
        raise SizingError("cap_cmim constants not found in the kit files")
    area = re.search(r"cap_carea\s*=\s*([0-9.eE*+-]+)", block.group(1))
    if not area:
        raise SizingError(f"cap_carea missing from cap_{cap_corner}")
    return {
        "area": _number(area.group(1)),                 # F/um2
        "edge": float(edge.group(1)),                   # F/um of perimeter
        "plate_area": float(plate_area.group(1)) * 1e-18,  # Metal5 to substrate, F/um2
        "plate_edge": float(plate_edge.group(1)) * 1e-18,  # F/um
    }


def drawn_lg(path=TOP):
    """Lg of the amplifier as built, from the xlg instance in lna_open."""
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"{path} is missing")
    found = re.findall(r"^\s*xlg\s+\S+\s+\S+\s+inductor_q10\s+l\s*=\s*([0-9.]+)\s*n\s*$",
                       path.read_text(), re.IGNORECASE | re.MULTILINE)
    if len(found) != 1:
        raise SizingError(f"{path} holds {len(found)} xlg lines of the form 'xlg a b inductor_q10 l=...n'")
    return float(found[0]) * 1e-9


def cmim_value(side_um, kit):
    return kit["area"] * side_um**2 + kit["edge"] * 4 * side_um


def cmim_plate(side_um, kit):
    return kit["plate_area"] * side_um**2 + kit["plate_edge"] * 4 * side_um


def cmim_side(capacitance, kit):
    side = brentq(lambda s: cmim_value(s, kit) - capacitance, 0.1, 1e4)
    return np.ceil(side * 100) / 100


# Devices

@dataclass
class Device:
    name: str
    table: dict
    w: float
    ng: int
    length: float
    vds: float
    point: dict = field(default_factory=dict)

    def bias(self, by, at):
        per_um = self.w / 1e-6
        names = ("id", "gm", "gds", "gmb", "vdsat", "vth", "cgg", "cgs", "cgd", "cdd", "cdg", "cds",
                 "css", "csg", "csd", "cgsol", "cgdol", "cjd", "cjs", "cgb",
                 "cgs_total", "cgd_total", "cgg_total", "cdd_total")
        point = {}
        for name in names:
            value = gmid.lookup(self.table, name, at, by=by, length=self.length, vds=self.vds)
            point[name] = value if name in ("vdsat", "vth") else value * per_um
        point["vgs"] = gmid.lookup(self.table, "vgs", at, by=by, length=self.length, vds=self.vds)
        point["gm/id"] = point["gm"] / point["id"] if point["id"] > 0 else float("nan")
        self.point = point
        return self

    def at_current(self, current):
        return self.bias("id", current / (self.w / 1e-6))

    def at_vgs(self, vgs):
        return self.bias("vgs", vgs)


def fingers(width):
    ng = max(2, 2 * int(round(width / FINGER / 2)))
    finger = np.ceil(width / ng / 1e-8) * 1e-8
    return ng * finger, ng


def input_device(name, table, gm_id, vds=VDS_INPUT):
    width = ID_INPUT / (gmid.lookup(table, "id", gm_id, length=L_INPUT, vds=vds) / 1e-6)
    width, ng = fingers(width)
    return Device(name, table, width, ng, L_INPUT, vds).at_current(ID_INPUT)


# Transresistance stage

@dataclass
class Transresistance:
    frequency: np.ndarray
    y_alone: np.ndarray
    z_loaded: np.ndarray
    c_stage1: float
    v_x: float
    v_y: float
    v_gt: float
    v_out: float

    def admittance(self, frequency):
        real = np.interp(frequency, self.frequency, self.y_alone.real)
        imag = np.interp(frequency, self.frequency, self.y_alone.imag)
        return real + 1j * imag

    def zx_with(self, c_stage1, frequency=F0):
        return 1 / (self.admittance(frequency) + 2j * np.pi * frequency * c_stage1)

    def zx(self, frequency=F0):
        real = np.interp(frequency, self.frequency, self.z_loaded.real)
        imag = np.interp(frequency, self.frequency, self.z_loaded.imag)
        return real + 1j * imag


def transresistance(process, temp, cap_corner, vdd, c_stage1):
    """Impedance at x of the drawn transresistance stage, follower, mixer load and bias."""
    folder = gmid.TABLE_DIR / f"run_tia_{gmid.corner_name(process, temp)}"
    folder.mkdir(parents=True, exist_ok=True)
    for stale in ("op.txt", "alone.txt", "loaded.txt"):
        (folder / stale).unlink(missing_ok=True)
    start, stop, points = ZX_SWEEP
    lines = [f"* Transresistance stage input at {process} {temp:g} C",
             f".lib {MODELS}/cornerMOSlv.lib mos_{process}",
             f".lib {MODELS}/cornerRES.lib res_{cap_corner}",
             f".lib {MODELS}/cornerCAP.lib cap_{cap_corner}",
             f".temp {temp:g}"]
    lines += [f".include {CELLS / (cell + '.sp')}" for cell in TIA_CELLS]
    lines += [
        "xtia x x y gate2 vdd 0 lna_tia",
        "xfol y out gf vbs vdd 0 lna_follower",
        "xbias iref vdd g gp gate2 gf vbs xn1 xn1 xp1 xp1 xp2 xp2 vdd 0 lna_bias",
        f"vdd vdd 0 {vdd:g}",
        f"iref vdd iref {IREF:g}",
        f"cmix out 0 {C_MIXER:g}",
        f"rmix out 0 {R_MIXER:g}",
        "ix 0 x dc 0 ac 1",
        "* stage-1 drain and wire capacitance, left out of the first sweep",
        "cx x 0 1e-21",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "op",
        "wrdata op.txt v(x) v(y) v(gate2) v(out)",
        f"ac lin {points} {start:g} {stop:g}",
        "wrdata alone.txt real(v(x)) imag(v(x))",
        f"alter cx c={c_stage1:.6g}",
        f"ac lin {points} {start:g} {stop:g}",
        "wrdata loaded.txt real(v(x)) imag(v(x))",
        ".endc",
        ".end",
    ]
    (folder / "tia.sp").write_text("\n".join(lines) + "\n")
    gmid.write_spiceinit(folder)
    gmid.run_ngspice(folder, "tia.sp")

    op = gmid.read_wrdata(folder / "op.txt", 1)
    alone = gmid.read_wrdata(folder / "alone.txt", points)
    loaded = gmid.read_wrdata(folder / "loaded.txt", points)
    z_alone = alone["real(v(x))"] + 1j * alone["imag(v(x))"]
    z_loaded = loaded["real(v(x))"] + 1j * loaded["imag(v(x))"]
    stage = Transresistance(alone["frequency"], 1 / z_alone, z_loaded, c_stage1,
                            op["v(x)"][0], op["v(y)"][0], op["v(gate2)"][0], op["v(out)"][0])
    if not 0.3 < stage.v_x < vdd - 0.3:
        raise SizingError(f"x sits at {stage.v_x:.3f} V, off the stage's operating point")
    return stage


# Small-signal network

class Network:
    def __init__(self, omega):
        self.omega = omega
        self.index = {}
        self.entries = []

    def node(self, name):
        if name == "0":
            return None
        return self.index.setdefault(name, len(self.index))

    def stamp(self, row, column, value):
        r, c = self.node(row), self.node(column)
        if r is not None and c is not None:
            self.entries.append((r, c, value))

    def admittance(self, a, b, y):
        self.stamp(a, a, y)
        self.stamp(b, b, y)
        self.stamp(a, b, -y)
        self.stamp(b, a, -y)

    def capacitor(self, a, b, c):
        self.admittance(a, b, 1j * self.omega * c)

    def series_rl(self, a, b, r, inductance):
        self.admittance(a, b, 1 / (r + 1j * self.omega * inductance))

    def series_rc(self, a, b, r, c):
        self.admittance(a, b, 1 / (r + 1 / (1j * self.omega * c)))

    def transistor(self, d, g, s, point):
        # Quasi-static PSP charges with the bulk at AC ground
        jw = 1j * self.omega
        terminals = {"g": g, "d": d, "s": s}
        for i in "gds":
            for j in "gds":
                value = point[f"c{i}{j}"] if i != j else point[f"c{i}{i}"]
                sign = 1 if i == j else -1
                self.stamp(terminals[i], terminals[j], sign * jw * value)
        self.capacitor(g, s, point["cgsol"])
        self.capacitor(g, d, point["cgdol"])
        self.capacitor(d, "0", point["cjd"])
        self.capacitor(s, "0", point["cjs"])
        self.admittance(d, s, point["gds"])
        gm, gmb = point["gm"], abs(point["gmb"])
        self.stamp(d, g, gm)
        self.stamp(d, s, -gm - gmb)
        self.stamp(s, g, -gm)
        self.stamp(s, s, gm + gmb)

    def solve(self, inject):
        size = len(self.index)
        matrix = np.zeros((size, size), dtype=complex)
        for r, c, value in self.entries:
            matrix[r, c] += value
        current = np.zeros(size, dtype=complex)
        current[self.index[inject]] = 1.0
        voltage = np.linalg.solve(matrix, current)
        return voltage[self.index[inject]]


@dataclass
class Design:
    mn1: Device
    mp1: Device
    kit: dict
    switches: dict
    tia: Transresistance = None
    lsn: float = 2e-9
    lsp: float = 2e-9
    lg: float = 3e-9
    cb_side: float = 0.0
    cc1_side: float = 0.0
    unit_side: float = 5.0
    unit_switch_w: float = 10e-6
    unit_switch_ng: int = 4
    lsb_fraction: float = LSB_FRACTION
    with_bank: bool = True
    plates: bool = False
    solved_lg: float = None

    @property
    def cb(self):
        return cmim_value(self.cb_side, self.kit)

    @property
    def cc1(self):
        return cmim_value(self.cc1_side, self.kit)

    def unit_cap(self, weight):
        return weight * cmim_value(self.unit_side, self.kit)

    def bank_branch(self, net, weight, on, tag):
        # Top plate on g, bottom plate on the switch drain
        bottom = f"bank{tag}"
        net.series_rc("g", bottom, R_CMIM / weight, self.unit_cap(weight))
        if self.plates:
            net.capacitor(bottom, "0", weight * cmim_plate(self.unit_side, self.kit))
        net.admittance(bottom, "0", 1 / R_PULLDOWN)
        switch = self.switches[weight]["on" if on else "off"]
        jw = 1j * net.omega
        scale = weight * self.unit_switch_w / 1e-6
        net.admittance(bottom, "0", scale * (switch["gds"] + jw * switch["cdd_total"]))

    def gate_side(self, net, code):
        net.transistor("x", "g", "sn", self.mn1.point)
        net.transistor("x", "gp", "sp", self.mp1.point)
        net.series_rl("sn", "0", inductor_r(self.lsn), self.lsn)
        net.series_rl("sp", "0", inductor_r(self.lsp), self.lsp)
        net.admittance("x", "0", self.tia.admittance(net.omega / (2 * np.pi)))
        net.capacitor("x", "0", C_WIRE_X)
        net.series_rc("g", "gp", R_CMIM, self.cc1)
        if self.plates:
            net.capacitor("gp", "0", cmim_plate(self.cc1_side, self.kit))
        net.admittance("g", "0", 1 / R_BIAS)
        net.admittance("gp", "0", 1 / R_BIAS)
        net.capacitor("g", "0", C_WIRE_G)
        net.capacitor("gp", "0", C_WIRE_GP)
        if self.with_bank:
            for bit, weight in ((2, 4), (1, 2), (0, 1)):
                self.bank_branch(net, weight, bool(code >> bit & 1), bit)

    def zin(self, frequency, code):
        net = Network(2 * np.pi * frequency)
        net.capacitor("rfin", "0", C_PAD)
        net.series_rl("rfin", "rf", inductor_r(self.lg), self.lg)
        if self.plates:
            net.capacitor("rf", "0", cmim_plate(self.cb_side, self.kit))
        net.series_rc("rf", "g", R_CMIM, self.cb)
        self.gate_side(net, code)
        return net.solve("rfin")

    def gate_admittance(self, frequency, code):
        net = Network(2 * np.pi * frequency)
        self.gate_side(net, code)
        return 1 / net.solve("g")

    def bank_capacitance(self, code, frequency=F0):
        net = Network(2 * np.pi * frequency)
        for bit, weight in ((2, 4), (1, 2), (0, 1)):
            self.bank_branch(net, weight, bool(code >> bit & 1), bit)
        net.capacitor("g", "0", 1e-30)
        return (1 / net.solve("g")).imag / (2 * np.pi * frequency)

    def resonance(self, code):
        grid = np.linspace(*SEARCH_RANGE, 561)
        imag = np.array([self.zin(f, code).imag for f in grid])
        rising = np.flatnonzero((imag[:-1] < 0) & (imag[1:] >= 0))
        if rising.size == 0:
            raise SizingError(f"no series resonance at code {code} between "
                              f"{SEARCH_RANGE[0] / 1e9} and {SEARCH_RANGE[1] / 1e9} GHz")
        k = rising[np.argmin(np.abs(grid[rising] - F0))]
        return brentq(lambda f: self.zin(f, code).imag, grid[k], grid[k + 1], xtol=1e3)


def inductor_r(inductance):
    return OMEGA0 * inductance / Q_INDUCTOR


def series(a, b):
    return a * b / (a + b)


# Choice of gm/ID

def noise_factor(mn1, mp1):
    # Noise factor with Cgd and induced gate noise, Stenman equation 2.96, with Rg = 50 ohm
    gm = mn1.point["gm"] + mp1.point["gm"]
    cgs = mn1.point["cgs_total"] + mp1.point["cgs_total"]
    cgd = mn1.point["cgd_total"] + mp1.point["cgd_total"]
    omega_t = gm / cgs
    ratio = 5 * GAMMA / (DELTA * ALPHA**2)
    f = (1 + (OMEGA0 / omega_t)**2 * R_TARGET * (GAMMA / ALPHA + DELTA * ALPHA / 5) * gm
         + (cgs**2 + cgd**2 * ratio) / (cgs + cgd)**2 * DELTA * ALPHA / (5 * R_TARGET * gm)
         + 2 * C_CORRELATION * OMEGA0 / omega_t * np.sqrt(GAMMA * DELTA / 5))
    # Optimum transconductance set by Cgd, equation 2.98
    k = cgs / cgd
    gm_opt = (omega_t / (OMEGA0 * R_TARGET * np.sqrt(1 + ratio))
              * np.sqrt(k**2 + ratio) / (k + 1))
    return f, gm_opt, omega_t


def choose_gm_id(tables):
    rows = []
    for gm_id in np.arange(GMID_RANGE[0], GMID_RANGE[1] + 1e-9, 0.5):
        mn1 = input_device("MN1", tables["n"], gm_id)
        mp1 = input_device("MP1", tables["p"], gm_id)
        f, gm_opt, omega_t = noise_factor(mn1, mp1)
        rows.append((gm_id, mn1.point["gm"] + mp1.point["gm"], gm_opt, omega_t / 2 / np.pi, f))

    # Take the lowest gm/ID that gives the gm target, since F only rises with gm/ID at fixed current
    choice = GM_TARGET / (2 * ID_INPUT)
    if not GMID_RANGE[0] <= choice <= GMID_RANGE[1]:
        raise SizingError(f"gm target needs gm/ID = {choice:.2f}, outside {GMID_RANGE}")
    return choice, rows


# Sizing loop

def size_bank(design, c_resonant):
    target = design.lsb_fraction * c_resonant
    ron_um = 1 / design.switches[1]["on"]["gds"]  # ohm um

    def step(unit):
        design.unit_side = cmim_side(unit, design.kit)
        width = ron_um * Q_SWITCH_MIN * OMEGA0 * cmim_value(design.unit_side, design.kit) * 1e-6
        design.unit_switch_w, design.unit_switch_ng = fingers(width)
        return design.bank_capacitance(1) - design.bank_capacitance(0) - target

    # Side rounding is upward, so the LSB lands on or just above the target
    unit = brentq(step, 0.2 * target, 10 * target, xtol=1e-19)
    step(unit)
    return target


def closed_forms(design, code=4):
    mn1, mp1 = design.mn1.point, design.mp1.point
    gm_n, gm_p = mn1["gm"], mp1["gm"]
    cgs_n, cgs_p = mn1["cgs_total"], mp1["cgs_total"]
    cgs_p_series = series(cgs_p, design.cc1)
    cgd = mn1["cgd_total"] + mp1["cgd_total"]
    miller = (1 + (gm_n + gm_p) * design.tia.zx(F0)).real
    c_bank = design.bank_capacitance(code)
    c_plates = cmim_plate(design.cc1_side, design.kit) if design.plates else 0.0
    c_gate_bulk = mn1["cgb"] + mp1["cgb"]
    c_deg = cgs_n + cgs_p_series
    c_shunt = c_bank + cgd * miller + c_plates + C_WIRE_G + C_WIRE_GP + c_gate_bulk
    c_total = c_deg + c_shunt
    r_sn, r_sp = inductor_r(design.lsn), inductor_r(design.lsp)
    two_branch = (gm_n * design.lsn * cgs_n + gm_p * design.lsp * cgs_p_series) / c_total**2
    inductor_loss = (r_sn * cgs_n**2 + r_sp * cgs_p_series**2) / c_total**2 + inductor_r(design.lg)
    ls = series(design.lsn, design.lsp)
    cgs_node = cgs_n + cgs_p_series + c_bank
    specification = (gm_n + gm_p) * ls / (cgs_node * (1 + cgd / cgs_node)**2)
    return {
        "cgs_p_series": cgs_p_series, "miller": miller, "c_bank": c_bank, "c_plates": c_plates,
        "c_gate_bulk": c_gate_bulk, "c_deg": c_deg, "c_shunt": c_shunt, "c_total": c_total,
        "two_branch": two_branch, "inductor_loss": inductor_loss,
        "specification": specification + inductor_r(design.lg),
        "specification_bare": specification,
    }


def two_branch_inductance(design):
    # Lsn = Lsp that puts the two-branch form plus inductor loss at 50 ohm
    forms = closed_forms(design)
    mn1, mp1 = design.mn1.point, design.mp1.point
    cgs_n, cgs_p_series = mn1["cgs_total"], forms["cgs_p_series"]
    target = R_TARGET - inductor_r(design.lg)
    slope = (mn1["gm"] * cgs_n + mp1["gm"] * cgs_p_series
             + OMEGA0 / Q_INDUCTOR * (cgs_n**2 + cgs_p_series**2))
    return target * forms["c_total"]**2 / slope


def set_inductance(design, inductance):
    design.lsn = design.lsp = inductance


def solve_lg(design):
    def imaginary(lg):
        design.lg = lg
        return design.zin(F0, 4).imag
    low, high = 0.05e-9, 20e-9
    if imaginary(low) * imaginary(high) > 0:
        raise SizingError("Im(Zin) = 0 at 2.44 GHz has no Lg between 0.05 and 20 nH")
    design.lg = brentq(imaginary, low, high, xtol=1e-15)


def matched_re(design, inductance):
    set_inductance(design, inductance)
    solve_lg(design)
    return design.zin(F0, 4).real


def re_zin_peak(design):
    grid = np.geomspace(0.3e-9, 15e-9, 48)
    values = np.array([matched_re(design, inductance) for inductance in grid])
    k = int(np.argmax(values))
    if k in (0, grid.size - 1):
        raise SizingError("Re(Zin) peaks at the edge of the inductor range")
    peak = minimize_scalar(lambda inductance: -matched_re(design, inductance),
                           bounds=(grid[k - 1], grid[k + 1]), method="bounded",
                           options={"xatol": 1e-14})
    return peak.x, -peak.fun, grid, values


def size_inductors(design):
    """Set Lsn = Lsp and Lg on the full network.

    Returns True when Re(Zin) reaches 50 ohm, else the inductors sit at the peak of Re(Zin).
    """
    grid = np.geomspace(0.3e-9, 15e-9, 48)
    values = np.array([matched_re(design, inductance) for inductance in grid])
    above = np.flatnonzero(values >= R_TARGET)
    if above.size:
        k = above[0]
        if k == 0:
            raise SizingError("Re(Zin) is above 50 ohm at the smallest source inductor")
        inductance = brentq(lambda value: matched_re(design, value) - R_TARGET, grid[k - 1],
                            grid[k], xtol=1e-14)
        reached = True
    else:
        inductance, _, _, _ = re_zin_peak(design)
        reached = False
    matched_re(design, inductance)
    return reached


def converge(design, size_the_bank=True):
    for _ in range(60):
        before = np.array([design.lsn, design.lsp, design.lg, design.unit_side])
        c_resonant = design.gate_admittance(F0, 4).imag / OMEGA0
        if size_the_bank:
            size_bank(design, c_resonant)
            reached = size_inductors(design)
        else:
            solve_lg(design)
            reached = design.zin(F0, 4).real >= R_TARGET
        after = np.array([design.lsn, design.lsp, design.lg, design.unit_side])
        if np.all(np.abs(after / before - 1) < 1e-4):
            return c_resonant, reached
    raise SizingError("sizing loop did not converge")


def evaluate_codes(design, codes=range(8)):
    results = {}
    for code in codes:
        f_res = design.resonance(code)
        results[code] = {
            "resonance_hz": f_res,
            "re_zin_at_resonance": design.zin(f_res, code).real,
            "zin_at_f0": design.zin(F0, code),
            "bank_pf": design.bank_capacitance(code) * 1e12,
        }
    return results


def apply_operating_points(design, process, temp, vdd):
    # Overlap and source junction per width fall with the finger count, so the ng = 4 tables
    # overstate Cgd of the wide devices by about 10 %.
    devices = {
        "mn1": ("sg13_lv_nmos", design.mn1.w, design.mn1.ng, L_INPUT,
                design.mn1.point["vgs"], design.mn1.vds),
        "mp1": ("sg13_lv_pmos", design.mp1.w, design.mp1.ng, L_INPUT,
                design.mp1.point["vgs"], design.mp1.vds),
    }
    for weight in (1, 2, 4):
        for state, vgs in (("on", vdd), ("off", 0.0)):
            devices[f"sw{weight}{state}"] = ("sg13_lv_nmos", weight * design.unit_switch_w,
                                             weight * design.unit_switch_ng, L_SWITCH, vgs, 0.0)
    points = gmid.operating_points(devices, process, temp, tag="sizing_op")
    for device, name in ((design.mn1, "mn1"), (design.mp1, "mp1")):
        point = points[name]
        point["vgs"] = device.point["vgs"]
        point["gm/id"] = point["gm"] / point["id"]
        device.point = point
    for weight in (1, 2, 4):
        width_um = weight * design.unit_switch_w / 1e-6
        for state in ("on", "off"):
            point = points[f"sw{weight}{state}"]
            design.switches[weight][state] = {key: value / width_um for key, value in point.items()}


def choose_pmos(design, table, gm_id, corner):
    """Lower MP1's gm/ID until its Miller-scaled Cgd is no longer the largest shunt at g."""
    process, temp, _, vdd = corner
    c_bank = design.bank_capacitance(4)
    rows = []
    chosen = None
    candidates = np.arange(gm_id, PMOS_GMID_FLOOR - 1e-9, -PMOS_GMID_STEP)
    for candidate in candidates:
        trial = copy.deepcopy(design)
        trial.mp1 = input_device("MP1", table, candidate, vds=design.mp1.vds)
        apply_operating_points(trial, process, temp, vdd)
        mn1, mp1 = trial.mn1.point, trial.mp1.point
        zx = trial.tia.zx_with(stage1_drain(trial))
        miller = (1 + (mn1["gm"] + mp1["gm"]) * zx).real
        inductance, peak, _, _ = re_zin_peak(trial)
        noise, _, _ = noise_factor(trial.mn1, trial.mp1)
        rows.append({"gm_id": candidate, "w": trial.mp1.w, "ng": trial.mp1.ng, "gm": mp1["gm"],
                     "cgd": mp1["cgd_total"], "miller_cgd": miller * mp1["cgd_total"],
                     "bank": c_bank, "peak": peak, "peak_l": inductance, "noise": noise})
        if rows[-1]["miller_cgd"] <= c_bank:
            chosen = trial.mp1
            break
    if chosen is None:
        raise SizingError("MP1's Miller-scaled Cgd stays above the bank at every gm/ID tried")
    design.mp1 = chosen
    apply_operating_points(design, process, temp, vdd)
    return rows


def stage1_drain(design):
    return design.mn1.point["cdd_total"] + design.mp1.point["cdd_total"] + C_WIRE_X


def drain_voltages(design, vdd):
    # Place MN1 and MP1 at the drain voltages that x and the inductor drops give them
    drop = ID_INPUT * inductor_r(design.lsn)
    design.mn1.vds = design.tia.v_x - drop
    design.mp1.vds = vdd - ID_INPUT * inductor_r(design.lsp) - design.tia.v_x
    design.mn1.at_current(ID_INPUT)
    design.mp1.at_current(ID_INPUT)


def settle(design, corner, size_the_bank):
    # Table values first, then .op values of the drawn sizes until the sizes stop moving
    process, temp, cap_corner, vdd = corner
    previous = None
    for round_ in range(1, 6):
        if size_the_bank:
            design.cc1_side = cmim_side(CC1_RATIO * design.mp1.point["cgs_total"], design.kit)
        task = "CC1, bank, Lsn, Lsp and Lg" if size_the_bank else "Lg, the rest held"
        print(f"sizing: round {round_}, {task}", flush=True)
        while True:
            c_resonant, reached = converge(design, size_the_bank)
            codes = evaluate_codes(design, (0, 4, 7))
            down = 100 * (1 - codes[7]["resonance_hz"] / codes[4]["resonance_hz"])
            if down >= SHIFT_DOWN_MIN:
                break
            if not size_the_bank:
                raise SizingError(f"the held bank gives {down:.2f} % down, under "
                                  f"{SHIFT_DOWN_MIN} %")
            print(f"sizing: {down:.2f} % down at LSB {100 * design.lsb_fraction:.2f} %, "
                  "raising it", flush=True)
            design.lsb_fraction += 0.0025
            if design.lsb_fraction > 0.2:
                raise SizingError("trim range not reached with an LSB of 20 %")
        sizes = (design.unit_switch_w, design.unit_switch_ng, design.cc1_side)
        if sizes == previous:
            return c_resonant, reached
        previous = sizes
        print("sizing: .op of MN1, MP1 and the bank switches as drawn, Zx by .ac", flush=True)
        drain_voltages(design, vdd)
        apply_operating_points(design, process, temp, vdd)
        design.tia = transresistance(process, temp, cap_corner, vdd, stage1_drain(design))
    raise SizingError("sizes did not settle")


def size(process="tt", temp=27.0, cap_corner="typ", vdd=1.2, plates=False):
    corner = (process, temp, cap_corner, vdd)
    print(f"sizing: tables for {process} {temp:g} C", flush=True)
    tables = {"n": gmid.load("sg13_lv_nmos", process, temp),
              "p": gmid.load("sg13_lv_pmos", process, temp)}
    kit = cmim_constants(cap_corner)

    print("sizing: choosing gm/ID against the Cgd-set optimum", flush=True)
    gm_id, noise_rows = choose_gm_id(tables)
    mn1 = input_device("MN1", tables["n"], gm_id)
    mp1 = input_device("MP1", tables["p"], gm_id)

    switch = Device("switch", tables["n"], 1e-6, 1, L_SWITCH, 0.0)
    states = {"on": dict(switch.at_vgs(vdd).point), "off": dict(switch.at_vgs(0.0).point)}
    switches = {weight: dict(states) for weight in (1, 2, 4)}

    design = Design(mn1, mp1, kit, switches, plates=plates)
    design.cb_side = cmim_side(CB_TARGET, kit)

    print("sizing: Zx of the transresistance stage by .ac", flush=True)
    design.tia = transresistance(process, temp, cap_corner, vdd, stage1_drain(design))
    drain_voltages(design, vdd)

    print("sizing: both halves at equal gm/ID", flush=True)
    settle(design, corner, size_the_bank=True)
    equal = copy.deepcopy(design)

    # Hold the bank and Ls as drawn, then narrow MP1 against that bank
    design.unit_side = HELD_UNIT_SIDE
    design.unit_switch_w, design.unit_switch_ng = HELD_SWITCH_W, HELD_SWITCH_NG
    set_inductance(design, HELD_LS)
    apply_operating_points(design, process, temp, vdd)
    solve_lg(design)

    print("sizing: narrowing MP1", flush=True)
    pmos_rows = choose_pmos(design, tables["p"], gm_id, corner)
    c_resonant, reached = settle(design, corner, size_the_bank=False)

    # Predict every code at the Lg that the amplifier is built with, not at the solved one
    design.solved_lg = design.lg
    design.lg = drawn_lg()
    print(f"sizing: Lg solved at {design.solved_lg * 1e9:.3f} nH, codes evaluated at the drawn "
          f"{design.lg * 1e9:.3f} nH", flush=True)
    codes = evaluate_codes(design)
    return design, equal, gm_id, noise_rows, pmos_rows, c_resonant, codes, reached


# Report

def branch_q(design, weight):
    ron = 1 / (design.switches[weight]["on"]["gds"] * weight * design.unit_switch_w / 1e-6)
    return 1 / (OMEGA0 * ron * design.unit_cap(weight))


def lumped_resonance(design, code, c_gate):
    # Series loop of Lg, Lsn || Lsp and CB with the given gate capacitance, pad left out
    inductance = design.lg + series(design.lsn, design.lsp)
    return 1 / (2 * np.pi * np.sqrt(inductance * series(design.cb, c_gate)))


def reference_columns(design, code):
    form = closed_forms(design, code)
    mn1, mp1 = design.mn1.point, design.mp1.point
    cgd = mn1["cgd_total"] + mp1["cgd_total"]
    cgs_node = mn1["cgs_total"] + form["cgs_p_series"] + form["c_bank"]
    return {
        "two_branch": {"resonance_hz": lumped_resonance(design, code, form["c_total"]),
                       "re_zin_ohm": form["two_branch"] + form["inductor_loss"]},
        "specification": {"resonance_hz": lumped_resonance(design, code, cgs_node + cgd),
                          "re_zin_ohm": form["specification"]},
    }


def report(design, equal, gm_id, noise_rows, pmos_rows, c_resonant, codes, reached):
    forms = closed_forms(design)
    mn1, mp1 = design.mn1, design.mp1
    kit = design.kit
    tia = design.tia
    fF, nH = 1e15, 1e9

    print()
    print("NMOS gm/ID at 4.0 mA a half, noise factor from Stenman equation 2.96 "
          "(Rg = 50 ohm, long-channel gamma, delta, alpha, fT = gm / 2 pi Cgs), both halves equal")
    print(f"  {'gm/ID':>6s} {'gm mS':>7s} {'gm_opt mS':>10s} {'fT GHz':>7s} {'NF dB':>6s}")
    for row in noise_rows:
        print(f"  {row[0]:6.1f} {row[1] * 1e3:7.1f} {row[2] * 1e3:10.1f} {row[3] / 1e9:7.1f} "
              f"{10 * np.log10(row[4]):6.3f}")
    table = np.array(noise_rows)
    below = table[table[:, 1] < table[:, 2], 0]
    crossing = f"about gm/ID {below.max():.1f}" if below.size else "nowhere in the range"
    print(f"  MN1 takes gm/ID {gm_id:.2f}, the lowest that gives the 85 mS target with equal halves.\n"
          "  At a fixed 4 mA the noise factor rises with gm/ID, because fT falls faster than gm\n"
          f"  grows, and gm stays below the Cgd-set optimum up to {crossing}.")

    print()
    print("MP1 gm/ID against the shunt capacitance at g (bank held, code 4)")
    print(f"  {'gm/ID':>6s} {'W um':>7s} {'ng':>4s} {'gm_p mS':>8s} {'Cgd_p fF':>9s} "
          f"{'Miller Cgd_p fF':>16s} {'bank fF':>8s} {'peak Re ohm':>12s} {'NF dB':>6s}")
    for row in pmos_rows:
        print(f"  {row['gm_id']:6.3f} {row['w'] * 1e6:7.1f} {row['ng']:4d} {row['gm'] * 1e3:8.1f} "
              f"{row['cgd'] * fF:9.1f} {row['miller_cgd'] * fF:16.1f} {row['bank'] * fF:8.1f} "
              f"{row['peak']:12.2f} {10 * np.log10(row['noise']):6.3f}")
    print(f"  Rule: MP1 takes the highest gm/ID, in steps of {PMOS_GMID_STEP} down from MN1's, at which its\n"
          "  Cgd times Re(1 + gm Zx) is no larger than the bank at code 4. At equal gm/ID that\n"
          "  Miller term is the largest shunt capacitance at g, about twice the bank. Narrowing\n"
          "  MP1 costs gm and about 0.05 dB of noise figure by equation 2.96, and it raises the\n"
          "  Re(Zin) peak by about 1 ohm on the network.")

    held_lsb = design.bank_capacitance(1) - design.bank_capacitance(0)
    peak_design = copy.deepcopy(design)
    peak_l, peak_re, _, _ = re_zin_peak(peak_design)
    zx_tia = 1 / tia.admittance(F0)
    zx = tia.zx(F0)
    plate_text = "estimated from the extraction rules" if design.plates else "none in the schematic"

    rows = [
        ("MN1 W / ng / finger", f"{mn1.w * 1e6:.2f} um / {mn1.ng} / {mn1.w / mn1.ng * 1e6:.2f} um"),
        ("MP1 W / ng / finger", f"{mp1.w * 1e6:.2f} um / {mp1.ng} / {mp1.w / mp1.ng * 1e6:.2f} um"),
        ("L (both)", f"{L_INPUT * 1e6:.2f} um"),
        ("VDS MN1 / |VDS| MP1", f"{mn1.vds:.3f} V / {mp1.vds:.3f} V (x at {tia.v_x:.3f} V)"),
        ("VGS MN1 / |VGS| MP1", f"{mn1.point['vgs']:.3f} V / {mp1.point['vgs']:.3f} V"),
        ("vdsat MN1 / MP1", f"{mn1.point['vdsat']:.3f} V / {mp1.point['vdsat']:.3f} V"),
        ("gm/ID MN1 / MP1", f"{mn1.point['gm/id']:.2f} / {mp1.point['gm/id']:.2f} 1/V"),
        ("gm_n / gm_p", f"{mn1.point['gm'] * 1e3:.1f} mS / {mp1.point['gm'] * 1e3:.1f} mS"),
        ("Cgs_n / Cgs_p", f"{mn1.point['cgs_total'] * fF:.1f} fF / {mp1.point['cgs_total'] * fF:.1f} fF"),
        ("Cgd_n / Cgd_p", f"{mn1.point['cgd_total'] * fF:.1f} fF / {mp1.point['cgd_total'] * fF:.1f} fF"),
        ("Cgs_p' (with CC1)", f"{forms['cgs_p_series'] * fF:.1f} fF"),
        ("Zx, stage alone", f"{zx_tia.real:.2f} {zx_tia.imag:+.2f}j ohm (MP2 gate {tia.v_gt:.3f} V)"),
        ("Zx, with stage 1 at x", f"{zx.real:.2f} {zx.imag:+.2f}j ohm "
                                  f"({tia.c_stage1 * fF:.1f} fF of stage-1 Cdd and wire)"),
        ("Miller factor Re(1 + gm Zx)", f"{forms['miller']:.2f}"),
        ("Cdeg / Cshunt", f"{forms['c_deg'] * fF:.1f} fF / {forms['c_shunt'] * fF:.1f} fF"),
        ("Lsn / Lsp", f"{design.lsn * nH:.3f} nH / {design.lsp * nH:.3f} nH "
                      f"(R {inductor_r(design.lsn):.2f} / {inductor_r(design.lsp):.2f} ohm), held"),
        ("Re(Zin) peak over Ls", f"{peak_re:.2f} ohm at Lsn = Lsp = {peak_l * nH:.2f} nH, "
                                 f"{codes[4]['zin_at_f0'].real:.2f} ohm as held"),
        ("Lg solved, code 4 at 2.44 GHz", f"{design.solved_lg * nH:.3f} nH"),
        ("Lg drawn (ip/lna_top.sp)", f"{design.lg * nH:.3f} nH (R {inductor_r(design.lg):.2f} ohm), "
                                     "used below"),
        ("CB", f"{design.cb * 1e12:.3f} pF, w = l = {design.cb_side:.2f} um, bottom plate on rf"),
        ("CC1", f"{design.cc1 * 1e12:.3f} pF, w = l = {design.cc1_side:.2f} um, "
                f"{design.cc1 / mp1.point['cgs_total']:.1f} x Cgs of MP1"),
        ("Plate parasitics", plate_text),
        ("Bank unit (b0)", f"{design.unit_cap(1) * fF:.1f} fF, w = l = {design.unit_side:.2f} um, held"),
        ("Bank switch (b0)", f"W = {design.unit_switch_w * 1e6:.2f} um, ng = {design.unit_switch_ng}, "
                             f"L = {L_SWITCH * 1e6:.2f} um, Ron = "
                             f"{1 / (design.switches[1]['on']['gds'] * design.unit_switch_w / 1e-6):.1f} ohm"),
        ("Bank b1 / b2", "2 and 4 copies of the b0 unit and switch"),
        ("Branch Q b0 / b1 / b2", " / ".join(f"{branch_q(design, weight):.1f}" for weight in (1, 2, 4))),
        ("Resonating C at code 4", f"{c_resonant * fF:.1f} fF (gate-node admittance)"),
        ("Effective LSB", f"{held_lsb * fF:.1f} fF ({100 * held_lsb / c_resonant:.2f} % of it)"),
        ("Bank at code 0 / 4 / 7", f"{codes[0]['bank_pf'] * 1e3:.1f} / {codes[4]['bank_pf'] * 1e3:.1f}"
                                   f" / {codes[7]['bank_pf'] * 1e3:.1f} fF"),
    ]
    print()
    print("Input stage at 2.44 GHz")
    for name, value in rows:
        print(f"  {name:<28s} {value}")

    print()
    print("Held sizes against the rules")
    print(f"  At equal gm/ID the bank rule ({100 * LSB_FRACTION:.0f} % LSB, Q of {Q_SWITCH_MIN:.0f}) "
          f"gives a {equal.unit_side:.2f} um unit with\n  {equal.unit_switch_w * 1e6:.2f} um switches, "
          f"and the inductors sit at Lsn = Lsp = {equal.lsn * nH:.2f} nH (Lg {equal.lg * nH:.2f} nH).\n"
          f"  The bank is held at {design.unit_side:.2f} um with {design.unit_switch_w * 1e6:.0f} um "
          f"switches, so its LSB is {100 * held_lsb / c_resonant:.1f} % of the resonating C\n"
          f"  and every branch keeps Q of {Q_SWITCH_MIN:.0f} or more. Ls is held at "
          f"{design.lsn * nH:.2f} nH, where Re(Zin) is within "
          f"{peak_re - codes[4]['zin_at_f0'].real:.2f} ohm of its peak.")

    alone = copy.deepcopy(design)
    set_inductance(alone, two_branch_inductance(alone))
    solve_lg(alone)
    alone_re = alone.zin(F0, 4).real
    degeneration = OMEGA0 * max(mn1.point["gm"] * design.lsn, mp1.point["gm"] * design.lsp)

    print()
    print(f"Input match at the drawn Lg of {design.lg * nH:.3f} nH, Zin at rfin with the pad")
    print(f"  The two-branch form alone asks for Lsn = Lsp = {alone.lsn * nH:.2f} nH, where the "
          f"full network\n  gives Re(Zin) = {alone_re:.1f} ohm. The form needs w gm Ls << 1, and here "
          f"w gm Ls = {degeneration:.2f},\n  so Lg is solved on the full small-signal network "
          "(quasi-static PSP charges, every inductor\n  loss, CB, pad, bank, wire loads, Zx from .ac).")
    if reached:
        print(f"  Re(Zin) reaches {R_TARGET:.0f} ohm at code 4.")
    else:
        print(f"  Re(Zin) stays under {R_TARGET:.0f} ohm at code 4 "
              f"({codes[4]['re_zin_at_resonance']:.1f} ohm at resonance).")
    print(f"  {'':4s} {'network':>26s} {'two-branch':>20s} {'spec eq':>20s}")
    print(f"  {'code':>4s} {'f_res GHz':>10s} {'shift %':>8s} {'Re ohm':>7s} "
          f"{'f_res GHz':>10s} {'Re ohm':>9s} {'f_res GHz':>10s} {'Re ohm':>9s} "
          f"{'Zin at 2.44 GHz, network':>26s}")
    for code, value in codes.items():
        shift = 100 * (value["resonance_hz"] / codes[4]["resonance_hz"] - 1)
        z = value["zin_at_f0"]
        value.update(reference_columns(design, code))
        branch, spec = value["two_branch"], value["specification"]
        print(f"  {code:4d} {value['resonance_hz'] / 1e9:10.4f} {shift:+8.2f} "
              f"{value['re_zin_at_resonance']:7.2f} {branch['resonance_hz'] / 1e9:10.4f} "
              f"{branch['re_zin_ohm']:9.2f} {spec['resonance_hz'] / 1e9:10.4f} "
              f"{spec['re_zin_ohm']:9.2f} {z.real:14.2f} {z.imag:+8.2f}j")
    up = 100 * (codes[0]["resonance_hz"] / codes[4]["resonance_hz"] - 1)
    down = 100 * (1 - codes[7]["resonance_hz"] / codes[4]["resonance_hz"])
    print("  The network's Re(Zin) is taken at each code's own resonance. The two-branch column\n"
          "  adds the inductor loss, and the column of the specification's equation (Ls = Lsn ||\n"
          "  Lsp, bank in Cgs) adds R(Lg). Their resonances are the lumped rule with Lg + Lsn ||\n"
          "  Lsp against CB in series with Cdeg + Cshunt, and with Cgs + bank + Cgd.")
    print(f"  shift up (code 0 against 4) {up:.2f} %, down (code 7 against 4) {down:.2f} %")
    print(f"  wiring at g {C_WIRE_G * fF:.0f} fF, gp {C_WIRE_GP * fF:.0f} fF, x {C_WIRE_X * fF:.0f} fF "
          f"(extracted from the drawn core), pad {C_PAD * fF:.0f} fF, gate bias resistors {R_BIAS / 1e3:.0f} kohm, "
          f"bank pull-downs {R_PULLDOWN / 1e3:.0f} kohm")
    return forms, up, down


def to_json(design, gm_id, c_resonant, codes, forms, up, down, corner, reached):
    def device(d):
        p = d.point
        return {"w_um": d.w * 1e6, "ng": d.ng, "l_um": d.length * 1e6, "vgs": p["vgs"],
                "vds": d.vds, "gm_id": p["gm/id"], "id_a": p["id"], "gm_s": p["gm"],
                "gds_s": p["gds"], "cgs_f": p["cgs_total"], "cgd_f": p["cgd_total"],
                "cdd_f": p["cdd_total"], "vdsat": p["vdsat"]}

    def predicted(value):
        return {
            "network": {"resonance_hz": value["resonance_hz"],
                        "re_zin_ohm": value["re_zin_at_resonance"]},
            "two_branch": value["two_branch"],
            "specification": value["specification"],
        }

    zx = design.tia.zx(F0)
    zx_alone = 1 / design.tia.admittance(F0)
    return {
        "corner": corner,
        "frequency_hz": F0,
        "gm_id": gm_id,
        "mn1": device(design.mn1),
        "mp1": device(design.mp1),
        "lsn_h": design.lsn, "lsp_h": design.lsp, "lg_h": design.lg, "lg_solved_h": design.solved_lg,
        "q_inductor": Q_INDUCTOR,
        "cb_f": design.cb, "cb_side_um": design.cb_side,
        "cc1_f": design.cc1, "cc1_side_um": design.cc1_side,
        "bank": {"unit_f": design.unit_cap(1), "unit_side_um": design.unit_side,
                 "switch_w_um": design.unit_switch_w * 1e6, "switch_ng": design.unit_switch_ng,
                 "switch_l_um": L_SWITCH * 1e6, "weights": [1, 2, 4], "mid_code": 4,
                 "lsb_fraction": (design.bank_capacitance(1) - design.bank_capacitance(0)) / c_resonant,
                 "effective_lsb_f": design.bank_capacitance(1) - design.bank_capacitance(0)},
        "transresistance": {"zx_ohm": [zx.real, zx.imag],
                            "zx_alone_ohm": [zx_alone.real, zx_alone.imag],
                            "c_stage1_f": design.tia.c_stage1, "v_x": design.tia.v_x,
                            "v_mp2_gate": design.tia.v_gt},
        "assumed": {"c_pad_f": C_PAD, "c_wire_g_f": C_WIRE_G, "c_wire_gp_f": C_WIRE_GP,
                    "c_wire_x_f": C_WIRE_X, "r_bias_ohm": R_BIAS, "r_pulldown_ohm": R_PULLDOWN,
                    "plates": design.plates},
        "c_resonant_code4_f": c_resonant,
        "c_deg_f": forms["c_deg"], "c_shunt_f": forms["c_shunt"], "miller": forms["miller"],
        "match_reached": bool(reached),
        "codes": {str(code): {"resonance_hz": v["resonance_hz"],
                              "re_zin_at_resonance_ohm": v["re_zin_at_resonance"],
                              "re_zin_two_branch_ohm": v["two_branch"]["re_zin_ohm"],
                              "re_zin_specification_ohm": v["specification"]["re_zin_ohm"],
                              "zin_at_f0_ohm": [v["zin_at_f0"].real, v["zin_at_f0"].imag],
                              "bank_f": v["bank_pf"] * 1e-12}
                  for code, v in codes.items()},
        "predicted": {str(code): predicted(codes[code]) for code in (0, 4, 7)},
        "shift_up_pct": up,
        "shift_down_pct": down,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Size the input stage of the LNA.")
    parser.add_argument("--corner", choices=gmid.PROCESSES, default="tt")
    parser.add_argument("--temp", type=float, default=27.0)
    parser.add_argument("--cap", choices=("typ", "wcs", "bcs"), default="typ")
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--plates", action="store_true",
                        help="add bottom-plate parasitics of the MIM capacitors, for the drawn core")
    parser.add_argument("--output", type=Path, default=OUTPUT)
    parser.add_argument("--json", action="store_true", help="also print the results as JSON")
    args = parser.parse_args(argv)
    try:
        design, equal, gm_id, noise_rows, pmos_rows, c_resonant, codes, reached = size(
            args.corner, args.temp, args.cap, args.vdd, args.plates)
        forms, up, down = report(design, equal, gm_id, noise_rows, pmos_rows, c_resonant, codes,
                                 reached)
    except (SizingError, gmid.TableError, ValueError) as error:
        print(f"sizing: FAIL {error}", file=sys.stderr)
        return 1
    corner = {"process": args.corner, "temp": args.temp, "cap": args.cap, "vdd": args.vdd}
    text = json.dumps(to_json(design, gm_id, c_resonant, codes, forms, up, down, corner, reached),
                      indent=2) + "\n"
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(text)
    if args.json:
        print(text, end="")
    print(f"\nsizing: wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
