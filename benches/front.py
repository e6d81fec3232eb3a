# Front-end conversion gain bench

from pathlib import Path

import numpy as np

from sickle import bench, image, lo_drive, mixer_deck, nodeset, rf, serial, spice
from sickle.raw import read_raw

LO_HZ = lo_drive.LO_HZ
IF_HZ = 20e6
TONE_HZ = LO_HZ + IF_HZ
TONE_DBM = -40.0
STEP_S = 4e-12

# Load the register first, then start the tone
LOAD = serial.Load(start=0.5e-9)
TONE_START_S = LOAD.end + 0.4e-9

# One IF period is 122 LO periods and 123 RF periods, so every product of the two is orthogonal over it
WINDOW_S = 1 / IF_HZ
# Start the window 12 ns after the tone: windows from 4, 6, 8, 10 and 12 ns gave an I gain of 20.576, 20.659,
# 20.689, 20.697 and 20.694 dB (signoff sim signoff/sickle.toml front --corner typ, extracted amplifier,
# schematic mixer), as the IF pole settles
SETTLE_S = 12e-9

IF_PINS = ("ifi_p", "ifi_n", "ifq_p", "ifq_n")
RUN_SECONDS = 30 * 60
OUT = "xdut.out"


def front_lines(code, emf):
    # Give every node 1 Tohm to ground, as the mixer benches do, for the trim banks' floating bottom plates
    lines = [
        ".option rshunt=1e12",
        "xdut rfin iref en b2 b1 b0 t3 t2 t1 t0 loi_p loi_n loq_p loq_n ifi_p ifi_n ifq_p ifq_n vdd 0 front_top",
        "vdd vdd 0 {vdd}",
        f"iref vdd iref {bench.IREF_AMPS:g}",
        "ven nen 0 {vdd}",
        "ren nen en 1k",
    ]
    lines += serial.register_lines(code, LOAD)

    # Drive the Q trim bits at mid code, and the LO clocks
    vdd = bench.supply()
    for bit, level in mixer_deck.bit_levels(mixer_deck.MID_CODE, vdd).items():
        lines += [f"v{bit} n{bit} 0 {level:g}", f"r{bit} n{bit} {bit} {mixer_deck.BIT_OHMS:g}"]
    lines += lo_drive.clock_lines(LO_HZ)

    # Load each IF pin with the next stage's input, biased at vcm as the mixer benches do: with the switches
    # off at the operating point the pins would float near 0.13 V, and the charge that they then draw from m
    # returns through the rhigh at m over microseconds
    lines += ["* next stage's input", f"vnext next 0 {vdd * mixer_deck.VCM_SHARE:g}"]
    for pin in IF_PINS:
        lines += [f"cload_{pin} {pin} 0 {mixer_deck.IF_LOAD_FARADS:g}", f"rbias_{pin} {pin} next {mixer_deck.IF_BIAS_OHMS:g}"]

    lines += bench.pad_lines()
    lines += bench.emf_source(ac=0, tran=f"sin(0 {emf:.6g} {TONE_HZ:g} {TONE_START_S:g})")
    return "\n".join(lines) + "\n"


def main():
    # Allow the bench's 30 minutes: the transient takes about 8 CPU-minutes at typ, and at fast on shared cores it
    # ran past the 10 minutes of wall time that spice.run allows by default
    spice.RUN_SECONDS = RUN_SECONDS

    nodesets = nodeset.operating_point("front op", bench.fixture(bench.MID_CODE, bench.sp_ports()))
    report, _ = bench.trim_sweep("front trim sweep", nodesets)
    code = report["code"]
    emf = bench.tone_emf(TONE_DBM)

    # Take the kit's inverters for the divider model where the netlist lacks them
    head = spice.deck_head("front", tops=("lna_top", "front_top"))
    netlist = Path(spice.environment("SIGNOFF_NETLIST")).read_text()
    body = front_lines(code, emf)
    cells = lo_drive.cell_lines(netlist + body)
    deck = head + "\n".join(cells) + "\n" + body

    # Run from the operating point, register in reset
    begin = TONE_START_S + SETTLE_S
    stop = begin + WINDOW_S
    probes = [f"v({OUT})"] + [f"v({pin})" for pin in IF_PINS] + [f"v({bit})" for bit in serial.BITS]
    control = [".control"] + bench.op_lines(bench.op_vectors("xdut.xlna", OUT))
    control += ["save " + " ".join(probes), f"tran {STEP_S:g} {stop + 0.1e-9:g} 0 {STEP_S:g}", "write front.raw"]
    control += [".endc", ".end"]
    log = spice.run(deck + "\n".join(control) + "\n", "front")
    bench.check_op(log)
    raw = read_raw(spice.run_dir() / "front.raw")

    # Check the loaded code where the gain is measured
    index = int(np.searchsorted(raw.scale, begin))
    serial.check_bits(code, {bit: float(raw[f"v({bit})"][index]) for bit in serial.BITS}, bench.supply())

    # Fit the IF over one IF period, and the amplifier's output at the tone with the LO beside it
    t = raw.scale
    ifi = raw["v(ifi_p)"] - raw["v(ifi_n)"]
    ifq = raw["v(ifq_p)"] - raw["v(ifq_n)"]
    i_phasor = image.window_phasor(t, ifi, IF_HZ, begin, stop, LO_HZ)
    q_phasor = image.window_phasor(t, ifq, IF_HZ, begin, stop, LO_HZ)
    out = rf.tone_phasor(t, raw[f"v({OUT})"], TONE_HZ, begin, stop, others=[LO_HZ])

    bench.figure("code", code)
    bench.figure("gain_db", float(rf.voltage_gain_db(i_phasor, emf)))
    bench.figure("gain_q_db", float(rf.voltage_gain_db(q_phasor, emf)))
    bench.figure("lna_gain_db", float(rf.voltage_gain_db(out, emf)))


if __name__ == "__main__":
    bench.run_bench("front", main)
