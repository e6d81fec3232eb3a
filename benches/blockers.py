# Blocker bursts at the input

import concurrent.futures
import math

import numpy as np

from benches.supply import SETTLE_NODES
from sickle import bench, nodeset, settle, spice
from sickle.raw import read_raw

TONES_HZ = {"900m": 0.9e9, "2g44": 2.44e9}
LEVELS_DBM = (-30, -20, -10, 0)

# 300 ns at full level between raised-cosine edges. An abrupt start kicked the MP2 replica drain
# by 7 mV at -30 dBm, the input network ringing rather than the servo, and the 10 ns edges remove it
BURST_START_S = 2e-9
EDGE_S = 10e-9
FULL_S = 300e-9
BURST_END_S = BURST_START_S + 2 * EDGE_S + FULL_S
STOP_S = BURST_END_S + 6e-6
RETURN_VOLTS = 1e-3

# Breakpoints every fifth of a period hold the step to a twentieth of a period or less through the
# burst, since ngspice takes four or five steps between breakpoints; without them one step at an edge
# spanned half a period. The error control takes finer steps where the tone is large. At 0 dBm and
# 2.44 GHz (fast, 30 ns at full level) it took 85 a period and read the MP2 replica within 2% of a run
# at 215, where 24 a period (trtol 1000) read it 20% low. Past the burst the step grows to 5 ns
STEPS_PER_PERIOD = 20
BREAKPOINTS_PER_PERIOD = 5
LONGEST_STEP_PERIODS = 1 / 8
QUIET_STEP_S = 5e-9
PARALLEL = 3

# The 0 dBm case at 2.44 GHz took 21 CPU-minutes at fast, past the 600 s that sickle.spice allows a
# run, and longer still on shared cores, so each run is given the bench's own time-out (blockers/sickle.toml)
RUN_SECONDS = 240 * 60

REPLICAS = {"xn1": "xdut.xn1", "xp1": "xdut.xp1", "xp2": "xdut.xp2", "fr": "xdut.fr"}


class Case:
    def __init__(self, band, level_dbm):
        self.band = band
        self.level_dbm = level_dbm
        self.hz = TONES_HZ[band]
        level = f"m{-level_dbm:g}" if level_dbm < 0 else f"{level_dbm:g}"
        self.name = f"{band}_{level}dbm"


def envelope():
    """Raised-cosine edges around the full-level part, as a B-source expression of time."""
    rise, fall, stop = BURST_START_S + EDGE_S, BURST_END_S - EDGE_S, BURST_END_S
    return (f"(time < {BURST_START_S:g} ? 0 : "
            f"time < {rise:g} ? 0.5 - 0.5 * cos(pi * (time - {BURST_START_S:g}) / {EDGE_S:g}) : "
            f"time < {fall:g} ? 1 : "
            f"time < {stop:g} ? 0.5 + 0.5 * cos(pi * (time - {fall:g}) / {EDGE_S:g}) : 0)")


def burst_lines(case):
    emf = bench.tone_emf(case.level_dbm)
    gap = 1 / (BREAKPOINTS_PER_PERIOD * case.hz)
    pulses = math.ceil((BURST_END_S - BURST_START_S) / (4 * gap))
    return [
        "* 50 ohm source, the tone under the burst envelope",
        f"bsrc emf 0 v = {emf:.9g} * {envelope()} * sin(2 * pi * {case.hz:.9g} * (time - {BURST_START_S:g}))",
        f"rsrc emf rfin {bench.SOURCE_OHMS:g}",
        "* step breakpoints through the burst, on a node of their own",
        f"vtick tick 0 dc 0 pulse(0 1 {BURST_START_S:g} {gap:.6g} {gap:.6g} {gap:.6g} {4 * gap:.6g} {pulses})",
        "rtick tick 0 1k",
    ]


def probes():
    return " ".join(f"v({node})" for node in [*REPLICAS.values(), *SETTLE_NODES])


def simulate(case, code, nodesets):
    step = 1 / (STEPS_PER_PERIOD * case.hz)
    control = [".control"] + bench.op_lines()
    control += [f"tran {step:.6g} {STOP_S:g} 0 {QUIET_STEP_S:g}", f"write {case.name}.raw {probes()}", ".endc", ".end"]
    deck = spice.deck_head(f"blockers {case.name}") + bench.fixture(code, burst_lines(case) + list(nodesets))
    log = spice.run(deck + "\n".join(control) + "\n", case.name)
    bench.check_op(log)
    return read_raw(spice.run_dir() / f"{case.name}.raw")


def check_steps(case, raw):
    """Refuse a run whose steps inside the burst do not resolve the tone."""
    period = 1 / case.hz
    inside = (raw.scale > BURST_START_S) & (raw.scale <= BURST_END_S)
    steps = np.diff(raw.scale)[inside[1:]]
    per_period = steps.size * period / (BURST_END_S - BURST_START_S)
    longest = float(steps.max()) / period
    print(f"{case.name}: {per_period:.1f} steps a period in the burst, the longest {longest:.3f} of a period", flush=True)
    if per_period < STEPS_PER_PERIOD or longest > LONGEST_STEP_PERIODS:
        raise spice.SpiceError(f"{case.name}: {per_period:.1f} steps a period in the burst, the longest "
                               f"{longest:.3f} of a period, where at least {STEPS_PER_PERIOD} and at most "
                               f"{LONGEST_STEP_PERIODS:g} are needed")


def value_before(raw, node):
    return float(np.interp(BURST_START_S, raw.scale, raw[f"v({node})"]))


def replica_errors(case, raw):
    """Largest excursion of each replica output's one-period mean during the burst, signed, in volts.

    The mean takes out the ripple at the tone, which the servos do not follow.
    """
    period = 1 / case.hz
    time = raw.scale
    inside = time[(time >= BURST_START_S + period / 2) & (time <= BURST_END_S - period / 2)]
    errors = {}
    for label, node in REPLICAS.items():
        wave = raw[f"v({node})"]
        area = np.concatenate([[0.0], np.cumsum(np.diff(time) * (wave[1:] + wave[:-1]) / 2)])
        mean = (np.interp(inside + period / 2, time, area) - np.interp(inside - period / 2, time, area)) / period
        offset = mean - value_before(raw, node)
        errors[label] = float(offset[np.argmax(np.abs(offset))])
    return errors


def return_time(raw):
    """Seconds from the burst's end until every settle node is back within RETURN_VOLTS, and the last node.

    A node still off at the end of the run gives None, with the nodes and how far off each is.
    """
    latest, slowest, stray = 0.0, SETTLE_NODES[0], []
    for node in SETTLE_NODES:
        wave = raw[f"v({node})"]
        before = value_before(raw, node)
        if abs(wave[-1] - before) > RETURN_VOLTS:
            stray.append(f"{node} {1e3 * (wave[-1] - before):+.2f} mV")
            continue
        seconds = settle.settle_time([(raw.scale, wave)], before, RETURN_VOLTS, BURST_END_S)
        if seconds > latest:
            latest, slowest = seconds, node
    return (None, ", ".join(stray)) if stray else (latest, slowest)


def run_case(case, code, nodesets):
    raw = simulate(case, code, nodesets)
    check_steps(case, raw)
    return raw


def main():
    cases = [Case(band, level) for band in TONES_HZ for level in LEVELS_DBM]
    spice.RUN_SECONDS = RUN_SECONDS

    nodesets = nodeset.operating_point("blockers op", bench.fixture(bench.MID_CODE, bench.sp_ports()))
    report, _ = bench.trim_sweep("blockers trim sweep", nodesets)
    code = report["code"]
    bench.figure("code", code)

    # Run the cases side by side, each from the operating point, the high levels first since they take longest
    order = sorted(cases, key=lambda case: (-case.level_dbm, -case.hz))
    with concurrent.futures.ThreadPoolExecutor(PARALLEL) as pool:
        runs = dict(zip(order, pool.map(lambda case: run_case(case, code, nodesets), order)))

    lost = []
    for case in cases:
        raw = runs[case]
        for label, volts in replica_errors(case, raw).items():
            bench.figure(f"err_{label}_{case.name}_mv", volts * 1e3)
        seconds, detail = return_time(raw)
        if seconds is None:
            print(f"{case.name}: not back within {1e3 * RETURN_VOLTS:g} mV at the end of the run, "
                  f"{1e6 * (raw.scale[-1] - BURST_END_S):.2f} us after the burst: {detail}", flush=True)
            lost.append(case.name)
            continue
        print(f"{case.name}: {detail} returns last", flush=True)
        bench.figure(f"return_{case.name}_us", seconds * 1e6)
    if lost:
        raise spice.SpiceError(f"not back within the run: {', '.join(lost)}")


if __name__ == "__main__":
    bench.run_bench("blockers", main)
