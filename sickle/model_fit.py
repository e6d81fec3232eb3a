# Parameter fit of the Verilog-A model

import math

import numpy as np
from scipy import optimize

CODES = range(8)
FIT_BAND_HZ = (2.0e9, 3.2e9)
CENTRE_HZ = 2.44e9

# Largest rms misfit of the gate network, relative to the admittance at each point
GATE_FIT_LIMIT = 0.05

# A block with no pole in reach is given one this far above the frequency it was measured at
NO_POLE_FACTOR = 100.0


def _vector(values, name, complex_ok=False):
    array = np.asarray(values, dtype=complex if complex_ok else float)
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name} must be a non-empty vector")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds NaN or inf")
    return array


def code_bits(code):
    return [(code >> 2) & 1, (code >> 1) & 1, code & 1]


def _check_sweep(freq, z_by_code, band, centre, name):
    freq = _vector(freq, "freq")
    if np.any(np.diff(freq) <= 0):
        raise ValueError("freq must increase")
    if sorted(z_by_code) != list(CODES):
        raise ValueError(f"{name} is needed at codes 0 to 7, got {sorted(z_by_code)}")
    inside = (freq >= band[0]) & (freq <= band[1])
    if inside.sum() < 3:
        raise ValueError(f"fewer than 3 points between {band[0]:g} and {band[1]:g} Hz")
    if not freq[0] <= centre <= freq[-1]:
        raise ValueError(f"the sweep does not reach {centre:g} Hz")
    traces = {}
    for code in CODES:
        trace = _vector(z_by_code[code], f"{name} at code {code}", complex_ok=True)
        if trace.shape != freq.shape:
            raise ValueError(f"{name} at code {code} has {trace.size} points, freq has {freq.size}")
        traces[code] = trace
    return freq, inside, traces


def input_parts(freq, v_emf, v_rfin, v_gate, source_ohms=50.0, pad_farads=100e-15, esd_ohms=1e6):
    """Series impedance from rfin to the gate and shunt impedance from the gate to ground, from one AC run.

    The source, pad and ESD path sit outside the amplifier, so the current into rfin is what the source
    gives less what the pad and ESD path take.
    """
    freq = _vector(freq, "freq")
    v_emf, v_rfin, v_gate = (_vector(values, name, complex_ok=True) for values, name in
                             ((v_emf, "v_emf"), (v_rfin, "v_rfin"), (v_gate, "v_gate")))
    if not v_emf.shape == v_rfin.shape == v_gate.shape == freq.shape:
        raise ValueError("freq and the three voltages must be equal-length vectors")
    if np.any(freq <= 0) or source_ohms <= 0:
        raise ValueError("frequencies and the source resistance must be positive")
    omega = 2 * np.pi * freq
    current = (v_emf - v_rfin) / source_ohms - v_rfin * (1j * omega * pad_farads + 1 / esd_ohms)
    if np.any(np.abs(current) == 0):
        raise ValueError("no current flows into rfin")
    return (v_rfin - v_gate) / current, v_gate / current


def series_branch(freq, z_by_code, band=FIT_BAND_HZ, centre=CENTRE_HZ):
    """Fit one R + jwL + 1/(jwC) to the series impedance from rfin to the gate, over every code at once."""
    freq, inside, traces = _check_sweep(freq, z_by_code, band, centre, "the series impedance")

    # Solve X/w = L - 1/(C w^2), scaled to the centre as in gate_network
    omega = 2 * np.pi * freq[inside]
    w_centre = 2 * np.pi * centre
    rows = np.column_stack([np.ones_like(omega), -(w_centre / omega) ** 2])
    design = np.vstack([rows] * len(CODES))
    rhs = np.concatenate([traces[code][inside].imag * w_centre / omega for code in CODES])
    solution, *_ = np.linalg.lstsq(design, rhs, rcond=None)
    inductance = float(solution[0]) / w_centre
    elastance = float(solution[1]) * w_centre
    if inductance <= 0 or elastance <= 0:
        raise ValueError("the series impedance does not look like a series LC: L or C came out negative")
    resistance = float(np.mean([np.interp(centre, freq, traces[code].real) for code in CODES]))
    if resistance <= 0:
        raise ValueError("the series resistance at the centre is not positive")
    fitted = resistance + 1j * omega * inductance + elastance / (1j * omega)
    error = max(float(np.max(np.abs(fitted - traces[code][inside]) / np.abs(traces[code][inside])))
                for code in CODES)
    return {"r_s": resistance, "l_s": inductance, "c_s": 1 / elastance, "series_error": error}


def _gate_admittance(values, bits, omega):
    c0, c_b2, c_b1, c_b0, r_m, l_m, c_m = values
    bank = (c0 + bits @ np.array([c_b2, c_b1, c_b0])) * 1e-12
    branch = r_m + 1j * omega * l_m * 1e-9 + 1 / (1j * omega * c_m * 1e-12)
    return 1j * omega * bank + 1 / branch


def gate_network(freq, z_by_code, band=FIT_BAND_HZ, centre=CENTRE_HZ):
    """Fit the gate's shunt impedance at every code to the bank in parallel with the input devices' branch.

    The bank is c0 plus a step for each bit, straight to ground; the devices are one series R, L and C,
    the same at every code. The fit works in pF, nH and ohm and weighs each point by its own magnitude.
    """
    freq, inside, traces = _check_sweep(freq, z_by_code, band, centre, "the gate impedance")
    omega = 2 * np.pi * freq[inside]
    bits = np.array([code_bits(code) for code in CODES], dtype=float)
    admittance = {}
    for code in CODES:
        if np.any(traces[code] == 0):
            raise ValueError(f"the gate impedance at code {code} is zero")
        admittance[code] = 1 / traces[code][inside]

    # Start from the capacitance each code shows at the centre, half of it in the bank
    w_centre = 2 * np.pi * centre
    at_centre = np.array([np.interp(centre, freq, (1 / traces[code]).imag) / w_centre for code in CODES]) * 1e12
    design = np.column_stack([np.ones(len(CODES)), bits])
    steps, *_ = np.linalg.lstsq(design, at_centre, rcond=None)
    if steps[0] <= 0:
        raise ValueError("the gate impedance does not look capacitive at the centre")
    start = [steps[0] / 2, *np.clip(steps[1:], 1e-3, None), 100.0, 2.0, steps[0] / 2]

    def residuals(values):
        parts = []
        for code in CODES:
            error = (_gate_admittance(values, bits[code], omega) - admittance[code]) / np.abs(admittance[code])
            parts += [error.real, error.imag]
        return np.concatenate(parts)

    result = optimize.least_squares(residuals, start, bounds=(1e-6, np.inf), x_scale="jac")
    if not result.success:
        raise ValueError(f"the gate network fit did not converge: {result.message}")
    c0, c_b2, c_b1, c_b0, r_m, l_m, c_m = (float(value) for value in result.x)
    error = float(np.sqrt(np.mean(result.fun ** 2)))
    if error > GATE_FIT_LIMIT:
        raise ValueError(f"the gate network misses the gate impedance by {100 * error:.1f}% rms")
    return {
        "c0": c0 * 1e-12,
        "c_b2": c_b2 * 1e-12,
        "c_b1": c_b1 * 1e-12,
        "c_b0": c_b0 * 1e-12,
        "r_m": r_m,
        "l_m": l_m * 1e-9,
        "c_m": c_m * 1e-12,
        "gate_error": error,
    }


def one_pole(freq, response, band):
    """Gain and pole of a one-pole block, a / sqrt(1 + (f/fp)^2) fitted to its magnitude over the band.

    1/|H|^2 is a straight line in f^2, so the fit is a linear least-squares one. A block whose magnitude
    does not fall over the band is given a pole far above it.
    """
    freq = _vector(freq, "freq")
    response = _vector(response, "response", complex_ok=True)
    if response.shape != freq.shape:
        raise ValueError(f"the response has {response.size} points, freq has {freq.size}")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise ValueError("freq must be positive and increase")
    inside = (freq >= band[0]) & (freq <= band[1])
    if inside.sum() < 3:
        raise ValueError(f"fewer than 3 points between {band[0]:g} and {band[1]:g} Hz")
    magnitude = np.abs(response[inside])
    if np.any(magnitude == 0):
        raise ValueError("the response is zero inside the band")
    f_squared = freq[inside] ** 2
    slope, intercept = np.polyfit(f_squared, 1 / magnitude ** 2, 1)
    if intercept <= 0:
        raise ValueError("the response rises too steeply over the band for one pole")
    gain = 1 / math.sqrt(intercept)
    if slope <= 0:
        return gain, NO_POLE_FACTOR * float(freq[inside][-1])
    return gain, math.sqrt(intercept / slope)


def one_pole_response(freq, gain, pole):
    return gain / (1 + 1j * np.asarray(freq, dtype=float) / pole)


def transadmittance(freq, i_x, v_gate):
    """Stage current into x held at AC ground over the gate voltage that the stage itself sees."""
    freq = _vector(freq, "freq")
    i_x = _vector(i_x, "i_x", complex_ok=True)
    v_gate = _vector(v_gate, "v_gate", complex_ok=True)
    if not i_x.shape == v_gate.shape == freq.shape:
        raise ValueError("freq, i_x and v_gate must be equal-length vectors")
    if np.any(v_gate == 0):
        raise ValueError("the gate voltage is zero")
    return i_x / v_gate


def gate_amplitude_at_iip3(compression_db, gate_amplitude):
    """Gate amplitude at IIP3 of a cubic stage, from its one-tone gain compression at a known amplitude."""
    if not 0 < compression_db < 6 or gate_amplitude <= 0:
        raise ValueError(f"a compression of {compression_db:g} dB is outside the cubic range (0 to 6 dB)")
    ratio = 10 ** (-compression_db / 20)
    return gate_amplitude / math.sqrt(1 - ratio)


def series_noise(out_noise, gain, source_ohms, temp_c, other_noise=0.0):
    """Input voltage noise density that makes up the output noise left after the source and other sources."""
    boltzmann = 1.38064852e-23
    if gain <= 0 or source_ohms <= 0 or out_noise < 0 or other_noise < 0:
        raise ValueError("gain and source resistance must be positive, noise densities not negative")
    source = 4 * boltzmann * (temp_c + 273.15) * source_ohms
    excess = (out_noise ** 2 - other_noise ** 2) / gain ** 2 - source
    if excess < -1e-6 * source:
        raise ValueError("the output noise is below what the source alone makes")
    return math.sqrt(max(excess, 0.0))


def code_capacitance(params, code):
    return params["c0"] + sum(params[name] * bit for name, bit in zip(("c_b2", "c_b1", "c_b0"), code_bits(code)))


def input_impedance(params, code, freq):
    """The model's series and shunt impedances at the code, the shunt with its DC path."""
    omega = 2 * np.pi * np.asarray(freq, dtype=float)
    series = params["r_s"] + 1j * omega * params["l_s"] + 1 / (1j * omega * params["c_s"])
    branch = params["r_m"] + 1j * omega * params["l_m"] + 1 / (1j * omega * params["c_m"])
    admittance = 1j * omega * code_capacitance(params, code) + 1 / branch + 1 / params["r_dc"]
    return series, 1 / admittance


def gate_transfer(params, code, freq, source_ohms=50.0, pad_farads=100e-15, esd_ohms=1e6):
    """Gate voltage over source EMF in the model, with the bench's source and pad outside it."""
    omega = 2 * np.pi * np.asarray(freq, dtype=float)
    series, shunt = input_impedance(params, code, freq)
    zin = series + shunt
    outside = 1 / (1j * omega * pad_farads + 1 / esd_ohms + 1 / zin)
    v_rfin = outside / (source_ohms + outside)
    return v_rfin * shunt / zin


def p1db_dbm(levels_dbm, gains_db):
    """Input power at which the gain has fallen 1 dB below its value at the lowest level."""
    levels = _vector(levels_dbm, "levels")
    gains = _vector(gains_db, "gains")
    if levels.shape != gains.shape or levels.size < 3:
        raise ValueError("levels and gains must be equal-length vectors of three points or more")
    if np.any(np.diff(levels) <= 0):
        raise ValueError("levels must increase")
    drop = gains[0] - gains
    beyond = np.flatnonzero(drop >= 1.0)
    if beyond.size == 0:
        raise ValueError(f"the gain falls by only {drop.max():.2f} dB over the sweep")
    upper = beyond[0]
    lower = upper - 1
    return float(levels[lower] + (1.0 - drop[lower]) * (levels[upper] - levels[lower]) / (drop[upper] - drop[lower]))
