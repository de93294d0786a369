"""Fits that turn block simulations into the parameters of the stage's real-number model."""

import numpy as np


def _finite(*arrays):
    arrays = [np.asarray(array, dtype=float) for array in arrays]
    shape = arrays[0].shape
    if any(array.shape != shape for array in arrays) or arrays[0].ndim != 1:
        raise ValueError(f"arrays differ in shape: {[array.shape for array in arrays]}")
    if not all(np.all(np.isfinite(array)) for array in arrays):
        raise ValueError("an array holds a value that is not a number")
    return arrays


def _least_squares(design, target):
    """Coefficients, rms misfit and condition number of a linear fit with its columns scaled.

    Each column is divided by its largest magnitude before the solve and the coefficients are
    scaled back, so that columns of very different size (a level in volts beside a rate in V/s)
    do not make the round-off follow the host's maths library (design review finding 33).
    """
    scale = np.abs(design).max(axis=0)
    if np.any(scale == 0):
        raise ValueError("a column of the fit is all zero (no swing or no rate)")
    scaled_design = design / scale
    scaled, *_ = np.linalg.lstsq(scaled_design, target, rcond=None)
    misfit = target - scaled_design @ scaled
    return scaled / scale, float(np.sqrt(np.mean(misfit**2))), float(np.linalg.cond(scaled_design))


# CLOSED LOOP

def loop_gain(tv, ti):
    """Middlebrook's loop gain from the voltage and current injection ratios."""
    tv, ti = complex(tv), complex(ti)
    return (tv * ti - 1) / (tv + ti + 2)


def asymptotic_gain(closed, loop):
    """G_inf and T (magnitudes) such that G_inf T / (1 + T) is the closed-loop gain."""
    gain, loop = abs(complex(closed)), abs(complex(loop))
    if not (np.isfinite(gain) and np.isfinite(loop)) or gain == 0 or loop <= 0:
        raise ValueError(f"closed-loop gain {gain:.4g} or loop gain {loop:.4g} is unusable")
    return gain * (1 + loop) / loop, loop


# SETTLING

def settling_tau(time, value, start, stop, final=(0.8, 1.0), band=(0.3, 0.003)):
    """Time constant of a step's approach to its final value between start and stop (s).

    The final value is the mean over the last part of the window (final, as shares of it). The
    fit is a straight line through log |final - value| where that error lies within band
    (shares of the step), so the first edge and the noise floor are left out. After an overshoot
    the fit starts at the overshoot's peak.
    """
    time, value = _finite(time, value)
    if stop > time[-1] or start < time[0] or stop <= start:
        raise ValueError(f"window {start:.4g} to {stop:.4g} s lies outside the record")
    inside = (time >= start) & (time <= stop)
    length = stop - start
    settled = inside & (time >= start + final[0] * length) & (time <= start + final[1] * length)
    if np.count_nonzero(settled) < 2:
        raise ValueError("no points in the final window")
    target = float(np.mean(value[settled]))
    initial = float(value[inside][0])
    step = target - initial
    if step == 0:
        raise ValueError("the record holds no step")
    error = ((target - value) / step)[inside]
    below = np.flatnonzero(error <= band[0])
    if below.size == 0:
        raise ValueError("the output never comes within the band of its final value")
    begin = below[0]
    # An overshoot passes through zero error; the tail's decay is fitted from its peak on
    crossed = np.flatnonzero(error[begin:] <= -band[1])
    if crossed.size:
        after = begin + crossed[0]
        begin = after + int(np.argmax(np.abs(error[after:])))
    done = np.flatnonzero(np.abs(error[begin:]) < band[1])
    end = begin + (done[0] if done.size else error.size - begin)
    if end - begin < 5:
        raise ValueError("too few points between the band's edges to fit a time constant")
    slope, _ = np.polyfit(time[inside][begin:end], np.log(np.abs(error[begin:end])), 1)
    if slope >= 0:
        raise ValueError("the error does not decay")
    return -1.0 / slope, target


# STATIC TRANSFER

def static_transfer(ideal, residue, rate):
    """Cubic fit of the residue against its ideal value, with a lag term for the sweep's rate.

    residue = offset + gain u + square u^2 + cube u^3 + lag du/dt; returns the gain, the offset,
    and the second and third order terms in terms of the amplified value a = gain u (residue =
    a + square a^2 + cubic a^3 + offset), which is how the model takes them.
    """
    ideal, residue, rate = _finite(ideal, residue, rate)
    if ideal.min() >= 0 or ideal.max() <= 0:
        raise ValueError("the sweep does not cross zero on both sides")
    # the level's columns are taken over its span and the rate over the sweep's fastest slope:
    # unscaled, a rate of 1e7 V/s beside a column of ones gives a condition number near 1e9
    design = np.column_stack([np.ones_like(ideal), ideal, ideal**2, ideal**3, rate])
    (offset, gain, square, cube, lag), misfit, condition = _least_squares(design, residue)
    if gain <= 0:
        raise ValueError(f"the residue falls with its ideal value (gain {gain:.4g})")
    return {"gain": float(gain), "offset": float(offset), "square": float(square / gain**2),
            "cubic": float(cube / gain**3), "lag": float(lag), "misfit_rms": misfit,
            "condition": condition}


# SWITCH TRACKING

def tracking_delay(level, slope, error):
    """d0, d1, d2 of a tracking delay d(v) = d0 + d1 v + d2 v^2 with error = d(v) slope."""
    level, slope, error = _finite(level, slope, error)
    if np.ptp(slope) == 0 or np.ptp(level) == 0:
        raise ValueError("the record has no slope or no swing")
    design = np.column_stack([slope, level * slope, level**2 * slope])
    coefficients, misfit, _ = _least_squares(design, error)
    return tuple(float(c) for c in coefficients), misfit


# LOAD MEMORY

def memory_per_step(before, flipped, after, gain, step=-2):
    """Input-referred residue change per unit step of the next stage's held level (signed).

    before and after hold one level, flipped holds it moved by step (in units of 250 mV), and
    their mean takes out the stage's slow drift.
    """
    before, flipped, after, gain = (float(x) for x in (before, flipped, after, gain))
    if not all(np.isfinite(x) for x in (before, flipped, after, gain)) or gain <= 0:
        raise ValueError("a residue or the gain is unusable")
    return (flipped - (before + after) / 2) / step / gain


# THRESHOLDS

def static_threshold(nominal, rise_error, fall_error):
    """Threshold at zero slope: the nominal one plus the mean of the rising and falling errors."""
    values = [float(x) for x in (nominal, rise_error, fall_error)]
    if not all(np.isfinite(x) for x in values):
        raise ValueError("a threshold error is not a number")
    return values[0] + (values[1] + values[2]) / 2
