# Time-averaged mixer model and mixer deck

import cmath
import math

import pytest

import numpy as np

from benches import mixer_gain
from sickle import image, mixer_deck, mixer_model

LO_HZ = 2.44e9
PERIOD = 1 / LO_HZ
OMEGA_IF = 2 * math.pi * 2e6
SOURCE_OHMS = 36.0
G = 1 / 94.0
DUTY = 0.25
UNIT_F = 0.55e-12
CL_F = 1.1e-12
MID = 8


def ideal_centres(offset=0.0):
    return {phase: offset + (0.125 + 0.25 * index) * PERIOD for index, phase in enumerate(mixer_model.PHASES)}


def uniform(value):
    return {phase: value for phase in mixer_model.PHASES}


def capacitor(farads):
    return 1j * OMEGA_IF * farads


def bank(code):
    return capacitor(CL_F + code * UNIT_F)


def q_admittances():
    return {code: {"lo90": bank(code), "lo270": bank(code)} for code in range(16)}


def search(conductance=None, centre=None):
    return mixer_model.trim_search(
        conductance or uniform(G), uniform(DUTY), centre or ideal_centres(),
        {"lo0": bank(MID), "lo180": bank(MID)}, q_admittances(), SOURCE_OHMS, LO_HZ, MID,
    )


def pole_phase(code, g=G):
    series = 1 / (1 / g + SOURCE_OHMS)
    return math.atan(OMEGA_IF * (CL_F + code * UNIT_F) / (DUTY * series))


def test_ideal_set_has_no_image():
    print("ideal quadrature set")
    gains = mixer_model.node_gains(uniform(G), uniform(DUTY), ideal_centres(3e-9), uniform(bank(MID)), SOURCE_OHMS, LO_HZ)
    i, q = mixer_model.path_phasors(gains)
    wanted, unwanted = image.sideband_terms(i, q)
    assert abs(unwanted) < 1e-12 * abs(wanted)
    total, difference = mixer_model.sum_difference(i, q)
    assert difference < 1e-12 * total
    assert total == pytest.approx(2 * abs(wanted), rel=1e-12)


def test_ideal_sampler_gain():
    print("ideal 25% sampler gives 5.1 dB")
    gains = mixer_model.node_gains(uniform(G), uniform(DUTY), ideal_centres(), uniform(0j), SOURCE_OHMS, LO_HZ)
    i, _ = mixer_model.path_phasors(gains)
    assert abs(i) == pytest.approx(2 * math.sin(math.pi / 4) / (math.pi / 4), rel=1e-12)
    assert mixer_model.conversion_gain_db(i) == pytest.approx(5.108, abs=0.001)


def test_input_fraction():
    print("tone at rf against the source EMF")
    centres = ideal_centres(1e-9)
    gains = mixer_model.node_gains(uniform(G), uniform(DUTY), centres, uniform(0j), SOURCE_OHMS, LO_HZ)
    fraction = mixer_model.input_fraction(uniform(G), uniform(DUTY), centres, gains, SOURCE_OHMS, LO_HZ)
    drawn = DUTY - (math.sin(math.pi * DUTY) / math.pi) * (math.sin(math.pi * DUTY) / (math.pi * DUTY))
    expected = 1 - 4 * SOURCE_OHMS * drawn / (94.0 + SOURCE_OHMS)
    assert fraction == pytest.approx(expected, rel=1e-12)
    assert abs(fraction) == pytest.approx(0.9475, abs=1e-3)


def test_pole_of_one_node():
    print("IF pole of one node")
    y = capacitor(5e-12)
    gain = mixer_model.node_gain(G, DUTY, 0.0, y, SOURCE_OHMS, LO_HZ)
    series = 1 / (94.0 + SOURCE_OHMS)
    expected = (math.sin(math.pi * DUTY) / (math.pi * DUTY)) / (1 + y / (DUTY * series))
    assert gain == pytest.approx(expected, rel=1e-12)
    assert cmath.phase(gain) < 0
    loss = mixer_model.pole_loss_db(G, DUTY, y, SOURCE_OHMS)
    assert loss == pytest.approx(-20 * math.log10(abs(1 / (1 + y / (DUTY * series)))), rel=1e-12)
    assert 0 < loss < 0.1


@pytest.mark.parametrize("sign", [1, -1])
def test_centre_skew_gives_known_rejection(sign):
    skew = sign * 1e-12
    print(f"Q centres moved by {skew * 1e12:+g} ps")
    centres = ideal_centres()
    for phase in mixer_model.Q_PHASES:
        centres[phase] += skew
    gains = mixer_model.node_gains(uniform(G), uniform(DUTY), centres, uniform(bank(MID)), SOURCE_OHMS, LO_HZ)
    i, q = mixer_model.path_phasors(gains)
    error = 2 * math.pi * LO_HZ * skew
    expected = -20 * math.log10(math.tan(abs(error) / 2))
    assert mixer_model.rejection_db(i, q) == pytest.approx(expected, abs=1e-6)
    assert expected == pytest.approx(42.31, abs=0.01)


@pytest.mark.parametrize("steps", [3, -3])
def test_trim_takes_up_a_late_or_early_q(steps):
    # Move Q by exactly the phase that the pole gains over the given number of codes
    error = pole_phase(MID + steps) - pole_phase(MID)
    print(f"Q error {error * 1e3:+.2f} mrad, expected code {MID + steps}")
    centres = ideal_centres()
    for phase in mixer_model.Q_PHASES:
        centres[phase] += error / (2 * math.pi * LO_HZ)
    report = search(centre=centres)
    assert report["code"] == MID + steps
    assert report["irr_db"] > 60
    assert report["irr_mid_db"] == pytest.approx(-20 * math.log10(math.tan(abs(error) / 2)), abs=0.5)
    assert report["difference_mid"] > 10 * report["difference_picked"]


@pytest.mark.parametrize("scale, higher", [(1.3, True), (1 / 1.3, False)])
def test_q_conductance_mismatch(scale, higher):
    print(f"Q switches at {scale:.4f} times the I switches' conductance")
    conductance = uniform(G)
    for phase in mixer_model.Q_PHASES:
        conductance[phase] = G * scale
    report = search(conductance=conductance)

    # Closed form: Q / (jI) is the ratio of the I pole to the Q pole
    ratio = (1 + 1j * math.tan(pole_phase(MID))) / (1 + 1j * math.tan(pole_phase(MID, G * scale)))
    expected = 20 * math.log10(abs(1 + ratio) / abs(1 - ratio))
    assert report["irr_mid_db"] == pytest.approx(expected, abs=1e-6)
    assert (report["code"] > MID) == higher
    assert report["code"] != MID


def test_trim_step_direction():
    print("trim steps")
    even = {code: cmath.exp(-2e-3j * code) for code in range(16)}
    assert mixer_model.trim_step_mrad(even) == pytest.approx(2.0, rel=1e-9)
    rising = {code: cmath.exp(1e-3j * code * (1 + code / 10)) for code in range(16)}
    assert mixer_model.trim_step_mrad(rising) == pytest.approx(1.1, rel=1e-9)
    reversed_step = dict(even)
    reversed_step[9] = cmath.exp(-2e-3j * 7.5)
    assert mixer_model.trim_step_mrad(reversed_step) < 0
    report = search()
    assert report["trim_step_mrad"] > 0


@pytest.mark.parametrize("field, value", [
    ("conductance", "garbled"),
    ("conductance", float("nan")),
    ("conductance", -G),
    ("duty", 0.6),
    ("duty", 0.0),
    ("centre", float("inf")),
    ("centre", "late"),
    ("centre", None),
    ("admittance", "1+"),
    ("admittance", complex(-1e-3, 1e-5)),
])
def test_bad_input_raises(field, value):
    print(f"{field} = {value!r}")
    arguments = {"conductance": G, "duty": DUTY, "centre": 0.0, "admittance": bank(MID)}
    arguments[field] = value
    with pytest.raises(mixer_model.ModelError):
        mixer_model.node_gain(**arguments, source_ohms=SOURCE_OHMS, lo_hz=LO_HZ)


def test_missing_input_raises():
    print("missing phases and codes")
    partial = uniform(G)
    del partial["lo270"]
    with pytest.raises(mixer_model.ModelError, match="lo270"):
        search(conductance=partial)
    with pytest.raises(mixer_model.ModelError):
        mixer_model.trim_search(uniform(G), uniform(DUTY), ideal_centres(), {"lo0": bank(MID)},
                                q_admittances(), SOURCE_OHMS, LO_HZ, MID)
    no_mid = q_admittances()
    del no_mid[MID]
    with pytest.raises(mixer_model.ModelError, match="mid code"):
        mixer_model.trim_search(uniform(G), uniform(DUTY), ideal_centres(), {"lo0": bank(MID), "lo180": bank(MID)},
                                no_mid, SOURCE_OHMS, LO_HZ, MID)
    gap = {code: 1 for code in (0, 1, 3)}
    with pytest.raises(mixer_model.ModelError):
        mixer_model.trim_step_mrad(gap)


def test_noise_model_values():
    print("noise deck")
    conductance = dict(uniform(G), lo90=G * 1.1)
    lines = mixer_model.noise_lines(conductance, uniform(DUTY), uniform(bank(MID)), SOURCE_OHMS)
    values = {line.split()[0]: line.split() for line in lines if line[:1] in "rc"}
    assert float(values["rsw_lo0"][3]) == pytest.approx(94.0 / DUTY, rel=1e-5)
    assert float(values["rsw_lo90"][3]) == pytest.approx(94.0 / 1.1 / DUTY, rel=1e-5)
    assert float(values["rsrc_lo0"][3]) == pytest.approx(SOURCE_OHMS / DUTY, rel=1e-5)
    assert values["rsrc_lo0"][4] == "noisy=0"
    assert float(values["c_lo0"][3]) == pytest.approx(CL_F + MID * UNIT_F, rel=1e-5)
    assert values["rsrc_lo0"][1] == "in" and values["rsrc_lo180"][1] == "inb"
    with pytest.raises(mixer_model.ModelError):
        mixer_model.noise_lines(conductance, uniform(DUTY), uniform(-bank(MID)), SOURCE_OHMS)


def test_deck_order_and_code():
    print("mixer deck: code bits, clocks and element order")
    assert mixer_deck.bit_levels(8, 1.2) == {"t3": 1.2, "t2": 0, "t1": 0, "t0": 0}
    assert mixer_deck.bit_levels(5, 1.2) == {"t3": 0, "t2": 1.2, "t1": 0, "t0": 1.2}
    for code in (-1, 16, "8", 8.0, True):
        with pytest.raises(mixer_deck.DeckError):
            mixer_deck.bit_levels(code, 1.2)
    assert mixer_deck.alter_switch_on("lo90", 1.2) == [
        "alter vck_loi_p dc=1.2", "alter vck_loq_p dc=1.2", "alter vck_loi_n dc=0", "alter vck_loq_n dc=0",
    ]
    assert all(line.endswith("dc=0") for line in mixer_deck.alter_switch_on(None, 1.2))
    with pytest.raises(mixer_deck.DeckError):
        mixer_deck.alter_switch_on("lo45", 1.2)
    with pytest.raises(mixer_deck.DeckError):
        mixer_deck.alter_probe("if45")

    def names(code):
        return [line.split()[0] for line in mixer_deck.mixer_lines(code, 1.2) if not line.startswith(("*", "."))]
    assert names(0) == names(15) == names(MID)
    assert mixer_deck.mixer_lines(0, 1.2) != mixer_deck.mixer_lines(15, 1.2)


def test_gain_window_phasor_beside_lo_ripple():
    print("IF phasor of the mixer_gain window beside LO ripple")
    start, stop = mixer_gain.WINDOW_S
    time = np.sort(np.concatenate([np.linspace(0, stop + 1e-9, 40001), np.linspace(start, stop, 777) + 1e-13]))
    tone = 0.3 * np.cos(2 * np.pi * mixer_gain.IF_HZ * time - 0.7)
    ripple = 0.05 * np.cos(2 * np.pi * LO_HZ * time + 0.2) + 0.02
    value = image.window_phasor(time, tone + ripple, mixer_gain.IF_HZ, start, stop, LO_HZ)
    assert abs(value) == pytest.approx(0.3, rel=1e-4)
    assert cmath.phase(value) == pytest.approx(-0.7, abs=1e-4)
    with pytest.raises(image.ImageError, match="whole number"):
        image.window_phasor(time, tone, mixer_gain.IF_HZ, start, stop - 3.3e-12, LO_HZ)
    with pytest.raises(image.ImageError, match="inside"):
        image.window_phasor(time, tone, mixer_gain.IF_HZ, start + 10e-9, stop + 10e-9, LO_HZ)
