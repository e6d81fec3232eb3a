# Two-tone IIP3 and tone phasors

import math
import shutil
import subprocess

import numpy as np
import pytest

from sickle import rf
from sickle.raw import read_raw

F1 = 2.43e9
F2 = 2.45e9
RS = 50.0
A1 = 10.0
IIP3_DBM = -5.0
WINDOW = (100e-9, 200e-9)

# The polynomial's input x is the voltage across a matched 50 ohm input, half
# the source EMF, so one tone of amplitude A has P_avail = A^2 / (2 Rs).
# With two tones of amplitude A, y holds a1 A + (9/4) a3 A^3 at each tone and
# (3/4) a3 A^3 at 2f1 - f2 and 2f2 - f1. The lines a1 A and (3/4) |a3| A^3 meet
# at A^2 = (4/3) |a1 / a3|, so IIP3 = (2/3) |a1 / a3| / Rs in watts. Output
# powers enter only as a difference, so their reference impedance cancels.
A3 = (2 / 3) * A1 / (RS * 1e-3 * 10 ** (IIP3_DBM / 10))


def exact_iip3_dbm(a1, a3):
    return 10 * math.log10((2 / 3) * abs(a1 / a3) / RS / 1e-3)


def ngspice_like_grid(stop=210e-9, seed=7):
    # Draw uneven steps with occasional bursts of tiny ones, as around breakpoints
    rng = np.random.default_rng(seed)
    steps = rng.uniform(1e-12, 6e-12, int(stop / 3e-12))
    burst = rng.random(steps.size) < 0.002
    steps[burst] = 1e-15
    t = np.concatenate([[0.0], np.cumsum(steps)])
    return np.append(t[t < stop], stop)


def tone_amplitude(p_avail_dbm):
    return math.sqrt(2 * RS * 1e-3 * 10 ** (p_avail_dbm / 10))


def polynomial_output(t, p_avail_dbm, a3):
    amplitude = tone_amplitude(p_avail_dbm)
    x = amplitude * np.cos(2 * np.pi * F1 * t + 0.4) + amplitude * np.cos(2 * np.pi * F2 * t - 1.3)
    return 0.02 + A1 * x + a3 * x ** 3


def test_formula_constants():
    print(f"\na3 = {A3:.4g} 1/V^2 for IIP3 {IIP3_DBM} dBm with a1 = {A1}")
    assert exact_iip3_dbm(A1, A3) == pytest.approx(IIP3_DBM, abs=1e-12)


@pytest.mark.parametrize("sign", [-1, 1], ids=["compressive", "expansive"])
def test_iip3_matches_polynomial(sign):
    t = ngspice_like_grid()
    p_avail = IIP3_DBM - 40
    v_out = polynomial_output(t, p_avail, sign * A3)

    # Extract IIP3 from the waveform
    iip3 = rf.iip3_dbm(t, v_out, F1, F2, p_avail, *WINDOW)
    exact = exact_iip3_dbm(A1, sign * A3)
    print(f"\na3 sign {sign:+d}: IIP3 {iip3:.4f} dBm, exact {exact:.4f} dBm")
    assert abs(iip3 - exact) < 0.1


def test_iip3_one_spacing_period():
    t = ngspice_like_grid()
    p_avail = IIP3_DBM - 40
    v_out = polynomial_output(t, p_avail, -A3)

    iip3 = rf.iip3_dbm(t, v_out, F1, F2, p_avail, 100e-9, 150e-9)
    print(f"\nIIP3 over one period of the spacing {iip3:.4f} dBm")
    assert abs(iip3 - IIP3_DBM) < 0.1


def test_iip3_input_level_and_slope():
    t = ngspice_like_grid()
    levels = [IIP3_DBM - 40, IIP3_DBM - 30]
    im3 = []
    for p_avail in levels:
        v_out = polynomial_output(t, p_avail, -A3)
        powers = rf.two_tone_powers(t, v_out, F1, F2, *WINDOW)
        iip3 = p_avail + (powers["fundamental_dbm"] - powers["im3_dbm"]) / 2
        print(f"\nP_avail {p_avail} dBm: fundamental {powers['fundamental_dbm']:.3f} dBm, "
              f"IM3 {powers['im3_dbm']:.3f} dBm, IIP3 {iip3:.4f} dBm")
        assert abs(iip3 - IIP3_DBM) < 0.1
        im3.append(powers["im3_dbm"])

    slope = rf.im3_slope(levels, im3)
    print(f"IM3 slope {slope:.4f} dB/dB")
    assert abs(slope - 3) < 0.05

    # Doubling the EMF while the level stays the same shifts IIP3 by 6 dB
    p_avail = levels[0]
    v_out = polynomial_output(t, p_avail + 20 * math.log10(2), -A3)
    shifted = rf.iip3_dbm(t, v_out, F1, F2, p_avail, *WINDOW)
    print(f"IIP3 with twice the EMF but the level unchanged {shifted:.4f} dBm")
    assert abs(shifted - (IIP3_DBM - 20 * math.log10(2))) < 0.1

    # Taking x for the EMF itself in P_avail would be 6 dB out
    amplitude = tone_amplitude(p_avail)
    emf_level = 10 * math.log10(amplitude ** 2 / (8 * RS) / 1e-3)
    v_out = polynomial_output(t, p_avail, -A3)
    wrong = rf.iip3_dbm(t, v_out, F1, F2, emf_level, *WINDOW)
    print(f"IIP3 with x taken for the EMF {wrong:.4f} dBm")
    assert abs(wrong - IIP3_DBM) > 5.9


def test_iip3_rejects_linear_output():
    t = ngspice_like_grid()
    v_out = polynomial_output(t, IIP3_DBM - 40, 0.0)

    print("\nlinear output, IM3 must be at the floor")
    with pytest.raises(ValueError, match="numerical floor"):
        rf.iip3_dbm(t, v_out, F1, F2, IIP3_DBM - 40, *WINDOW)


def test_iip3_rejects_partial_spacing_period():
    t = ngspice_like_grid()
    v_out = polynomial_output(t, IIP3_DBM - 40, -A3)

    print("\nwindow of 1.5 spacing periods must be refused")
    with pytest.raises(ValueError, match="whole number"):
        rf.iip3_dbm(t, v_out, F1, F2, IIP3_DBM - 40, 100e-9, 175e-9)


def test_iip3_rejects_coarse_steps():
    t = np.arange(0, 210e-9, 40e-12)
    v_out = polynomial_output(t, IIP3_DBM - 40, -A3)

    print("\n40 ps steps must be refused")
    with pytest.raises(ValueError, match="time steps"):
        rf.iip3_dbm(t, v_out, F1, F2, IIP3_DBM - 40, *WINDOW)


def test_tone_phasor_beside_other_tones():
    t = ngspice_like_grid(stop=60e-9)
    expected = 0.3 * np.exp(-0.7j)
    v = 0.1 + np.real(expected * np.exp(2j * np.pi * F1 * t)) + 0.5 * np.cos(2 * np.pi * F2 * t)

    # Fit the wanted tone with its neighbour alongside
    phasor = rf.tone_phasor(t, v, F1, 10e-9, 60e-9, others=[F2])
    print(f"\nphasor {abs(phasor):.6f} at {np.angle(phasor):.6f} rad, expected "
          f"{abs(expected):.6f} at {np.angle(expected):.6f} rad")
    assert abs(phasor - expected) < 1e-6 * abs(expected)

    # Check the sign of the phase on a sine
    sine = rf.tone_phasor(t, np.sin(2 * np.pi * F1 * t), F1, 10e-9, 60e-9)
    print(f"sine phasor {sine:.6f}, expected -1j")
    assert abs(sine - (-1j)) < 1e-6


def test_tone_phasor_rejects_short_window():
    t = ngspice_like_grid(stop=20e-9)
    v = np.cos(2 * np.pi * F1 * t)

    print("\nwindow of two periods must be refused")
    with pytest.raises(ValueError, match="periods"):
        rf.tone_phasor(t, v, F1, 10e-9, 10e-9 + 2 / F1)

    print("window outside the waveform must be refused")
    with pytest.raises(ValueError, match="not inside"):
        rf.tone_phasor(t, v, F1, 10e-9, 30e-9)


def test_iip3_from_ngspice_transient(tmp_path):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH")
    p_avail = IIP3_DBM - 40
    amplitude = tone_amplitude(p_avail)

    # Run the same polynomial as a behavioural source in ngspice
    (tmp_path / "poly.cir").write_text(f"""\
Two-tone polynomial
vtone1 a 0 dc 0 sin(0 {amplitude:.9g} {F1:g} 0 0 0)
vtone2 x a dc 0 sin(0 {amplitude:.9g} {F2:g} 0 0 0)
bpoly y 0 v = {A1:g}*v(x) - {A3:.9g}*v(x)*v(x)*v(x)
rload y 0 {RS:g}
.control
set num_threads=1
tran 5p 210n 0 5p
write tran.raw v(y)
.endc
.end
""")
    print(f"\nrunning ngspice in {tmp_path}")
    result = subprocess.run(
        [ngspice, "-b", "poly.cir"], cwd=tmp_path, capture_output=True, text=True, timeout=120
    )
    if result.returncode != 0:
        pytest.fail(f"ngspice failed:\n{result.stdout}\n{result.stderr}")
    tran = read_raw(tmp_path / "tran.raw")

    iip3 = rf.iip3_dbm(tran.scale, tran["v(y)"], F1, F2, p_avail, *WINDOW)
    print(f"{tran.scale.size} time points, IIP3 {iip3:.4f} dBm, exact {IIP3_DBM:.4f} dBm")
    assert abs(iip3 - IIP3_DBM) < 0.1


def test_short_step_share_counts_cut_steps():
    # Split 20 of the 10 000 even 10 ps steps in the window in half, and 4 more before it
    t = np.linspace(0, 110e-9, 11001)
    cut = 50e-9 + 5e-12 + 10e-12 * np.arange(20)
    early = 2e-9 + 5e-12 + 10e-12 * np.arange(4)
    t = np.sort(np.concatenate([t, cut, early]))
    share = rf.short_step_share(t, 10e-12, 10e-9, 110e-9)
    print(f"\nshare of cut steps {share:.6f}, expected {40 / 10020:.6f}")
    assert share == pytest.approx(40 / 10020, rel=1e-9)

    print("an even grid has no cut step")
    assert rf.short_step_share(np.linspace(0, 110e-9, 11001), 10e-12, 10e-9, 100e-9) == 0.0


def test_short_step_share_rejects_bad_input():
    t = np.arange(0, 110e-9, 10e-12)
    print("\nwindow outside the waveform, a zero step and NaN must be refused")
    with pytest.raises(ValueError, match="not inside"):
        rf.short_step_share(t, 10e-12, 10e-9, 200e-9)
    with pytest.raises(ValueError, match="positive"):
        rf.short_step_share(t, 0.0, 10e-9, 100e-9)
    garbled = t.copy()
    garbled[100] = np.nan
    with pytest.raises(ValueError, match="finite"):
        rf.short_step_share(garbled, 10e-12, 10e-9, 100e-9)
    backwards = np.concatenate([t[:2000], t[1000:1500], t[2000:]])
    with pytest.raises(ValueError, match="decrease"):
        rf.short_step_share(backwards, 10e-12, 1e-9, 100e-9)
