"""Residue gain over the three sub-ranges from the staircase run."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from krevan import gainfit, wrdata  # noqa: E402

PERIOD = 12.5e-9
SAMPLE = 6.0e-9      # gate-bias switches open
# The falling phi2 edge starts at 11.975 ns and the reference switches' NMOS turns off early in
# it, after which the gates lose Cs and the output moves. The next stage must have sampled by
# then, so the residue is read just before the edge.
RESIDUE = 11.95e-9
DECIDED = 11.9e-9    # comparator outputs, read inside phi2
CONVERSIONS = range(1, 7)

run = wrdata.read(Path(os.environ["SIGNOFF_DIR"]) / "residue.txt")
time = run["time"]
if time[-1] < CONVERSIONS[-1] * PERIOD + RESIDUE:
    raise SystemExit("residue: the run ended before the last residue")


def at(name, instants):
    return np.interp(instants, time, run[name])


starts = np.array(CONVERSIONS) * PERIOD
vin = at("vin", starts + SAMPLE)
vout = at("vout", starts + RESIDUE)
common_mode = at("voutcm", starts + RESIDUE) - at("supply", starts + RESIDUE) / 2
half = at("supply", starts + DECIDED) / 2
high = at("hi", starts + DECIDED) > half
low = at("lo", starts + DECIDED) > half
if np.any(high & ~low):
    raise SystemExit("residue: dhi set with dlo clear, which is no thermometer code")
code = high.astype(int) + low.astype(int) - 1

gain, offsets = gainfit.fit_residue(vin, vout, code)
for level, residue, sub in zip(vin, vout, code):
    print(f"residue at {level * 1e3:+.0f} mV (D {sub:+d}): {residue * 1e3:+.1f} mV")
print(f"gain = {gain:.4f}")
print(f"offset_low_mv = {offsets[-1] * 1e3:.2f}")
print(f"offset_mid_mv = {offsets[0] * 1e3:.2f}")
print(f"offset_high_mv = {offsets[1] * 1e3:.2f}")
# the injection compensation scales with vdd while the switches' charge does not
print(f"out_cm_mv = {np.mean(common_mode) * 1e3:.1f}")
