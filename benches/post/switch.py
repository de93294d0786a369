"""HD3 of the tracked plate voltage, taken at the sampling instants."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from krevan import spectrum, wrdata  # noqa: E402

PERIOD = 12.5e-9
INSTANT = 6.00e-9
CYCLES = 11
LENGTH = 24

data = wrdata.read(os.path.join(os.environ["SIGNOFF_DIR"], "switch.txt"))
time = data["time"]

# skip the first period, where the source starts
instants = INSTANT + PERIOD * (1 + np.arange(LENGTH))
if instants[-1] > time[-1]:
    sys.exit(f"the run ends at {time[-1]:.4g} s, before the last sampling instant")


def tone(positive, negative):
    return spectrum.tone(np.interp(instants, time, data[positive] - data[negative]), CYCLES, LENGTH)


result = tone("v(platep)", "v(platen)")
print(f"hd3_dbc = {result['hd3_dbc']:.2f}")
print(f"hd2_dbc = {result['hd2_dbc']:.2f}")
print(f"sndr_db = {result['sndr_db']:.2f}")
print(f"amplitude_v = {result['amplitude']:.4f}")

# the switch bench's comparison network; the model's own switch deck leaves it out
if "--with-tg" in sys.argv:
    plain = tone("v(tgplatep)", "v(tgplaten)")
    print(f"tg_hd3_dbc = {plain['hd3_dbc']:.2f}")
    print(f"tg_amplitude_v = {plain['amplitude']:.4f}")
