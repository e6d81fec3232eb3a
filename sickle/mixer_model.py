# Time-averaged model of the quadrature passive mixer

import cmath
import math

import numpy as np

from sickle import image

PHASES = ("lo0", "lo90", "lo180", "lo270")
I_PHASES = ("lo0", "lo180")
Q_PHASES = ("lo90", "lo270")
IF_HZ = 2e6


class ModelError(ValueError):
    pass


def _positive(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ModelError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number) or number <= 0:
        raise ModelError(f"{name} must be positive and finite, not {value!r}")
    return number


def _finite(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ModelError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise ModelError(f"{name} is not finite: {value!r}")
    return number


def _complex(value, name):
    try:
        return image.finite_complex(value, name)
    except image.ImageError as error:
        raise ModelError(str(error)) from None


def _per_phase(values, name, phases=PHASES):
    if not isinstance(values, dict):
        raise ModelError(f"{name} must map each phase to a value")
    missing = [phase for phase in phases if phase not in values]
    if missing:
        raise ModelError(f"{name} lacks {', '.join(missing)}")
    return {phase: values[phase] for phase in phases}


def node_gain(conductance, duty, centre, admittance, source_ohms, lo_hz):
    """IF phasor of one IF node for a unit tone at LO + IF, in the time-averaged model.

    conductance: the switch's on-conductance (S); duty: its pulse's share of the LO period; centre: the
    pulse's centre (s) on the time axis that every phase shares; admittance: the node's admittance to
    ground at the IF with its switch off (S); source_ohms: the resistance that drives m.

    H = [sin(pi d) / (pi d)] exp(j w_LO t) / (1 + Y / (d g')), where g' is the switch in series with the
    source (Stenman, section 3.3, equation 3.36, with each switch's own conductance and pulse).
    """
    g = _positive(conductance, "conductance")
    d = _positive(duty, "duty")
    if d >= 0.5:
        raise ModelError(f"a duty of {d:g} is no 25% pulse")
    t = _finite(centre, "centre")
    y = _complex(admittance, "admittance")
    if y.real < -1e-12 * abs(y):
        raise ModelError(f"admittance {y} is not passive")
    series = 1 / (1 / g + _positive(source_ohms, "source resistance"))
    omega = 2 * math.pi * _positive(lo_hz, "LO frequency")
    sinc = math.sin(math.pi * d) / (math.pi * d)
    return sinc * cmath.exp(1j * omega * t) / (1 + y / (d * series))


def pole_loss_db(conductance, duty, admittance, source_ohms):
    """Loss of one IF node's pole at the IF, in dB (positive), from the same terms as node_gain."""
    g = _positive(conductance, "conductance")
    d = _positive(duty, "duty")
    y = _complex(admittance, "admittance")
    series = 1 / (1 / g + _positive(source_ohms, "source resistance"))
    return 20 * math.log10(abs(1 + y / (d * series)))


def node_gains(conductance, duty, centre, admittance, source_ohms, lo_hz):
    """node_gain for each phase; every argument but the last two maps phase names to values."""
    conductance = _per_phase(conductance, "conductance")
    duty = _per_phase(duty, "duty")
    centre = _per_phase(centre, "centre")
    admittance = _per_phase(admittance, "admittance")
    return {
        phase: node_gain(conductance[phase], duty[phase], centre[phase], admittance[phase], source_ohms, lo_hz)
        for phase in PHASES
    }


def input_fraction(conductance, duty, centre, gains, source_ohms, lo_hz):
    """The tone at rf over the source EMF, from the current that the four paths draw at LO + IF.

    While switch k is on it draws g' (EMF - v_k); at LO + IF that is g' d EMF from the pulse's mean, less
    g' [sin(pi d) / pi] exp(-j w_LO t) H EMF from the IF voltage that the pulse's fundamental mixes up.
    """
    conductance = _per_phase(conductance, "conductance")
    duty = _per_phase(duty, "duty")
    centre = _per_phase(centre, "centre")
    gains = _per_phase(gains, "gains")
    source_ohms = _positive(source_ohms, "source resistance")
    omega = 2 * math.pi * _positive(lo_hz, "LO frequency")
    current = 0j
    for phase in PHASES:
        d = _positive(duty[phase], f"duty of {phase}")
        series = 1 / (1 / _positive(conductance[phase], f"conductance of {phase}") + source_ohms)
        fundamental = math.sin(math.pi * d) / math.pi * cmath.exp(-1j * omega * _finite(centre[phase], f"centre of {phase}"))
        current += series * (d - fundamental * _complex(gains[phase], f"gain of {phase}"))
    return 1 - source_ohms * current


def path_phasors(gains):
    """I and Q phasors at the IF from the four node gains: I = H0 - H180 and Q = H90 - H270."""
    gains = _per_phase(gains, "gains")
    return gains["lo0"] - gains["lo180"], gains["lo90"] - gains["lo270"]


def sum_difference(i_phasor, q_phasor):
    """|Hi + Hq| and |Hi - Hq| with the Q path turned by 90 degrees, for equation 3.50."""
    return image.path_sum_difference(i_phasor, image.turned_q(q_phasor))


def rejection_db(i_phasor, q_phasor):
    return image.phasor_rejection_db(i_phasor, q_phasor)


def conversion_gain_db(i_phasor):
    """Voltage gain from the tone to the differential I output."""
    return 20 * math.log10(abs(_complex(i_phasor, "I")))


def trim_step_mrad(q_by_code):
    """Least phase step of the Q phasor between adjacent codes, in the direction of the whole range.

    It is positive when every step turns the same way as the range from the first code to the last, and
    negative when any step turns back.
    """
    codes = sorted(q_by_code)
    if len(codes) < 2 or codes != list(range(codes[0], codes[0] + len(codes))):
        raise ModelError("the trim steps need two or more adjacent codes")
    q = [_complex(q_by_code[code], f"Q at code {code}") for code in codes]
    if any(value == 0 for value in q):
        raise ModelError("a Q phasor is zero")
    steps = np.angle(np.array(q[1:]) / np.array(q[:-1]))
    whole = float(np.sum(steps))
    if whole == 0:
        raise ModelError("the trim does not turn the Q phasor")
    return 1e3 * float(np.min(steps * math.copysign(1, whole)))


def trim_search(conductance, duty, centre, admittance_i, admittance_q, source_ohms, lo_hz, mid_code):
    """Model the mixer at every Q-pair trim code and pick the code with the highest rejection.

    admittance_i maps lo0 and lo180 to their nodes' admittance at the IF; admittance_q maps each code to
    a dict of the same for lo90 and lo270. Returns a dict with the picked code, the rejection and the
    sum and difference magnitudes at the picked and the mid code, the I and Q phasors at every code and
    the least trim step.
    """
    if not isinstance(admittance_q, dict) or not admittance_q:
        raise ModelError("admittance_q must map trim codes to the Q nodes' admittances")
    if mid_code not in admittance_q:
        raise ModelError(f"admittance_q lacks the mid code {mid_code}")
    fixed = _per_phase(admittance_i, "admittance_i", I_PHASES)
    i_by_code, q_by_code, irr = {}, {}, {}
    for code, q_nodes in sorted(admittance_q.items()):
        admittance = dict(fixed, **_per_phase(q_nodes, f"admittance_q[{code}]", Q_PHASES))
        gains = node_gains(conductance, duty, centre, admittance, source_ohms, lo_hz)
        i_by_code[code], q_by_code[code] = path_phasors(gains)
        irr[code] = rejection_db(i_by_code[code], q_by_code[code])
    code = max(irr, key=irr.get)
    sum_picked, difference_picked = sum_difference(i_by_code[code], q_by_code[code])
    sum_mid, difference_mid = sum_difference(i_by_code[mid_code], q_by_code[mid_code])
    return {
        "code": code,
        "irr_db": irr[code],
        "irr_mid_db": irr[mid_code],
        "sum_picked": sum_picked,
        "difference_picked": difference_picked,
        "sum_mid": sum_mid,
        "difference_mid": difference_mid,
        "trim_step_mrad": trim_step_mrad(q_by_code),
        "irr_by_code": irr,
        "i_by_code": i_by_code,
        "q_by_code": q_by_code,
    }


def noise_lines(conductance, duty, admittance, source_ohms, if_hz=IF_HZ):
    """Elements and control lines of a .noise deck on the time-averaged model at the IF.

    Each IF node is driven from the input node through the source resistance and its switch, both scaled
    by 1/d so that they pass their time-averaged conductance, and is loaded by its admittance at the IF as
    a capacitor and a resistor. The source resistance is noiseless, since its noise is the amplifier's.
    The input vin drives the I pair in antiphase, so that the deck's gain is the I pair's; the caller
    divides the output noise (onoise_spectrum, at v(if0) - v(if180)) by the model's conversion gain.
    """
    conductance = _per_phase(conductance, "conductance")
    duty = _per_phase(duty, "duty")
    admittance = _per_phase(admittance, "admittance")
    omega = 2 * math.pi * _positive(if_hz, "IF")
    source_ohms = _positive(source_ohms, "source resistance")
    lines = [
        "vin in 0 dc 0 ac 1",
        "ein inb 0 in 0 -1",
    ]
    drive = {"lo0": "in", "lo90": "in", "lo180": "inb", "lo270": "inb"}
    for phase in PHASES:
        g = _positive(conductance[phase], f"conductance of {phase}")
        d = _positive(duty[phase], f"duty of {phase}")
        y = _complex(admittance[phase], f"admittance of {phase}")
        if y.imag <= 0 or y.real < 0:
            raise ModelError(f"admittance of {phase} is not a lossy capacitor: {y}")
        node = "if" + phase[2:]
        lines += [
            f"rsrc_{phase} {drive[phase]} s_{phase} {source_ohms / d:.6g} noisy=0",
            f"rsw_{phase} s_{phase} {node} {1 / (g * d):.6g}",
            f"c_{phase} {node} 0 {y.imag / omega:.6g}",
        ]
        if y.real > 0:
            lines.append(f"rloss_{phase} {node} 0 {1 / y.real:.6g}")
    lines += [
        ".control",
        f"noise v(if0,if180) vin lin 1 {if_hz:g} {if_hz:g}",
        "setplot noise1",
        "print onoise_spectrum",
        ".endc",
        ".end",
    ]
    return lines
