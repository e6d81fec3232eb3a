# Testbench fixture, operating-point check and trim sweep

import math
import sys

import numpy as np

from sickle import rf, spice
from sickle.raw import read_raw

CENTRE_HZ = 2.44e9
BAND_HZ = (2.40e9, 2.48e9)
SOURCE_OHMS = 50.0
IREF_AMPS = 100e-6
STAGE1_SHARE = 40
CODES = range(8)
MID_CODE = 4

# Operating-point limits, the one copy that every bench applies after .op
GATE_TRACKING_VOLTS = 0.020
CURRENT_TOLERANCE = 0.05
X_VOLTS = (0.50, 0.75)
YX_VOLTS = 0.150
OUT_VOLTS = (0.35, 0.70)

# Probes in lna_top, where x is the joined net and the rest sits under lna_open
OP_VECTORS = {
    "v_g": "v(xdut.xamp.g)",
    "v_replica": "v(xdut.xamp.xbias.gnr)",
    "i_mn1": "l.xdut.xamp.xlsn.l1#branch",
    "i_mp1": "l.xdut.xamp.xlsp.l1#branch",
    "v_x": "v(xdut.x)",
    "v_y": "v(xdut.xamp.xcore.y)",
    "v_out": "v(out)",
}


def supply():
    return float(spice.environment("SIGNOFF_VDD"))


def bit_levels(code):
    vdd = supply()
    return {bit: vdd * ((code >> index) & 1) for index, bit in ((2, "b2"), (1, "b1"), (0, "b0"))}


def fixture(code, source, register=()):
    """The LNA with its supply, reference, code bits, mixer load and the given source lines.

    Lines of the trim register, where given, drive the code bits in place of the ideal sources.
    """
    lines = [
        "xdut rfin out iref en b2 b1 b0 vdd 0 lna_top",
        "vdd vdd 0 {vdd}",
        f"iref vdd iref {IREF_AMPS:g}",
        "ven nen 0 {vdd}",
        "ren nen en 1k",
    ]
    if register:
        lines += list(register)
    else:
        for bit, level in bit_levels(code).items():
            lines += [f"v{bit} n{bit} 0 {level:g}", f"r{bit} n{bit} {bit} 1k"]
    lines += [
        "* mixer switch input",
        "cmix out 0 250f",
        "rmix out 0 2k",
    ]
    lines += pad_lines()
    return "\n".join(lines + list(source)) + "\n"


def pad_lines():
    return [
        "* pad and ESD; the 1 Mohm stands for the ESD diodes' DC path, without which rfin floats behind a port's DC block",
        "cpad rfin 0 100f",
        "resd rfin 0 1meg",
    ]


def alter_code(code):
    return [f"alter v{bit} dc={level:g}" for bit, level in bit_levels(code).items()]


def op_vectors(instance, out):
    """The operating-point probes of an amplifier placed at another instance path, its output on the given net."""
    vectors = {name: vector.replace("xdut.", f"{instance}.") for name, vector in OP_VECTORS.items()}
    vectors["v_out"] = f"v({out})"
    return vectors


def op_lines(vectors=None):
    """Control lines that print the operating point under fixed names."""
    lines = ["op"]
    for name, vector in (vectors or OP_VECTORS).items():
        lines.append(f"let op_{name} = {vector}")
        lines.append(f"print op_{name}")
    return lines


def check_op(log):
    """Fail the bench on a wrong operating point; a failed .op turns silently into a transient one."""
    op = spice.values(log, [f"op_{name}" for name in OP_VECTORS])
    op = {name[3:]: value for name, value in op.items()}
    share = STAGE1_SHARE * IREF_AMPS
    faults = []
    if abs(op["v_g"] - op["v_replica"]) > GATE_TRACKING_VOLTS:
        faults.append(f"V(g) {op['v_g']:.4f} V is off the replica gate {op['v_replica']:.4f} V")
    for device in ("mn1", "mp1"):
        current = op[f"i_{device}"]
        if abs(current - share) > CURRENT_TOLERANCE * share:
            faults.append(f"I({device.upper()}) {current * 1e3:.3f} mA is off its share {share * 1e3:.1f} mA")
    if not X_VOLTS[0] <= op["v_x"] <= X_VOLTS[1]:
        faults.append(f"V(x) {op['v_x']:.4f} V is outside {X_VOLTS[0]} to {X_VOLTS[1]} V")
    if abs(op["v_y"] - op["v_x"]) > YX_VOLTS:
        faults.append(f"V(y) - V(x) {op['v_y'] - op['v_x']:.4f} V is beyond {YX_VOLTS} V")
    if not OUT_VOLTS[0] <= op["v_out"] <= OUT_VOLTS[1]:
        faults.append(f"V(out) {op['v_out']:.4f} V is outside {OUT_VOLTS[0]} to {OUT_VOLTS[1]} V")
    print(
        "operating point: "
        + ", ".join(f"{name} {value:.4g}" for name, value in op.items()),
        flush=True,
    )
    if faults:
        raise spice.SpiceError("wrong operating point: " + "; ".join(faults))
    return op


def sp_ports():
    return [
        "* S-parameter ports, DC-blocked in the bench",
        "vp1 p1 0 dc 0 ac 1 portnum 1 z0 50",
        "cb1 p1 rfin 1n",
        "vp2 p2 0 dc 0 ac 0 portnum 2 z0 50",
        "cb2 p2 out 1n",
    ]


def tone_emf(level_dbm):
    """Peak EMF of a tone that makes level_dbm available from the 50 ohm source."""
    return math.sqrt(8 * SOURCE_OHMS * 1e-3 * 10 ** (level_dbm / 10))


def emf_source(ac=1, tran=""):
    return [
        "* 50 ohm source",
        f"vsrc emf 0 dc 0 ac {ac:g} {tran}".rstrip(),
        f"rsrc emf rfin {SOURCE_OHMS:g}",
    ]


def trim_sweep(title="trim sweep", nodesets=()):
    """Simulate S11 at 2.44 GHz for every code and pick the lowest, from nodesets where given."""
    folder = spice.run_dir()
    control = [".control"] + op_lines()
    for code in CODES:
        control += alter_code(code)
        control += [f"sp lin 3 2.43e9 2.45e9", f"write trim_{code}.raw S_1_1", "destroy"]
    control += [".endc", ".end"]
    deck = spice.deck_head(title) + fixture(MID_CODE, sp_ports() + list(nodesets)) + "\n".join(control) + "\n"
    log = spice.run(deck, "trim")
    op = check_op(log)

    s11 = {}
    for code in CODES:
        raw = read_raw(folder / f"trim_{code}.raw")
        index = int(np.argmin(np.abs(raw.scale - CENTRE_HZ)))
        if abs(raw.scale[index] - CENTRE_HZ) > 1.0:
            raise spice.SpiceError("the trim sweep has no point at 2.44 GHz")
        s11[code] = raw["S_1_1"][index]
    report = rf.trim_report(s11, MID_CODE)
    print(
        f"trim: code {report['code']}, S11 {report['s11_mid_db']:.2f} dB at mid code, "
        f"{report['s11_picked_db']:.2f} dB picked",
        flush=True,
    )
    return report, op


def figure(name, value):
    if not np.isfinite(value):
        raise spice.SpiceError(f"{name} is not a number")
    print(f"{name} = {value:.6g}", flush=True)


def run_bench(name, main):
    """Run a command bench; a failed simulation or measurement exits non-zero."""
    try:
        main()
    except (spice.SpiceError, ValueError) as error:
        print(f"{name} failed: {error}", file=sys.stderr)
        sys.exit(1)
