"""Input-referred noise estimate: phi1 sampled charge and phi2 output noise, term by term."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from krevan import wrdata  # noqa: E402

CS_UNITS = 14  # Cs of a side, in unit capacitors
LOW_BAND = 1e6  # Hz, top of the band printed as its own term
ROLE_GATES = {
    "xinput": {"ginp", "ginn"},
    "xbias": {"gbnp", "gbnn", "gbpp", "gbpn"},
    "xreset": {"grstp", "grstn"},
    "xamp": {"ngatep", "ngaten", "pgatep", "pgaten"},
}
folder = Path(os.environ["SIGNOFF_DIR"])

scale = wrdata.read(folder / "scale.txt")
unit_cap = float(scale["unit_cap"][0])
gain = float(scale["gain"][0])
if not 30e-15 < unit_cap < 65e-15 or not 1.0 < gain < 3.0:
    sys.exit(f"noise: unit cap {unit_cap:.3g} F or residue gain {gain:.3g} is out of range")
cs = CS_UNITS * unit_cap


def device_powers(path):
    """Noise power density of each device by name, and the total, from a noise1 plot."""
    run = wrdata.read(path)
    frequency = run["frequency"]
    names = [name for name in run if name.startswith("onoise_") and name != "onoise_spectrum"]
    # a generator's vector is its device's name with a suffix; keep the devices only
    devices = [name for name in names if not any(name.startswith(other + "_") for other in names if other != name)]
    powers = {name[len("onoise_"):]: run[name] ** 2 for name in devices}
    total = run["onoise_spectrum"] ** 2
    summed = sum(powers.values())
    if not np.allclose(summed, total, rtol=0.02, atol=0):
        sys.exit(f"noise: device terms in {path.name} do not add up to the total")
    return frequency, powers, total


def core_roles(path):
    """Role of each MOS device of a flat (extracted) mdac_core, told by the net on its gate."""
    roles = {}
    inside = False
    for line in path.read_text().lower().splitlines():
        words = line.split()
        if words[:2] == [".subckt", "mdac_core"]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            break
        elif inside and len(words) > 5 and words[5].startswith("sg13_lv_"):
            gate = words[2]
            for role, nets in ROLE_GATES.items():
                if gate in nets:
                    roles[words[0]] = role
    return roles


def with_roles(powers, roles):
    """Device names with each core device's role put in, as the schematic's hierarchy has it."""
    named = {}
    for name, power in powers.items():
        for instance, role in roles.items():
            name = name.replace(f".xcore.{instance}.", f".xcore.{role}.{instance}.")
        named[name] = power
    return named


def grouped(powers, groups):
    """Each group's power density: the first pattern a device name contains picks its group."""
    result = {group: 0.0 for group, _ in groups}
    result["other"] = 0.0
    for name, power in powers.items():
        for group, patterns in groups:
            if any(pattern in name for pattern in patterns):
                result[group] = result[group] + power
                break
        else:
            result["other"] = result["other"] + power
    return result


# PHI1: island charge, (Q_np + Q_pp - Q_nn - Q_pn) / Cs referred to the differential input,
# counting the two gates of a side with equal weight
# The groups match the schematic's instance names. An extracted core is flat, so its devices take
# their group from the net on their gate.
roles = core_roles(folder / "cells.spice")
frequency, powers, total = device_powers(folder / "phase1.txt")
powers = with_roles(powers, roles)
omega = 2 * np.pi * frequency
groups = [
    ("input_switch", [".xsample.xcore.xinput", ".xsample.xboost.xinput", "rsource"]),
    ("gate_switch", [".xsample.xcore.xbias", ".xsample.xboost.xbias"]),
    ("amplifier_frozen", [".xsample.xcore.xamp"]),
    ("reset_switch", [".xsample.xcore.xreset", ".xsample.xboost.xreset"]),
    ("bias_line", [".xbiasn.", ".xbiasp.", "rbn", "rbp", "ibias"]),
]
phase1 = {}
for group, density in grouped(powers, groups).items():
    charge = np.trapezoid(np.asarray(density) / omega ** 2 * np.ones_like(frequency), frequency)
    phase1[group] = np.sqrt(charge) / cs
phase1_total = np.sqrt(np.trapezoid(total / omega ** 2, frequency)) / cs
# flicker noise below 1 MHz reaches the residue, since nothing auto-zeroes the amplifier
low = frequency <= LOW_BAND
phase1_low = np.sqrt(np.trapezoid(total[low] / omega[low] ** 2, frequency[low])) / cs

# PHI2: differential output noise of the closed loop over the residue gain
frequency, powers, total = device_powers(folder / "phase2.txt")
powers = with_roles(powers, roles)
groups = [
    ("amplifier", [".xamplify.xcore.xamp"]),
    ("reference_switch", [".xamplify.xdac", "rref"]),
    ("load_switch", [".xamplify.xload"]),
    ("off_switches", [".xamplify.xcore.xinput", ".xamplify.xcore.xbias", ".xamplify.xcore.xreset"]),
]
phase2 = {}
for group, density in grouped(powers, groups).items():
    phase2[group] = np.sqrt(np.trapezoid(np.asarray(density) * np.ones_like(frequency), frequency)) / gain
phase2_total = np.sqrt(np.trapezoid(total, frequency)) / gain
low = frequency <= LOW_BAND
phase2_low = np.sqrt(np.trapezoid(total[low], frequency[low])) / gain

print("note: estimate from kT/C plus .noise, 10 kHz to 1 THz, not a periodic noise analysis")
for group, value in phase1.items():
    print(f"phi1_{group}_uv = {value * 1e6:.1f}")
for group, value in phase2.items():
    print(f"phi2_{group}_uv = {value * 1e6:.1f}")
print(f"phi1_below_1mhz_uv = {phase1_low * 1e6:.1f}")
print(f"phi2_below_1mhz_uv = {phase2_low * 1e6:.1f}")
print(f"phi1_uv = {phase1_total * 1e6:.1f}")
print(f"phi2_uv = {phase2_total * 1e6:.1f}")
print(f"noise_gain = {gain:.4f}")
print(f"vn_in_uv = {np.hypot(phase1_total, phase2_total) * 1e6:.1f}")
