"""Flash thresholds referred to its input at the sampling instant, rising and falling slopes apart."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from krevan import thresholds, wrdata  # noqa: E402

PERIOD = 12.5e-9
INSTANT = 6.00e-9            # trke falls
DECISION = 11.90e-9          # the latches hold each decision until the next one
KICK = (6.00e-9, 6.60e-9)    # the comparators draw their channel charge and regenerate
STEP = 0.125
COUNT = 7
FREQUENCY = 39e6
AMPLITUDE = 0.5


def conversions(columns):
    """Sampled input, slope sign, the seven decisions and the kick of each conversion after the warm-up."""
    time = columns["time"]
    count = int((time[-1] - DECISION) // PERIOD) + 1
    if count < 2:
        raise ValueError("the record holds no conversion after the warm-up")
    start = np.arange(1, count) * PERIOD

    def at(values, times):
        return np.interp(times, time, values)

    node = columns["v(inp)"] - columns["v(inn)"]
    source = columns["v(srcp)"] - columns["v(srcn)"]
    sampled = at(node, start + INSTANT)
    slope = np.sign(at(node, start + INSTANT + 20e-12) - at(node, start + INSTANT - 20e-12))
    half = at(columns["v(vdd)"], start + DECISION) / 2
    decisions = np.array([(at(columns[f"v(f{k})"], start + DECISION) > half).astype(int)
                          for k in range(1, COUNT + 1)])

    # The kick is the input's move after the instant less the source's own move over the same time
    kick = np.zeros(start.size)
    for index, first in enumerate(start):
        window = (time >= first + KICK[0]) & (time <= first + KICK[1])
        moved = (node[window] - sampled[index]) - (source[window] - at(source, first + INSTANT))
        kick[index] = np.max(np.abs(moved)) if moved.size else np.nan
    if not np.all(np.isfinite(kick)):
        raise ValueError("a conversion has no points in the kick window")
    return sampled, slope, decisions, kick


def power(columns):
    """Mean supply power after the warm-up, W."""
    time = columns["time"]
    chosen = time >= PERIOD
    if np.count_nonzero(chosen) < 2:
        raise ValueError("the record holds no conversion after the warm-up")
    drawn = -columns["i(vdd)"][chosen] * columns["v(vdd)"][chosen]
    return np.trapezoid(drawn, time[chosen]) / (time[chosen][-1] - time[chosen][0])


def main(folder):
    columns = wrdata.read(Path(folder) / "flash.txt")
    sampled, slope, decisions, kick = conversions(columns)
    print(f"power_uw = {1e6 * power(columns):.2f}")
    if np.any(slope == 0):
        raise ValueError("a conversion has no input slope at its sampling instant")
    print(f"conversions = {sampled.size}")
    print(f"kick_mv = {1e3 * np.max(kick):.3f}")

    worst = 0.0
    skews = []
    for k in range(1, COUNT + 1):
        nominal = STEP * (k - 4)
        errors = {}
        for label, sign in (("rise", 1), ("fall", -1)):
            chosen = slope == sign
            level = thresholds.crossing(sampled[chosen], decisions[k - 1][chosen])
            errors[label] = 1e3 * (level - nominal)
            print(f"thr_{k}_{label}_mv = {1e3 * level:.3f}")
        # A decision after the instant moves the falling crossing up and the rising one down
        slew = 2 * np.pi * FREQUENCY * AMPLITUDE * np.sqrt(1 - (nominal / AMPLITUDE) ** 2)
        skews.append(1e9 * (errors["fall"] - errors["rise"]) / 2 / slew)
        worst = max(worst, thresholds.worst(errors["rise"], errors["fall"]))
    print(f"skew_ps = {np.mean(skews):.1f}")
    print(f"thr_err_max_mv = {worst:.3f}")


if __name__ == "__main__":
    main(os.environ.get("SIGNOFF_DIR", sys.argv[1] if len(sys.argv) > 1 else "."))
