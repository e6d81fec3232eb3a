# LO pulse timing tests

import numpy as np
import pytest

from sickle.lo_pulses import PHASES, PulseError, measure, slowest_edge

PERIOD = 400e-12
HIGH = 1.2
THRESHOLD = 0.6
STEP = 0.05e-12
CYCLES = 6


def trapezoid(time, centre, width, rise=10e-12, fall=10e-12):
    """A pulse train whose ramps run 0 to HIGH and cross HIGH/2 width apart, around centre plus whole periods."""
    points, levels = [], []
    for cycle in range(-1, CYCLES + 2):
        middle = centre + cycle * PERIOD
        up, down = middle - width / 2, middle + width / 2
        points += [up - rise / 2, up + rise / 2, down - fall / 2, down + fall / 2]
        levels += [0.0, HIGH, HIGH, 0.0]
    return np.interp(time, points, levels)


def phases(duty=0.22, shift=None, rise=None, fall=None):
    """Four phases a quarter period apart, each optionally shifted or given its own edges."""
    time = np.arange(0, CYCLES * PERIOD, STEP)
    shift, rise, fall = shift or {}, rise or {}, fall or {}
    waves = {}
    for index, phase in enumerate(PHASES):
        centre = 60e-12 + index * PERIOD / 4 + shift.get(phase, 0.0)
        waves[phase] = trapezoid(time, centre, duty * PERIOD, rise.get(phase, 10e-12), fall.get(phase, 10e-12))
    return time, waves


def run(time, waves, start=PERIOD, stop=5 * PERIOD, threshold=THRESHOLD):
    return measure(time, waves, PERIOD, threshold, start, stop, levels=(0.0, HIGH))


def test_centre_duty_and_edges():
    print("trapezoids with 22% duty and 10 ps ramps")
    pulses = run(*phases())
    for index, phase in enumerate(PHASES):
        assert pulses.duty[phase] == pytest.approx(0.22, abs=1e-4)
        assert pulses.centre[phase] == pytest.approx(60e-12 + (1 + index / 4) * PERIOD, abs=0.01e-12)
        assert pulses.rise[phase] == pytest.approx(8e-12, abs=0.01e-12)
        assert pulses.fall[phase] == pytest.approx(8e-12, abs=0.01e-12)
    assert pulses.edge == pytest.approx(8e-12, abs=0.01e-12)
    assert pulses.dead_time == pytest.approx(0.03 * PERIOD, abs=0.01e-12)
    assert pulses.iq_error == pytest.approx(0.0, abs=1e-16)


def test_centres_keep_their_order():
    print("each centre a quarter period after the one before")
    pulses = run(*phases())
    for before, after in zip(PHASES, PHASES[1:]):
        assert pulses.centre[after] - pulses.centre[before] == pytest.approx(PERIOD / 4, abs=0.01e-12)
    assert pulses.skew("lo90") == pytest.approx(0.0, abs=1e-16)


@pytest.mark.parametrize("phase, shift, error", [
    ("lo90", 2e-12, 1e-12),
    ("lo270", -2e-12, -1e-12),
    ("lo0", 2e-12, -1e-12),
    ("lo180", -3e-12, 1.5e-12),
])
def test_iq_error_sign(phase, shift, error):
    print(f"{phase} moved by {shift * 1e12:g} ps")
    pulses = run(*phases(shift={phase: shift}))
    assert pulses.iq_error == pytest.approx(error, abs=0.01e-12)


def test_skew_of_one_phase():
    print("lo180 late by 3 ps against lo0")
    pulses = run(*phases(shift={"lo180": 3e-12}))
    assert pulses.skew("lo180") == pytest.approx(3e-12, abs=0.01e-12)
    assert pulses.skew("lo90") == pytest.approx(0.0, abs=0.01e-12)


def test_overlap_gives_negative_dead_time():
    print("28% pulses overlap by 3% of a period")
    pulses = run(*phases(duty=0.28))
    assert pulses.dead_time == pytest.approx(-0.03 * PERIOD, abs=0.01e-12)


@pytest.mark.parametrize("phase", ["lo0", "lo270"])
def test_dead_time_picks_the_least_gap(phase):
    print(f"{phase} late by 5 ps")
    pulses = run(*phases(shift={phase: 5e-12}))
    assert pulses.dead_time == pytest.approx(0.03 * PERIOD - 5e-12, abs=0.01e-12)


@pytest.mark.parametrize("edges, slow", [
    ({"rise": {"lo0": 25e-12}}, ("rise", "lo0")),
    ({"fall": {"lo270": 25e-12}}, ("fall", "lo270")),
    ({"rise": {"lo90": 15e-12}, "fall": {"lo180": 25e-12}}, ("fall", "lo180")),
    ({"rise": {"lo90": 25e-12}, "fall": {"lo180": 15e-12}}, ("rise", "lo90")),
])
def test_slowest_edge(edges, slow):
    print(f"slow {slow[0]} on {slow[1]}")
    pulses = run(*phases(**edges))
    assert getattr(pulses, slow[0])[slow[1]] == pytest.approx(20e-12, abs=0.01e-12)
    assert pulses.edge == pytest.approx(20e-12, abs=0.01e-12)


def test_threshold_off_centre_shortens_the_pulse():
    print("threshold at 75% of the swing")
    pulses = run(*phases(), threshold=0.9)
    assert pulses.duty["lo0"] == pytest.approx(0.22 - 5e-12 / PERIOD, abs=1e-4)
    assert pulses.dead_time == pytest.approx(0.03 * PERIOD + 5e-12, abs=0.01e-12)


def test_missing_phase():
    print("lo180 left out")
    time, waves = phases()
    del waves["lo180"]
    with pytest.raises(PulseError, match="lo180"):
        run(time, waves)


def test_flat_waveform():
    print("lo90 held low")
    time, waves = phases()
    waves["lo90"] = np.zeros_like(time)
    with pytest.raises(PulseError, match="lo90"):
        run(time, waves)


def test_not_a_number():
    print("lo270 with a NaN")
    time, waves = phases()
    waves["lo270"][len(time) // 2] = np.nan
    with pytest.raises(PulseError, match="lo270"):
        run(time, waves)


def test_window_without_a_whole_cycle():
    print("window shorter than a pulse")
    with pytest.raises(PulseError):
        run(*phases(), start=PERIOD, stop=PERIOD + 30e-12)


def test_wrong_length():
    print("lo0 one point short")
    time, waves = phases()
    waves["lo0"] = waves["lo0"][:-1]
    with pytest.raises(PulseError, match="lo0"):
        run(time, waves)


def test_clock_edge():
    print("one clock with a 30 ps rise and a 15 ps fall")
    time, _ = phases()
    clock = trapezoid(time, 100e-12, PERIOD / 2, rise=30e-12, fall=15e-12)
    assert slowest_edge(time, clock, PERIOD, 5 * PERIOD, (0.0, HIGH)) == pytest.approx(24e-12, abs=0.01e-12)
    clock = trapezoid(time, 100e-12, PERIOD / 2, rise=15e-12, fall=30e-12)
    assert slowest_edge(time, clock, PERIOD, 5 * PERIOD, (0.0, HIGH)) == pytest.approx(24e-12, abs=0.01e-12)


def test_flat_clock():
    print("clock held high")
    time, _ = phases()
    with pytest.raises(PulseError):
        slowest_edge(time, np.full_like(time, HIGH), PERIOD, 5 * PERIOD, (0.0, HIGH))


def test_runt_pulse():
    print("lo180 reaching only 80% of the swing")
    time, waves = phases()
    waves["lo180"] = np.minimum(waves["lo180"], 0.8 * HIGH)
    with pytest.raises(PulseError, match="lo180.*90%"):
        run(time, waves)
