# Mixer image rejection in transient

import cmath

from benches import mixer
from sickle import bench, image, mixer_deck, mixer_model, spice
from sickle.raw import read_raw

LO_HZ = mixer_deck.LO_HZ
IF_HZ = mixer_model.IF_HZ
TONE_HZ = LO_HZ + IF_HZ
TONE_PEAK_VOLTS = 0.05
TONE_START_S = 1e-9
STEP_S = 5e-12
SETTLE_S = 50e-9
# Fit 300 ns, 0.6 of an IF period, with a DC term. On seed 1 at typ (signoff sim signoff/sickle.toml mixer_tran
# --corner typ --samples 2, schematic, a 650 ns run) a whole period gave 51.28, 50.98 and 50.72 dB from 50, 100
# and 150 ns, and 300 ns windows from 50 to 350 ns gave 50.94 dB with a spread of 0.52 dB. The spread comes from
# the solver's noise, about 40 uV on the IF pair at reltol 1e-4, so it shrinks as the image grows.
WINDOW_S = 300e-9

IF_NODES = ("if0", "if90", "if180", "if270")


def lo_periods(seconds):
    return round(seconds * LO_HZ) / LO_HZ


def control_lines(vdd, stop, name="mixer_tran"):
    """Each switch's conductance by .op as the model takes it, then the transient."""
    lines = [".control"]
    for phase in mixer_deck.PHASES:
        lines += mixer_deck.alter_switch_on(phase, vdd)
        lines += ["op", f"let g_{phase} = {mixer_deck.switch_device(phase)}[gds]", f"print g_{phase}"]
    lines += mixer_deck.alter_switch_on(None, vdd)
    lines += [
        "save " + " ".join(f"v({node})" for node in IF_NODES),
        f"tran {STEP_S:g} {stop:g} 0 {STEP_S:g}",
        f"write {name}.raw",
        ".endc",
        ".end",
    ]
    return lines


def model(vdd):
    """The time-averaged model's run on the mixer deck: its conductances and its trim search."""
    conductance, admittance_i, admittance_q, pulses, _ = mixer.measure(vdd)
    report = mixer_model.trim_search(
        conductance, pulses.duty, pulses.centre, admittance_i, admittance_q,
        mixer_deck.SOURCE_OHMS, LO_HZ, mixer_deck.MID_CODE,
    )
    return conductance, report


def transient(vdd, code, name="mixer_tran"):
    """I and Q phasors at the IF from the transient at a code, with each switch's conductance by .op."""
    begin = lo_periods(TONE_START_S + SETTLE_S)
    stop = begin + lo_periods(WINDOW_S)
    tone = f"sin({mixer_deck.SOURCE_DC:g} {TONE_PEAK_VOLTS:g} {TONE_HZ:g} {TONE_START_S:g})"
    source = mixer_deck.source_lines(tran=tone)
    deck = mixer_deck.deck("mixer transient", source, code, vdd)
    log = spice.run(deck + "\n".join(control_lines(vdd, stop + 0.1e-9, name)) + "\n", name)
    mixer_deck.check_operating_point(log)
    conductance = spice.values(log, [f"g_{phase}" for phase in mixer_deck.PHASES])

    # Fit both pairs over whole LO periods
    raw = read_raw(spice.run_dir() / f"{name}.raw")
    t = raw.scale
    i_wave = raw["v(if0)"] - raw["v(if180)"]
    q_wave = raw["v(if90)"] - raw["v(if270)"]
    i_phasor = image.window_phasor(t, i_wave, IF_HZ, begin, stop, LO_HZ)
    q_phasor = image.window_phasor(t, q_wave, IF_HZ, begin, stop, LO_HZ)
    return i_phasor, q_phasor, {phase: conductance[f"g_{phase}"] for phase in mixer_deck.PHASES}


def quadrature_line(name, i_phasor, q_phasor):
    ratio = q_phasor / (1j * i_phasor)
    return f"{name}: Q/jI gain {abs(ratio):.5f}, phase {cmath.phase(ratio) * 1e3:+.3f} mrad"


def main():
    vdd = mixer_deck.supply()

    # Run the model on the same deck and seed, and take its code
    conductance, report = model(vdd)
    code = report["code"]
    print(f"model: code {code}, {report['irr_db']:.2f} dB", flush=True)

    # Drive a tone at LO + IF behind the amplifier's output impedance, at the model's code
    i_phasor, q_phasor, tran_conductance = transient(vdd, code)
    print(f"transient: I {abs(i_phasor) * 1e3:.3f} mV, Q {abs(q_phasor) * 1e3:.3f} mV for {TONE_PEAK_VOLTS * 1e3:g} mV "
          "of EMF", flush=True)

    # Compare the Q path against the I path in both runs, as a gain ratio and a phase from quadrature
    print(quadrature_line("model", report["i_by_code"][code], report["q_by_code"][code]), flush=True)
    print(quadrature_line("transient", i_phasor, q_phasor), flush=True)

    bench.figure("irr_db", image.phasor_rejection_db(i_phasor, q_phasor))
    bench.figure("irr_model_db", report["irr_db"])
    bench.figure("irr_model_mid_db", report["irr_mid_db"])
    bench.figure("code", code)
    for phase in mixer_deck.PHASES:
        bench.figure(f"g_model_{phase}_ms", 1e3 * conductance[phase])
        bench.figure(f"g_tran_{phase}_ms", 1e3 * tran_conductance[phase])


if __name__ == "__main__":
    bench.run_bench("mixer_tran", main)
