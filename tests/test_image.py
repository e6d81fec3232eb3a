# Image rejection

import math

import numpy as np
import pytest

from sickle import image, rf

LO_HZ = 2.44e9
IF_HZ = 2e6

# With a gain g and a phase error theta between the paths, IRR = (1 + 2 g cos(theta) + g^2) / (1 - 2 g cos(theta) + g^2)
# in power. For 1% and 1 degree: cos(1 deg) = 0.99984770, 2 g cos(theta) = 2.01969234, g^2 = 1.0201, so the
# ratio is 4.03979234 / 0.00040766 = 9909.8, or 39.961 dB. A gain of 1 / 1.01 gives the same figure, because
# |1 + g exp(j theta)| / |1 - g exp(j theta)| is unchanged when g becomes 1 / g and theta changes sign.
KNOWN_DB = 39.961
GAINS = [1.01, 1 / 1.01]
PHASES_DEG = [1.0, -1.0]


def mixed_phasors(gain, phase_deg, below=False, periods=3, step=20e-12):
    """I and Q phasors of a unit tone at LO + IF (LO - IF if below), mixed with LO waveforms in which Q lags I
    by a quarter period plus phase_deg and has the given gain, then fitted over whole IF periods."""
    t = np.linspace(0.0, periods / IF_HZ, round(periods / IF_HZ / step) + 1)
    tone = np.cos(2 * np.pi * (LO_HZ - IF_HZ if below else LO_HZ + IF_HZ) * t + 0.3)
    lo_i = np.cos(2 * np.pi * LO_HZ * t)
    lo_q = gain * np.cos(2 * np.pi * LO_HZ * t - np.pi / 2 - math.radians(phase_deg))
    stop = periods / IF_HZ
    i = rf.tone_phasor(t, 2 * tone * lo_i, IF_HZ, 0.0, stop, others=[2 * LO_HZ])
    q = rf.tone_phasor(t, 2 * tone * lo_q, IF_HZ, 0.0, stop, others=[2 * LO_HZ])
    return i, q


@pytest.mark.parametrize("gain", GAINS)
@pytest.mark.parametrize("phase_deg", PHASES_DEG)
def test_known_imbalance_above_the_lo(gain, phase_deg):
    i, q = mixed_phasors(gain, phase_deg)
    found = image.phasor_rejection_db(i, q)
    print(f"\ngain {gain:.4f}, phase {phase_deg:+.0f} deg, tone above: {found:.3f} dB")
    assert found == pytest.approx(KNOWN_DB, abs=0.01)


@pytest.mark.parametrize("gain", GAINS)
@pytest.mark.parametrize("phase_deg", PHASES_DEG)
def test_known_imbalance_below_the_lo(gain, phase_deg):
    # Judge the tone below the LO as wanted, and as the image of a receiver that wants the upper side
    i, q = mixed_phasors(gain, phase_deg, below=True)
    wanted = image.phasor_rejection_db(i, q, below=True)
    as_image = image.phasor_rejection_db(i, q)
    print(f"\ngain {gain:.4f}, phase {phase_deg:+.0f} deg, tone below: {wanted:.3f} dB, as image {as_image:.3f} dB")
    assert wanted == pytest.approx(KNOWN_DB, abs=0.01)
    assert as_image == pytest.approx(-KNOWN_DB, abs=0.01)


@pytest.mark.parametrize("below", [False, True])
def test_swapped_paths_turn_the_sign(below):
    i, q = mixed_phasors(1.01, 1.0, below=below)
    straight = image.phasor_rejection_db(i, q, below=below)
    swapped = image.phasor_rejection_db(q, i, below=below)
    print(f"\nbelow {below}: {straight:.3f} dB, I and Q swapped {swapped:.3f} dB")
    assert straight == pytest.approx(KNOWN_DB, abs=0.01)
    assert swapped == pytest.approx(-KNOWN_DB, abs=0.01)


def test_wanted_term_is_the_tone():
    # Keep the wanted term at the I phasor's size, so a factor of 2 in the terms shows
    wanted, unwanted = image.sideband_terms(0.5, 0.5j)
    assert wanted == pytest.approx(0.5)
    assert unwanted == pytest.approx(0.0)


def test_path_rejection_matches_the_phasors():
    # Turn Q back by 90 degrees and compare with equation 3.44
    i, q = mixed_phasors(1.01, 1.0)
    found = image.path_rejection_db(i, image.turned_q(q))
    print(f"\nequation 3.44 on the phasors: {found:.3f} dB")
    assert found == pytest.approx(KNOWN_DB, abs=0.01)


def test_pure_quadrature_is_unbounded():
    with pytest.raises(image.ImageError, match="unbounded"):
        image.phasor_rejection_db(1.0, 1j)
    with pytest.raises(image.ImageError, match="unbounded"):
        image.path_rejection_db(0.3 + 0.1j, 0.3 + 0.1j)


def test_no_wanted_term_fails():
    with pytest.raises(image.ImageError, match="wanted"):
        image.phasor_rejection_db(1.0, -1j)


def ripple_waveforms(step=5e-12, periods=3):
    """I and Q at the IF with gain 1.01 and 1 degree, DC, and an LO ripple with two harmonics."""
    t = np.linspace(0.0, periods / IF_HZ, round(periods / IF_HZ / step) + 1)
    phase = 2 * np.pi * IF_HZ * t + 0.7
    ripple = 0.3 * np.sin(2 * np.pi * LO_HZ * t + 0.2) + 0.1 * np.cos(4 * np.pi * LO_HZ * t) \
        + 0.05 * np.sin(6 * np.pi * LO_HZ * t + 1.0)
    v_i = 0.3 + 0.2 * np.cos(phase) + ripple
    v_q = 0.3 + 0.2 * 1.01 * np.cos(phase + np.pi / 2 + math.radians(1.0)) - ripple
    return t, v_i, v_q


def test_ripple_whole_periods():
    t, v_i, v_q = ripple_waveforms()
    stop = 3 / IF_HZ
    i = rf.tone_phasor(t, v_i, IF_HZ, 0.0, stop)
    q = rf.tone_phasor(t, v_q, IF_HZ, 0.0, stop)
    found = image.phasor_rejection_db(i, q)
    print(f"\nripple, three IF periods: {found:.4f} dB")
    assert found == pytest.approx(KNOWN_DB, abs=0.005)


@pytest.mark.parametrize("share", [1.0, 0.5, 0.3])
def test_ripple_part_of_a_period(share):
    # Start the window off the IF phase and span whole LO periods
    t, v_i, v_q = ripple_waveforms(periods=2)
    start = 61 / LO_HZ
    stop = start + round(share / IF_HZ * LO_HZ) / LO_HZ
    i = image.window_phasor(t, v_i, IF_HZ, start, stop, LO_HZ)
    q = image.window_phasor(t, v_q, IF_HZ, start, stop, LO_HZ)
    found = image.phasor_rejection_db(i, q)
    print(f"\nripple, {share} of an IF period: {found:.4f} dB, |I| {abs(i):.5f}")
    assert abs(i) == pytest.approx(0.2, rel=1e-4)
    assert found == pytest.approx(KNOWN_DB, abs=0.005)


def test_window_phasor_agrees_with_tone_phasor():
    t, v_i, _ = ripple_waveforms(periods=3)
    stop = 3 / IF_HZ
    assert image.window_phasor(t, v_i, IF_HZ, 0.0, stop, LO_HZ) == pytest.approx(
        rf.tone_phasor(t, v_i, IF_HZ, 0.0, stop), abs=1e-7)


def test_window_phasor_refuses_bad_windows():
    t, v_i, _ = ripple_waveforms(periods=1)
    with pytest.raises(image.ImageError, match="whole number"):
        image.window_phasor(t, v_i, IF_HZ, 0.0, 100.5 / LO_HZ + 200e-9, LO_HZ)
    with pytest.raises(image.ImageError, match="less than"):
        image.window_phasor(t, v_i, IF_HZ, 0.0, 100 / LO_HZ, LO_HZ)
    with pytest.raises(image.ImageError, match="inside"):
        image.window_phasor(t, v_i, IF_HZ, 0.0, 2 / IF_HZ, LO_HZ)
    coarse = t[::20]
    with pytest.raises(image.ImageError, match="time steps"):
        image.window_phasor(coarse, v_i[::20], IF_HZ, 0.0, 1220 / LO_HZ, LO_HZ)
    broken = v_i.copy()
    broken[10] = np.nan
    with pytest.raises(image.ImageError, match="NaN"):
        image.window_phasor(t, broken, IF_HZ, 0.0, 1220 / LO_HZ, LO_HZ)


def test_equation_3_50_by_hand():
    # Sums 2.0, 2.1, 1.9: mean 2.0, sample deviation 0.1, so 2.0 - 0.3 = 1.7. Differences 0.01, 0.02, 0.03:
    # mean 0.02, deviation 0.01, so 0.02 + 0.03 = 0.05. 20 log10(1.7 / 0.05) = 20 log10(34) = 30.630 dB.
    found = image.worst_case_db([2.0, 2.1, 1.9], [0.01, 0.02, 0.03])
    print(f"\nequation 3.50: {found:.4f} dB")
    assert found == pytest.approx(30.630, abs=1e-3)

    # Keep the order of the samples out of it
    assert image.worst_case_db([1.9, 2.0, 2.1], [0.03, 0.01, 0.02]) == pytest.approx(found, abs=1e-12)


@pytest.mark.parametrize("sums, differences, words", [
    ([2.0], [0.01], "two samples"),
    ([], [], "two samples"),
    ([2.0, 2.1], [0.01], "same length"),
    ([2.0, float("nan")], [0.01, 0.02], "finite"),
    ([2.0, 2.1], [0.01, -0.02], "negative"),
    ([0.1, 2.0, 0.1], [0.01, 0.02, 0.03], "not positive"),
])
def test_equation_3_50_refuses(sums, differences, words):
    with pytest.raises(image.ImageError, match=words):
        image.worst_case_db(sums, differences)


def test_equation_3_50_garbled():
    with pytest.raises(ValueError):
        image.worst_case_db(["2.0", "abc"], [0.01, 0.02])


@pytest.mark.parametrize("value", [None, "abc", float("nan"), complex(1, float("inf"))])
def test_garbled_phasor_fails(value):
    with pytest.raises(image.ImageError):
        image.phasor_rejection_db(value, 1j)
    with pytest.raises(image.ImageError):
        image.phasor_rejection_db(1.0, value)
