# Settle time of start-up waveforms

import numpy as np


def settle_time(runs, final, tolerance, start):
    """Last time after start at which any run sits more than tolerance off final, or 0 if none does.

    Each run is a (time, wave) pair of one node, for example a fine-step run and a long run from the same start.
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
        off = time[np.abs(wave - final) > tolerance] - start
        if off.size:
            latest = max(latest, float(off.max()))
    return latest


def worst_settle(nodes, tolerance, start):
    """The latest settle time over nodes, given as {name: [(time, wave), ...]}, each judged against its last value."""
    if not nodes:
        raise ValueError("no node to judge")
    times = {}
    for name, runs in nodes.items():
        if not runs:
            raise ValueError(f"{name} has no waveform")
        final = float(np.asarray(runs[-1][1], dtype=float)[-1])
        times[name] = settle_time(runs, final, tolerance, start)
    worst = max(times, key=times.get)
    return worst, times
