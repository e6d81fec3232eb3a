# Parameter fit of the Verilog-A model

import math

import numpy as np

CODES = range(8)
FIT_BAND_HZ = (2.30e9, 2.58e9)
CENTRE_HZ = 2.44e9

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


def input_network(freq, zin_by_code, band=FIT_BAND_HZ, centre=CENTRE_HZ):
    """Fit Zin per code to R(C) + jwL + 1/(jwC) with one L and C = c0 plus a capacitance per bit."""
    freq = _vector(freq, "freq")
    if np.any(np.diff(freq) <= 0):
        raise ValueError("freq must increase")
    if sorted(zin_by_code) != list(CODES):
        raise ValueError(f"Zin is needed at codes 0 to 7, got {sorted(zin_by_code)}")
    inside = (freq >= band[0]) & (freq <= band[1])
    if inside.sum() < 3:
        raise ValueError(f"fewer than 3 points between {band[0]:g} and {band[1]:g} Hz")
    if not freq[0] <= centre <= freq[-1]:
        raise ValueError(f"the sweep does not reach {centre:g} Hz")

    # Solve X/w = L - 1/(C_k w^2) for L and every 1/C_k at once
    # Scale the unknowns to the centre, because w^2 near 2e20 leaves lstsq unable to see 1/C_k otherwise.
    omega = 2 * np.pi * freq[inside]
    w_centre = 2 * np.pi * centre
    rows, rhs = [], []
    for code in CODES:
        zin = _vector(zin_by_code[code], f"Zin at code {code}", complex_ok=True)
        if zin.shape != freq.shape:
            raise ValueError(f"Zin at code {code} has {zin.size} points, freq has {freq.size}")
        for w, reactance in zip(omega, zin[inside].imag):
            row = np.zeros(1 + len(CODES))
            row[0] = 1.0
            row[1 + code] = -(w_centre / w) ** 2
            rows.append(row)
            rhs.append(reactance * w_centre / w)
    solution, *_ = np.linalg.lstsq(np.array(rows), np.array(rhs), rcond=None)
    inductance = float(solution[0]) / w_centre
    elastance = solution[1:] * w_centre
    if inductance <= 0 or np.any(elastance <= 0):
        raise ValueError("Zin does not look like a series LC near the band: L or a C came out negative")
    caps = 1 / elastance

    # Split the capacitance into c0 and one step per bit
    design = np.array([[1.0, *code_bits(code)] for code in CODES])
    steps, *_ = np.linalg.lstsq(design, caps, rcond=None)
    c0, c_b2, c_b1, c_b0 = (float(value) for value in steps)
    if c0 <= 0 or min(c_b2, c_b1, c_b0) < 0:
        raise ValueError("the bank steps came out negative: a higher code must add capacitance")
    model_caps = design @ steps

    # Fit Re(Zin) at the centre as r_in (c0/C)^r_exp
    resistance = np.array([np.interp(centre, freq, np.asarray(zin_by_code[code]).real) for code in CODES])
    if np.any(resistance <= 0):
        raise ValueError("Re(Zin) at the centre is not positive at every code")
    slope, intercept = np.polyfit(np.log(c0 / model_caps), np.log(resistance), 1)

    return {
        "l_in": inductance,
        "c0": c0,
        "c_b2": c_b2,
        "c_b1": c_b1,
        "c_b0": c_b0,
        "r_in": float(math.exp(intercept)),
        "r_exp": float(slope),
        "caps": {code: float(caps[code]) for code in CODES},
        "cap_error": float(np.max(np.abs(model_caps / caps - 1))),
    }


def one_pole(low, high, f_high):
    """Gain and pole of a one-pole block from its magnitude well below the pole and at f_high."""
    low, high = abs(complex(low)), abs(complex(high))
    if not (np.isfinite(low) and np.isfinite(high)) or low == 0 or high == 0 or f_high <= 0:
        raise ValueError("a one-pole fit needs two finite, nonzero responses and a positive frequency")
    if high >= low:
        return low, NO_POLE_FACTOR * f_high
    return low, f_high / math.sqrt((low / high) ** 2 - 1)


def transconductance(i_x, v_gate):
    """Gm that turns the model's gate voltage into the stage's short-circuit current at x."""
    i_x, v_gate = complex(i_x), complex(v_gate)
    if not (np.isfinite(abs(i_x)) and np.isfinite(abs(v_gate))) or v_gate == 0:
        raise ValueError("the gate voltage is zero or a response is not finite")
    return abs(i_x / v_gate)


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


def gate_transfer(params, code, freq, source_ohms=50.0, pad_farads=100e-15, esd_ohms=1e6):
    """Gate voltage over source EMF in the model, with the bench's source and pad outside it."""
    bits = code_bits(code)
    capacitance = params["c0"] + sum(params[name] * bit for name, bit in zip(("c_b2", "c_b1", "c_b0"), bits))
    omega = 2 * np.pi * freq
    zin = (params["r_in"] * (params["c0"] / capacitance) ** params["r_exp"]
           + 1j * omega * params["l_in"] + 1 / (1j * omega * capacitance))
    shunt = 1 / (1j * omega * pad_farads + 1 / esd_ohms + 1 / zin)
    v_rfin = shunt / (source_ohms + shunt)
    return v_rfin / zin / (1j * omega * capacitance)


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
