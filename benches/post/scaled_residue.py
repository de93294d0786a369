"""Residue gain of a scaled stage over the three sub-ranges, its output common mode and power."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from krevan import gainfit, wrdata  # noqa: E402

PERIOD = 12.5e-9
CONVERSIONS = range(1, 7)

# Sampling instant, residue read and decision read, from the start of the conversion's period.
# An odd stage samples when phi1e falls and its residue is read when the next stage samples at
# phi2e; an even stage samples at phi2e and is read at the next period's phi1e.
TIMES = {
    "odd": (6.00e-9, 11.85e-9, 11.5e-9),
    "even": (11.90e-9, PERIOD + 5.95e-9, PERIOD + 5.5e-9),
}

if len(sys.argv) != 2 or sys.argv[1] not in TIMES:
    raise SystemExit("usage: scaled_residue.py odd|even")
sample, residue, decided = TIMES[sys.argv[1]]

run = wrdata.read(Path(os.environ["SIGNOFF_DIR"]) / "scaled_residue.txt")
time = run["time"]
starts = np.array(CONVERSIONS) * PERIOD
if time[-1] < starts[-1] + residue:
    raise SystemExit("scaled_residue: the run ended before the last residue")


def at(name, instants):
    return np.interp(instants, time, run[name])


vin = at("vin", starts + sample)
vout = at("vout", starts + residue)
common_mode = at("voutcm", starts + residue) - at("supply", starts + residue) / 2
half = at("supply", starts + decided) / 2
high = at("hi", starts + decided) > half
low = at("lo", starts + decided) > half
if np.any(high & ~low):
    raise SystemExit("scaled_residue: dhi set with dlo clear, which is no thermometer code")
code = high.astype(int) + low.astype(int) - 1

gain, offsets = gainfit.fit_residue(vin, vout, code)
for level, value, sub in zip(vin, vout, code):
    print(f"residue at {level * 1e3:+.0f} mV (D {sub:+d}): {value * 1e3:+.1f} mV")
print(f"gain = {gain:.4f}")
print(f"offset_low_mv = {offsets[-1] * 1e3:.2f}")
print(f"offset_mid_mv = {offsets[0] * 1e3:.2f}")
print(f"offset_high_mv = {offsets[1] * 1e3:.2f}")
print(f"residue_max_mv = {np.max(np.abs(vout)) * 1e3:.1f}")
print(f"out_cm_mv = {np.mean(common_mode) * 1e3:.1f}")

# the stage's own supply branch over the conversions read
window = (time >= starts[0]) & (time <= starts[-1] + PERIOD)
energy = np.trapezoid(run["current"][window] * run["supply"][window], time[window])
print(f"p_stage_mw = {energy / (time[window][-1] - time[window][0]) * 1e3:.3f}")
