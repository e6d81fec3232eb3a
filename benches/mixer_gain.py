# Mixer conversion gain and compression

import math

from sickle import bench, image, mixer_deck, rf, spice
from sickle.raw import read_raw

IF_HZ = 20e6
TONE_HZ = mixer_deck.LO_HZ + IF_HZ
SMALL_EMF = 0.01
LARGE_M_VOLTS = 0.2

# Fit one IF period, which also holds 122 LO and 123 tone periods, after the IF nodes have settled
# (their time constant, C (Rs + Rsw) / d, is about 3 ns at typ and 5 ns at slow by hand)
SETTLE_S = 30e-9
WINDOW_S = (SETTLE_S, SETTLE_S + 1 / IF_HZ)
STEP_S = 4e-12


def run_level(emf, name):
    """One transient with the tone at a given EMF; the m and rf phasors at the tone, ifi at the IF."""
    source = mixer_deck.source_lines(tran=f"sin({mixer_deck.SOURCE_DC:g} {emf:.6g} {TONE_HZ:g})")
    deck = mixer_deck.deck(f"mixer gain {name}", source)
    control = [".control"]

    # Read each switch's on-resistance by .op, which ties this run's devices to the mixer bench's
    for phase in mixer_deck.PHASES:
        control += mixer_deck.alter_switch_on(phase)
        control += ["op", f"let ron_{phase} = 1 / {mixer_deck.switch_device(phase)}[gds]", f"print ron_{phase}"]
    control += mixer_deck.alter_switch_on(None)
    control += [
        f"tran {STEP_S:g} {WINDOW_S[1] + 0.1e-9:g} 0 {STEP_S:g}",
        f"write {name}.raw v(rf) v(m) v(if0) v(if180)",
        ".endc",
        ".end",
    ]
    log = spice.run(deck + "\n".join(control) + "\n", name)
    mixer_deck.check_operating_point(log)
    ron = spice.values(log, [f"ron_{phase}" for phase in mixer_deck.PHASES])
    print(f"{name}: on-resistance " + ", ".join(f"{key[4:]} {value:.3f} ohm" for key, value in ron.items()), flush=True)
    raw = read_raw(spice.run_dir() / f"{name}.raw")
    time = raw.scale
    v_rf = rf.tone_phasor(time, raw["v(rf)"], TONE_HZ, *WINDOW_S, others=[mixer_deck.LO_HZ])
    v_m = rf.tone_phasor(time, raw["v(m)"], TONE_HZ, *WINDOW_S, others=[mixer_deck.LO_HZ])
    v_if = image.window_phasor(time, raw["v(if0)"] - raw["v(if180)"], IF_HZ, *WINDOW_S, mixer_deck.LO_HZ)
    gain = 20 * math.log10(abs(v_if) / abs(v_rf))
    print(
        f"{name}: EMF {emf * 1e3:.2f} mV, rf {abs(v_rf) * 1e3:.2f} mV, m {abs(v_m) * 1e3:.2f} mV, "
        f"ifi {abs(v_if) * 1e3:.2f} mV, gain {gain:.3f} dB",
        flush=True,
    )
    return gain, abs(v_m)


def main():
    small_gain, small_m = run_level(SMALL_EMF, "small")

    # Scale the EMF so that the tone reaches 200 mV peak at m
    large_emf = SMALL_EMF * LARGE_M_VOLTS / small_m
    large_gain, large_m = run_level(large_emf, "large")

    bench.figure("gain_db", small_gain)
    bench.figure("gain_large_db", large_gain)
    bench.figure("m_large_mv", large_m * 1e3)
    bench.figure("compression_db", large_gain - small_gain)


if __name__ == "__main__":
    bench.run_bench("mixer_gain", main)
