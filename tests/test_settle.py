# Start-up settle time

import numpy as np
import pytest

from sickle import settle

TAU = 100e-9
START = 1e-6
TOLERANCE = 1e-3


def decay(tau, sign=1.0, stop=3e-6, points=30001):
    # Build a node that ends at 0.6 V and starts 0.5 V off it at the end of the ramp
    time = np.linspace(0.0, stop, points)
    wave = 0.6 + sign * 0.5 * np.exp(-np.clip(time - START, 0.0, None) / tau)
    return time, wave


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_exponential_settle_known_answer(sign):
    time, wave = decay(TAU, sign)
    expected = TAU * np.log(0.5 / TOLERANCE)
    found = settle.settle_time([(time, wave)], 0.6, TOLERANCE, START)
    print(f"\nsign {sign:+.0f}: settle {found * 1e9:.2f} ns, expected {expected * 1e9:.2f} ns")
    assert found == pytest.approx(expected, abs=2 * (time[1] - time[0]))


def test_slower_node_doubles_the_time():
    short = settle.settle_time([decay(TAU)], 0.6, TOLERANCE, START)
    long = settle.settle_time([decay(2 * TAU)], 0.6, TOLERANCE, START)
    print(f"\ntau {TAU * 1e9:.0f} ns: {short * 1e9:.1f} ns, twice tau: {long * 1e9:.1f} ns")
    assert long / short == pytest.approx(2.0, rel=0.01)


def test_late_glitch_sets_the_time():
    # Add a 5 mV step at 2.5 us to a node that had settled, so the last excursion counts, not the first crossing
    time, wave = decay(TAU)
    wave = wave + 5e-3 * ((time > 2.5e-6) & (time < 2.6e-6))
    found = settle.settle_time([(time, wave)], 0.6, TOLERANCE, START)
    print(f"\nglitch: settle {found * 1e6:.3f} us")
    assert found == pytest.approx(1.6e-6, abs=1e-9)


def test_settled_node_reads_zero():
    time = np.linspace(0.0, 2e-6, 101)
    assert settle.settle_time([(time, np.full_like(time, 0.6))], 0.6, TOLERANCE, START) == 0.0


def test_both_runs_are_judged():
    # Settle in the fine run at 0.69 us, while the coarse run alone would read 0.6 us
    fine = decay(TAU, stop=2e-6, points=20001)
    coarse_time = np.linspace(0.0, 20e-6, 201)
    coarse = (coarse_time, 0.6 + 0.5 * np.exp(-np.clip(coarse_time - START, 0.0, None) / TAU))
    both = settle.settle_time([fine, coarse], 0.6, TOLERANCE, START)
    alone = settle.settle_time([coarse], 0.6, TOLERANCE, START)
    print(f"\nfine and coarse: {both * 1e9:.1f} ns, coarse alone: {alone * 1e9:.1f} ns")
    assert both == pytest.approx(TAU * np.log(0.5 / TOLERANCE), abs=0.2e-9)
    assert alone == pytest.approx(0.6e-6, abs=1e-12)


def test_worst_node_in_both_orders():
    fast, slow = [decay(TAU)], [decay(3 * TAU, stop=6e-6, points=60001)]
    for order in (("fast", "slow"), ("slow", "fast")):
        nodes = {name: {"fast": fast, "slow": slow}[name] for name in order}
        worst, times = settle.worst_settle(nodes, TOLERANCE, START)
        print(f"\norder {order}: worst {worst}, {times[worst] * 1e9:.1f} ns")
        assert worst == "slow"
        assert times["slow"] > 2.9 * times["fast"]


@pytest.mark.parametrize("garble", ["nan", "short", "backwards", "empty", "tolerance"])
def test_garbled_input_fails(garble):
    time, wave = decay(TAU)
    tolerance = TOLERANCE
    if garble == "nan":
        wave = wave.copy()
        wave[100] = np.nan
    elif garble == "short":
        wave = wave[:-1]
    elif garble == "backwards":
        time = time[::-1]
    elif garble == "empty":
        time, wave = np.array([]), np.array([])
    else:
        tolerance = 0.0
    with pytest.raises(ValueError):
        settle.settle_time([(time, wave)], 0.6, tolerance, START)


def test_no_node_fails():
    with pytest.raises(ValueError):
        settle.worst_settle({}, TOLERANCE, START)
    with pytest.raises(ValueError):
        settle.worst_settle({"g": []}, TOLERANCE, START)


def test_stop_leaves_later_excursions_out():
    # Disturb a settled node after stop: judged to stop, against its value at stop, it reads its own decay
    time, wave = decay(TAU, stop=6e-6, points=60001)
    wave = wave + 0.3 * (time > 4e-6)
    nodes = {"node": [(time, wave)]}
    _, times = settle.worst_settle(nodes, TOLERANCE, START, stop=4e-6)
    _, unbounded = settle.worst_settle(nodes, TOLERANCE, START)
    print(f"\nto stop: {times['node'] * 1e9:.1f} ns, to the end: {unbounded['node'] * 1e6:.3f} us")
    assert times["node"] == pytest.approx(TAU * np.log(0.5 / TOLERANCE), abs=2 * (time[1] - time[0]))
    assert unbounded["node"] == pytest.approx(3e-6, abs=1e-9)


def test_later_start_ignores_earlier_excursions():
    # A second event (a wake-up) judged from its own start; the first decay lies before it
    time = np.linspace(0.0, 10e-6, 100001)
    wave = 0.6 + 0.5 * np.exp(-np.clip(time - START, 0.0, None) / TAU) * (time < 5e-6)
    wave = wave - 0.4 * np.exp(-np.clip(time - 6e-6, 0.0, None) / (2 * TAU)) * (time >= 6e-6)
    _, times = settle.worst_settle({"node": [(time, wave)]}, TOLERANCE, 6e-6)
    print(f"\nsecond event: {times['node'] * 1e9:.1f} ns")
    assert times["node"] == pytest.approx(2 * TAU * np.log(0.4 / TOLERANCE), abs=2e-10)


def test_final_value_at_stop_is_interpolated():
    time = np.array([0.0, 1.0, 2.0])
    wave = np.array([0.0, 1.0, 3.0])
    assert settle.final_value((time, wave), 1.5) == pytest.approx(2.0)
    assert settle.final_value((time, wave)) == pytest.approx(3.0)


@pytest.mark.parametrize("stop", [-1.0, 2.5])
def test_stop_outside_the_run_fails(stop):
    time, wave = np.array([0.0, 1.0, 2.0]), np.array([0.0, 1.0, 3.0])
    with pytest.raises(ValueError):
        settle.final_value((time, wave), stop)


def test_stop_before_start_fails():
    with pytest.raises(ValueError):
        settle.worst_settle({"node": [decay(TAU)]}, TOLERANCE, START, stop=0.5e-6)
