# RF measurements

import numpy as np
import skrf

# Boltzmann constant as ngspice has it (CODATA 2014), so that a source resistor's
# own noise cancels exactly against what .noise reports
BOLTZMANN = 1.38064852e-23
ZERO_CELSIUS = 273.15
T0_KELVIN = 290.0
REFERENCE_OHMS = 50.0

MID_CODE = 4
CODES = range(8)
MIN_PERIODS = 3
SAMPLES_PER_PERIOD = 4
IM3_MARGIN_DB = 20.0


def voltage_gain_db(v_out, v_emf):
    v_out = np.abs(np.asarray(v_out))
    half_emf = np.abs(np.asarray(v_emf)) / 2
    if np.any(half_emf == 0) or not np.all(np.isfinite(v_out)):
        raise ValueError("gain needs a finite output and a nonzero source EMF")
    return 20 * np.log10(v_out / half_emf)


# S-parameters and stability

def network(freq, s11, s12, s21, s22, z0=REFERENCE_OHMS):
    freq = np.atleast_1d(np.asarray(freq, dtype=float))
    s = np.empty((freq.size, 2, 2), dtype=complex)
    s[:, 0, 0] = s11
    s[:, 0, 1] = s12
    s[:, 1, 0] = s21
    s[:, 1, 1] = s22
    if not np.all(np.isfinite(s)):
        raise ValueError("S-parameters hold NaN or inf")
    return skrf.Network(frequency=skrf.Frequency.from_f(freq, unit="Hz"), s=s, z0=z0)


def rollett(net):
    s11 = net.s[:, 0, 0]
    s12 = net.s[:, 0, 1]
    s21 = net.s[:, 1, 0]
    s22 = net.s[:, 1, 1]
    delta = s11 * s22 - s12 * s21

    # Textbook K, infinite where the two-port is unilateral as in scikit-rf
    numerator = 1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2
    denominator = 2 * abs(s12 * s21)
    k_textbook = np.divide(
        numerator, denominator,
        out=np.full(numerator.shape, np.inf), where=denominator != 0,
    )

    k = np.asarray(net.stability, dtype=float).reshape(-1)
    if not np.allclose(k, k_textbook, rtol=1e-9, atol=1e-12):
        raise RuntimeError("scikit-rf stability factor disagrees with the textbook K")
    return k, np.abs(delta)


# Input impedance and resonance

def zin_from_s11(s11, z0=REFERENCE_OHMS):
    s11 = np.asarray(s11, dtype=complex)
    if np.any(s11 == 1):
        raise ValueError("S11 = 1 gives an open circuit, Zin is infinite")
    return z0 * (1 + s11) / (1 - s11)


def resonance_hz(freq, zin, near=2.44e9):
    freq = np.asarray(freq, dtype=float)
    zin = np.asarray(zin, dtype=complex)
    if freq.ndim != 1 or freq.shape != zin.shape or freq.size < 2:
        raise ValueError("freq and zin must be equal-length vectors of two points or more")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(zin))):
        raise ValueError("freq or zin holds NaN or inf")
    if np.any(np.diff(freq) <= 0):
        raise ValueError("freq must increase")

    # Series resonance, Im(Zin) rising through zero
    reactance = zin.imag
    rising = np.flatnonzero((reactance[:-1] < 0) & (reactance[1:] >= 0))
    if rising.size == 0:
        raise ValueError("Im(Zin) never rises through zero, no series resonance")
    lower = freq[rising]
    upper = freq[rising + 1]
    x_lower = reactance[rising]
    x_upper = reactance[rising + 1]
    crossings = lower - x_lower * (upper - lower) / (x_upper - x_lower)

    return float(crossings[np.argmin(abs(crossings - near))])


# Noise figure

def noise_figure_db(inoise_spectrum, rs, temp_c, source_noisy=True):
    vn = np.asarray(inoise_spectrum, dtype=float)
    if rs <= 0 or temp_c <= -ZERO_CELSIUS:
        raise ValueError("source resistance and absolute temperature must be positive")
    if not np.all(np.isfinite(vn)) or np.any(vn < 0):
        raise ValueError("input noise holds NaN, inf or negative values")

    t_die = temp_c + ZERO_CELSIUS
    source_die = 4 * BOLTZMANN * t_die * rs
    source_t0 = 4 * BOLTZMANN * T0_KELVIN * rs
    excess = vn ** 2 - source_die if source_noisy else vn ** 2

    # Allow rounding of a noiseless network, but nothing that looks like a wrong Rs or T
    if np.any(excess < -1e-9 * source_die):
        raise ValueError(
            "input noise is below the source resistor's own noise, check rs, temp_c and source_noisy"
        )
    excess = np.maximum(excess, 0)

    factor = 1 + excess / source_t0
    return 10 * np.log10(factor)


# Tones in transient waveforms

def _fit_tones(t, v, freqs, t_start, t_stop):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    freqs = np.asarray(freqs, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise ValueError("t and v must be equal-length vectors")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("t or v holds NaN or inf")
    if np.any(np.diff(t) < 0):
        raise ValueError("t must not decrease")
    if not t[0] <= t_start < t_stop <= t[-1]:
        raise ValueError(f"window {t_start:g} to {t_stop:g} s is not inside the waveform")

    if freqs.size == 0 or np.any(freqs <= 0):
        raise ValueError("every fitted tone needs a positive frequency")

    # Keep every tone, and DC, half a bin apart or more
    span = t_stop - t_start
    ordered = np.sort(np.append(freqs, 0.0))
    if np.any(np.diff(ordered) * span < 0.499):
        raise ValueError(f"window of {span:g} s is too short to separate the fitted tones")

    inside = (t >= t_start) & (t <= t_stop)
    t = t[inside]
    v = v[inside]
    if t.size < 2 * freqs.size + 1 or np.max(np.diff(t)) > 1 / (SAMPLES_PER_PERIOD * ordered[-1]):
        raise ValueError(
            f"time steps exceed a {SAMPLES_PER_PERIOD}th of the period at {ordered[-1]:g} Hz"
        )

    # Weight samples by their share of the window, as the trapezoid rule does
    step = np.diff(t)
    weight = np.zeros_like(t)
    weight[:-1] += step / 2
    weight[1:] += step / 2

    # Fit DC plus a cosine and sine per tone, all at once
    phase = 2 * np.pi * np.outer(t, freqs)
    design = np.column_stack([np.ones_like(t), np.cos(phase), np.sin(phase)])
    root = np.sqrt(weight)
    solution, *_ = np.linalg.lstsq(design * root[:, None], v * root, rcond=None)

    # Phasor c with v = Re(c exp(j w t)), so c = a - j b
    count = freqs.size
    return solution[1:count + 1] - 1j * solution[count + 1:]


def tone_phasor(t, v, f, t_start, t_stop, others=()):
    """Peak complex amplitude of the tone at f; tones listed in others are fitted alongside."""
    if f * (t_stop - t_start) < MIN_PERIODS:
        raise ValueError(f"window holds fewer than {MIN_PERIODS} periods at {f:g} Hz")
    phasors = _fit_tones(t, v, [f, *others], t_start, t_stop)
    return complex(phasors[0])


def _dbm(amplitude):
    power = np.abs(amplitude) ** 2 / (2 * REFERENCE_OHMS)
    return 10 * np.log10(power / 1e-3)


def two_tone_powers(t, v_out, f1, f2, t_start, t_stop):
    """Output powers in dBm (50 ohm) of the fundamentals and IM3 products, mean of both sides."""
    spacing = abs(f2 - f1)
    periods = (t_stop - t_start) * spacing
    if spacing == 0 or round(periods) < 1 or abs(periods - round(periods)) > 1e-3:
        raise ValueError(
            f"window holds {periods:.4f} periods of the tone spacing, a whole number is needed"
        )

    low, high = sorted((f1, f2))
    im3 = [2 * low - high, 2 * high - low]

    # Fit the products a weakly nonlinear stage makes, plus two empty probes
    # beside the IM3 products that show the numerical floor
    products = [
        high - low, low, high, *im3,
        3 * low - 2 * high, 3 * high - 2 * low,
        2 * low, low + high, 2 * high,
        3 * low, 2 * low + high, low + 2 * high, 3 * high,
    ]
    probes = [im3[0] - spacing / 2, im3[1] + spacing / 2]
    phasors = _fit_tones(t, v_out, products + probes, t_start, t_stop)
    fundamental = phasors[1:3]
    intermod = phasors[3:5]
    floor = np.max(np.abs(phasors[-2:]))

    if np.min(np.abs(intermod)) < floor * 10 ** (IM3_MARGIN_DB / 20):
        raise ValueError(
            f"IM3 ({_dbm(np.min(np.abs(intermod))):.1f} dBm) is not {IM3_MARGIN_DB:g} dB "
            f"above the numerical floor ({_dbm(floor):.1f} dBm)"
        )

    return {
        "fundamental_dbm": float(np.mean(_dbm(fundamental))),
        "im3_dbm": float(np.mean(_dbm(intermod))),
        "floor_dbm": float(_dbm(floor)),
    }


def iip3_dbm(t, v_out, f1, f2, p_avail_dbm, t_start, t_stop):
    powers = two_tone_powers(t, v_out, f1, f2, t_start, t_stop)
    return p_avail_dbm + (powers["fundamental_dbm"] - powers["im3_dbm"]) / 2


def short_step_share(t, step, t_start, t_stop, shortfall=0.9):
    """Share of the time steps inside the window that the solver cut below shortfall times the step."""
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size < 2 or not np.all(np.isfinite(t)):
        raise ValueError("t must be a finite vector of two points or more")
    if step <= 0 or not 0 < shortfall <= 1:
        raise ValueError("the step must be positive and the shortfall within 0 to 1")
    if not t[0] <= t_start < t_stop <= t[-1]:
        raise ValueError(f"window {t_start:g} to {t_stop:g} s is not inside the waveform")
    inside = t[(t >= t_start) & (t <= t_stop)]
    steps = np.diff(inside)
    if steps.size == 0:
        raise ValueError("the window holds no time step")
    if np.any(steps < 0):
        raise ValueError("t must not decrease")
    return float(np.mean(steps < shortfall * step))


def im3_slope(p_avail_dbm, p_im3_dbm):
    """Slope in dB/dB of IM3 output power against available input power, about 3 when weakly nonlinear."""
    p_avail_dbm = np.asarray(p_avail_dbm, dtype=float)
    p_im3_dbm = np.asarray(p_im3_dbm, dtype=float)
    if p_avail_dbm.shape != p_im3_dbm.shape or np.unique(p_avail_dbm).size < 2:
        raise ValueError("slope needs IM3 at two input levels or more")
    slope, _ = np.polyfit(p_avail_dbm, p_im3_dbm, 1)
    return float(slope)


# Trim code

def _magnitudes(s11_by_code):
    if not s11_by_code:
        raise ValueError("no trim codes given")
    magnitudes = {}
    for code, s11 in s11_by_code.items():
        if int(code) != code or int(code) not in CODES:
            raise ValueError(f"trim code {code!r} is outside 0 to 7")
        magnitude = abs(complex(s11))
        if not np.isfinite(magnitude):
            raise ValueError(f"S11 at code {code} is NaN or inf")
        magnitudes[int(code)] = magnitude
    return magnitudes


def pick_code(s11_by_code, mid=MID_CODE):
    magnitudes = _magnitudes(s11_by_code)

    # Lowest |S11|, an exact tie going to the code nearest mid, then the lower code
    return min(magnitudes, key=lambda code: (magnitudes[code], abs(code - mid), code))


def trim_report(s11_by_code, mid=MID_CODE):
    magnitudes = _magnitudes(s11_by_code)
    if mid not in magnitudes:
        raise ValueError(f"S11 at mid code {mid} is missing")
    code = pick_code(s11_by_code, mid)
    return {
        "code": code,
        "s11_mid_db": float(20 * np.log10(magnitudes[mid])),
        "s11_picked_db": float(20 * np.log10(magnitudes[code])),
    }
