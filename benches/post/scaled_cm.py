"""Output common mode of a scaled stage with its input common mode at the window's edges."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from krevan import wrdata  # noqa: E402

PERIOD = 12.5e-9
FIRST = range(0, 8)     # input common mode at the low edge
SECOND = range(8, 16)   # at the high edge
SETTLED = 2             # conversions averaged at the end of each half

# residue read and sampling instant from the start of a conversion's period
TIMES = {"odd": (11.85e-9, 6.00e-9), "even": (PERIOD + 5.95e-9, 11.90e-9)}

if len(sys.argv) != 2 or sys.argv[1] not in TIMES:
    raise SystemExit("usage: scaled_cm.py odd|even")
residue, sample = TIMES[sys.argv[1]]

run = wrdata.read(Path(os.environ["SIGNOFF_DIR"]) / "scaled_cm.txt")
time = run["time"]
if time[-1] < SECOND[-1] * PERIOD + residue:
    raise SystemExit("scaled_cm: the run ended before the last residue")


def at(name, conversions, offset):
    return np.interp(np.array(conversions) * PERIOD + offset, time, run[name])


count = SECOND[-1] + 1
mid = at("supply", range(count), residue) / 2
out = at("voutcm", range(count), residue) - mid
vin = at("incm", range(count), sample) - mid
for k in range(count):
    print(f"conversion {k}: input common mode {vin[k] * 1e3:+.1f} mV, output {out[k] * 1e3:+.1f} mV, "
          f"vbpk {at('vbpk', [k], sample)[0] * 1e3:.1f} mV")

low = np.mean(out[FIRST[-SETTLED]:FIRST[-1] + 1])
high = np.mean(out[SECOND[-SETTLED]:SECOND[-1] + 1])
step = np.mean(vin[SECOND[-SETTLED]:]) - np.mean(vin[FIRST[-SETTLED]:FIRST[-1] + 1])
print(f"in_cm_lo_mv = {np.mean(vin[FIRST[-SETTLED]:FIRST[-1] + 1]) * 1e3:.1f}")
print(f"in_cm_hi_mv = {np.mean(vin[SECOND[-SETTLED]:]) * 1e3:.1f}")
print(f"out_cm_lo_mv = {low * 1e3:.1f}")
print(f"out_cm_hi_mv = {high * 1e3:.1f}")
print(f"cm_gain = {(high - low) / step:.3f}")
# what the servo still moves in the last conversion of each half
print(f"cm_drift_mv = {max(abs(out[FIRST[-1]] - out[FIRST[-2]]), abs(out[SECOND[-1]] - out[SECOND[-2]])) * 1e3:.2f}")
