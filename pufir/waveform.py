"""Edges and samples of simulated waveforms."""

import numpy as np


def crossings(time, value, level, rising=True):
    """Times at which value crosses level, by linear interpolation: rising, falling (rising=False) or
    either way (rising=None)."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or len(time) < 2:
        raise ValueError("crossings needs two equal one-dimensional arrays of two or more points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ValueError("crossings: the waveform has non-finite points")
    if np.any(np.diff(time) < 0):
        raise ValueError("crossings: time runs backwards")
    above = value > level
    if rising is None:
        index = np.nonzero(above[:-1] != above[1:])[0]
    elif rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def signed_crossings(time, value, level):
    """Every crossing of level as (time, +1) going up or (time, -1) going down, in time order."""
    up = [(when, 1) for when in crossings(time, value, level, rising=True)]
    down = [(when, -1) for when in crossings(time, value, level, rising=False)]
    return sorted(up + down)


def sample_logic(time, value, instants, vdd):
    """Logic level of a CMOS waveform at each instant, failing where it sits between 30 % and 70 % of vdd."""
    levels = np.interp(instants, time, value)
    middle = (levels > 0.3 * vdd) & (levels < 0.7 * vdd)
    if np.any(middle):
        first = np.asarray(instants)[middle][0]
        raise ValueError(f"a logic output sits mid-rail at {first * 1e9:.4f} ns")
    return (levels > vdd / 2).astype(int)
