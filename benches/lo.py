# LO generator bench

import numpy as np

from sickle import bench, lo_drive, lo_pulses, soa, spice
from sickle.raw import read_raw

PERIOD_S = 1 / lo_drive.LO_HZ
# Measure over four whole periods after three of start-up; the clocks start from the .op, so the first
# pulses are short or missing
SETTLE_PERIODS = 3
MEASURE_PERIODS = 4
STEP_S = 1e-12

# Amplifier output as the mixer's source: its DC level behind a resistance of the order of the follower's 1/gm
RF_DC_V = 0.5
RF_OHMS = 100
IF_LOAD_F = 100e-15
IF_BIAS_OHMS = 1e9

CLOCKS = tuple(lo_drive.PHASES)
SWITCH = "xsw"


def fixture():
    lines = lo_drive.clock_lines()
    lines += [
        "* generator and bias on their own supply",
        "vlo vlo 0 {vdd}",
        "xlo loi_p loi_n loq_p loq_n lo0 lo90 lo180 lo270 vlo 0 mix_lo",
        "xbias vcm vlo 0 mix_bias",
        "* switch quad as the load",
        f"{SWITCH} rf m if0 if90 if180 if270 lo0 lo90 lo180 lo270 vcm 0 mix_switch",
        f"vrf rfdc 0 {RF_DC_V:g}",
        f"rrf rfdc rf {RF_OHMS:g}",
        "* next stage's input, its bias holding each IF node at vcm while every switch is off at the .op",
    ]
    for net in ("if0", "if90", "if180", "if270"):
        lines += [f"cin_{net} {net} 0 {IF_LOAD_F:g}", f"rin_{net} {net} vcm {IF_BIAS_OHMS:g}"]
    return lines


def switch_paths(deck_text, path):
    """The switch transistor that each LO phase drives, by its instance path."""
    header = spice.environment("SIGNOFF_HEADER")
    devices = soa.transistors(soa.read_deck(path, [header], (), deck_text))
    found = {}
    for device in devices:
        if device.model == "sg13_lv_nmos" and device.path.startswith(SWITCH + ".") and device.gate in lo_pulses.PHASES:
            found.setdefault(device.gate, []).append(device.path)
    missing = [phase for phase in lo_pulses.PHASES if phase not in found]
    if missing:
        raise spice.SpiceError(f"no switch in {SWITCH} has its gate on {', '.join(missing)}")
    return found


def main():
    folder = spice.run_dir()
    vdd = bench.supply()
    deck = spice.deck_head("lo", tops=()) + "\n".join(fixture()) + "\n"
    deck += "\n".join(lo_drive.cell_lines(deck)) + "\n"

    # Read each switch's threshold at the operating point
    switches = switch_paths(deck, folder / "lo.sp")
    control = [".control", "op", "let op_vcm = v(vcm)", "print op_vcm"]
    thresholds = []
    for phase in lo_pulses.PHASES:
        for index, device in enumerate(switches[phase]):
            name = f"op_vth_{phase}_{index}"
            control += [f"let {name} = @n.{device}.nsg13_lv_nmos[vth]", f"print {name}"]
            thresholds.append(name)

    # Run the transient and keep the gates, the clocks and the supplies
    stop = lo_drive.FIRST_EDGE_S + (SETTLE_PERIODS + MEASURE_PERIODS) * PERIOD_S
    nets = list(lo_pulses.PHASES) + list(CLOCKS)
    control += [f"save {' '.join(f'v({net})' for net in nets)} i(vlo) i(vvdiv)"]
    control += [f"tran {STEP_S:g} {stop + 2 * STEP_S:g} 0 {STEP_S:g}", "write lo.raw", ".endc", ".end"]
    log = spice.run(deck + "\n".join(control) + "\n", "lo")

    # Set the switch threshold from vcm and the switches' own threshold voltage
    op = spice.values(log, ["op_vcm"] + thresholds)
    vcm = op["op_vcm"]
    if not 0.1 < vcm < 0.6:
        raise spice.SpiceError(f"V(vcm) {vcm:.4f} V is far from its 0.3 V, so the operating point is wrong")
    vth = float(np.mean([op[name] for name in thresholds]))
    threshold = vcm + vth
    print(f"operating point: vcm {vcm:.4f} V, switch vth {vth:.4f} V", flush=True)

    # Measure the pulses over whole periods
    raw = read_raw(folder / "lo.raw")
    time = raw.scale
    start = stop - MEASURE_PERIODS * PERIOD_S
    waves = {phase: raw[f"v({phase})"] for phase in lo_pulses.PHASES}
    pulses = lo_pulses.measure(time, waves, PERIOD_S, threshold, start, stop, levels=(0.0, vdd))
    clock_edge = max(
        lo_pulses.slowest_edge(time, raw[f"v({net})"], start, stop, levels=(0.0, vdd)) for net in CLOCKS
    )

    # Average the supply power over the same periods
    inside = (time >= start) & (time <= stop)
    current = -raw["i(vlo)"][inside]
    power = float(np.trapezoid(current, time[inside]) / (time[inside][-1] - time[inside][0])) * vdd

    for phase in lo_pulses.PHASES:
        bench.figure(f"duty_{phase}", pulses.duty[phase])
    bench.figure("threshold_v", threshold)
    bench.figure("clock_edge_ps", clock_edge * 1e12)
    bench.figure("iq_skew_fs", pulses.iq_error * 1e15)
    bench.figure("dead_time_ps", pulses.dead_time * 1e12)
    bench.figure("iq_error_fs", abs(pulses.iq_error) * 1e15)
    bench.figure("edge_ps", pulses.edge * 1e12)
    bench.figure("power_mw", power * 1e3)


if __name__ == "__main__":
    bench.run_bench("lo", main)
