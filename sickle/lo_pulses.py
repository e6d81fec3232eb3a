# LO pulse timing at the switch gates

from dataclasses import dataclass

import numpy as np

# Phases in the order that they turn on, each with its nominal delay after lo0 in periods
PHASES = ("lo0", "lo90", "lo180", "lo270")
NOMINAL = {"lo0": 0.0, "lo90": 0.25, "lo180": 0.5, "lo270": 0.75}
EDGE_LEVELS = (0.1, 0.9)


class PulseError(ValueError):
    pass


@dataclass(frozen=True)
class Pulses:
    """Timing of the four LO phases over the whole cycles of one window, in seconds.

    centre: each phase's pulse centre, averaged over its cycles and folded into the cycle of the first lo0 pulse
    duty: each phase's time above the threshold over the period
    rise, fall: each phase's slowest 10-90% edge in the window
    dead_time: least time from one phase falling through the threshold to the next rising through it,
        negative where two phases overlap
    iq_error: mean Q centre (lo90, lo270 less half a period) less mean I centre (lo0, lo180 less half a
        period), less a quarter period; positive where Q lags by more than a quarter period
    """

    period: float
    threshold: float
    centre: dict
    duty: dict
    rise: dict
    fall: dict
    dead_time: float
    iq_error: float

    @property
    def edge(self):
        """Slowest 10-90% edge of any phase."""
        return max(max(self.rise.values()), max(self.fall.values()))

    def skew(self, phase):
        """A phase's centre less lo0's, less its nominal share of the period."""
        return _wrap(self.centre[phase] - self.centre["lo0"] - NOMINAL[phase] * self.period, self.period)


def measure(time, waves, period, threshold, start, stop, levels=None):
    """Measure the four gate waveforms between start and stop.

    time: the transient's time points, increasing; waves: lo0, lo90, lo180 and lo270 as arrays on them.
    threshold: the level that counts a switch as on (vcm plus its threshold voltage).
    levels: the low and high levels for the 10-90% edges; by default each waveform's own extremes in the window.
    Only pulses that rise and fall inside the window count, and every phase needs at least one.
    """
    if not period > 0:
        raise PulseError(f"bad period {period}")
    missing = [phase for phase in PHASES if phase not in waves]
    if missing:
        raise PulseError(f"no waveform for {', '.join(missing)}")

    # Cut the window and find each phase's whole pulses
    cycles, crossings = {}, {}
    rise, fall = {}, {}
    for phase in PHASES:
        t, v = _window(time, waves[phase], start, stop, phase)
        pulses = _pulses(t, v, threshold)
        if not pulses:
            raise PulseError(f"{phase} has no whole pulse through {threshold:g} V in the window")
        cycles[phase] = pulses
        crossings[phase] = (_crossings(t, v, threshold, True), _crossings(t, v, threshold, False))
        low, high = levels if levels is not None else (v.min(), v.max())
        rise[phase], fall[phase] = _edges(t, v, pulses, low, high, phase)

    # Fold each phase's centres into one cycle and average them
    centre, duty = {}, {}
    for phase, pulses in cycles.items():
        middles = np.array([(up + down) / 2 for up, down in pulses])
        turns = np.round((middles - middles[0]) / period)
        centre[phase] = float(np.mean(middles - turns * period))
        duty[phase] = float(np.mean([(down - up) for up, down in pulses]) / period)
    first = centre["lo0"]
    for phase in PHASES[1:]:
        nominal = first + NOMINAL[phase] * period
        centre[phase] = nominal + _wrap(centre[phase] - nominal, period)

    # Take the least gap from each fall to the nearest rise of the phase after it, where one lies within half a period
    dead = []
    for index, phase in enumerate(PHASES):
        ups = crossings[PHASES[(index + 1) % len(PHASES)]][0]
        for down in crossings[phase][1]:
            near = ups[np.abs(ups - down) < period / 2]
            if near.size:
                dead.append(float(near[np.argmin(np.abs(near - down))] - down))
    if not dead:
        raise PulseError("no fall in the window has a rise of the next phase within half a period")

    # Compare the mean Q centre with the mean I centre
    half = period / 2
    i_centre = (centre["lo0"] + centre["lo180"] - half) / 2
    q_centre = (centre["lo90"] + centre["lo270"] - half) / 2
    iq_error = q_centre - i_centre - period / 4

    return Pulses(period, threshold, centre, duty, rise, fall, min(dead), float(iq_error))


def slowest_edge(time, wave, start, stop, levels):
    """Slowest 10-90% edge, either way, of one waveform's whole pulses between start and stop.

    A pulse is counted where the waveform passes the middle of levels (low, high), as a clock does.
    """
    t, v = _window(time, wave, start, stop, "the waveform")
    low, high = levels
    pulses = _pulses(t, v, (low + high) / 2)
    if not pulses:
        raise PulseError("the waveform has no whole pulse in the window")
    return max(_edges(t, v, pulses, low, high, "the waveform"))


def _window(time, wave, start, stop, name):
    """The time points and values of one waveform between start and stop, checked."""
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or len(time) < 2 or not np.all(np.isfinite(time)) or np.any(np.diff(time) <= 0):
        raise PulseError("the time points must be finite and strictly increasing")
    if not stop > start:
        raise PulseError(f"bad window {start} to {stop}")
    wave = np.asarray(wave, dtype=float)
    if wave.shape != time.shape:
        raise PulseError(f"{name} has {wave.size} points against {time.size} time points")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise PulseError("the window holds fewer than two time points")
    values = wave[inside]
    if not np.all(np.isfinite(values)):
        raise PulseError(f"{name} is not finite in the window")
    return time[inside], values


def _wrap(value, period):
    return float((value + period / 2) % period - period / 2)


def _crossings(t, v, level, rising):
    """Interpolated times where v passes level upward (rising) or downward."""
    above = v >= level
    index = np.flatnonzero(~above[:-1] & above[1:]) if rising else np.flatnonzero(above[:-1] & ~above[1:])
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def _pulses(t, v, threshold):
    """(rise, fall) pairs of every pulse that starts and ends in the window."""
    ups = _crossings(t, v, threshold, True)
    downs = _crossings(t, v, threshold, False)
    pairs = []
    for up in ups:
        later = downs[downs > up]
        if later.size:
            pairs.append((float(up), float(later[0])))
    return pairs


def _edges(t, v, pulses, low, high, phase):
    """Slowest 10-90% rise and fall among the given pulses.

    An edge cut off by the window is left out, but a pulse that turns back before reaching 10% or 90%
    of the swing raises, since its edge has no 10-90% time.
    """
    swing = high - low
    if not swing > 0:
        raise PulseError(f"{phase} has no swing for its edges")
    bottom, top = (low + level * swing for level in EDGE_LEVELS)
    up_bottom, up_top = _crossings(t, v, bottom, True), _crossings(t, v, top, True)
    down_top, down_bottom = _crossings(t, v, top, False), _crossings(t, v, bottom, False)
    rises, falls = [], []
    for index, (up, down) in enumerate(pulses):
        after_down = pulses[index + 1][0] if index + 1 < len(pulses) else t[-1]
        before_up = pulses[index - 1][1] if index else t[0]

        # Time the rise from the last 10% crossing before it to the first 90% crossing after it
        reached = up_top[(up_top >= up) & (up_top < down)]
        if not reached.size:
            raise PulseError(f"{phase} has a pulse at {up * 1e12:.1f} ps that never reaches 90% of its swing")
        began = up_bottom[(up_bottom <= up) & (up_bottom > before_up)]
        if began.size:
            rises.append(reached[0] - began[-1])

        # Time the fall the same way, down to the first 10% crossing before the next rise
        left = down_top[(down_top <= down) & (down_top > up)]
        ended = down_bottom[(down_bottom >= down) & (down_bottom < after_down)]
        if not ended.size and index + 1 < len(pulses):
            raise PulseError(f"{phase} has a pulse at {down * 1e12:.1f} ps that never falls to 10% of its swing")
        if left.size and ended.size:
            falls.append(ended[0] - left[-1])
    if not rises or not falls:
        raise PulseError(f"{phase} has no whole 10-90% edge in the window")
    return float(max(rises)), float(max(falls))
