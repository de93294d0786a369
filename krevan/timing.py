"""Edge times of clocked stage signals: rising crossings and the end of a current's activity."""

import numpy as np


def rising_crossing(time, values, level, start, stop):
    """First time in [start, stop] at which values rise through level, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.size != values.size or time.size < 2:
        raise ValueError("time and values must be of equal length, two points at least")
    inside = np.flatnonzero((time >= start) & (time <= stop))
    if inside.size < 2:
        raise ValueError(f"no samples between {start:.4g} and {stop:.4g} s")
    for index in inside[:-1]:
        low, high = values[index], values[index + 1]
        if low < level <= high:
            return time[index] + (level - low) / (high - low) * (time[index + 1] - time[index])
    raise ValueError(f"no rising crossing of {level:.4g} between {start:.4g} and {stop:.4g} s")


def activity_end(time, current, start, stop, share=0.02):
    """Last time in [start, stop] at which |current| exceeds share of its peak in that window."""
    time = np.asarray(time, dtype=float)
    current = np.abs(np.asarray(current, dtype=float))
    inside = np.flatnonzero((time >= start) & (time <= stop))
    if inside.size < 2:
        raise ValueError(f"no samples between {start:.4g} and {stop:.4g} s")
    peak = current[inside].max()
    if not peak > 0:
        raise ValueError("the current is zero throughout the window")
    active = inside[current[inside] > share * peak]
    return time[active[-1]]
