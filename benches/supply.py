# Supply ramp, start-up, idle power, standby and wake-up

import concurrent.futures

from sickle import bench, nodeset, serial, settle, soa, spice
from sickle.raw import read_raw

# A 200 ns ramp, harder on start-up than a slow one, since less of the settling happens under it.
# Start-up is timed from its end, against each node's value at SLEEP_S, 20 us, twice the start-up
# row's 10 us, so that a slow tail reads against a value near its final one
RAMP_S = 0.2e-6
FINE_STOP_S = RAMP_S + 1e-6
IDLE_WINDOW_S = (18e-6, 20e-6)
SETTLE_VOLTS = 1e-3

# Power-down: en falls after the idle window, the standby current is averaged once the bias has
# discharged, then en rises and the nodes settle again
SLEEP_S = 20e-6
STANDBY_WINDOW_S = (23e-6, 26e-6)
WAKE_S = 26e-6
EN_EDGE_S = 2e-9

# A 50 ns low pulse on en once the wake has settled, so that the device voltage check also sees a
# short power-down. The wake settle is judged up to the pulse
PULSE_S = 34e-6
PULSE_LOW_S = 50e-9
STOP_S = 36e-6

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


def enable_pwl():
    """en with the supply ramp, low from SLEEP_S, high again from WAKE_S, then the pulse, with a real edge each way."""
    points = [(0, "0"), (RAMP_S, "{vdd}"), (SLEEP_S, "{vdd}"), (SLEEP_S + EN_EDGE_S, "0"),
              (WAKE_S, "0"), (WAKE_S + EN_EDGE_S, "{vdd}"),
              (PULSE_S, "{vdd}"), (PULSE_S + EN_EDGE_S, "0"),
              (PULSE_S + PULSE_LOW_S, "0"), (PULSE_S + PULSE_LOW_S + EN_EDGE_S, "{vdd}")]
    return " ".join(f"{time:g} {level}" for time, level in points)


def circuit(code):
    lines = [
        "xdut rfin out iref en b2 b1 b0 vdd 0 lna_top",
        "* supply and reference ramp; DC values serve the .op check",
        f"vdd vdd 0 dc {{vdd}} pwl(0 0 {RAMP_S:g} {{vdd}})",
        f"iref vdd iref dc {bench.IREF_AMPS:g} pwl(0 0 {RAMP_S:g} {bench.IREF_AMPS:g})",
        f"ven nen 0 dc {{vdd}} pwl({enable_pwl()})",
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


def fine_control(saves):
    """Operating point, then the ramp and the microsecond after it at a 200 ps step."""
    lines = [".control"] + bench.op_lines()

    # A 200 ps step keeps 25 points a period of a 200 MHz servo mode, which gear at 5 ns would damp and hide
    lines += saves + [f"tran 200p {FINE_STOP_S:g} 0 200p", "write fine.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def long_control(saves):
    """Ramp, idle, standby, wake and the short pulse, with the register's outputs at the end."""
    lines = [".control"] + saves + [f"tran 5n {STOP_S:g} 0 5n", "write long.raw"]
    for bit in serial.BITS:
        lines += [f"let reg_{bit} = v({bit})[length(v({bit})) - 1]", f"print reg_{bit}"]

    # Average the idle power, reference and register included
    start, stop = IDLE_WINDOW_S
    lines += [
        "let supply_power = -i(vdd) * v(vdd)",
        f"meas tran power_w avg supply_power from={start:g} to={stop:g}",
        "let power_mw = power_w * 1000",
        "print power_mw",
    ]

    # Average the standby current from vdd, less the reference current that the iref source draws from it
    start, stop = STANDBY_WINDOW_S
    lines += [
        "let supply_current = -i(vdd)",
        f"meas tran standby_a avg supply_current from={start:g} to={stop:g}",
        f"meas tran standby_peak_a max supply_current from={start:g} to={stop:g}",
        f"let standby_ua = (standby_a - {bench.IREF_AMPS:g}) * 1e6",
        f"let standby_peak_ua = (standby_peak_a - {bench.IREF_AMPS:g}) * 1e6",
        "print standby_ua standby_peak_ua",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(name, code):
    netlist = spice.deck_head(f"supply {name}") + circuit(code)

    # Save the probes and every transistor terminal for the device voltage check. Every node, the PSP inner
    # nodes included, came to 318 MB of raw files (signoff sim signoff/sickle.toml supply --corner typ)
    probes = [f"v({node})" for node in SETTLE_NODES + ["out", "vdd"] + list(serial.BITS)] + ["i(vdd)"]
    header = spice.environment("SIGNOFF_HEADER")
    saves = soa.save_lines(netlist, spice.run_dir() / f"{name}.sp", [header], probes)

    control = fine_control(saves) if name == "fine" else long_control(saves)
    return spice.run(netlist + control, name)


def main():
    nodesets = nodeset.operating_point("supply op", bench.fixture(bench.MID_CODE, bench.sp_ports()))
    report, _ = bench.trim_sweep("supply trim sweep", nodesets)
    code = report["code"]

    # Run the fine and the long transient at once; both start from the same zero-supply state
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        fine_log, long_log = pool.map(simulate, ("fine", "long"), (code, code))
    bench.check_op(fine_log)

    names = ["power_mw", "standby_ua", "standby_peak_ua"] + [f"reg_{bit}" for bit in serial.BITS]
    found = spice.values(long_log, names)
    serial.check_bits(code, {bit: found[f"reg_{bit}"] for bit in serial.BITS}, bench.supply())

    # Settle of each node against its value at the end of the long run, from the end of the ramp
    folder = spice.run_dir()
    fine, late = read_raw(folder / "fine.raw"), read_raw(folder / "long.raw")
    nodes = {node: [(run.scale, run[f"v({node})"]) for run in (fine, late)] for node in SETTLE_NODES}
    worst, times = settle.worst_settle(nodes, SETTLE_VOLTS, RAMP_S, stop=SLEEP_S)
    for node, seconds in times.items():
        print(f"settle {node} {seconds * 1e6:.4f} us", flush=True)
    print(f"slowest node {worst}", flush=True)

    # Wake-up: the same nodes and tolerance, from en rising to the short pulse
    wake = {node: [(late.scale, late[f"v({node})"])] for node in SETTLE_NODES}
    wake_worst, wake_times = settle.worst_settle(wake, SETTLE_VOLTS, WAKE_S, stop=PULSE_S)
    for node, seconds in wake_times.items():
        print(f"wake {node} {seconds * 1e6:.4f} us", flush=True)
    print(f"slowest node to wake {wake_worst}", flush=True)
    print(f"standby peak {found['standby_peak_ua']:.4g} uA", flush=True)

    # Judge every transistor's terminal voltages over both runs
    header = spice.environment("SIGNOFF_HEADER")
    runs = [("fine", folder / "fine.sp", fine), ("long", folder / "long.sp", late)]
    worst_device = soa.check_runs(runs, models=[header])

    # Find the highest output over start-up, sleep, wake and the pulse
    peaks = []
    for label, _, run in runs:
        index = int(run["v(out)"].argmax())
        peaks.append((float(run["v(out)"][index]), float(run.scale[index]), label))
    out_peak, peak_time, peak_run = max(peaks)
    print(f"out peak {out_peak:.4f} V at {peak_time * 1e6:.4f} us in the {peak_run} run", flush=True)

    bench.figure("code", code)
    bench.figure("settle_us", times[worst] * 1e6)
    bench.figure("power_mw", found["power_mw"])
    bench.figure("standby_ua", found["standby_ua"])
    bench.figure("wake_us", wake_times[wake_worst] * 1e6)
    bench.figure("soa_margin_mv", worst_device.margin_mv)
    bench.figure("out_peak_v", out_peak)


if __name__ == "__main__":
    bench.run_bench("supply", main)
