"""Input reconstruction of the converter from its stages' decisions and measured residue gains."""

import numpy as np

VR = 0.5                        # differential reference, V
HALF_REFERENCE = VR / 2         # sub-DAC step, V
FLASH_STEP = VR / 4             # flash level spacing, V
FLASH_MIDDLE = 3.5
STAGES = 10
FLASH_COMPARATORS = 7
LSB_12 = 2 * VR / 4096          # 12 bits over 1 Vpp, V


def stage_gains(stage1, half, quarter):
    """Residue gain of stages 1 to 10 from the gain measured at each scale (1, 1/2, 1/4)."""
    gains = np.array([stage1, half] + [quarter] * (STAGES - 2), dtype=float)
    if not np.all(np.isfinite(gains)) or np.any(gains <= 1) or np.any(gains > 4):
        raise ValueError(f"stage gains must be numbers between 1 and 4: {stage1}, {half}, {quarter}")
    return gains


def decisions(high, low):
    """D = dhi + dlo - 1 of every conversion and stage, from comparator bits."""
    high, low = np.asarray(high), np.asarray(low)
    if high.shape != low.shape or high.ndim != 2 or high.shape[1] != STAGES or high.shape[0] == 0:
        raise ValueError(f"decision bits must be conversions x {STAGES}, got {high.shape} and {low.shape}")
    if not (np.all(np.isin(high, (0, 1))) and np.all(np.isin(low, (0, 1)))):
        raise ValueError("a decision bit is neither 0 nor 1")
    if np.any((high == 1) & (low == 0)):
        raise ValueError("dhi set with dlo clear, which is no decision")
    return high.astype(int) + low.astype(int) - 1


def flash_code(thermometer):
    """F, the number of flash comparators set, of every conversion; a bubble is refused."""
    thermometer = np.asarray(thermometer)
    if thermometer.ndim != 2 or thermometer.shape[1] != FLASH_COMPARATORS or thermometer.shape[0] == 0:
        raise ValueError(f"flash bits must be conversions x {FLASH_COMPARATORS}, got {thermometer.shape}")
    if not np.all(np.isin(thermometer, (0, 1))):
        raise ValueError("a flash bit is neither 0 nor 1")
    count = thermometer.sum(axis=1)
    ideal = np.arange(FLASH_COMPARATORS)[None, :] < count[:, None]
    if np.any(thermometer.astype(bool) != ideal):
        raise ValueError("a flash code is no thermometer code")
    return count.astype(int)


def reconstruct(code, flash, gains):
    """Input of every conversion, V: Vr/2 (D1 + D2/G1 + D3/(G1 G2) + ...) + v10/(G1 ... G10)."""
    code, flash, gains = np.asarray(code), np.asarray(flash), np.asarray(gains, dtype=float)
    if code.ndim != 2 or code.shape[1] != STAGES or not np.all(np.isin(code, (-1, 0, 1))):
        raise ValueError(f"decisions must be conversions x {STAGES} of -1, 0 and +1")
    if flash.shape != (code.shape[0],) or np.any((flash < 0) | (flash > FLASH_COMPARATORS)):
        raise ValueError("one flash code of 0 to 7 a conversion is needed")
    if gains.shape != (STAGES,):
        raise ValueError(f"{STAGES} stage gains are needed, got {gains.shape}")
    before = np.concatenate(([1.0], np.cumprod(gains)[:-1]))
    last = (flash - FLASH_MIDDLE) * FLASH_STEP
    return HALF_REFERENCE * (code / before).sum(axis=1) + last / np.prod(gains)


def worst_error_lsb(estimate, truth):
    """Largest |estimate - truth| in LSB at 12 bits of 1 Vpp, its sign kept, and its conversion."""
    estimate, truth = np.asarray(estimate, dtype=float), np.asarray(truth, dtype=float)
    if estimate.shape != truth.shape or estimate.ndim != 1 or estimate.size == 0:
        raise ValueError(f"estimates and inputs differ in shape or are empty: {estimate.shape}, {truth.shape}")
    if not (np.all(np.isfinite(estimate)) and np.all(np.isfinite(truth))):
        raise ValueError("an estimate or an input is not a number")
    error = (estimate - truth) / LSB_12
    worst = int(np.argmax(np.abs(error)))
    return float(error[worst]), worst


def overrange_count(residues):
    """Residues beyond +/-Vr, which the next stage's redundancy can't absorb."""
    residues = np.asarray(residues, dtype=float)
    if residues.size == 0 or not np.all(np.isfinite(residues)):
        raise ValueError("residues are missing or not numbers")
    return int(np.count_nonzero(np.abs(residues) > VR))


def ideal_pipeline(vin, gains, thresholds=(-VR / 4, VR / 4)):
    """Decision bits, flash bits and residues of an ideal pipeline of the given stage gains."""
    vin = np.atleast_1d(np.asarray(vin, dtype=float))
    gains = np.asarray(gains, dtype=float)
    low_threshold, high_threshold = thresholds
    high = np.zeros((vin.size, STAGES), dtype=int)
    low = np.zeros_like(high)
    residues = np.zeros((vin.size, STAGES))
    value = vin.copy()
    for k in range(STAGES):
        high[:, k] = value > high_threshold
        low[:, k] = value > low_threshold
        value = gains[k] * (value - (high[:, k] + low[:, k] - 1) * HALF_REFERENCE)
        residues[:, k] = value
    levels = (np.arange(1, FLASH_COMPARATORS + 1) - 4) * FLASH_STEP
    thermometer = (value[:, None] > levels[None, :]).astype(int)
    return high, low, thermometer, residues


def choose_levels(gains, count=6, span=0.45, step=1e-3, trials=20000, seed=1):
    """Static levels that put every stage in all three sub-ranges, kept farthest from any threshold.

    Levels are drawn from a grid over +/-span, count at a time with a fixed seed; among the draws
    that cover every stage's three sub-ranges, the one whose least distance of a stage input to a
    threshold is largest wins. Returns the sorted levels and that distance, V.
    """
    grid = np.arange(-span, span + step / 2, step)
    high, low, _, residues = ideal_pipeline(grid, gains)
    code = high + low - 1
    inputs = np.column_stack([grid, residues[:, :-1]])
    distance = np.min(np.abs(np.abs(inputs) - VR / 4), axis=1)

    generator = np.random.default_rng(seed)
    best, best_distance = None, -1.0
    for _ in range(trials):
        chosen = generator.choice(grid.size, size=count, replace=False)
        if distance[chosen].min() <= best_distance:
            continue
        picked = code[chosen]
        if all(len(set(picked[:, k])) == 3 for k in range(STAGES)):
            best, best_distance = chosen, distance[chosen].min()
    if best is None:
        raise ValueError(f"no {count} levels within +/-{span} V meet every stage's three sub-ranges")
    return np.sort(grid[best]), float(best_distance)
