# Trim register stimulus and checks

import math

import pytest

from sickle import trim_logic as logic

PARAMETERS = {"c0": 400e-15, "c_b2": 160e-15, "c_b1": 80e-15, "c_b0": 40e-15}
CODES = list(range(8))


def level_at(transitions, time):
    """Level of a stimulus signal at a time, taking each change at the middle of its edge."""
    level = transitions[0][1]
    for change, new in transitions:
        if change + logic.EDGE_NS / 2 <= time:
            level = new
    return level


def rising_edges(transitions):
    return [time + logic.EDGE_NS / 2 for (time, new), (_, old) in zip(transitions[1:], transitions) if new and not old]


def register_outputs(signals, time):
    """An ideal register driven by the stimulus: shift on sclk, load on sload, reset to code 4."""
    shift = code = logic.RESET_CODE
    events = [(edge, "sclk") for edge in rising_edges(signals["sclk"])]
    events += [(edge, "sload") for edge in rising_edges(signals["sload"])]
    for edge, clock in sorted(events):
        if edge > time:
            break
        if clock == "sclk":
            shift = ((shift << 1) | level_at(signals["sdata"], edge)) & 7
        else:
            code = shift
    return code


def readings(codes, weights=PARAMETERS):
    points = [(name, code) for name, _, code in logic.checkpoints(codes)]
    return [(name, code, logic.capacitance(code, weights) * 1e12) for name, code in points]


def test_capacitance_known_answer():
    assert logic.capacitance(0, PARAMETERS) == pytest.approx(400e-15)
    assert logic.capacitance(5, PARAMETERS) == pytest.approx(600e-15)
    assert logic.capacitance(7, PARAMETERS) == pytest.approx(680e-15)


def test_stimulus_loads_each_code_b2_first():
    signals, stop = logic.stimulus(CODES)
    for name, time, code in logic.checkpoints(CODES):
        loaded = register_outputs(signals, time)
        print(f"\n{name} at {time:g} ns: stimulus loads {loaded}, expected {code}", end="")
        assert time < stop
        assert loaded == code


def test_pwl_has_real_edges():
    signals, stop = logic.stimulus([5])
    words = logic.pwl(signals["sclk"], 1.2, stop).split()
    times = [float(word.rstrip("n")) for word in words[::2]]
    assert times == sorted(times)
    assert words[1] == "0" and words[-1] == "0"
    assert min(later - earlier for earlier, later in zip(times, times[1:]) if later > earlier) == logic.EDGE_NS


def test_levels_pass_at_the_rails():
    assert logic.level_failures("after", {"b2": 1.2, "b1": 0.0, "b0": 1.19}, 5, 1.2) == []


def test_levels_catch_swapped_and_half_levels():
    assert len(logic.level_failures("after", {"b2": 1.2, "b1": 1.2, "b0": 0.0}, 5, 1.2)) == 2
    assert len(logic.level_failures("after", {"b2": 0.6, "b1": 0.0, "b0": 1.2}, 5, 1.2)) == 1


def test_missing_level_fails():
    with pytest.raises(logic.CheckError):
        logic.level_failures("after", {"b2": 1.2, "b1": 0.0}, 5, 1.2)


def test_cres_exact_readings_pass():
    assert logic.cres_failures(readings(CODES), PARAMETERS) == []


def test_cres_catches_doubled_bit():
    doubled = dict(PARAMETERS, c_b0=80e-15)
    failures = logic.cres_failures(readings(CODES, doubled), PARAMETERS)
    print(f"\n{len(failures)} failures with c_b0 doubled")
    assert failures


def test_cres_catches_swapped_bits():
    swapped = dict(PARAMETERS, c_b1=40e-15, c_b0=80e-15)
    assert logic.cres_failures(readings(CODES, swapped), PARAMETERS)


def test_cres_catches_wrong_way():
    # A model that removes capacitance as the code rises
    falling = readings(CODES)
    top = logic.capacitance(7, PARAMETERS) * 1e12 + logic.capacitance(0, PARAMETERS) * 1e12
    falling = [(name, code, top - volts) for name, code, volts in falling]
    failures = logic.cres_failures(falling, PARAMETERS)
    assert any("wrong way" in failure for failure in failures)


def test_cres_tolerance_is_a_fraction_of_the_smallest_bit():
    within = [(name, code, volts + 0.5 * logic.CRES_TOLERANCE * 0.040) for name, code, volts in readings(CODES)]
    beyond = [(name, code, volts + 2 * logic.CRES_TOLERANCE * 0.040) for name, code, volts in readings(CODES)]
    assert logic.cres_failures(within, PARAMETERS) == []
    assert logic.cres_failures(beyond, PARAMETERS)


def test_cres_undecided_fails():
    broken = readings(CODES)
    broken[3] = (broken[3][0], broken[3][1], math.nan)
    with pytest.raises(logic.CheckError):
        logic.cres_failures(broken, PARAMETERS)
    with pytest.raises(logic.CheckError):
        logic.cres_failures(readings(CODES), {"c0": 400e-15, "c_b2": 160e-15, "c_b1": 80e-15})


def test_unknown_outputs_read():
    text = "after reset: outputs 100\nunknown_outputs = 2\nlna_trim_reset.sv:40: $finish called at 50000 (1ps)\n"
    assert logic.unknown_outputs(text) == 2


def test_unknown_outputs_missing_or_unfinished_fails():
    with pytest.raises(logic.CheckError):
        logic.unknown_outputs("after reset: outputs 100\n$finish called at 50000 (1ps)\n")
    with pytest.raises(logic.CheckError):
        logic.unknown_outputs("unknown_outputs = 0\n")
