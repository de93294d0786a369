"""Sub-ADC thresholds of a scaled stage against its own plates, behind a real previous stage."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from krevan import thresholds, wrdata  # noqa: E402

PERIOD = 12.5e-9
THRESHOLD = 0.125
CONVERSIONS = range(1, 11)

# Plate read just before the islands freeze, decision read while it is held, both from the start
# of the conversion's period: an even stage samples at phi2e (11.90 ns), an odd one at phi1e of
# the next period, since its previous stage amplifies in phi1.
TIMES = {"even": (11.90e-9, PERIOD + 3.0e-9), "odd": (PERIOD + 6.00e-9, PERIOD + 10.0e-9)}

if len(sys.argv) != 2 or sys.argv[1] not in TIMES:
    raise SystemExit("usage: scaled_thr.py odd|even")
sample, decided = TIMES[sys.argv[1]]

run = wrdata.read(Path(os.environ["SIGNOFF_DIR"]) / "scaled_thr.txt")
time = run["time"]
starts = np.array(CONVERSIONS) * PERIOD
if time[-1] < starts[-1] + decided:
    raise SystemExit("scaled_thr: the run ended before the last decision")


def at(name, instants):
    return np.interp(instants, time, run[name])


plate = at("plate", starts + sample)
half = at("supply", starts + decided) / 2
high = (at("hi", starts + decided) > half).astype(int)
low = (at("lo", starts + decided) > half).astype(int)
for k, value, h, l in zip(CONVERSIONS, plate, high, low):
    print(f"conversion {k}: plate {value * 1e3:+.1f} mV, dhi {h}, dlo {l}")

common_mode = at("platecm", starts + sample) - at("supply", starts + sample) / 2
print(f"plate_cm_mv = {np.mean(common_mode) * 1e3:.1f}")
errors = {}
for name, decisions, nominal in (("hi", high, THRESHOLD), ("lo", low, -THRESHOLD)):
    errors[name] = 1e3 * (thresholds.crossing(plate, decisions) - nominal)
    print(f"thr_err_{name}_signed_mv = {errors[name]:.1f}")
for name, error in errors.items():
    print(f"thr_err_{name}_mv = {abs(error):.1f}")
