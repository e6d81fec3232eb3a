# Supply ramp, start-up and idle power

import concurrent.futures

from sickle import bench, serial, settle, spice
from sickle.raw import read_raw

RAMP_S = 1e-6
FINE_STOP_S = 2e-6
STOP_S = 20e-6
SETTLE_VOLTS = 1e-3

# Load the code right after the ramp, on a 100 MHz serial clock that the 200 ps step resolves
LOAD = serial.Load(start=RAMP_S, period=10e-9, edge=1e-9)

SETTLE_NODES = [
    "xdut.xamp.xbias.gnr", "xdut.xamp.xbias.gpr", "xdut.xamp.xbias.gtr",
    "xdut.xamp.g", "xdut.xamp.gp", "xdut.xamp.gt", "xdut.xamp.gf", "xdut.xamp.vbs",
    "xdut.x", "xdut.xamp.xcore.y", "out",
    "xdut.xamp.xcore.bank_n0", "xdut.xamp.xcore.bank_n1a", "xdut.xamp.xcore.bank_n1b",
    "xdut.xamp.xcore.bank_n2a", "xdut.xamp.xcore.bank_n2b", "xdut.xamp.xcore.bank_n2c",
    "xdut.xamp.xcore.bank_n2d",
]


def circuit(code):
    lines = [
        "xdut rfin out iref en b2 b1 b0 vdd 0 lna_top",
        "* supply and reference ramp; DC values serve the .op check",
        f"vdd vdd 0 dc {{vdd}} pwl(0 0 {RAMP_S:g} {{vdd}})",
        f"iref vdd iref dc {bench.IREF_AMPS:g} pwl(0 0 {RAMP_S:g} {bench.IREF_AMPS:g})",
        f"ven nen 0 dc {{vdd}} pwl(0 0 {RAMP_S:g} {{vdd}})",
        "ren nen en 1k",
    ]
    lines += serial.register_lines(code, LOAD)
    lines += [
        "* source at rest, pad, mixer load",
        f"rsrc rfin 0 {bench.SOURCE_OHMS:g}",
        "cpad rfin 0 100f",
        "cmix out 0 250f",
        "rmix out 0 2k",
    ]
    return "\n".join(lines) + "\n"


def fine_control():
    """Operating point, then the ramp and the microsecond after it at a 200 ps step."""
    lines = [".control"] + bench.op_lines()

    # A 200 ps step keeps 25 points a period of a 200 MHz servo mode, which gear at 5 ns would damp and hide
    lines += [f"tran 200p {FINE_STOP_S:g} 0 200p", f"write fine.raw {probes()}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def long_control():
    """Ramp, then idle to 20 us, with the register's outputs and the idle power at the end."""
    lines = [".control", f"tran 5n {STOP_S:g} 0 5n", f"write long.raw {probes()}"]
    for bit in serial.BITS:
        lines += [f"let reg_{bit} = v({bit})[length(v({bit})) - 1]", f"print reg_{bit}"]

    # Average the last 2 us, reference and register included
    lines += [
        "let supply_power = -i(vdd) * v(vdd)",
        f"meas tran power_w avg supply_power from={STOP_S - 2e-6:g} to={STOP_S:g}",
        "let power_mw = power_w * 1000",
        "print power_mw",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def probes():
    return " ".join(f"v({node})" for node in SETTLE_NODES)


def simulate(name, code):
    control = fine_control() if name == "fine" else long_control()
    return spice.run(spice.deck_head(f"supply {name}") + circuit(code) + control, name)


def main():
    report, _ = bench.trim_sweep("supply trim sweep")
    code = report["code"]

    # Run the fine and the long transient at once; both start from the same zero-supply state
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        fine_log, long_log = pool.map(simulate, ("fine", "long"), (code, code))
    bench.check_op(fine_log)

    found = spice.values(long_log, ["power_mw"] + [f"reg_{bit}" for bit in serial.BITS])
    serial.check_bits(code, {bit: found[f"reg_{bit}"] for bit in serial.BITS}, bench.supply())

    # Settle of each node against its value at 20 us, from the end of the ramp
    folder = spice.run_dir()
    fine, late = read_raw(folder / "fine.raw"), read_raw(folder / "long.raw")
    nodes = {node: [(run.scale, run[f"v({node})"]) for run in (fine, late)] for node in SETTLE_NODES}
    worst, times = settle.worst_settle(nodes, SETTLE_VOLTS, RAMP_S)
    for node, seconds in times.items():
        print(f"settle {node} {seconds * 1e6:.4f} us", flush=True)
    print(f"slowest node {worst}", flush=True)

    bench.figure("code", code)
    bench.figure("settle_us", times[worst] * 1e6)
    bench.figure("power_mw", found["power_mw"])


if __name__ == "__main__":
    bench.run_bench("supply", main)
