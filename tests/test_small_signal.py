# Resonance, stability, gain and noise formulas

import math

import numpy as np
import pytest
from scipy.optimize import brentq

from sickle import rf

Z0 = 50.0
BOLTZMANN = 1.38064852e-23


def series_rlc(freq, resistance, inductance, capacitance):
    w = 2 * np.pi * np.asarray(freq)
    return resistance + 1j * w * inductance + 1 / (1j * w * capacitance)


def lossy_tank(freq, resistance, inductance, capacitance):
    w = 2 * np.pi * np.asarray(freq)
    return 1 / (1 / resistance + 1 / (1j * w * inductance) + 1j * w * capacitance)


def test_resonance_of_series_rlc():
    inductance, capacitance = 4.7e-9, 0.9e-12
    f0 = 1 / (2 * math.pi * math.sqrt(inductance * capacitance))
    freq = np.arange(1.5e9, 3.5e9, 10e6)
    zin = series_rlc(freq, 20.0, inductance, capacitance)
    s11 = (zin - Z0) / (zin + Z0)

    # Go through S11 as a bench would
    found = rf.resonance_hz(freq, rf.zin_from_s11(s11))
    print(f"\nseries RLC resonance {found / 1e9:.6f} GHz, exact {f0 / 1e9:.6f} GHz")
    assert np.min(abs(freq - f0)) > 1e6
    assert abs(found - f0) < 100e3


def test_resonance_picks_rising_crossing_nearest():
    def impedance(freq):
        return series_rlc(freq, 10.0, 3e-9, 2.0e-12) + lossy_tank(freq, 300.0, 1.5e-9, 2.5e-12)

    # Find every zero of the exact reactance for reference
    grid = np.linspace(0.5e9, 6e9, 20001)
    reactance = np.imag(impedance(grid))
    edges = np.flatnonzero(np.sign(reactance[:-1]) != np.sign(reactance[1:]))
    roots = [brentq(lambda f: np.imag(impedance(f)), grid[i], grid[i + 1], xtol=1.0) for i in edges]
    rising = [root for root, i in zip(roots, edges) if reactance[i] < 0]
    falling = [root for root, i in zip(roots, edges) if reactance[i] > 0]
    print(f"\nrising crossings {[f'{r / 1e9:.4f}' for r in rising]} GHz, "
          f"falling {[f'{f / 1e9:.4f}' for f in falling]} GHz")
    assert len(rising) == 2 and len(falling) == 1

    freq = np.arange(0.5e9, 6e9, 5e6)
    zin = impedance(freq)
    # Asking near the falling crossing must still give a rising one
    beside_falling = min(rising, key=lambda root: abs(root - falling[0]))
    for near, expected in [(1e9, rising[0]), (falling[0], beside_falling), (6e9, rising[1])]:
        found = rf.resonance_hz(freq, zin, near=near)
        print(f"near {near / 1e9:.4f} GHz: found {found / 1e9:.6f} GHz, expected {expected / 1e9:.6f} GHz")
        assert abs(found - expected) < 200e3


def test_resonance_refuses_bad_input():
    freq = np.linspace(1e9, 2e9, 11)

    print("\nno rising crossing, a falling one, NaN and a decreasing grid must be refused")
    with pytest.raises(ValueError, match="no series resonance"):
        rf.resonance_hz(freq, 50 - 1j * freq / 1e8)
    with pytest.raises(ValueError, match="no series resonance"):
        rf.resonance_hz(freq, 50 - 1j * (freq - 1.5e9))
    zin = 50 + 1j * (freq - 1.5e9)
    zin[3] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        rf.resonance_hz(freq, zin)
    with pytest.raises(ValueError, match="increase"):
        rf.resonance_hz(freq[::-1], 50 + 1j * (freq - 1.5e9))


def textbook_k(s11, s12, s21, s22):
    delta = s11 * s22 - s12 * s21
    return (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2) / (2 * abs(s12 * s21)), abs(delta)


def test_rollett_on_pad_and_transistor():
    freq = np.array([1e9, 2.44e9])

    # Use a matched 10 dB pad, stable with K = (1 + 1/L^2) L / 2
    loss = 10.0
    through = 1 / math.sqrt(loss)
    k, delta = rf.rollett(rf.network(freq, 0, through, through, 0))
    print(f"\n10 dB pad: K {k[0]:.6f}, |delta| {delta[0]:.6f}")
    assert np.allclose(k, (1 + loss ** -2) * loss / 2)
    assert np.allclose(delta, 1 / loss)

    # Use transistor-like values with K below 1
    s11 = 0.8 * np.exp(-1j * np.radians(60))
    s21 = 4.0 * np.exp(1j * np.radians(120))
    s12 = 0.1 * np.exp(1j * np.radians(40))
    s22 = 0.6 * np.exp(-1j * np.radians(30))
    expected_k, expected_delta = textbook_k(s11, s12, s21, s22)
    swapped_k, _ = textbook_k(s11, -s12, s21, s22)
    k, delta = rf.rollett(rf.network(freq, s11, s12, s21, s22))
    print(f"transistor: K {k[0]:.6f}, |delta| {delta[0]:.6f}, textbook {expected_k:.6f} "
          f"and {expected_delta:.6f}, with the sign of S12 S21 swapped {swapped_k:.6f}")
    assert expected_k < 1 and abs(swapped_k - expected_k) > 0.1
    assert np.allclose(k, expected_k, rtol=1e-12)
    assert np.allclose(delta, expected_delta, rtol=1e-12)

    # A unilateral two-port has an infinite K
    k, _ = rf.rollett(rf.network(freq, 0.3, 0, 2.0, 0.2))
    print(f"unilateral: K {k[0]}")
    assert np.all(np.isinf(k)) and np.all(k > 0)


def test_zin_from_s11():
    print("\nZin of a short, a match and 100 ohm")
    assert rf.zin_from_s11(-1) == pytest.approx(0)
    assert rf.zin_from_s11(0) == pytest.approx(Z0)
    assert rf.zin_from_s11(1 / 3) == pytest.approx(100)
    assert rf.zin_from_s11(1j) == pytest.approx(1j * Z0)
    with pytest.raises(ValueError, match="open"):
        rf.zin_from_s11(1)


def test_voltage_gain():
    # Put the output at half, one and twice half the EMF
    v_emf = np.array([2.0, 2.0 * np.exp(0.5j), 0.2])
    v_out = np.array([1.0, -2.0j, 0.05])

    gain = rf.voltage_gain_db(v_out, v_emf)
    print(f"\ngain {gain} dB")
    assert np.allclose(gain, [0.0, 20 * math.log10(2), 20 * math.log10(0.5)])
    with pytest.raises(ValueError, match="nonzero"):
        rf.voltage_gain_db(1.0, 0.0)


def test_noise_figure_formula():
    rs = 50.0
    t0 = 290.0
    temp_c = t0 - 273.15

    # Double the source noise at 290 K for a 3 dB noise figure
    vn = math.sqrt(2 * 4 * BOLTZMANN * t0 * rs)
    nf = rf.noise_figure_db(vn, rs, temp_c)
    print(f"\nNF with twice the source noise at 290 K {nf:.6f} dB")
    assert nf == pytest.approx(10 * math.log10(2), abs=1e-6)

    # Put the die at 85 C and the amplifier noise at 290 K
    t_die = 85 + 273.15
    vn = math.sqrt(4 * BOLTZMANN * (t_die + t0) * rs)
    nf = rf.noise_figure_db(vn, rs, 85)
    print(f"NF with the source at 85 C and 290 K of excess noise {nf:.6f} dB")
    assert nf == pytest.approx(10 * math.log10(2), abs=1e-6)

    # Without source noise the whole input noise is excess
    vn = math.sqrt(4 * BOLTZMANN * t0 * rs)
    nf = rf.noise_figure_db(vn, rs, 85, source_noisy=False)
    print(f"NF with a noiseless source {nf:.6f} dB")
    assert nf == pytest.approx(10 * math.log10(2), abs=1e-6)

    # A noiseless network reads 0 dB
    vn = math.sqrt(4 * BOLTZMANN * t_die * rs)
    assert rf.noise_figure_db(vn, rs, 85) == pytest.approx(0, abs=1e-9)

    print("input noise below the source's own and NaN must be refused")
    with pytest.raises(ValueError, match="below the source"):
        rf.noise_figure_db(0.9 * vn, rs, 85)
    with pytest.raises(ValueError, match="NaN"):
        rf.noise_figure_db([vn, float("nan")], rs, 85)
