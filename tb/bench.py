#!/usr/bin/env python3
"""Runs the calibration logic behind the stage model in Icarus: the logic or the calib bench."""

import argparse
import os
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from krevan import calibration  # noqa: E402

SRAM = "RM_IHPSG13_1P_256x64_c2_bm_bist"
STAGE = ROOT / "tests" / "cases" / "stage_typical.toml"
STAGE_PARAMETERS = ("g_inf", "loop_gain", "tau_ns", "cubic", "offset_mv", "delay_ps", "delay_lin_ps",
                    "delay_quad_ps", "noise_uv", "thr_hi_mv", "thr_lo_mv", "memory_uv", "seed")

# CALIB BENCH
# A cubic ten times the transistors' and no noise, so that the worst error is the table's own.
# The ramp covers the full scale and its ends fall inside the outer bins, which the bench checks.
CALIB_STAGE = {"cubic": -0.2, "noise_uv": 0}
RAMP_START = -0.5
RAMP_STOP = 0.5 - calibration.X_LSB
SWEEP_POINTS = 16384
MID_BIN = (0.2, 0.8)


def kit_models():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SystemExit("bench: PDK_ROOT is not set, so the SRAM model can't be found")
    folder = Path(pdk) / "ihp-sg13g2" / "libs.ref" / "sg13g2_sram" / "verilog"
    files = [folder / f"{SRAM}.v", folder / "RM_IHPSG13_1P_core_behavioral_bm_bist.v"]
    for path in files:
        if not path.is_file():
            raise SystemExit(f"bench: missing {path}")
    return files


def stage_plusargs(overrides):
    with open(STAGE, "rb") as file:
        values = tomllib.load(file)
    values.update(overrides)
    missing = [name for name in STAGE_PARAMETERS if name not in values]
    if missing:
        raise SystemExit(f"bench: {STAGE.name} lacks {', '.join(missing)}")
    for name in STAGE_PARAMETERS:
        if isinstance(values[name], bool) or not isinstance(values[name], (int, float)):
            raise SystemExit(f"bench: {name} in {STAGE.name} is not a number")
    return [f"+{name}={values[name]}" for name in STAGE_PARAMETERS]


def compile_and_run(folder, top, sources, plusargs, defines=()):
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{top}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", *defines, "-s", top, "-o", str(image), *map(str, sources)],
                              capture_output=True, text=True)
    (folder / f"{top}.compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        sys.stderr.write(compiled.stdout + compiled.stderr)
        raise SystemExit(f"bench: iverilog failed on {top} with exit code {compiled.returncode}")

    start = time.monotonic()
    run = subprocess.run(["vvp", "-n", str(image), *plusargs], capture_output=True, text=True, cwd=folder)
    (folder / f"{top}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        sys.stderr.write(run.stdout[-4000:] + run.stderr)
        raise SystemExit(f"bench: vvp failed on {top} with exit code {run.returncode}")
    print(f"{top} took {time.monotonic() - start:.1f} s")
    try:
        return calibration.read_log(run.stdout)
    except ValueError as error:
        raise SystemExit(f"bench: {top}: {error}") from None


def simulate(folder, mode, plusargs):
    sources = [ROOT / "tb" / "krevan_calib_tb.sv", ROOT / "rtl" / "krevan_calib.sv",
               ROOT / "model" / "krevan_stage.sv", *kit_models()]
    return compile_and_run(folder, "krevan_calib_tb", sources, [f"+mode={mode}", *plusargs], ["-DFUNCTIONAL"])


def correction(folder):
    sources = [ROOT / "tb" / "krevan_correct_tb.sv", ROOT / "rtl" / "krevan_align.sv", ROOT / "rtl" / "krevan_correct.sv"]
    return compile_and_run(folder, "krevan_correct_tb", sources, [])


def show(result):
    for name, passed in result["checks"].items():
        print(f"check {name}: {'pass' if passed else 'FAIL'} ({result['details'][name]})")


def logic(folder):
    results = [simulate(folder, "logic", stage_plusargs({})), correction(folder)]
    names = [name for result in results for name in result["checks"]]
    if len(set(names)) != len(names):
        raise SystemExit("bench: two testbenches print a check of the same name")
    for result in results:
        show(result)
    print(f"failures = {sum(result['failures'] for result in results)}")


def calib(folder):
    dump = folder / "sweep.txt"
    plusargs = stage_plusargs(CALIB_STAGE) + [
        f"+ramp_start={RAMP_START}", f"+ramp_stop={RAMP_STOP}", f"+sweep_points={SWEEP_POINTS}", f"+dump={dump.name}"]
    result = simulate(folder, "calib", plusargs)
    show(result)
    failed = [name for name, passed in result["checks"].items() if not passed]
    if failed or result["failures"]:
        raise SystemExit(f"bench: check {', '.join(failed)} failed, so no figure is taken")
    if not result["checks"].get("sweep_complete"):
        raise SystemExit("bench: the sweep printed no check of its own, so no figure is taken")

    codes = result["ramp_codes"]
    if set(codes) != {-1, 0, 1}:
        raise SystemExit("bench: the ramp's codes are missing for a sub-range")
    low_share, _ = calibration.outer_bin_shares(*codes[-1])
    _, high_share = calibration.outer_bin_shares(*codes[1])
    print(f"ramp_low_bin_share = {low_share:.3f}")
    print(f"ramp_high_bin_share = {high_share:.3f}")
    for share in (low_share, high_share):
        if not MID_BIN[0] <= share <= MID_BIN[1]:
            raise SystemExit(f"bench: the ramp fills {share:.2f} of an outer bin, so it does not end mid-bin")

    try:
        sweep = calibration.read_sweep(dump)
    except (OSError, ValueError) as error:
        raise SystemExit(f"bench: {error}") from None
    if sweep["truth"].size != SWEEP_POINTS:
        raise SystemExit(f"bench: {sweep['truth'].size} sweep levels of {SWEEP_POINTS}")
    worst, where = calibration.worst_error_lsb(sweep["truth"], sweep["x_out"])
    raw = calibration.uncalibrated_input(sweep["dhi"], sweep["dlo"], sweep["code"]) / calibration.X_LSB
    uncalibrated, _ = calibration.worst_error_lsb(sweep["truth"], raw)
    print(f"worst calibrated error at {where * 1e3:+.3f} mV")
    print(f"cubic_err_lsb = {worst:.3f}")
    print(f"uncal_err_lsb = {uncalibrated:.2f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=("logic", "calib"))
    parser.add_argument("--out", type=Path, help="run folder (default: $SIGNOFF_DIR, else build/BENCH)")
    arguments = parser.parse_args()
    folder = arguments.out or Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / arguments.bench)
    {"logic": logic, "calib": calib}[arguments.bench](folder.resolve())


if __name__ == "__main__":
    main()
