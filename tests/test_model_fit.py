# Model parameter fit

import math

import numpy as np
import pytest

from sickle import model_fit

TRUE = {"l_in": 4.8e-9, "c0": 0.72e-12, "c_b2": 0.19e-12, "c_b1": 0.095e-12, "c_b0": 0.047e-12,
        "r_in": 64.0, "r_exp": 1.8}


def capacitance(params, code):
    bits = model_fit.code_bits(code)
    return params["c0"] + sum(params[name] * bit for name, bit in zip(("c_b2", "c_b1", "c_b0"), bits))


def network_zin(params, freq):
    # Build the series RLC that the model puts at rfin, one trace per code
    omega = 2 * np.pi * freq
    zin = {}
    for code in model_fit.CODES:
        c = capacitance(params, code)
        resistance = params["r_in"] * (params["c0"] / c) ** params["r_exp"]
        zin[code] = resistance + 1j * omega * params["l_in"] + 1 / (1j * omega * c)
    return zin


def test_input_network_known_answer():
    freq = np.linspace(2.0e9, 3.2e9, 49)
    found = model_fit.input_network(freq, network_zin(TRUE, freq))
    for name, value in TRUE.items():
        print(f"\n{name}: fitted {found[name]:.6g}, true {value:.6g}", end="")
        assert found[name] == pytest.approx(value, rel=1e-6)
    assert found["cap_error"] < 1e-9


def test_input_network_swapped_bits():
    # Give bit 0 the largest step, so that a swapped bit order shows up
    params = dict(TRUE, c_b2=0.047e-12, c_b0=0.19e-12)
    freq = np.linspace(2.0e9, 3.2e9, 49)
    found = model_fit.input_network(freq, network_zin(params, freq))
    print(f"\nc_b2 {found['c_b2']:.4g} F, c_b0 {found['c_b0']:.4g} F")
    assert found["c_b2"] == pytest.approx(0.047e-12, rel=1e-6)
    assert found["c_b0"] == pytest.approx(0.19e-12, rel=1e-6)


def test_input_network_missing_code():
    freq = np.linspace(2.0e9, 3.2e9, 49)
    zin = network_zin(TRUE, freq)
    del zin[5]
    with pytest.raises(ValueError, match="codes 0 to 7"):
        model_fit.input_network(freq, zin)


def test_input_network_garbled_trace():
    freq = np.linspace(2.0e9, 3.2e9, 49)
    zin = network_zin(TRUE, freq)
    zin[3] = zin[3].copy()
    zin[3][20] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        model_fit.input_network(freq, zin)


def test_input_network_shunt_tank_rejected():
    # A parallel tank has no series LC to fit
    freq = np.linspace(2.0e9, 3.2e9, 49)
    omega = 2 * np.pi * freq
    tank = 1 / (1 / 50.0 + 1 / (1j * omega * 1e-9) + 1j * omega * 4e-12)
    with pytest.raises(ValueError):
        model_fit.input_network(freq, {code: tank for code in model_fit.CODES})


def test_one_pole_known_answer():
    gain, pole = 180.0, 6e9

    def response(f):
        return gain / (1 + 1j * f / pole)

    found_gain, found_pole = model_fit.one_pole(response(1e6), response(2.44e9), 2.44e9)
    print(f"\ngain {found_gain:.4f}, pole {found_pole / 1e9:.4f} GHz")
    assert found_gain == pytest.approx(gain, rel=1e-6)
    assert found_pole == pytest.approx(pole, rel=1e-4)


def test_one_pole_zero_response_fails():
    with pytest.raises(ValueError):
        model_fit.one_pole(0.0, 1.0, 2.44e9)


def test_transconductance_known_answer():
    # Stage current of 20 mA for a gate voltage of 0.5 V
    gm = model_fit.transconductance(-20e-3 + 1e-3j, 0.5j)
    print(f"\ngm {gm * 1e3:.3f} mS")
    assert gm == pytest.approx(abs(-20e-3 + 1e-3j) / 0.5, rel=1e-12)


def test_transconductance_zero_gate_fails():
    with pytest.raises(ValueError):
        model_fit.transconductance(1e-3, 0.0)


def test_gate_transfer_series_resonance():
    # At the network's own resonance, with no pad, the gate sees Q times half the EMF
    params = dict(TRUE, r_exp=0.0, r_in=50.0)
    f0 = 1 / (2 * math.pi * math.sqrt(params["l_in"] * params["c0"]))
    transfer = model_fit.gate_transfer(params, 0, f0, pad_farads=1e-30, esd_ohms=1e30)
    expected = 1 / (2 * math.pi * f0 * params["c0"] * 100.0)
    print(f"\n|Vg/Vemf| {abs(transfer):.5f}, expected {expected:.5f}")
    assert abs(transfer) == pytest.approx(expected, rel=1e-9)


def test_gate_amplitude_at_iip3_cubic():
    # A cubic with its IIP3 at 0.2 V compresses by 1 - (A/0.2)^2 at amplitude A
    amplitude = 0.05
    compression = -20 * math.log10(1 - (amplitude / 0.2) ** 2)
    found = model_fit.gate_amplitude_at_iip3(compression, amplitude)
    print(f"\ncompression {compression:.4f} dB, IIP3 amplitude {found:.5f} V")
    assert found == pytest.approx(0.2, rel=1e-9)


@pytest.mark.parametrize("compression", [-0.1, 0.0, 7.0, float("nan")])
def test_gate_amplitude_rejects_expansion_and_garbage(compression):
    with pytest.raises(ValueError):
        model_fit.gate_amplitude_at_iip3(compression, 0.05)


def test_series_noise_known_answer():
    boltzmann = 1.38064852e-23
    source = 4 * boltzmann * 300.15 * 50
    vn, other, gain = 0.6e-9, 2e-9, 5.0
    out = math.sqrt((source + vn ** 2) * gain ** 2 + other ** 2)
    found = model_fit.series_noise(out, gain, 50.0, 27.0, other)
    print(f"\nvn {found * 1e9:.4f} nV/rtHz")
    assert found == pytest.approx(vn, rel=1e-6)


def test_series_noise_below_source_fails():
    with pytest.raises(ValueError, match="below"):
        model_fit.series_noise(1e-10, 5.0, 50.0, 27.0)


def test_p1db_of_a_cubic():
    # A cubic with IIP3 at 0 dBm compresses by 1 dB 9.64 dB below it
    levels = np.arange(-40.0, -3.0, 0.5)
    gains = 14.0 + 20 * np.log10(1 - 10 ** (levels / 10))
    found = model_fit.p1db_dbm(levels, gains)
    expected = 10 * math.log10(1 - 10 ** (-1 / 20))
    print(f"\nP1dB {found:.3f} dBm, exact {expected:.3f} dBm")
    assert found == pytest.approx(expected, abs=0.02)


def test_p1db_without_compression_fails():
    levels = np.arange(-40.0, -20.0, 2.0)
    with pytest.raises(ValueError, match="falls by only"):
        model_fit.p1db_dbm(levels, np.full(levels.shape, 14.0))


def test_p1db_reversed_levels_fail():
    levels = np.arange(0.0, -40.0, -2.0)
    with pytest.raises(ValueError, match="increase"):
        model_fit.p1db_dbm(levels, 14.0 - np.linspace(0, 3, levels.size))
