# Image rejection of the quadrature mixer

import math

import numpy as np

MIN_SHARE = 0.25
STEPS_PER_LO = 8


class ImageError(ValueError):
    pass


def finite_complex(value, name):
    try:
        number = complex(value)
    except (TypeError, ValueError):
        raise ImageError(f"{name} is not a phasor: {value!r}") from None
    if not (math.isfinite(number.real) and math.isfinite(number.imag)):
        raise ImageError(f"{name} is not finite: {number}")
    return number


def sideband_terms(i_phasor, q_phasor, below=False):
    """Wanted and image terms of one tone at LO + IF (or LO - IF if below), from the I and Q phasors at the IF.

    The Q phases lag the I phases by a quarter LO period, so an ideal mixer gives Q = jI for a tone above
    the LO and Q = -jI for one below it. A receiver that wants the tone below the LO swaps the two terms.
    """
    i = finite_complex(i_phasor, "I")
    q = finite_complex(q_phasor, "Q")
    upper, lower = (i - 1j * q) / 2, (i + 1j * q) / 2
    return (lower, upper) if below else (upper, lower)


def rejection_db(wanted, image):
    wanted, image = abs(complex(wanted)), abs(complex(image))
    if wanted == 0:
        raise ImageError("the wanted term is zero")
    if image == 0:
        raise ImageError("the image term is zero, so the rejection is unbounded")
    return 20 * math.log10(wanted / image)


def phasor_rejection_db(i_phasor, q_phasor, below=False):
    """Image rejection from the I and Q phasors of one tone at LO + IF (or LO - IF if below)."""
    return rejection_db(*sideband_terms(i_phasor, q_phasor, below))


def path_sum_difference(h_i, h_q):
    """|Hi + Hq| and |Hi - Hq|, with the Q path's gain already turned by 90 degrees (Stenman, equation 3.44)."""
    h_i = finite_complex(h_i, "Hi")
    h_q = finite_complex(h_q, "Hq")
    return abs(h_i + h_q), abs(h_i - h_q)


def path_rejection_db(h_i, h_q):
    return rejection_db(*path_sum_difference(h_i, h_q))


def turned_q(q_phasor):
    """The Q phasor turned by 90 degrees, so that it adds to the I phasor for a tone above the LO."""
    return -1j * finite_complex(q_phasor, "Q")


def worst_case_db(sums, differences):
    """Equation 3.50 of Stenman: (E(sum) - 3 D(sum)) / (E(diff) + 3 D(diff)) on magnitudes over the samples."""
    sums = np.asarray(sums, dtype=float)
    differences = np.asarray(differences, dtype=float)
    if sums.ndim != 1 or sums.shape != differences.shape:
        raise ImageError("sums and differences must be two lists of the same length")
    if len(sums) < 2:
        raise ImageError("equation 3.50 needs two samples or more")
    if not (np.all(np.isfinite(sums)) and np.all(np.isfinite(differences))):
        raise ImageError("a sum or difference is not finite")
    if np.any(sums < 0) or np.any(differences < 0):
        raise ImageError("sums and differences are magnitudes, so none may be negative")
    wanted = sums.mean() - 3 * sums.std(ddof=1)
    image = differences.mean() + 3 * differences.std(ddof=1)
    if wanted <= 0:
        raise ImageError("the mean of the sums less three deviations is not positive")
    return 20 * math.log10(wanted / image)


def window_phasor(t, v, f, t_start, t_stop, lo_hz):
    """Peak complex amplitude of the tone at f, with v = Re(c exp(j w t)), fitted with DC over a window.

    The window may hold part of a period at f, but must hold whole LO periods. Each LO period is averaged
    first, which removes the LO ripple and its harmonics exactly, and the tone and DC are then fitted to
    the averages, with the average's own loss at f taken out.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise ImageError("t and v must be equal-length vectors of two points or more")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ImageError("t or v holds NaN or inf")
    if np.any(np.diff(t) < 0):
        raise ImageError("t must not decrease")
    if not t[0] <= t_start < t_stop <= t[-1]:
        raise ImageError(f"window {t_start:g} to {t_stop:g} s is not inside the waveform")
    if lo_hz <= 0 or f <= 0:
        raise ImageError("the LO and the fitted tone need a positive frequency")

    # Hold whole LO periods and a quarter period of the tone or more
    span = t_stop - t_start
    periods = span * lo_hz
    count = round(periods)
    if abs(periods - count) > 1e-6 * periods:
        raise ImageError(f"window holds {periods:.6f} LO periods, a whole number is needed")
    if span * f < MIN_SHARE:
        raise ImageError(f"window holds {span * f:.3f} periods at {f:g} Hz, less than {MIN_SHARE}")
    inside = (t >= t_start) & (t <= t_stop)
    if np.max(np.diff(t[inside])) > 1 / (STEPS_PER_LO * lo_hz):
        raise ImageError(f"time steps exceed a {STEPS_PER_LO}th of the LO period")

    # Average each LO period from the running trapezoid integral
    integral = np.concatenate([[0.0], np.cumsum(np.diff(t) * (v[1:] + v[:-1]) / 2)])
    bounds = t_start + np.arange(count + 1) * span / count
    period = span / count
    means = np.diff(np.interp(bounds, t, integral)) / period
    centres = bounds[:-1] + period / 2 - t_start

    # Fit DC plus the tone to the averages, timed from the window's start for conditioning
    phase = 2 * np.pi * f * centres
    design = np.column_stack([np.ones_like(centres), np.cos(phase), np.sin(phase)])
    solution, *_ = np.linalg.lstsq(design, means, rcond=None)
    loss = np.sinc(f * period)
    local = (solution[1] - 1j * solution[2]) / loss
    return complex(local * np.exp(-2j * np.pi * f * t_start))
