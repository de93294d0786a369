"""Datasheet plots and figures from the runs of make datasheet and the recorded sweep."""

import argparse
import csv
import importlib.util
import io
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from datasheet import sweep  # noqa: E402
from krevan import calibration, spectrum  # noqa: E402
from model import bench, decks  # noqa: E402

MODEL_COMMAND = "signoff sim benches/datasheet.toml model --corner tt --samples 0 -j 1"
CALIB_COMMAND = "python3 tb/bench.py calib"
POWER_COMMAND = "signoff sim benches/datasheet.toml power_split --corner tt --samples 0 -j 1"
GENERATOR = "make datasheet (datasheet/plots.py)"
FULL_SCALE = sweep.FULL_SCALE
TRANSFER_LEVELS = 4001
CALIBRATED_SAMPLES = len(bench.calibration_run(bench.SETTLE_SAMPLES + bench.RECORD)[0])
SIZE = (6.4, 4.0)
DPI = 100
FLOOR_DBFS = -160.0
BLOCKS = ("mdac_core", "switch_boost", "strongarm", "subdac", "bias_replica", "clkgen", "bench")
STAIRCASE_LINE = re.compile(r"^residue at ([-+]\d+) mV \(D ([-+]\d)\): ([-+]\d+\.\d) mV$")


# RUN FOLDERS

def run_folders(runs):
    return {"model": runs / "model" / "spec" / "model" / "tt", "calib": runs / "calib",
            "power": runs / "power" / "spec" / "power_split" / "tt"}


def read_figures(path, names):
    """Figures printed as 'name = number' in a log; refuses a missing or non-finite one."""
    figures = decks.printed(Path(path).read_text())
    missing = [name for name in names if name not in figures]
    if missing:
        raise ValueError(f"{path}: no {', '.join(missing)}")
    bad = [name for name in names if not math.isfinite(figures[name])]
    if bad:
        raise ValueError(f"{path}: {', '.join(bad)} is not a finite number")
    return {name: figures[name] for name in names}


def same(name, printed, measured, tolerance):
    if abs(printed - measured) > tolerance:
        raise ValueError(f"{name}: the log reads {printed} but its record gives {measured:.4f}, so they are not one run")


# RESIDUE TRANSFER

def read_staircase(text):
    """Input (V), residue (V) and decision of each level printed by the residue deck's post script."""
    levels, gain = [], None
    for line in text.splitlines():
        if line.startswith("residue at"):
            match = STAIRCASE_LINE.match(line.strip())
            if not match:
                raise ValueError(f"garbled staircase line: {line!r}")
            levels.append((int(match.group(1)) * 1e-3, float(match.group(3)) * 1e-3, int(match.group(2))))
        elif line.startswith("gain ="):
            gain = float(line.split("=")[1])
    if len(levels) != len(bench.STAIRCASE):
        raise ValueError(f"{len(levels)} staircase levels, the residue deck has {len(bench.STAIRCASE)}")
    if gain is None or not math.isfinite(gain):
        raise ValueError("the post script printed no gain")
    vin, vout, code = (np.array(column) for column in zip(*levels))
    return {"vin": vin, "vout": vout, "code": code, "gain": gain}


def staircase(folder):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "post" / "residue.py")], cwd=ROOT,
                          capture_output=True, text=True, env=os.environ | {"SIGNOFF_DIR": str(folder)}, timeout=120)
    if done.returncode:
        raise ValueError(f"benches/post/residue.py: {(done.stdout + done.stderr).strip()[-500:]}")
    return read_staircase(done.stdout)


def transfer(work, parameters):
    """Residue of the model over a static sweep of the full scale."""
    work.mkdir(parents=True, exist_ok=True)
    program = bench.compile_model(work, calibration=False)
    vin = np.linspace(-FULL_SCALE, FULL_SCALE, TRANSFER_LEVELS)
    record = bench.simulate(work, program, "transfer", parameters, vin, np.zeros_like(vin))
    return vin, bench.residue_volts(record["code"]), bench.decisions(record)


# SPECTRUM

def spectrum_dbfs(volts, cycles, length):
    """Frequency (Hz) and power in dBFS of every bin of a coherent record, without DC."""
    volts = np.asarray(volts, dtype=float)
    spectrum.tone(volts, cycles, length)
    amplitude = 2 * np.abs(np.fft.rfft(volts - volts.mean())) / length
    level = 20 * np.log10(np.maximum(amplitude[1:], FULL_SCALE * 10 ** (FLOOR_DBFS / 20)) / FULL_SCALE)
    return np.arange(1, amplitude.size) / length * bench.RATE, level


def calibrated_record(folder):
    try:
        table = np.loadtxt(folder / "calibrated_record.txt", dtype=np.int64, ndmin=2)
    except ValueError as error:
        raise ValueError(f"calibrated_record.txt: {error}") from None
    if table.shape != (CALIBRATED_SAMPLES, 5):
        raise ValueError(f"calibrated_record.txt holds {table.shape} values, the run has {CALIBRATED_SAMPLES} samples")
    return {"x_out": table[-bench.RECORD:, 3], "x_valid": table[-bench.RECORD:, 4]}


# CALIBRATION ERROR

def error_lsb(truth, volts):
    """Signed error of an input read back (V) in LSB at 12 bits of 1 Vpp."""
    truth, volts = np.asarray(truth, dtype=float), np.asarray(volts, dtype=float)
    if truth.shape != volts.shape:
        raise ValueError(f"inputs {truth.shape} and read-backs {volts.shape} differ in shape")
    return (volts - truth) / calibration.LSB_12


# POWER

def read_power(path):
    names = ["p_total_uw"] + [f"p_{block}_uw" for block in BLOCKS]
    power = read_figures(path, names)
    parts = sum(power[f"p_{block}_uw"] for block in BLOCKS)
    if abs(parts - power["p_total_uw"]) > 0.01 * abs(power["p_total_uw"]):
        raise ValueError(f"{path}: the blocks add to {parts:.1f} uW of {power['p_total_uw']:.1f} uW")
    return power


# FIGURES

def caption(figure, text):
    figure.text(0.01, 0.01, text, fontsize=6, color="0.3", ha="left", va="bottom", wrap=True)


def save(figure, path, text):
    caption(figure, text)
    figure.savefig(path, dpi=DPI, metadata={"Description": text})
    plt.close(figure)
    if path.stat().st_size > 100_000:
        raise ValueError(f"{path} is {path.stat().st_size} bytes, more than 100 kB")


def residue_plot(path, vin, residue, stairs, parameters, figures, text):
    figure, axis = plt.subplots(figsize=SIZE)
    figure.subplots_adjust(left=0.11, right=0.97, top=0.91, bottom=0.2)
    axis.plot(vin, residue, lw=0.9, color="tab:blue", label=f"model, tt parameters ({TRANSFER_LEVELS} static levels)")
    axis.plot(stairs["vin"], stairs["vout"], "o", ms=6, mfc="none", mew=1.4, color="tab:red",
              label="transistors, residue deck staircase")
    for threshold in (parameters["thr_lo_mv"], parameters["thr_hi_mv"]):
        axis.axvline(threshold * 1e-3, color="0.6", lw=0.6, ls="--")
    axis.set_xlim(-FULL_SCALE, FULL_SCALE)
    axis.set_ylim(-bench.VR, bench.VR)
    axis.set_xlabel("differential input (V)")
    axis.set_ylabel("residue (V)")
    axis.set_title(f"Residue at tt: model gain {figures['model_gain']:.4f}, "
                   f"transistor gain {figures['transistor_gain']:.4f}", fontsize=10)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8, loc="upper left")
    save(figure, path, text)


def spectrum_plot(path, frequency, level, result, cycles, text):
    figure, axis = plt.subplots(figsize=SIZE)
    figure.subplots_adjust(left=0.11, right=0.97, top=0.86, bottom=0.2)
    axis.plot(frequency / 1e6, level, lw=0.5, color="tab:blue")
    axis.set_xlim(0, bench.RATE / 2e6)
    axis.set_ylim(-140, 5)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("power (dBFS)")
    tone = cycles / bench.RECORD * bench.RATE / 1e6
    axis.set_title(f"Calibrated output at tt, {tone:.3f} MHz at {result['measured_dbfs']:.2f} dBFS\n"
                   f"SNDR {result['sndr_db']:.2f} dB, SFDR {result['sfdr_db']:.2f} dB, {bench.RECORD} samples",
                   fontsize=10)
    axis.grid(alpha=0.3)
    save(figure, path, text)


def sweep_plot(path, table, text):
    figure, (by_frequency, by_level) = plt.subplots(1, 2, figsize=SIZE)
    figure.subplots_adjust(left=0.09, right=0.98, top=0.88, bottom=0.27, wspace=0.28)
    rows = table["rows"]
    tone = max(row["frequency_mhz"] for row in rows if row["sweep"] == "level")
    panels = ((by_frequency, [row for row in rows if row["sweep"] == "frequency"], "frequency_mhz",
               "input frequency (MHz)", f"{sweep.SPECIFIED_LEVEL:g} dBFS"),
              (by_level, [row for row in rows if abs(row["frequency_mhz"] - tone) < 1e-3], "level_dbfs",
               "input level (dBFS)", f"{tone:.2f} MHz"))
    for axis, chosen, key, label, condition in panels:
        chosen = sorted(chosen, key=lambda row: row[key])
        done = [row for row in chosen if row["sndr_db"] is not None]
        failed = [row for row in chosen if row["sndr_db"] is None]
        axis.plot([row[key] for row in done], [row["sndr_db"] for row in done], "o-", ms=4, color="tab:blue",
                  label="SNDR")
        axis.plot([row[key] for row in done], [row["sfdr_db"] for row in done], "s--", ms=3, color="tab:green",
                  mfc="none", label="SFDR")
        below = [row for row in done if row["status"] != "met"]
        if below:
            axis.plot([row[key] for row in below], [row["sndr_db"] for row in below], "o", ms=7, mfc="none",
                      color="tab:red", label=f"SNDR below {sweep.SPECIFIED_SNDR:g} dB")
        if failed:
            axis.plot([row[key] for row in failed], [12] * len(failed), "x", ms=8, mew=2, color="tab:red",
                      label="run failed")
        axis.axhline(sweep.SPECIFIED_SNDR, color="tab:red", lw=0.7, ls=":")
        axis.set_ylim(10, 110)
        axis.set_xlabel(label)
        axis.set_title(f"calibrated, tt, {condition}", fontsize=9)
        axis.grid(alpha=0.3)
        axis.legend(fontsize=7, loc="lower right")
    by_frequency.set_ylabel("dB")
    figure.suptitle(f"Model with the calibration in the loop; dotted line {sweep.SPECIFIED_SNDR:g} dB", fontsize=10)
    save(figure, path, text)


def error_plot(path, truth, calibrated, uncalibrated, text):
    figure, (upper, lower) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    figure.subplots_adjust(left=0.11, right=0.97, top=0.92, bottom=0.2, hspace=0.12)
    # Points, not a line: the 14-bit code steps make a sawtooth that a line fills in
    upper.plot(truth, calibrated, ",", color="tab:blue")
    worst = int(np.argmax(np.abs(calibrated)))
    upper.plot(truth[worst], calibrated[worst], "o", ms=6, mfc="none", color="tab:red")
    upper.set_ylabel("calibrated (LSB)")
    upper.set_title(f"Error at 12 bits: worst {np.abs(calibrated).max():.3f} LSB calibrated, "
                    f"{np.abs(uncalibrated).max():.2f} LSB uncalibrated", fontsize=10)
    lower.plot(truth, uncalibrated, lw=0.6, color="tab:orange")
    lower.set_ylabel("uncalibrated (LSB)")
    lower.set_xlabel("differential input (V)")
    lower.set_xlim(-FULL_SCALE, FULL_SCALE)
    for axis in (upper, lower):
        axis.grid(alpha=0.3)
    save(figure, path, text)


def write_figures(path, rows, text):
    buffer = io.StringIO()
    writer = csv.writer(buffer, lineterminator="\n")
    writer.writerow(("figure", "value", "unit", "run"))
    writer.writerows(rows)
    Path(path).write_text(f"{sweep.HEADER}{text}{sweep.NO_EDIT}\n" + buffer.getvalue())


# MAIN

def generate(runs, sweep_table, out):
    folders = run_folders(runs)
    made = f"{GENERATOR} at commit {sweep.commit_label()}"
    named = runs.relative_to(ROOT) if runs.is_relative_to(ROOT) else runs
    model_run = f"{MODEL_COMMAND} --out {named}/model"
    calib_run = f"{CALIB_COMMAND} --out {named}/calib"
    power_run = f"{POWER_COMMAND} --out {named}/power"

    # Every input is read and checked before the first file is written, so a failed run leaves doc/ as it was

    # MODEL RUN AT TT
    model = folders["model"]
    parameters = bench.read_parameters(model / "parameters.toml")
    logged = read_figures(model / "command.log", ("model_gain", "transistor_gain", "sndr_db", "sfdr_db",
                                                  "sndr_uncal_db", "tone_mhz"))
    stairs = staircase(model)
    same("transistor_gain", logged["transistor_gain"], stairs["gain"], 5e-5)
    vin, residue, _ = transfer(runs / "transfer", parameters)

    cycles = bench.coherent_cycles(bench.RECORD, bench.TONE)
    record = calibrated_record(model)
    result = sweep.measure(record, cycles)
    same("sndr_db", logged["sndr_db"], result["sndr_db"], 0.006)
    same("sfdr_db", logged["sfdr_db"], result["sfdr_db"], 0.006)
    frequency, level = spectrum_dbfs(record["x_out"] * bench.RAMP_LSB, cycles, bench.RECORD)

    # SWEEP
    table = sweep.read_table(sweep_table)

    # CALIBRATION BENCH
    calib = folders["calib"]
    printed = read_figures(calib / "bench.log", ("cubic_err_lsb", "uncal_err_lsb"))
    swept = calibration.read_sweep(calib / "sweep.txt")
    calibrated = error_lsb(swept["truth"], swept["x_out"] * calibration.X_LSB)
    uncalibrated = error_lsb(swept["truth"], calibration.uncalibrated_input(swept["dhi"], swept["dlo"], swept["code"]))
    same("cubic_err_lsb", printed["cubic_err_lsb"], np.abs(calibrated).max(), 6e-4)
    same("uncal_err_lsb", printed["uncal_err_lsb"], np.abs(uncalibrated).max(), 6e-3)
    worst = int(np.argmax(np.abs(calibrated)))
    cubic = bench_cubic()

    # POWER
    power = read_power(folders["power"] / "run.log")

    # PLOTS
    residue_plot(out / "residue_transfer.png", vin, residue, stairs, parameters, logged,
                 f"{made}: model in Icarus with the parameters of {model_run}, and that run's residue deck")
    spectrum_plot(out / "calibrated_spectrum.png", frequency, level, result, cycles,
                  f"{made}: calibrated record of {model_run}")
    sweep_plot(out / "sndr_frequency.png", table, f"{made}: {sweep_table.name}, generated by {table['command']}")
    error_plot(out / "calibration_error.png", swept["truth"], calibrated, uncalibrated,
               f"{made}: static sweep of {calib_run} (injected cubic {cubic} /V^2, noise off, "
               f"tests/cases/stage_typical.toml)")

    # FIGURES TABLE
    rows = [("sndr_db", f"{result['sndr_db']:.2f}", "dB", model_run),
            ("sfdr_db", f"{result['sfdr_db']:.2f}", "dB", model_run),
            ("tone_mhz", f"{cycles / bench.RECORD * bench.RATE / 1e6:.4f}", "MHz", model_run),
            ("tone_dbfs", f"{result['measured_dbfs']:.2f}", "dBFS", model_run),
            ("record_samples", bench.RECORD, "", model_run),
            ("sndr_uncal_db", f"{logged['sndr_uncal_db']:.2f}", "dB", model_run),
            ("model_gain", f"{logged['model_gain']:.4f}", "V/V", model_run),
            ("transistor_gain", f"{logged['transistor_gain']:.4f}", "V/V", model_run),
            ("cubic_err_lsb", f"{np.abs(calibrated).max():.3f}", "LSB", calib_run),
            ("cubic_err_at_mv", f"{swept['truth'][worst] * 1e3:.3f}", "mV", calib_run),
            ("uncal_err_lsb", f"{np.abs(uncalibrated).max():.2f}", "LSB", calib_run)]
    rows += [(name, f"{value:.1f}", "uW", power_run) for name, value in power.items()]
    write_figures(out / "datasheet_figures.csv", rows, made)
    for name, value, unit, _ in rows:
        print(f"{name} = {value} {unit}".rstrip())


def bench_cubic():
    """The cubic that the calib bench injects, read from the bench itself."""
    loader = importlib.util.spec_from_file_location("calib_bench", ROOT / "tb" / "bench.py")
    module = importlib.util.module_from_spec(loader)
    loader.loader.exec_module(module)
    return module.CALIB_STAGE["cubic"]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", type=Path, default=ROOT / "build" / "datasheet")
    parser.add_argument("--sweep", type=Path, default=ROOT / "doc" / "sweep_sndr.csv")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    arguments = parser.parse_args()
    try:
        generate(arguments.runs.resolve(), arguments.sweep.resolve(), arguments.out.resolve())
    except (OSError, ValueError, KeyError, RuntimeError, subprocess.TimeoutExpired) as error:
        print(f"plots: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
