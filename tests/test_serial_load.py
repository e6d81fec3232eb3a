# Trim register serial load

import pytest

from sickle import serial, spice

LOAD = serial.Load(start=1e-9, period=2e-9, edge=0.1e-9)


def level_at(steps, time):
    value = 0
    for when, level in steps:
        if when <= time:
            value = level
    return value


@pytest.mark.parametrize("code", [0, 3, 4, 6])
def test_sdata_carries_b2_first(code):
    # Sample sdata at each rising sclk edge, as the register does
    waves = serial.waveforms(code, LOAD)
    rising = [time for time, level in waves["sclk"] if level == 1]
    shifted = [level_at(waves["sdata"], time) for time in rising]
    print(f"\ncode {code}: shifted {shifted}")
    assert shifted == serial.code_bits(code)
    assert serial.code_bits(code) == [(code >> 2) & 1, (code >> 1) & 1, code & 1]


def test_strobe_after_last_clock_and_reset_first():
    waves = serial.waveforms(5, LOAD)
    rising = [time for time, level in waves["sclk"] if level == 1]
    strobe = [time for time, level in waves["sload"] if level == 1]
    assert len(rising) == 3 and len(strobe) == 1
    assert waves["rst_n"][0][0] < rising[0] < rising[-1] < strobe[0] < LOAD.end


def test_data_moves_half_a_period_from_rising_edges():
    waves = serial.waveforms(5, LOAD)
    rising = [time for time, level in waves["sclk"] if level == 1]
    for time, _ in waves["sdata"]:
        assert min(abs(time - edge) for edge in rising) >= LOAD.period / 2 - 1e-15


def test_pwl_has_rising_times():
    for line in serial.register_lines(6, LOAD):
        if line.startswith("vser_"):
            values = line.split("pwl(")[1].rstrip(")").split()
            times = [float(value) for value in values[0::2]]
            assert all(later > earlier for earlier, later in zip(times, times[1:])), line


@pytest.mark.parametrize("code", [-1, 8, 2.5])
def test_wrong_code_fails(code):
    with pytest.raises(ValueError):
        serial.code_bits(code)


def test_loaded_bits_pass():
    serial.check_bits(3, {"b2": 0.02, "b1": 1.15, "b0": 1.19}, 1.2)


@pytest.mark.parametrize("levels", [
    {"b2": 1.2, "b1": 0.0, "b0": 0.0},
    {"b2": 0.0, "b1": 1.2, "b0": 0.0},
    {"b2": 0.0, "b1": 1.2, "b0": 0.6},
])
def test_wrong_bits_fail(levels):
    # Code 3 against reset code 4, a dropped bit and a half-swung bit
    with pytest.raises(spice.SpiceError):
        serial.check_bits(3, levels, 1.2)


def test_missing_bit_fails():
    with pytest.raises(KeyError):
        serial.check_bits(3, {"b2": 0.0, "b1": 1.2}, 1.2)
