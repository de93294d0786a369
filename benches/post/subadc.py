"""Sub-ADC thresholds referred to the MDAC's sampled charge, rising and falling slopes apart."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from krevan import thresholds, timing, wrdata  # noqa: E402

PERIOD = 12.5e-9
INSTANT = 6.00e-9           # bench phi1e falls: the nominal sampling instant
DECISION = 11.90e-9         # decisions are held by the SR latches until phi1e rises again
TRACK = (2.0e-9, 5.5e-9)    # islands held, plates tracking: fits each island's capacitance
HOLD = (5.9e-9, 6.6e-9)     # spans the opening of the gate-bias switches at every corner
THRESHOLD = 0.125
FREQUENCY = 39e6
AMPLITUDE = 0.5
ISLANDS = {"p": ("np", "pp"), "n": ("nn", "pn")}
AMPLIFY = 7.00e-9           # bench phi2 rises: the sub-DAC level is due
# Below 0.4 V of gate-source voltage the gate-bias switch carries under 0.5 % of its current at
# 1.0 V (sg13_lv NMOS, L 0.13 um, tt, sizing/tables/nmos_tt.csv), so its island time constant
# exceeds a phase: the island is frozen from there
OFF_VGS = 0.4
SWITCHES = {"np": ("gbnp", "ngatep"), "nn": ("gbnn", "ngaten"), "pp": ("gbpp", "pgatep"), "pn": ("gbpn", "pgaten")}
DECIDE = (5.9e-9, 11.9e-9)  # a decision's set or rst rises in this window
# The slack is taken over decisions with at least this overdrive against the comparator's own
# trip. The search brackets each trip to its last 12 mV step, so a smaller overdrive can't be told
# from a metastable decision here. A decision closer to its trip resolves later, and its late
# level only shortens the amplification, which settles in 5 ns with time to spare.
OVERDRIVE = 12e-3


def conversions(columns):
    """Nominal input, slope sign, sampled value and both decisions of each conversion after the warm-up."""
    time = columns["time"]
    source = columns["v(srcp)"] - columns["v(srcn)"]
    supply = columns["v(srcp)"][0] + columns["v(srcn)"][0]
    count = int((time[-1] - DECISION) // PERIOD) + 1
    if count < 2:
        raise ValueError("the record holds no conversion after the warm-up")
    start = np.arange(1, count) * PERIOD

    def at(values, times):
        return np.interp(times, time, values)

    nominal = at(source, start + INSTANT)
    slope = np.sign(at(source, start + INSTANT + 20e-12) - at(source, start + INSTANT - 20e-12))

    # Each side's sampled level is the mean over its NMOS and PMOS gate islands
    sides = {}
    for side, islands in ISLANDS.items():
        levels = []
        for island in islands:
            level, _ = thresholds.sampled_plate(time, columns[f"v(plate{side})"], columns[f"i(vsense{island})"],
                                                start, TRACK, HOLD)
            levels.append(level)
        sides[side] = np.mean(levels, axis=0)
    sampled = sides["p"] - sides["n"]

    high = (at(columns["v(dhi)"], start + DECISION) > supply / 2).astype(int)
    low = (at(columns["v(dlo)"], start + DECISION) > supply / 2).astype(int)
    return nominal, slope, sampled, high, low


def margins(columns, overdrive):
    """Least clkc delay after the last gate-bias switch opens, and least decision slack before phi2
    rises over the decisions whose overdrive (one row a conversion, a column a comparator) reaches
    OVERDRIVE."""
    time = columns["time"]
    supply = columns["v(srcp)"][0] + columns["v(srcn)"][0]
    count = int((time[-1] - DECISION) // PERIOD) + 1
    after_freeze, slack = [], []
    for start in np.arange(1, count) * PERIOD:
        freeze = max(timing.rising_crossing(time, columns[f"v({island})"] - columns[f"v({gate})"], -OFF_VGS,
                                            start + HOLD[0], start + HOLD[1])
                     for gate, island in SWITCHES.values())
        clock = timing.rising_crossing(time, columns["v(clkc)"], supply / 2, start + HOLD[0], start + HOLD[1])
        after_freeze.append(clock - freeze)
        decided = []
        for comparator in ("h", "l"):
            edges = []
            for name in (f"v(set{comparator})", f"v(rst{comparator})"):
                try:
                    edges.append(timing.rising_crossing(time, columns[name], supply / 2,
                                                        start + DECIDE[0], start + DECIDE[1]))
                except ValueError:
                    pass
            if not edges:
                raise ValueError(f"comparator {comparator} did not decide in the conversion at {start * 1e9:.1f} ns")
            decided.append(min(edges))
        index = len(after_freeze) - 1
        slack += [start + AMPLIFY - edge for edge, margin in zip(decided, overdrive[index]) if margin >= OVERDRIVE]
    if not slack:
        raise ValueError(f"no decision had {OVERDRIVE * 1e3:.0f} mV of overdrive")
    return min(after_freeze), min(slack)


def main(folder):
    columns = wrdata.read(Path(folder) / "subadc.txt")
    nominal, slope, sampled, high, low = conversions(columns)
    if np.any(slope == 0):
        raise ValueError("a conversion has no input slope at its sampling instant")

    # The sampled value lags the nominal input by the tracking and switch delays, so the shift
    # has the slope's sign; half the rising-falling difference is that delay times the slope.
    shift = {sign: np.mean(sampled[slope == sign] - nominal[slope == sign]) for sign in (1, -1)}
    print(f"conversions = {len(sampled)}")
    print(f"mdac_slope_shift_mv = {1e3 * (shift[1] - shift[-1]) / 2:.3f}")

    # A comparator that decides after the islands freeze sees a later input: its falling crossing
    # moves up and its rising one down, each by the skew times the input slope at the threshold
    slew = 2 * np.pi * FREQUENCY * AMPLITUDE * np.sqrt(1 - (THRESHOLD / AMPLITUDE) ** 2)
    trips = {}
    for name, decisions, nominal_level in (("hi", high, THRESHOLD), ("lo", low, -THRESHOLD)):
        errors = {}
        for label, sign in (("rise", 1), ("fall", -1)):
            chosen = slope == sign
            errors[label] = 1e3 * (thresholds.crossing(sampled[chosen], decisions[chosen]) - nominal_level)
            print(f"thr_err_{name}_{label}_mv = {errors[label]:.3f}")
        print(f"skew_{name}_ps = {1e9 * (errors['fall'] - errors['rise']) / 2 / slew:.1f}")
        print(f"thr_err_{name}_mv = {thresholds.worst(errors['rise'], errors['fall']):.3f}")
        trips[name] = np.where(slope > 0, nominal_level + errors["rise"] / 1e3, nominal_level + errors["fall"] / 1e3)

    after_freeze, slack = margins(columns, np.abs(sampled[:, None] - np.stack([trips["hi"], trips["lo"]], axis=1)))
    print(f"clkc_after_freeze_ps = {after_freeze * 1e12:.1f}")
    print(f"decision_slack_ns = {slack * 1e9:.3f}")


if __name__ == "__main__":
    main(os.environ.get("SIGNOFF_DIR", sys.argv[1] if len(sys.argv) > 1 else "."))
