"""Comparator thresholds from decisions against the sampled value."""

import numpy as np


def crossing(values, decisions):
    """The level between the 0 and 1 decisions that misclassifies the fewest samples."""
    values, decisions = np.asarray(values, dtype=float), np.asarray(decisions)
    if values.shape != decisions.shape or values.ndim != 1:
        raise ValueError(f"values and decisions differ in shape: {values.shape}, {decisions.shape}")
    if not np.all(np.isin(decisions, (0, 1))):
        raise ValueError("a decision is neither 0 nor 1")
    ones = int(decisions.sum())
    if ones == 0 or ones == decisions.size:
        raise ValueError(f"{ones} of {decisions.size} decisions are 1: the threshold is not crossed on both sides")

    order = np.argsort(values, kind="stable")
    ordered, said = values[order], decisions[order]

    # errors when the cut lies after index i: ones below plus zeros above
    ones_below = np.concatenate(([0], np.cumsum(said)))
    zeros_above = np.concatenate(([0], np.cumsum((1 - said)[::-1])))[::-1]
    errors = ones_below + zeros_above
    best = np.flatnonzero(errors == errors.min())
    cut = int(best[len(best) // 2])
    if cut == 0 or cut == ordered.size:
        raise ValueError("the best cut lies outside the samples")
    return float((ordered[cut - 1] + ordered[cut]) / 2)


def worst(rise, fall):
    """Magnitude of the worse of the rising and falling threshold errors."""
    rise, fall = float(rise), float(fall)
    if not (np.isfinite(rise) and np.isfinite(fall)):
        raise ValueError("a threshold error is not a number")
    return max(abs(rise), abs(fall))


def charge(time, current):
    """Running integral of a sensed current over the simulator's own time points."""
    time, current = np.asarray(time, dtype=float), np.asarray(current, dtype=float)
    if time.shape != current.shape or time.ndim != 1 or time.size < 2:
        raise ValueError(f"time and current differ in shape: {time.shape}, {current.shape}")
    if not np.all(np.isfinite(time) & np.isfinite(current)):
        raise ValueError("time or current holds a value that is not a number")
    if np.any(np.diff(time) < 0):
        raise ValueError("time runs backwards")
    return np.concatenate(([0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)))


def sampled_plate(time, plate, current, starts, track, hold):
    """The plate level that each conversion's island charge stands for, and the island's capacitance.

    While the island is held, the current into it through its bias switch is -C dv(plate)/dt. Its
    capacitance C is fitted over the window track (start-relative seconds) of every conversion.
    Integrating from hold[0] to hold[1], past the instant the switch opens, gives the charge it
    froze, so the sampled plate level is v(plate) at hold[0] less that charge over C.
    """
    time, plate = np.asarray(time, dtype=float), np.asarray(plate, dtype=float)
    starts = np.atleast_1d(np.asarray(starts, dtype=float))
    if plate.shape != time.shape:
        raise ValueError(f"time and plate differ in shape: {time.shape}, {plate.shape}")
    if not np.all(np.isfinite(plate)):
        raise ValueError("plate holds a value that is not a number")
    if starts.size == 0:
        raise ValueError("no conversions")
    if starts.min() + min(track[0], hold[0]) < time[0] or starts.max() + max(track[1], hold[1]) > time[-1]:
        raise ValueError("a conversion's windows lie outside the record")
    if not (track[0] < track[1] and hold[0] < hold[1]):
        raise ValueError("a window ends before it begins")
    held = charge(time, current)

    def at(values, offset):
        return np.interp(starts + offset, time, values)

    swing = at(plate, track[1]) - at(plate, track[0])
    flowed = at(held, track[1]) - at(held, track[0])
    if np.sum(swing**2) == 0:
        raise ValueError("the plate does not move in the tracking window")
    capacitance = -float(np.sum(swing * flowed) / np.sum(swing**2))
    if capacitance <= 0:
        raise ValueError(f"the island charge does not follow the plate (C = {capacitance:.3g} F)")
    frozen = at(held, hold[1]) - at(held, hold[0])
    return at(plate, hold[0]) - frozen / capacitance, capacitance
