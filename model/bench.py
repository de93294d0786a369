"""Model bench: block simulations at the corner, fits, then the stage model and calibration in Icarus."""

import math
import os
import subprocess
import sys
import time
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from krevan import gainfit, modelfit, spectrum, wrdata  # noqa: E402
from model import decks  # noqa: E402

PERIOD = 12.5e-9
RATE = 1 / PERIOD
VR = 0.5
AMPLITUDE = VR * 10 ** (-1 / 20)    # -1 dBFS
TONE = 39e6
RECORD = 8192
BACK_END_BITS = 14
RAMP_LSB = 1 / 65536                # ramp_x and x_out, V
CLEAR_SAMPLES = 300                 # after reset, while the calibration clears its SRAM (256 clocks)
SETTLE_SAMPLES = 20000              # sine samples before the record, for the finishing pass (14,500 clocks)
STAIRCASE = (-0.45, -0.22, -0.08, 0.08, 0.22, 0.45)   # the residue deck's levels
STAIRCASE_REPEATS = 64
SEED = 1
PARAMETERS = ("g_inf", "loop_gain", "tau_ns", "cubic", "offset_mv", "delay_ps", "delay_lin_ps", "delay_quad_ps",
              "noise_uv", "thr_hi_mv", "thr_lo_mv", "memory_uv", "seed")
KIT_SRAM = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_sram" / "verilog"
CALIBRATION = ROOT / "rtl" / "krevan_calib.sv"

# settling deck: phi2 of conversion 1, and the sweep of conversion 2 with its corners
STEP_WINDOW = (19.5e-9, 34.4e-9)
SWEEP_WINDOW = (48.5e-9, 168.5e-9)
SWEEP_CORNERS = (48.5e-9, 78.5e-9, 138.5e-9, 168.5e-9)
SWEEP_GUARD = 3e-9                  # after each corner, where the reference switches catch up
SWEEP_PLATE_OFFSET = 0.25           # sampled input of conversion 2, V

# switch deck: the sampling instants (phi1e falls) of the periods after the first
SWITCH_INSTANT = 6.0e-9
SWITCH_PERIODS = range(1, 25)

# The switch deck's own control block writes the plates only; this one also writes the source.
SWITCH_CONTROL = """
set num_threads=1
save v(platep) v(platen) v(sourcep) v(sourcen)
tran 25p 312.5n 0 200p
set wr_singlescale
set wr_vecnames
wrdata switch.txt v(platep) v(platen) v(sourcep) v(sourcen)
"""


def say(name, value, digits=4):
    print(f"{name} = {value:.{digits}f}", flush=True)


# BLOCK SIMULATIONS

def phase2_network(folder, header, netlist, times):
    split, devices = decks.split_core(Path(netlist).read_text())
    text = decks.assemble("model/phase2.sp", header, netlist, extra=split)
    _, times["phase2"] = decks.run(folder, "phase2", text, outputs=["phase2.txt"])
    run = wrdata.read(folder / "phase2.txt")
    pick = {name: complex(run[f"{name}_re"][0], run[f"{name}_im"][0]) for name in ("closed", "split", "tv", "ti")}
    if abs(pick["split"] - pick["closed"]) > 1e-4 * abs(pick["closed"]):
        raise decks.SimulationError("the split core's closed loop differs from mdac_core's")
    loop = modelfit.loop_gain(pick["tv"], pick["ti"])
    g_inf, t = modelfit.asymptotic_gain(pick["closed"], loop)
    return {"closed": abs(pick["closed"]), "g_inf": g_inf, "loop_gain": t,
            "loop_phase_deg": math.degrees(np.angle(loop)), "split_devices": devices}


def settling(folder, header, netlist, times):
    text = decks.assemble("model/settling.sp", header, netlist)
    _, times["settling"] = decks.run(folder, "settling", text, outputs=["settling.txt"])
    run = wrdata.read(folder / "settling.txt")
    tau, final = modelfit.settling_tau(run["time"], run["vout"], *STEP_WINDOW)

    time_points = run["time"]
    chosen = (time_points > SWEEP_WINDOW[0]) & (time_points < SWEEP_WINDOW[1])
    for corner in SWEEP_CORNERS:
        chosen &= ~((time_points > corner) & (time_points < corner + SWEEP_GUARD))
    ideal = SWEEP_PLATE_OFFSET - run["plate"]
    rate = np.gradient(ideal, time_points)
    static = modelfit.static_transfer(ideal[chosen], run["vout"][chosen], rate[chosen])
    return {"tau": tau, "step_final": final, **static}


def switch(folder, header, netlist, times):
    text = decks.assemble("benches/switch.sp", header, netlist, control=SWITCH_CONTROL)
    _, times["switch"] = decks.run(folder, "switch", text, outputs=["switch.txt"])
    deck = decks.post("benches/post/switch.py", folder)
    run = wrdata.read(folder / "switch.txt")
    time_points = run["time"]
    source = run["v(sourcep)"] - run["v(sourcen)"]
    plate = run["v(platep)"] - run["v(platen)"]
    instants = SWITCH_INSTANT + PERIOD * np.array(SWITCH_PERIODS)
    if instants[-1] > time_points[-1]:
        raise decks.SimulationError("switch: the run ends before the last sampling instant")

    # Source and plate share the simulator's time points, so their interpolation errors cancel
    def at(values):
        return np.interp(instants, time_points, values)
    (d0, d1, d2), misfit = modelfit.tracking_delay(at(source), at(np.gradient(source, time_points)),
                                                   at(source - plate))
    return {"d0": d0, "d1": d1, "d2": d2, "misfit": misfit, "deck_hd3_dbc": deck["hd3_dbc"]}


def subadc(folder, header, netlist, times):
    text = decks.assemble("benches/subadc.sp", header, netlist)
    _, times["subadc"] = decks.run(folder, "subadc", text, outputs=["subadc.txt"])
    figures = decks.post("benches/post/subadc.py", folder)
    result = {}
    for name, nominal in (("hi", 125.0), ("lo", -125.0)):
        rise, fall = figures[f"thr_err_{name}_rise_mv"], figures[f"thr_err_{name}_fall_mv"]
        result[name] = modelfit.static_threshold(nominal, rise, fall)
        result[f"{name}_rise"], result[f"{name}_fall"] = rise, fall
    return result


def noise(folder, header, netlist, times):
    text = decks.assemble("benches/noise.sp", header, netlist)
    _, times["noise"] = decks.run(folder, "noise", text, outputs=["phase1.txt", "phase2.txt", "scale.txt"])
    return decks.post("benches/post/noise.py", folder)["vn_in_uv"]


def memory(folder, header, netlist, times, gain):
    text = decks.assemble("benches/memory.sp", header, netlist)
    log, times["memory"] = decks.run(folder, "memory", text)
    figures = decks.printed(log)
    missing = [name for name in ("before", "flipped", "after") if name not in figures]
    if missing:
        raise decks.SimulationError(f"memory: no {', '.join(missing)} in the log")
    return modelfit.memory_per_step(figures["before"], figures["flipped"], figures["after"], gain)


def residue(folder, header, netlist, times):
    text = decks.assemble("benches/residue.sp", header, netlist)
    _, times["residue"] = decks.run(folder, "residue", text, outputs=["residue.txt"])
    return decks.post("benches/post/residue.py", folder)["gain"]


# MODEL IN ICARUS

def compile_model(folder, calibration):
    sources = [ROOT / "model" / "krevan_stage.sv", ROOT / "model" / "stage_tb.sv"]
    options = []
    if calibration:
        sources += [CALIBRATION, KIT_SRAM / "RM_IHPSG13_1P_256x64_c2_bm_bist.v",
                    KIT_SRAM / "RM_IHPSG13_1P_core_behavioral_bm_bist.v"]
        options = ["-DCALIBRATION", "-DFUNCTIONAL"]
    target = folder / ("stage_calibrated.vvp" if calibration else "stage.vvp")
    done = subprocess.run(["iverilog", "-g2012", *options, "-s", "stage_tb", "-o", str(target), *map(str, sources)],
                          capture_output=True, text=True, timeout=300)
    if done.returncode:
        raise decks.SimulationError(f"iverilog: {(done.stdout + done.stderr).strip()[-1000:]}")
    return target


def simulate(folder, program, name, parameters, vin, slope, cal=None, ramp=None):
    """Runs the compiled model on one stimulus; returns dhi, dlo, code, x_out, x_valid per sample."""
    cal = np.zeros(len(vin), dtype=int) if cal is None else cal
    ramp = np.zeros(len(vin), dtype=int) if ramp is None else ramp
    stimulus, record = folder / f"{name}_stimulus.txt", folder / f"{name}_record.txt"
    rows = np.column_stack([vin, slope, cal, ramp])
    np.savetxt(stimulus, rows, fmt=["%.12e", "%.12e", "%d", "%d"])
    record.unlink(missing_ok=True)
    plusargs = [f"+{key}={value:.9g}" if isinstance(value, float) else f"+{key}={value}"
                for key, value in parameters.items()]
    done = subprocess.run(["vvp", "-n", str(program), f"+stimulus={stimulus}", f"+record={record}", *plusargs],
                          capture_output=True, text=True, timeout=1200)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode or "FATAL" in done.stdout.upper() or not record.is_file():
        raise decks.SimulationError(f"vvp {name}: {(done.stdout + done.stderr).strip()[-800:]}")
    try:
        table = np.loadtxt(record, dtype=np.int64, ndmin=2)
    except ValueError as error:
        raise decks.SimulationError(f"vvp {name}: the record holds an unknown or garbled value ({error})") from None
    if table.shape != (len(vin), 5):
        raise decks.SimulationError(f"vvp {name}: {table.shape[0]} samples recorded of {len(vin)}")
    return {key: table[:, i] for i, key in enumerate(("dhi", "dlo", "code", "x_out", "x_valid"))}


def residue_volts(code):
    return (np.asarray(code, dtype=float) + 0.5) / 2**BACK_END_BITS * 2 * VR - VR


def decisions(record):
    if np.any((record["dhi"] == 1) & (record["dlo"] == 0)):
        raise decks.SimulationError("the model set dhi with dlo clear")
    return record["dhi"] + record["dlo"] - 1


def coherent_cycles(length, frequency):
    """The prime number of cycles in length samples nearest the frequency."""
    target = frequency / RATE * length

    def prime(n):
        return n > 1 and all(n % k for k in range(2, math.isqrt(n) + 1))
    candidates = sorted(range(int(target) - 50, int(target) + 50), key=lambda n: abs(n - target))
    return next(n for n in candidates if prime(n) and n < length / 2)


def staircase_gain(folder, program, parameters):
    vin = np.repeat(STAIRCASE, STAIRCASE_REPEATS)
    record = simulate(folder, program, "staircase", parameters, vin, np.zeros_like(vin))
    code = decisions(record).reshape(len(STAIRCASE), STAIRCASE_REPEATS)[:, 4:]
    levels = residue_volts(record["code"]).reshape(len(STAIRCASE), STAIRCASE_REPEATS)[:, 4:]
    if np.any(code != code[:, :1]):
        raise decks.SimulationError("the model's decision changed within a staircase level")
    gain, _ = gainfit.fit_residue(np.array(STAIRCASE), levels.mean(axis=1), code[:, 0])
    return gain


def tone_record(length, frequency=TONE, amplitude=AMPLITUDE):
    cycles = coherent_cycles(RECORD, frequency)
    n = np.arange(length)
    angle = 2 * np.pi * cycles * n / RECORD
    return cycles, amplitude * np.sin(angle), amplitude * 2 * np.pi * cycles / RECORD * RATE * np.cos(angle)


def calibration_run(length, frequency=TONE, amplitude=AMPLITUDE):
    """Clear, one ramp_x step a clock over the full scale, then the tone: vin, slope, cal_ramp, ramp_x."""
    ramp = np.arange(-32768, 32768)
    ramp = np.concatenate([np.full(CLEAR_SAMPLES, ramp[0]), ramp])
    slope = np.where(np.arange(ramp.size) < CLEAR_SAMPLES, 0.0, RAMP_LSB * RATE)
    _, sine, sine_slope = tone_record(length, frequency, amplitude)
    cal = np.concatenate([np.zeros(CLEAR_SAMPLES, dtype=int), np.ones(ramp.size - CLEAR_SAMPLES, dtype=int),
                          np.zeros(length, dtype=int)])
    return (np.concatenate([ramp * RAMP_LSB, sine]), np.concatenate([slope, sine_slope]), cal,
            np.concatenate([ramp, np.zeros(length, dtype=int)]))


# PARAMETER FILE

def write_parameters(path, parameters, corner):
    """The fitted parameters as a TOML file that the calibration benches and the sweeps read back."""
    lines = [f"# model bench fit at corner {corner}"]
    for name in PARAMETERS:
        value = parameters[name]
        lines.append(f"{name} = {value}" if isinstance(value, int) else f"{name} = {float(value)!r}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_parameters(path):
    """Parameters written by write_parameters; refuses a missing, extra or non-numeric one."""
    with open(path, "rb") as file:
        values = tomllib.load(file)
    missing = [name for name in PARAMETERS if name not in values]
    extra = [name for name in values if name not in PARAMETERS]
    if missing or extra:
        raise ValueError(f"{path}: missing {missing or 'none'}, unknown {extra or 'none'}")
    for name, value in values.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"{path}: {name} = {value!r} is not a finite number")
    if not isinstance(values["seed"], int):
        raise ValueError(f"{path}: seed is not an integer")
    return {name: values[name] for name in PARAMETERS}


def rms_error(result):
    """Input-referred rms of everything but the tone, from a tone analysis."""
    return result["amplitude"] / math.sqrt(2) * 10 ** (-result["sndr_db"] / 20)


# MAIN

def blocks(folder, header, netlist, times):
    """Every block simulation at the corner and the model's parameters fitted from them."""
    network = phase2_network(folder, header, netlist, times)
    settled = settling(folder, header, netlist, times)
    tracking = switch(folder, header, netlist, times)
    thresholds = subadc(folder, header, netlist, times)
    noise_uv = noise(folder, header, netlist, times)
    memory_v = memory(folder, header, netlist, times, network["closed"])
    parameters = {
        "g_inf": network["g_inf"],
        "loop_gain": network["loop_gain"],
        "tau_ns": settled["tau"] * 1e9,
        "cubic": settled["cubic"],
        "offset_mv": settled["offset"] * 1e3,
        "delay_ps": tracking["d0"] * 1e12,
        "delay_lin_ps": tracking["d1"] * 1e12,
        "delay_quad_ps": tracking["d2"] * 1e12,
        "noise_uv": noise_uv,
        "thr_hi_mv": thresholds["hi"],
        "thr_lo_mv": thresholds["lo"],
        "memory_uv": memory_v * 1e6,
        "seed": SEED,
    }
    for key, value in parameters.items():
        if key != "seed":
            say(key, value, 6)
    say("closed_loop_gain", network["closed"])
    say("loop_phase_deg", network["loop_phase_deg"], 3)
    say("static_gain", settled["gain"])
    say("step_final_mv", settled["step_final"] * 1e3)
    say("static_square", settled["square"], 5)
    say("static_misfit_uv", settled["misfit_rms"] * 1e6, 1)
    say("switch_misfit_uv", tracking["misfit"] * 1e6, 2)
    say("switch_deck_hd3_dbc", tracking["deck_hd3_dbc"], 2)
    for name in ("hi", "lo"):
        say(f"thr_{name}_rise_mv", thresholds[f"{name}_rise"], 3)
        say(f"thr_{name}_fall_mv", thresholds[f"{name}_fall"], 3)
    print(f"note: the phi2 network's split core moved {network['split_devices']} amplifier devices a side")
    return parameters, network["closed"], tracking


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    corner, temperature = os.environ.get("SIGNOFF_CORNER", "?"), os.environ.get("SIGNOFF_TEMP", "?")
    if not CALIBRATION.is_file():
        raise decks.SimulationError(f"{CALIBRATION.relative_to(ROOT)} is missing, so there is no calibrated SNDR")
    decks.spiceinit(folder)
    times = {}
    started = time.monotonic()
    print(f"note: corner {corner} at {temperature} C; the noise is this corner's, not the noise row's at 85 C")

    # BLOCKS AT THE CORNER
    parameters, gain, tracking = blocks(folder, header, netlist, times)
    write_parameters(folder / "parameters.toml", parameters, corner)
    transistor_gain = residue(folder, header, netlist, times)

    # MODEL GAIN
    modelled = time.monotonic()
    program = compile_model(folder, calibration=False)
    model_gain = staircase_gain(folder, program, parameters)
    say("model_gain", model_gain)
    say("transistor_gain", transistor_gain)
    say("gain_diff", abs(model_gain - transistor_gain))

    # TONE, UNCALIBRATED
    cycles, vin, slope = tone_record(RECORD)
    record = simulate(folder, program, "sine", parameters, vin, slope)
    residues = residue_volts(record["code"])
    uncalibrated = spectrum.tone(decisions(record) * VR / 2 + residues / 2, cycles, RECORD)
    say("tone_mhz", cycles / RECORD * RATE / 1e6)
    say("sndr_uncal_db", uncalibrated["sndr_db"], 2)

    # ERROR TERMS
    # The switch term is the tone's own error through d(v) alone. The memory term is the part of
    # the next stage's level that differs from the one the ramp taught the tables (the level this
    # sample's own residue sets).
    delay = tracking["d0"] + tracking["d1"] * vin + tracking["d2"] * vin**2
    switched = spectrum.tone(vin - delay * slope, cycles, RECORD)
    own = np.where(residues > VR / 4, 1, np.where(residues < -VR / 4, -1, 0))
    terms = {
        "noise": parameters["noise_uv"] * 1e-6,
        "distortion": rms_error(switched),
        "memory": abs(parameters["memory_uv"]) * 1e-6 * float(np.sqrt(np.mean(np.diff(own) ** 2))),
        "quantization": 2 * VR / 2**BACK_END_BITS / math.sqrt(12) / gain,
    }
    say("switch_model_hd3_dbc", switched["hd3_dbc"], 2)
    for name, value in terms.items():
        say(f"error_{name}_uv", value * 1e6, 2)

    # CALIBRATED
    program = compile_model(folder, calibration=True)
    vin, slope, cal, ramp = calibration_run(SETTLE_SAMPLES + RECORD)
    record = simulate(folder, program, "calibrated", parameters, vin, slope, cal, ramp)
    valid = record["x_valid"][-RECORD:]
    if not np.all(valid == 1):
        raise decks.SimulationError(f"x_valid is low in {np.count_nonzero(valid != 1)} of the last {RECORD} samples")
    calibrated = spectrum.tone(record["x_out"][-RECORD:] * RAMP_LSB, cycles, RECORD)
    total = rms_error(calibrated)
    known = math.sqrt(sum(value**2 for value in terms.values()))
    print("note: the calibration term is what the calibrated tone's error holds beyond the four above")
    say("error_calibration_uv", math.sqrt(max(total**2 - known**2, 0.0)) * 1e6, 2)
    say("error_total_uv", total * 1e6, 2)
    say("sfdr_db", calibrated["sfdr_db"], 2)
    say("sndr_db", calibrated["sndr_db"], 2)

    times["icarus"] = time.monotonic() - modelled
    for name, seconds in times.items():
        say(f"{name}_seconds", seconds, 1)
    say("model_seconds", time.monotonic() - started, 1)


if __name__ == "__main__":
    try:
        main()
    except (decks.SimulationError, ValueError, KeyError, FileNotFoundError, subprocess.TimeoutExpired) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
