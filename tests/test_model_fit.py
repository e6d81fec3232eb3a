# Model parameter fit

import math

import numpy as np
import pytest

from sickle import model_fit

TRUE = {"c0": 0.40e-12, "c_b2": 0.20e-12, "c_b1": 0.10e-12, "c_b0": 0.05e-12,
        "r_m": 195.0, "l_m": 3.1e-9, "c_m": 0.57e-12}
SERIES = {"r_s": 9.5, "l_s": 6.0e-9, "c_s": 5.0e-12}
FREQ = np.linspace(2.0e9, 3.2e9, 61)


def capacitance(params, code):
    bits = model_fit.code_bits(code)
    return params["c0"] + sum(params[name] * bit for name, bit in zip(("c_b2", "c_b1", "c_b0"), bits))


def network_zin(params, freq):
    # Build the bank beside the devices' series RLC, one trace per code
    omega = 2 * np.pi * freq
    branch = params["r_m"] + 1j * omega * params["l_m"] + 1 / (1j * omega * params["c_m"])
    return {code: 1 / (1j * omega * capacitance(params, code) + 1 / branch) for code in model_fit.CODES}


def series_z(freq, params=SERIES):
    omega = 2 * np.pi * freq
    return params["r_s"] + 1j * omega * params["l_s"] + 1 / (1j * omega * params["c_s"])


def bench_voltages(freq, z_series, z_shunt, pad=100e-15, esd=1e6, rs=50.0):
    # Drive the series and shunt parts from a 1 V EMF through 50 ohm, with the pad at rfin
    omega = 2 * np.pi * freq
    zin = z_series + z_shunt
    outside = 1 / (1j * omega * pad + 1 / esd + 1 / zin)
    v_rfin = outside / (rs + outside)
    return np.ones_like(v_rfin), v_rfin, v_rfin * z_shunt / zin


def test_gate_network_known_answer():
    freq = np.linspace(2.0e9, 3.2e9, 49)
    found = model_fit.gate_network(freq, network_zin(TRUE, freq))
    for name, value in TRUE.items():
        print(f"\n{name}: fitted {found[name]:.6g}, true {value:.6g}", end="")
        assert found[name] == pytest.approx(value, rel=1e-5)
    assert found["gate_error"] < 1e-6


def test_gate_network_swapped_bits():
    # Give bit 0 the largest step, so that a swapped bit order shows up
    params = dict(TRUE, c_b2=0.05e-12, c_b0=0.20e-12)
    freq = np.linspace(2.0e9, 3.2e9, 49)
    found = model_fit.gate_network(freq, network_zin(params, freq))
    print(f"\nc_b2 {found['c_b2']:.4g} F, c_b0 {found['c_b0']:.4g} F")
    assert found["c_b2"] == pytest.approx(0.05e-12, rel=1e-5)
    assert found["c_b0"] == pytest.approx(0.20e-12, rel=1e-5)


def test_gate_network_missing_code():
    freq = np.linspace(2.0e9, 3.2e9, 49)
    zin = network_zin(TRUE, freq)
    del zin[5]
    with pytest.raises(ValueError, match="codes 0 to 7"):
        model_fit.gate_network(freq, zin)


def test_gate_network_garbled_trace():
    freq = np.linspace(2.0e9, 3.2e9, 49)
    zin = network_zin(TRUE, freq)
    zin[3] = zin[3].copy()
    zin[3][20] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        model_fit.gate_network(freq, zin)


def test_gate_network_shunt_tank_rejected():
    # A parallel tank has no series LC to fit
    freq = np.linspace(2.0e9, 3.2e9, 49)
    omega = 2 * np.pi * freq
    tank = 1 / (1 / 50.0 + 1 / (1j * omega * 1e-9) + 1j * omega * 4e-12)
    with pytest.raises(ValueError):
        model_fit.gate_network(freq, {code: tank for code in model_fit.CODES})


def test_input_parts_recover_both_parts():
    shunt = network_zin(TRUE, FREQ)[5]
    series = series_z(FREQ)
    v_emf, v_rfin, v_gate = bench_voltages(FREQ, series, shunt)
    found_series, found_shunt = model_fit.input_parts(FREQ, v_emf, v_rfin, v_gate)
    print(f"\nworst error: series {np.max(np.abs(found_series / series - 1)):.2e}, "
          f"shunt {np.max(np.abs(found_shunt / shunt - 1)):.2e}")
    assert np.allclose(found_series, series, rtol=1e-9)
    assert np.allclose(found_shunt, shunt, rtol=1e-9)


def test_input_parts_without_pad_correction_is_off():
    # Leaving the 100 fF pad out of the current must show in the series part
    shunt = network_zin(TRUE, FREQ)[5]
    series = series_z(FREQ)
    v_emf, v_rfin, v_gate = bench_voltages(FREQ, series, shunt)
    found_series, _ = model_fit.input_parts(FREQ, v_emf, v_rfin, v_gate, pad_farads=0.0)
    error = np.max(np.abs(found_series / series - 1))
    print(f"\nseries error with the pad left out {error:.3f}")
    assert error > 0.05


def test_input_parts_garbled_and_short_inputs_fail():
    shunt = network_zin(TRUE, FREQ)[5]
    v_emf, v_rfin, v_gate = bench_voltages(FREQ, series_z(FREQ), shunt)
    garbled = v_gate.copy()
    garbled[7] = np.inf
    with pytest.raises(ValueError, match="NaN or inf"):
        model_fit.input_parts(FREQ, v_emf, v_rfin, garbled)
    with pytest.raises(ValueError, match="equal-length"):
        model_fit.input_parts(FREQ, v_emf, v_rfin[:-1], v_gate)


def test_series_branch_known_answer():
    series = {code: series_z(FREQ) for code in model_fit.CODES}
    found = model_fit.series_branch(FREQ, series)
    for name, value in SERIES.items():
        print(f"\n{name}: fitted {found[name]:.6g}, true {value:.6g}", end="")
        assert found[name] == pytest.approx(value, rel=1e-6)
    assert found["series_error"] < 1e-9


def test_series_branch_swapped_reactances_fail():
    # A shunt-like trace (capacitive above, inductive below) has no series LC to fit
    series = {code: np.conj(series_z(FREQ)) for code in model_fit.CODES}
    with pytest.raises(ValueError, match="series LC"):
        model_fit.series_branch(FREQ, series)


def test_series_branch_missing_code_fails():
    series = {code: series_z(FREQ) for code in range(7)}
    with pytest.raises(ValueError, match="codes 0 to 7"):
        model_fit.series_branch(FREQ, series)


def test_split_and_fit_round_trip():
    # Split the bench's voltages at the gate, fit both parts and rebuild the gate transfer at every code
    shunts = network_zin(TRUE, FREQ)
    series, shunt = {}, {}
    for code in model_fit.CODES:
        v_emf, v_rfin, v_gate = bench_voltages(FREQ, series_z(FREQ), shunts[code])
        series[code], shunt[code] = model_fit.input_parts(FREQ, v_emf, v_rfin, v_gate)
    params = model_fit.series_branch(FREQ, series)
    params.update(model_fit.gate_network(FREQ, shunt))
    params["r_dc"] = 1e15
    for code in (0, 3, 7):
        expected = bench_voltages(FREQ, series_z(FREQ), shunts[code])[2]
        transfer = model_fit.gate_transfer(params, code, FREQ)
        print(f"\ncode {code}: worst gate transfer error {np.max(np.abs(transfer / expected - 1)):.2e}", end="")
        assert np.allclose(transfer, expected, rtol=1e-6)


@pytest.mark.parametrize("gain, pole", [(180.0, 6e9), (0.73, 1.1e9)])
def test_one_pole_known_answer(gain, pole):
    freq = np.linspace(0.2e9, 3.2e9, 76)
    found_gain, found_pole = model_fit.one_pole(freq, model_fit.one_pole_response(freq, gain, pole), (1.6e9, 3.2e9))
    print(f"\ngain {found_gain:.4f}, pole {found_pole / 1e9:.4f} GHz")
    assert found_gain == pytest.approx(gain, rel=1e-6)
    assert found_pole == pytest.approx(pole, rel=1e-6)


def test_one_pole_flat_response_gets_a_far_pole():
    freq = np.linspace(0.2e9, 3.2e9, 76)
    gain, pole = model_fit.one_pole(freq, np.full(freq.shape, 0.8 + 0.1j), (1.6e9, 3.2e9))
    print(f"\ngain {gain:.4f}, pole {pole / 1e9:.1f} GHz")
    assert gain == pytest.approx(abs(0.8 + 0.1j), rel=1e-9)
    assert pole >= 100 * 3.2e9


def test_one_pole_bad_inputs_fail():
    freq = np.linspace(0.2e9, 3.2e9, 76)
    response = model_fit.one_pole_response(freq, 10.0, 2e9)
    with pytest.raises(ValueError, match="increase"):
        model_fit.one_pole(freq[::-1], response, (1.6e9, 3.2e9))
    with pytest.raises(ValueError, match="zero"):
        model_fit.one_pole(freq, np.where(freq > 2e9, 0.0, response), (1.6e9, 3.2e9))
    with pytest.raises(ValueError, match="fewer than 3"):
        model_fit.one_pole(freq, response, (5e9, 6e9))
    garbled = response.copy()
    garbled[3] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        model_fit.one_pole(freq, garbled, (1.6e9, 3.2e9))


def test_transadmittance_known_answer():
    # Stage current of 20 mA for a gate voltage of 0.5 V, and its reciprocal taken the wrong way round
    freq = np.array([1e9, 2e9])
    i_x = np.array([-20e-3 + 1e-3j, 10e-3])
    v_gate = np.array([0.5j, 0.25])
    found = model_fit.transadmittance(freq, i_x, v_gate)
    print(f"\n|Y21| {np.abs(found) * 1e3} mS")
    assert np.allclose(found, i_x / v_gate, rtol=1e-12)
    assert abs(found[1]) == pytest.approx(40e-3, rel=1e-12)


def test_transadmittance_zero_gate_fails():
    with pytest.raises(ValueError, match="zero"):
        model_fit.transadmittance([1e9], [1e-3], [0.0])


def test_gate_transfer_series_resonance():
    # Resonate a 50 ohm series branch with the bank alone, with no pad and no devices' branch:
    # the gate sees Q times half the EMF
    params = dict(TRUE, r_m=1e15, l_m=1e-18, c_m=1e-30, r_s=50.0, l_s=6e-9, c_s=1e6, r_dc=1e15)
    f0 = 1 / (2 * math.pi * math.sqrt(params["l_s"] * params["c0"]))
    transfer = model_fit.gate_transfer(params, 0, f0, pad_farads=1e-30, esd_ohms=1e30)
    expected = 1 / (2 * math.pi * f0 * params["c0"] * 100.0)
    print(f"\n|Vg/Vemf| {abs(transfer):.5f}, expected {expected:.5f}")
    assert abs(transfer) == pytest.approx(expected, rel=1e-6)

    # A higher code detunes it and the gate voltage falls
    detuned = model_fit.gate_transfer(params, 7, f0, pad_farads=1e-30, esd_ohms=1e30)
    print(f"code 7: |Vg/Vemf| {abs(detuned):.5f}")
    assert abs(detuned) < 0.8 * abs(transfer)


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
