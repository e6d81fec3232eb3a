# Trim register stimulus and checks

import math
import re

BITS = ("b2", "b1", "b0")
CAPACITANCE_PARAMETERS = ("c0", "c_b2", "c_b1", "c_b0")
RESET_CODE = 4

# Serial port timing of the bench, in ns
SCLK_NS = 20.0
EDGE_NS = 1.0
RESET_RELEASE_NS = 40.0
FIRST_FRAME_NS = 100.0
FRAME_NS = 200.0

# Logic levels at the model's code inputs, as fractions of the supply
HIGH_FRACTION = 0.9
LOW_FRACTION = 0.1

# cres must land within this fraction of the smallest bit.
# Any missing, doubled or swapped bit moves it by a whole bit or more, while the model's smooth decision leaves well under 1 % at the rails.
CRES_TOLERANCE = 0.05


class CheckError(ValueError):
    pass


def bit_values(code):
    return {bit: (code >> index) & 1 for bit, index in zip(BITS, (2, 1, 0))}


def capacitance(code, parameters):
    """Resonating capacitance of a code from the model's parameters, in F."""
    bits = bit_values(code)
    return parameters["c0"] + sum(parameters[f"c_{bit}"] for bit in BITS if bits[bit])


def frame(index):
    """Times of one frame (ns): bit changes on sdata, sclk rising edges, the strobe and the checks."""
    start = FIRST_FRAME_NS + index * FRAME_NS
    data = [start + position * SCLK_NS for position in range(3)]
    rising = [time + SCLK_NS / 2 for time in data]
    strobe = start + 3 * SCLK_NS + SCLK_NS / 2
    return {
        "data": data,
        "sclk": rising,
        "strobe": strobe,
        "before": strobe - SCLK_NS / 4,
        "after": start + FRAME_NS - SCLK_NS,
    }


def pwl(transitions, high, stop):
    """PWL points for a signal given as [(time ns, level 0 or 1)] from time 0, with EDGE_NS edges."""
    level = transitions[0][1]
    points = [(0.0, level * high)]
    for time, new in transitions[1:]:
        if new != level:
            points += [(time, level * high), (time + EDGE_NS, new * high)]
        level = new
    points.append((stop, level * high))
    return " ".join(f"{time:g}n {value:g}" for time, value in points)


def stimulus(codes):
    """Transitions of sclk, sdata, sload and rst_n that reset the register and load each code in turn."""
    signals = {"sclk": [(0.0, 0)], "sdata": [(0.0, 0)], "sload": [(0.0, 0)], "rst_n": [(0.0, 0), (RESET_RELEASE_NS, 1)]}
    for index, code in enumerate(codes):
        times = frame(index)
        bits = bit_values(code)
        for bit, data, rising in zip(BITS, times["data"], times["sclk"]):
            signals["sdata"].append((data, bits[bit]))
            signals["sclk"] += [(rising, 1), (rising + SCLK_NS / 2, 0)]
        signals["sload"] += [(times["strobe"], 1), (times["strobe"] + SCLK_NS / 2, 0)]
    stop = FIRST_FRAME_NS + len(codes) * FRAME_NS
    return signals, stop


def checkpoints(codes):
    """(name, time ns, expected code) for each check: reset, then before and after each strobe."""
    points = [("reset", FIRST_FRAME_NS - SCLK_NS, RESET_CODE)]
    previous = RESET_CODE
    for index, code in enumerate(codes):
        times = frame(index)
        points.append((f"before{index}", times["before"], previous))
        points.append((f"after{index}", times["after"], code))
        previous = code
    return points


def level_failures(name, levels, code, vdd):
    """Messages for code inputs that are not at the expected rail."""
    failures = []
    for bit, expected in bit_values(code).items():
        value = levels.get(bit)
        if value is None or not math.isfinite(value):
            raise CheckError(f"{name}: no level for {bit}")
        if expected and value < HIGH_FRACTION * vdd:
            failures.append(f"{name}: {bit} at {value:.3f} V, expected high for code {code}")
        if not expected and value > LOW_FRACTION * vdd:
            failures.append(f"{name}: {bit} at {value:.3f} V, expected low for code {code}")
    return failures


def cres_failures(readings, parameters):
    """Messages for cres readings (name, code, volts) that miss the code's capacitance, or step the wrong way or size."""
    missing = [name for name in CAPACITANCE_PARAMETERS if not math.isfinite(parameters.get(name, math.nan))]
    if missing:
        raise CheckError(f"model parameters not read: {', '.join(missing)}")
    smallest = min(parameters[f"c_{bit}"] for bit in BITS)
    if smallest <= 0:
        raise CheckError("a code bit adds no capacitance, so its step can't be checked")
    tolerance = CRES_TOLERANCE * smallest * 1e12

    failures = []
    previous = None
    for name, code, volts in readings:
        if volts is None or not math.isfinite(volts):
            raise CheckError(f"{name}: no cres reading")
        expected = capacitance(code, parameters) * 1e12
        if abs(volts - expected) > tolerance:
            failures.append(f"{name}: cres {volts:.4f} V for code {code}, expected {expected:.4f} V")
        if previous is not None and code != previous[1]:
            step = volts - previous[2]
            expected_step = expected - capacitance(previous[1], parameters) * 1e12
            if step * expected_step <= 0:
                failures.append(f"{name}: cres moved {step * 1e3:+.2f} mV from code {previous[1]} to {code}, the wrong way")
            elif abs(step - expected_step) > tolerance:
                failures.append(
                    f"{name}: cres stepped {step * 1e3:+.2f} mV from code {previous[1]} to {code}, "
                    f"expected {expected_step * 1e3:+.2f} mV"
                )
        previous = (name, code, volts)
    return failures


def unknown_outputs(text):
    """The count that the Icarus reset test prints; the test must have run to its end."""
    counts = re.findall(r"^unknown_outputs = (\d+)\s*$", text, re.M)
    if len(counts) != 1:
        raise CheckError("the reset test printed no single unknown_outputs line")
    if not re.search(r"\$finish called", text):
        raise CheckError("the reset test did not run to its end")
    return int(counts[0])
