#!/usr/bin/env python3
"""Converter bench: stage gains of each scale, then static levels through the whole converter."""

import os
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from krevan import reconstruct, wrdata  # noqa: E402
from model import decks  # noqa: E402

STAGE1_DECK = "benches/residue.sp"
STAGE1_POST = "benches/post/residue.py"
SCALED_POST = "benches/post/scaled_residue.py"
CONVERTER_DECK = "benches/converter.sp"
# each scale's residue deck and the phases it runs on there
SCALED_DECKS = {"half": ("benches/scaled_residue_half.sp", "even"),
                "quarter": ("benches/scaled_residue_quarter.sp", "odd")}

# TIMING
PERIOD = 12.5e-9
ODD_SAMPLE = 6.00e-9          # phi1e falls
EVEN_SAMPLE = 11.90e-9        # phi2e falls
# A level holds from 0.3 ns after phi1 falls, when stage 1's input switch is open, to the same
# instant a period later; conversion 0 repeats the first level while the bias lines settle.
INPUT_CHANGE = 6.55e-9
INPUT_EDGE = 50e-12
# Decisions are read 6.75 ns after their sampling instant, where krevan_align captures them: a
# decision near its trip resolved 1.9 ns after sampling at tt, and the latch holds it until the
# next decision.
DECIDED = 6.75e-9
STOP_MARGIN = 0.5e-9
FLASH = reconstruct.STAGES + 1
LEVELS = 6
# The converter deck took 15 min on one thread of an idle machine and 21.6 min on a machine shared
# with other runs; the bench's 45 min cover this and the stage decks' 3 min
CONVERTER_TIMEOUT = 2400
RAIL_SHARE = 0.2              # a decision must lie within this share of vdd from a rail


def sample_time(stage, conversion):
    """Sampling instant of stage 1 to 10, or of the flash (stage 11), for a conversion, s."""
    if stage % 2 == 1:
        return ODD_SAMPLE + PERIOD * (conversion + (stage - 1) // 2)
    return EVEN_SAMPLE + PERIOD * (conversion + (stage - 2) // 2)


def stop_time(conversions):
    return sample_time(FLASH, conversions) + DECIDED + STOP_MARGIN


# DECKS

def stimulus(levels):
    """PWL source vdiff for conversion 0 at the first level, then one level a conversion."""
    points = [(0.0, 0.0), (1e-9, levels[0])]
    for n, level in enumerate(levels[1:], start=1):
        change = n * PERIOD + INPUT_CHANGE
        points += [(change, levels[n - 1]), (change + INPUT_EDGE, level)]
    words = " ".join(f"{instant * 1e9:.4f}n {value:.6f}" for instant, value in points)
    return f"vdiff vdiff 0 pwl({words})"


def control(stop):
    residues = [f"r{k}" for k in range(1, reconstruct.STAGES + 1)]
    bits = [f"d{k}{side}" for k in range(1, reconstruct.STAGES + 1) for side in "hl"]
    flash = [f"f{j}" for j in range(1, reconstruct.FLASH_COMPARATORS + 1)]
    inner = " ".join(f"v(xconv.v{k}p) v(xconv.v{k}n)" for k in range(1, reconstruct.STAGES + 1))
    lines = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             f"save vdd {' '.join(bits + flash)} {inner}",
             f"tran 100p {stop * 1e9:.3f}n"]
    lines += [f"let r{k} = v(xconv.v{k}p) - v(xconv.v{k}n)" for k in range(1, reconstruct.STAGES + 1)]
    lines += ["let supply = v(vdd)", f"wrdata converter.txt {' '.join(residues + bits + flash)} supply"]
    return "\n".join(lines)


def converter_deck(levels, header, netlist, deck=CONVERTER_DECK):
    """The converter deck with the levels' staircase and a run long enough for the flash's last decision."""
    text = decks.assemble(deck, header, netlist, control=control(stop_time(len(levels))))
    lines = text.splitlines()
    sources = [i for i, line in enumerate(lines) if line.split()[:1] == ["vdiff"]]
    if len(sources) != 1:
        raise ValueError(f"{deck} must hold exactly one source vdiff, holds {len(sources)}")
    lines[sources[0]] = stimulus(levels)
    return "\n".join(lines) + "\n"


# STAGE GAINS

def stage1_gain(folder, header, netlist, times):
    text = decks.assemble(STAGE1_DECK, header, netlist)
    _, times["stage1"] = decks.run(folder, "residue", text, outputs=["residue.txt"])
    figures = decks.post(STAGE1_POST, folder)
    if "gain" not in figures:
        raise decks.SimulationError(f"{STAGE1_POST} printed no gain")
    return figures["gain"]


def scaled_gain(folder, header, netlist, times, name):
    deck, phases = SCALED_DECKS[name]
    text = decks.assemble(deck, header, netlist)
    _, times[name] = decks.run(folder, f"scaled_{name}", text, outputs=["scaled_residue.txt"])
    figures = decks.post(SCALED_POST, folder, [phases])
    if "gain" not in figures:
        raise decks.SimulationError(f"{SCALED_POST} printed no gain for {deck}")
    return figures["gain"]


# CONVERTER RUN

def logic_level(values, supply, what):
    """0 or 1 of sampled logic voltages; a voltage between the rails fails."""
    high = values > (1 - RAIL_SHARE) * supply
    low = values < RAIL_SHARE * supply
    if not np.all(high | low):
        raise ValueError(f"{what} lies between the rails at its reading instant")
    return high.astype(int)


def read_run(run, conversions):
    """Decision bits, flash bits and residues of conversions 1 to N from the converter's record."""
    names = ([f"r{k}" for k in range(1, reconstruct.STAGES + 1)]
             + [f"d{k}{side}" for k in range(1, reconstruct.STAGES + 1) for side in "hl"]
             + [f"f{j}" for j in range(1, reconstruct.FLASH_COMPARATORS + 1)] + ["time", "supply"])
    missing = [name for name in names if name not in run]
    if missing:
        raise ValueError(f"the record lacks {', '.join(missing)}")
    instants = run["time"]
    if np.any(np.diff(instants) <= 0):
        raise ValueError("the record's time is not increasing")
    if instants[-1] < sample_time(FLASH, conversions) + DECIDED:
        raise ValueError("the record ends before the flash's last decision")

    def at(name, when):
        return np.interp(when, instants, run[name])

    numbers = np.arange(1, conversions + 1)
    high = np.zeros((conversions, reconstruct.STAGES), dtype=int)
    low = np.zeros_like(high)
    residues = np.zeros((conversions, reconstruct.STAGES))
    for k in range(1, reconstruct.STAGES + 1):
        read = np.array([sample_time(k, n) for n in numbers]) + DECIDED
        supply = at("supply", read)
        high[:, k - 1] = logic_level(at(f"d{k}h", read), supply, f"d{k}h")
        low[:, k - 1] = logic_level(at(f"d{k}l", read), supply, f"d{k}l")
        residues[:, k - 1] = at(f"r{k}", np.array([sample_time(k + 1, n) for n in numbers]))
    read = np.array([sample_time(FLASH, n) for n in numbers]) + DECIDED
    supply = at("supply", read)
    thermometer = np.column_stack([logic_level(at(f"f{j}", read), supply, f"f{j}")
                                   for j in range(1, reconstruct.FLASH_COMPARATORS + 1)])
    if not np.all(np.isfinite(residues)):
        raise ValueError("a residue is not a number")
    return high, low, thermometer, residues


def measure(high, low, thermometer, residues, levels, gains):
    """Reconstruction error, overrange count and the sub-ranges each stage met."""
    code = reconstruct.decisions(high, low)
    flash = reconstruct.flash_code(thermometer)
    estimate = reconstruct.reconstruct(code, flash, gains)
    error, worst = reconstruct.worst_error_lsb(estimate, levels)
    misses = sum(3 - len(set(code[:, k])) for k in range(reconstruct.STAGES))
    return {"code": code, "flash": flash, "estimate": estimate, "error": error, "worst": worst,
            "overrange": reconstruct.overrange_count(residues), "misses": misses}


def say(name, value, digits=4):
    print(f"{name} = {value:.{digits}f}", flush=True)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    decks.spiceinit(folder)
    times = {}
    started = time.monotonic()

    # GAIN OF EACH SCALE
    gains = {"stage1": stage1_gain(folder, header, netlist, times)}
    say("gain_stage1", gains["stage1"])
    for name in SCALED_DECKS:
        gains[name] = scaled_gain(folder, header, netlist, times, name)
        say(f"gain_{name}", gains[name])
    stage_gains = reconstruct.stage_gains(gains["stage1"], gains["half"], gains["quarter"])

    # LEVELS
    levels, margin = reconstruct.choose_levels(stage_gains, count=LEVELS)
    say("level_margin_mv", margin * 1e3, 1)

    # WHOLE CONVERTER
    text = converter_deck(levels, header, netlist)
    _, times["converter"] = decks.run(folder, "converter", text, outputs=["converter.txt"],
                                      timeout=CONVERTER_TIMEOUT)
    high, low, thermometer, residues = read_run(wrdata.read(folder / "converter.txt"), LEVELS)
    result = measure(high, low, thermometer, residues, levels, stage_gains)

    for j, level in enumerate(levels, start=1):
        decisions = " ".join(f"{d:+d}" for d in result["code"][j - 1])
        print(f"level {j} at {level * 1e3:+.1f} mV: decisions {decisions}, flash {result['flash'][j - 1]}")
        say(f"level_{j}_mv", level * 1e3, 1)
        say(f"error_{j}_lsb", (result["estimate"][j - 1] - level) / reconstruct.LSB_12, 2)
        for k in range(1, reconstruct.STAGES + 1):
            say(f"residue_{k}_{j}_mv", residues[j - 1, k - 1] * 1e3, 2)
    if result["misses"]:
        print(f"note: the stages met {3 * reconstruct.STAGES - result['misses']} of their {3 * reconstruct.STAGES} sub-ranges on these levels")
    print(f"subrange_misses = {result['misses']}")
    print(f"overrange_count = {result['overrange']}")
    say("error_signed_lsb", result["error"], 2)
    say("error_lsb", abs(result["error"]), 2)

    for name, seconds in times.items():
        say(f"{name}_seconds", seconds, 1)
    say("converter_bench_seconds", time.monotonic() - started, 1)


if __name__ == "__main__":
    try:
        main()
    except (decks.SimulationError, ValueError, KeyError, FileNotFoundError, subprocess.TimeoutExpired) as error:
        print(f"converter: {error}", file=sys.stderr)
        sys.exit(1)
