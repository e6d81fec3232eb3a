# Time-averaged mixer model and trim search

import math

from sickle import bench, lo_pulses, mixer_deck, mixer_model, spice
from sickle.raw import read_raw

IF_HZ = mixer_model.IF_HZ
PERIOD_S = 1 / mixer_deck.LO_HZ

# Measure the pulses over four LO periods after three of start-up
WINDOW_S = (3 * PERIOD_S, 7 * PERIOD_S)
STEP_S = 0.5e-12

# Operating point with a switch on: its gate near the generator's supply, vcm near its share, m at vcm
GATE_DROP_VOLTS = 0.05
VCM_TOLERANCE = 0.03
M_OFFSET_VOLTS = 0.005


def control_lines(vdd):
    """Switch conductances by .op, IF admittances by .ac at every code, then the generator's transient."""
    lines = [".control"]

    # Turn each switch on through the generator and read its conductance and threshold
    for phase in mixer_deck.PHASES:
        lines += mixer_deck.alter_switch_on(phase, vdd)
        lines += [
            "op",
            f"let g_{phase} = {mixer_deck.switch_device(phase)}[gds]",
            f"let vth_{phase} = {mixer_deck.switch_device(phase)}[vth]",
            f"let gate_{phase} = v({phase})",
            f"let m_{phase} = v(m)",
            f"let vcm_{phase} = v(vcm)",
        ]
        lines += [f"print {quantity}_{phase}" for quantity in ("g", "vth", "gate", "m", "vcm")]

    # Take each IF node's admittance with every switch off, the Q nodes at every code
    lines += mixer_deck.alter_switch_on(None, vdd)
    probes = [("lo0", "if0"), ("lo180", "if180")]
    for code in mixer_deck.CODES:
        lines += mixer_deck.alter_code(code, vdd)
        for phase, node in probes + [("lo90", "if90"), ("lo270", "if270")]:
            if code != mixer_deck.MID_CODE and phase in mixer_model.I_PHASES:
                continue
            name = f"y_{phase}_{code}"
            lines += mixer_deck.alter_probe(node)
            lines += [
                f"ac lin 1 {IF_HZ:g} {IF_HZ:g}",
                f"let {name}_re = real(1 / v({node}))",
                f"let {name}_im = imag(1 / v({node}))",
                f"print {name}_re",
                f"print {name}_im",
                "destroy",
            ]

    # Run the generator on the real switches, every switch off at its start
    lines += mixer_deck.alter_probe(None) + mixer_deck.alter_code(mixer_deck.MID_CODE, vdd)
    lines += [
        f"tran {STEP_S:g} {WINDOW_S[1] + 0.05e-9:g} 0 {STEP_S:g}",
        "write pulses.raw " + " ".join(f"v({phase})" for phase in mixer_deck.PHASES),
        ".endc",
        ".end",
    ]
    return lines


def check_operating_point(op, vdd):
    faults = []
    for phase in mixer_deck.PHASES:
        if op[f"gate_{phase}"] < vdd - GATE_DROP_VOLTS:
            faults.append(f"{phase} gate at {op[f'gate_{phase}']:.3f} V with its switch on")
        if abs(op[f"vcm_{phase}"] - vdd * mixer_deck.VCM_SHARE) > VCM_TOLERANCE:
            faults.append(f"vcm at {op[f'vcm_{phase}']:.3f} V with {phase} on")
        if abs(op[f"m_{phase}"] - op[f"vcm_{phase}"]) > M_OFFSET_VOLTS:
            faults.append(f"m at {op[f'm_{phase}']:.3f} V with {phase} on, away from vcm")
    if faults:
        raise spice.SpiceError("wrong operating point: " + "; ".join(faults))


def measure(vdd):
    """One run of the mixer deck: conductances, thresholds, IF admittances and the LO pulses."""
    source = mixer_deck.source_lines()
    deck = mixer_deck.deck("mixer model", source, mixer_deck.MID_CODE, vdd)
    log = spice.run(deck + "\n".join(control_lines(vdd)) + "\n", "mixer")
    mixer_deck.check_operating_point(log)

    names = []
    for phase in mixer_deck.PHASES:
        names += [f"{quantity}_{phase}" for quantity in ("g", "vth", "gate", "m", "vcm")]
    op = spice.values(log, names)
    check_operating_point(op, vdd)
    conductance = {phase: op[f"g_{phase}"] for phase in mixer_deck.PHASES}

    def admittance(phase, code):
        values = spice.values(log, [f"y_{phase}_{code}_re", f"y_{phase}_{code}_im"])
        return complex(values[f"y_{phase}_{code}_re"], values[f"y_{phase}_{code}_im"])

    admittance_i = {phase: admittance(phase, mixer_deck.MID_CODE) for phase in mixer_model.I_PHASES}
    admittance_q = {
        code: {phase: admittance(phase, code) for phase in mixer_model.Q_PHASES} for code in mixer_deck.CODES
    }

    # Count a switch as on from vcm plus its threshold, the mean over the four
    threshold = sum(op[f"vcm_{phase}"] + op[f"vth_{phase}"] for phase in mixer_deck.PHASES) / 4
    raw = read_raw(spice.run_dir() / "pulses.raw")
    waves = {phase: raw[f"v({phase})"] for phase in mixer_deck.PHASES}
    pulses = lo_pulses.measure(raw.scale, waves, PERIOD_S, threshold, *WINDOW_S)
    return conductance, admittance_i, admittance_q, pulses, threshold


def noise_nv(conductance, duty, admittance, gain):
    """Input-referred noise density of the time-averaged model at the IF, in nV per root hertz."""
    temp = spice.environment("SIGNOFF_TEMP")
    lines = mixer_model.noise_lines(conductance, duty, admittance, mixer_deck.SOURCE_OHMS, IF_HZ)
    deck = f"* mixer noise, time-averaged model\n.temp {temp}\n" + "\n".join(lines) + "\n"
    log = spice.run(deck, "noise")
    density = spice.values(log, ["onoise_spectrum"])["onoise_spectrum"]
    return 1e9 * density / abs(gain)


def main():
    vdd = mixer_deck.supply()
    conductance, admittance_i, admittance_q, pulses, threshold = measure(vdd)
    duty, centre = pulses.duty, pulses.centre
    print(
        "switches: " + ", ".join(
            f"{phase} {1 / conductance[phase]:.2f} ohm, duty {duty[phase]:.4f}, "
            f"skew {pulses.skew(phase) * 1e15:.1f} fs" for phase in mixer_deck.PHASES
        ) + f", threshold {threshold:.3f} V",
        flush=True,
    )

    report = mixer_model.trim_search(
        conductance, duty, centre, admittance_i, admittance_q,
        mixer_deck.SOURCE_OHMS, mixer_deck.LO_HZ, mixer_deck.MID_CODE,
    )
    print("rejection by code: " + ", ".join(
        f"{code} {value:.1f}" for code, value in report["irr_by_code"].items()), flush=True)

    bench.figure("irr_db", report["irr_db"])
    bench.figure("irr_mid_db", report["irr_mid_db"])
    bench.figure("code", report["code"])
    bench.figure("trim_step_mrad", report["trim_step_mrad"])
    for key in ("sum_picked", "difference_picked", "sum_mid", "difference_mid"):
        bench.figure(key, report[key])
    for phase in mixer_deck.PHASES:
        bench.figure(f"ron_{phase}_ohms", 1 / conductance[phase])
    bench.figure("ron_ohms", max(1 / value for value in conductance.values()))
    bench.figure("iq_error_fs", pulses.iq_error * 1e15)

    # Refer the model's gain at mid code to the tone at rf
    mid = dict(admittance_i, **admittance_q[mixer_deck.MID_CODE])
    gains = mixer_model.node_gains(conductance, duty, centre, mid, mixer_deck.SOURCE_OHMS, mixer_deck.LO_HZ)
    fraction = mixer_model.input_fraction(
        conductance, duty, centre, gains, mixer_deck.SOURCE_OHMS, mixer_deck.LO_HZ)
    gain = report["i_by_code"][mixer_deck.MID_CODE] / abs(fraction)
    bench.figure("conversion_gain_model_db", mixer_model.conversion_gain_db(gain))
    bench.figure("if_pole_loss_db", max(
        mixer_model.pole_loss_db(conductance[phase], duty[phase], mid[phase], mixer_deck.SOURCE_OHMS)
        for phase in mixer_deck.PHASES
    ))

    # Estimate the noise on the model, since ngspice has no periodic noise analysis
    print("noise_in_nv is an estimate: .noise on the time-averaged model, the switches' noise referred to rf",
          flush=True)
    bench.figure("noise_in_nv", noise_nv(conductance, duty, mid, gain))


if __name__ == "__main__":
    bench.run_bench("mixer", main)
