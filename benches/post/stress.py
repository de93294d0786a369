"""Worst gate-to-source, -drain and -bulk voltage of each booster and switch device."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from krevan import stress, wrdata  # noqa: E402

SETTLED = 12.5e-9  # conversion 0 starts the boosters from the operating point and is not read

run = wrdata.read(Path(os.environ["SIGNOFF_DIR"]) / "stress.txt")
worst = stress.worst_devices(run, stress.stage_devices(), after=SETTLED)
supply = float(run["vdd"].max())
name, terminal, value = worst[0]
for device, pair, volts in worst[:5]:
    print(f"note: {device} gate-to-{pair} {volts:.3f} V")
print(f"oxide_max_v = {value:.4f}")
print(f"oxide_over_vdd = {value / supply:.4f}")
