# Settle time of start-up and wake-up waveforms

import numpy as np


def settle_time(runs, final, tolerance, start, stop=None):
    """Last time after start at which any run sits more than tolerance off final, or 0 if none does.

    Each run is a (time, wave) pair of one node, for example a fine-step run and a long run from the same start.
    Points after stop, where given, are not judged.
    """
    if tolerance <= 0:
        raise ValueError("the settle tolerance must be positive")
    if not np.isfinite(final):
        raise ValueError("the final value is not a number")
    if not runs:
        raise ValueError("no waveform to judge")
    latest = 0.0
    for time, wave in runs:
        time = np.asarray(time, dtype=float)
        wave = np.asarray(wave, dtype=float)
        if time.ndim != 1 or time.shape != wave.shape or time.size < 2:
            raise ValueError("time and wave must be equal one-dimensional arrays of two points or more")
        if not (np.all(np.isfinite(time)) and np.all(np.isfinite(wave))):
            raise ValueError("the waveform holds NaN or inf")
        if np.any(np.diff(time) <= 0):
            raise ValueError("time does not rise")
        judged = time <= stop if stop is not None else np.ones(time.shape, dtype=bool)
        off = time[judged & (np.abs(wave - final) > tolerance)] - start
        if off.size:
            latest = max(latest, float(off.max()))
    return latest


def worst_settle(nodes, tolerance, start, stop=None):
    """The latest settle time over nodes, given as {name: [(time, wave), ...]}.

    Each node is judged against its last value, or against its value at stop where stop is given.
    """
    if not nodes:
        raise ValueError("no node to judge")
    if stop is not None and stop <= start:
        raise ValueError("the settle window ends before it starts")
    times = {}
    for name, runs in nodes.items():
        if not runs:
            raise ValueError(f"{name} has no waveform")
        final = final_value(runs[-1], stop)
        times[name] = settle_time(runs, final, tolerance, start, stop)
    worst = max(times, key=times.get)
    return worst, times


def final_value(run, stop=None):
    """The run's last value, or its value at stop, interpolated; stop must lie inside the run."""
    time, wave = (np.asarray(item, dtype=float) for item in run)
    if time.ndim != 1 or time.shape != wave.shape or time.size < 2:
        raise ValueError("time and wave must be equal one-dimensional arrays of two points or more")
    if stop is None:
        return float(wave[-1])
    if not time[0] <= stop <= time[-1]:
        raise ValueError(f"the run covers {time[0]:g} to {time[-1]:g} s, not {stop:g} s")
    return float(np.interp(stop, time, wave))
