import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from krevan import gainfit, modelfit
from model import bench, decks

# LOOP GAIN

def test_loop_gain_from_equal_injection_ratios():
    # 1/(1 + T) = 1/(1 + Tv) + 1/(1 + Ti): Tv = Ti = 9 gives T = 4
    assert modelfit.loop_gain(9, 9) == pytest.approx(4, rel=1e-12)


def test_loop_gain_is_the_voltage_ratio_when_the_current_ratio_is_huge():
    assert modelfit.loop_gain(3.9 + 0.01j, -1e7j) == pytest.approx(3.9 + 0.01j, rel=1e-5)


def test_asymptotic_gain_of_a_known_loop():
    g_inf, loop = modelfit.asymptotic_gain(-1.6 + 0j, 4.0)
    assert g_inf == pytest.approx(2.0, rel=1e-12)
    assert loop == 4.0
    assert g_inf * loop / (1 + loop) == pytest.approx(1.6, rel=1e-12)


@pytest.mark.parametrize("closed, loop", [(1.6, 0.0), (0.0, 4.0), (float("nan"), 4.0)])
def test_asymptotic_gain_refuses_an_unusable_loop(closed, loop):
    with pytest.raises(ValueError):
        modelfit.asymptotic_gain(closed, loop)


# SETTLING

def step_record(tau=0.5e-9, delay=0.15e-9, step=0.037, stop=15e-9):
    time = np.arange(0, stop, 10e-12)
    value = np.where(time > delay, step * (1 - np.exp(-(time - delay) / tau)), 0.0)
    return time, value + 2e-4


@pytest.mark.parametrize("tau", [0.3e-9, 0.5e-9, 1.0e-9])
def test_settling_tau_of_a_known_step(tau):
    time, value = step_record(tau=tau)
    fitted, final = modelfit.settling_tau(time, value, 0, 14.9e-9)
    assert fitted == pytest.approx(tau, rel=0.01)
    assert final == pytest.approx(0.037 + 2e-4, rel=1e-4)


def test_settling_tau_of_a_falling_step():
    time, value = step_record()
    fitted, _ = modelfit.settling_tau(time, -value, 0, 14.9e-9)
    assert fitted == pytest.approx(0.5e-9, rel=0.01)


@pytest.mark.parametrize("sign", [1, -1])
def test_settling_tau_after_an_overshoot(sign):
    # a fast edge overshoots by a quarter of the step, then the error decays with 0.8 ns
    time = np.arange(0, 15e-9, 10e-12)
    value = 0.037 * (1 - np.exp(-time / 0.05e-9) - 0.25 * (np.exp(-time / 0.8e-9) - np.exp(-time / 0.05e-9)))
    fitted, final = modelfit.settling_tau(time, sign * value, 0, 14.9e-9)
    assert fitted == pytest.approx(0.8e-9, rel=0.02)
    assert final == pytest.approx(sign * 0.037, rel=1e-3)


@pytest.mark.parametrize("damage", ["truncated", "flat", "nan"])
def test_settling_tau_refuses_a_damaged_record(damage):
    time, value = step_record()
    if damage == "truncated":
        time, value = time[:500], value[:500]
    elif damage == "flat":
        value = np.full(time.size, 0.01)
    else:
        value[700] = np.nan
    with pytest.raises(ValueError):
        modelfit.settling_tau(time, value, 0, 14.9e-9)


# STATIC TRANSFER

def sweep_record(gain=1.86, cubic=-0.03, square=0.002, offset=1e-4, lag=0.5e-9):
    time = np.linspace(0, 120e-9, 4001)
    ideal = 0.3 * np.sin(2 * np.pi * time / 120e-9)
    rate = np.gradient(ideal, time)
    amplified = gain * ideal
    residue = amplified + square * amplified**2 + cubic * amplified**3 + offset - gain * lag * rate
    return ideal, residue, rate


def test_static_transfer_of_a_known_cubic():
    # with its columns scaled the fit's condition number is about 8 (2.3e9 unscaled), so an
    # exact record comes back to round-off: the bounds sit a hundred times or more above it
    ideal, residue, rate = sweep_record()
    fit = modelfit.static_transfer(ideal, residue, rate)
    assert fit["condition"] < 100
    assert fit["gain"] == pytest.approx(1.86, rel=1e-10)
    assert fit["cubic"] == pytest.approx(-0.03, rel=1e-9)
    assert fit["square"] == pytest.approx(0.002, rel=1e-9)
    assert fit["offset"] == pytest.approx(1e-4, rel=1e-9)
    assert fit["lag"] == pytest.approx(-1.86 * 0.5e-9, rel=1e-10)
    assert fit["misfit_rms"] < 1e-12


def test_static_transfer_under_the_oldest_blas_kernel():
    # design review finding 33: the test above again, in a process held to OpenBLAS's oldest
    # x86-64 kernel
    root = Path(__file__).resolve().parent.parent
    env = dict(os.environ, OPENBLAS_CORETYPE="Prescott")
    run = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider",
                          f"{Path(__file__).resolve()}::test_static_transfer_of_a_known_cubic"],
                         cwd=root, env=env, capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    assert "1 passed" in run.stdout


def test_static_transfer_refuses_an_inverted_residue():
    ideal, residue, rate = sweep_record()
    with pytest.raises(ValueError, match="falls"):
        modelfit.static_transfer(ideal, -residue, rate)


def test_static_transfer_needs_both_signs():
    ideal, residue, rate = sweep_record()
    positive = ideal > 0
    with pytest.raises(ValueError, match="both sides"):
        modelfit.static_transfer(ideal[positive], residue[positive], rate[positive])


def test_static_transfer_refuses_a_truncated_column():
    ideal, residue, rate = sweep_record()
    with pytest.raises(ValueError, match="shape"):
        modelfit.static_transfer(ideal, residue[:-3], rate)


# SWITCH TRACKING

def tracked_samples(d0=60e-12, d1=2e-12, d2=5e-12, cycles=11, length=24):
    instant = np.arange(length) / 80e6
    omega = 2 * np.pi * 80e6 * cycles / length
    level = 0.4456 * np.sin(omega * instant)
    slope = 0.4456 * omega * np.cos(omega * instant)
    return level, slope, (d0 + d1 * level + d2 * level**2) * slope


def test_tracking_delay_of_a_known_switch():
    level, slope, error = tracked_samples()
    (d0, d1, d2), misfit = modelfit.tracking_delay(level, slope, error)
    assert d0 == pytest.approx(60e-12, rel=1e-6)
    assert d1 == pytest.approx(2e-12, rel=1e-6)
    assert d2 == pytest.approx(5e-12, rel=1e-6)
    assert misfit < 1e-12


def test_tracking_delay_keeps_the_sign_of_a_lead():
    level, slope, error = tracked_samples(d0=-20e-12, d1=0, d2=-8e-12)
    (d0, _, d2), _ = modelfit.tracking_delay(level, slope, error)
    assert d0 == pytest.approx(-20e-12, rel=1e-6)
    assert d2 == pytest.approx(-8e-12, rel=1e-6)


@pytest.mark.parametrize("damage", ["nan", "still", "short"])
def test_tracking_delay_refuses_a_damaged_record(damage):
    level, slope, error = tracked_samples()
    if damage == "nan":
        error[5] = np.nan
    elif damage == "still":
        slope = np.zeros_like(slope)
    else:
        error = error[:-1]
    with pytest.raises(ValueError):
        modelfit.tracking_delay(level, slope, error)


# LOAD MEMORY AND THRESHOLDS

def test_memory_per_step_keeps_its_sign():
    # held level +1, -1, +1: the residue falls by 2 G m while the level is -1
    gain, memory = 1.85, 7e-6
    before, after = -0.0928, -0.0928 - 4e-6
    flipped = (before + after) / 2 - 2 * gain * memory
    assert modelfit.memory_per_step(before, flipped, after, gain) == pytest.approx(memory, rel=1e-9)
    flipped = (before + after) / 2 + 2 * gain * memory
    assert modelfit.memory_per_step(before, flipped, after, gain) == pytest.approx(-memory, rel=1e-9)


def test_memory_per_step_refuses_a_missing_residue():
    with pytest.raises(ValueError):
        modelfit.memory_per_step(-0.09, float("nan"), -0.09, 1.85)
    with pytest.raises(ValueError):
        modelfit.memory_per_step(-0.09, -0.09, -0.09, 0.0)


def test_static_threshold_is_the_mean_of_both_slopes():
    assert modelfit.static_threshold(125, -5.8, 6.2) == pytest.approx(125.2, abs=1e-12)
    assert modelfit.static_threshold(-125, -5.8, -2.2) == pytest.approx(-129.0, abs=1e-12)


# DECKS

EXTRACTED = """* mdac_core, extracted
.subckt mdac_core vinp vinn platep platen voutp voutn ngatep ngaten pgatep pgaten bnp bnn bpp bpn vcm
+ ginp ginn gbnp gbnn gbpp gbpn grstp grstn p1b vdd vss
X1 voutp ngatep vss vss sg13_lv_nmos w=4u l=0.2u
X2 vss ngatep voutp vss sg13_lv_nmos w=4u l=0.2u
X3 vdd pgatep voutp vdd sg13_lv_pmos w=7u l=0.2u
X4 voutn ngaten vss vss sg13_lv_nmos w=4u l=0.2u
X5 voutn pgaten vdd vdd sg13_lv_pmos w=7u l=0.2u
X6 voutn pgaten vdd vdd sg13_lv_pmos w=7u l=0.2u
X7 vcm grstp voutp vss sg13_lv_nmos w=4u l=0.13u
X8 ngatep voutp cap_cmim l=5.6u w=5.6u
C1 voutp vss 17f
.ends
"""


def test_split_core_moves_the_inverter_drains_only():
    text, moved = decks.split_core(EXTRACTED)
    assert moved == 3
    lines = text.splitlines()
    assert lines[0].split()[1] == "mdac_core_split" and lines[0].split()[-2:] == ["ampp", "ampn"]
    assert "X1 ampp ngatep vss vss sg13_lv_nmos w=4u l=0.2u" in lines
    assert "X2 vss ngatep ampp vss sg13_lv_nmos w=4u l=0.2u" in lines
    assert "X5 ampn pgaten vdd vdd sg13_lv_pmos w=7u l=0.2u" in lines
    assert "X7 vcm grstp voutp vss sg13_lv_nmos w=4u l=0.13u" in lines
    assert "X8 ngatep voutp cap_cmim l=5.6u w=5.6u" in lines
    assert "C1 voutp vss 17f" in lines


def test_split_core_of_the_schematic_core():
    schematic = (".subckt mdac_core voutp voutn ngatep ngaten pgatep pgaten vdd vss\n"
                 "xampp ngatep pgatep voutp vdd vss classab_amp\n"
                 "xampn ngaten pgaten voutn vdd vss classab_amp\n.ends mdac_core\n")
    text, moved = decks.split_core(schematic)
    assert moved == 1
    assert "xampp ngatep pgatep ampp vdd vss classab_amp" in text.splitlines()


@pytest.mark.parametrize("damage", ["no core", "one side"])
def test_split_core_refuses_a_netlist_it_cannot_split(damage):
    text = EXTRACTED.replace("mdac_core", "other_core") if damage == "no core" else EXTRACTED.replace("voutn", "x")
    with pytest.raises(ValueError):
        decks.split_core(text)


def test_assembled_deck_drops_the_supplied_cells(tmp_path):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "cell.spice").write_text(".subckt cell a b\nr1 a b 1k\n.ends cell\n")
    (tmp_path / "cells" / "part.spice").write_text(".subckt part a\nc1 a 0 1p\n.ends\n")
    (tmp_path / "deck.sp").write_text("Title line\n.include cells/cell.spice\n.include cells/part.spice\n"
                                      ".include cells/part.spice\nx1 a b cell\n.control\nop\n.endc\n.end\n")
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(".subckt cell a b\n+ c\nr1 a b 2k\n.ends cell\n")
    text = decks.assemble(tmp_path / "deck.sp", tmp_path / "header.spice", netlist, control="tran 1n 10n")
    lines = text.splitlines()
    assert lines[0] == "Title line"
    assert not any("r1 a b 1k" in line for line in lines)
    assert sum(line.startswith(".subckt part") for line in lines) == 1
    assert lines[lines.index(".control") + 1] == "tran 1n 10n"


def test_flatten_refuses_a_missing_include(tmp_path):
    (tmp_path / "deck.sp").write_text("Title\n.include absent.spice\n.end\n")
    with pytest.raises(FileNotFoundError):
        decks.flatten(tmp_path / "deck.sp")


def test_printed_reads_measures_and_echoes():
    log = "before              =  -9.275413e-02\nerror_uv = 6.15\nnote: x = y\n k = 3\nError: measure failed\n"
    assert decks.printed(log) == {"before": -0.09275413, "error_uv": 6.15, "k": 3.0}


# TONE

def test_coherent_cycles_near_39_mhz():
    cycles = bench.coherent_cycles(8192, 39e6)
    assert cycles == 3989
    assert math.gcd(cycles, 8192) == 1
    assert abs(cycles / 8192 * 80e6 - 39e6) < 0.1e6


# STAGE MODEL IN ICARUS

PARAMETERS = {"g_inf": 2.3, "loop_gain": 4.0, "tau_ns": 0.5, "cubic": 0.0, "offset_mv": 0.0, "delay_ps": 0.0,
              "delay_lin_ps": 0.0, "delay_quad_ps": 0.0, "noise_uv": 0.0, "thr_hi_mv": 125.0,
              "thr_lo_mv": -125.0, "memory_uv": 0.0, "seed": 1}
MODEL_GAIN = 2.3 * 4 / 5 * (1 - math.exp(-4.95 / 0.5))


@pytest.fixture(scope="module")
def program(tmp_path_factory):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is needed for the model"
    return bench.compile_model(tmp_path_factory.mktemp("model"), calibration=False)


def run_model(program, tmp_path, vin, slope=None, **changes):
    slope = np.zeros(len(vin)) if slope is None else slope
    return bench.simulate(tmp_path, program, "case", PARAMETERS | changes, np.asarray(vin, dtype=float), slope)


def test_model_staircase_gain_is_the_closed_loop_gain(program, tmp_path):
    assert bench.staircase_gain(tmp_path, program, PARAMETERS) == pytest.approx(MODEL_GAIN, abs=2e-4)


def test_model_decisions_and_residue(program, tmp_path):
    record = run_model(program, tmp_path, [0.3, 0.0, -0.3, 0.1])
    assert bench.decisions(record).tolist() == [1, 0, -1, 0]
    expected = MODEL_GAIN * np.array([0.05, 0.0, -0.05, 0.1])
    assert bench.residue_volts(record["code"]) == pytest.approx(expected, abs=1e-4)


def test_model_tracking_delay_lowers_a_rising_sample(program, tmp_path):
    record = run_model(program, tmp_path, [0.05, 0.05], slope=[1e8, -1e8], delay_ps=100.0)
    residues = bench.residue_volts(record["code"])
    assert residues == pytest.approx(MODEL_GAIN * np.array([0.04, 0.06]), abs=1e-4)


def test_model_memory_follows_the_next_stage_level(program, tmp_path):
    # 0.45 V leaves a residue above 125 mV, so the next stage holds +1 from the second sample on
    record = run_model(program, tmp_path, [0.45, 0.45, -0.45, -0.45], memory_uv=1000.0)
    residues = bench.residue_volts(record["code"])
    ideal = MODEL_GAIN * np.array([0.2, 0.2, -0.2, -0.2])
    assert residues - ideal == pytest.approx(MODEL_GAIN * np.array([0, 1e-3, 1e-3, -1e-3]), abs=1e-4)


def test_model_stops_without_a_parameter(program, tmp_path):
    parameters = dict(PARAMETERS)
    del parameters["cubic"]
    with pytest.raises(decks.SimulationError):
        bench.simulate(tmp_path, program, "case", parameters, np.zeros(4), np.zeros(4))


def test_model_gain_fit_sees_a_swapped_reference(program, tmp_path):
    vin = np.array(bench.STAIRCASE)
    record = run_model(program, tmp_path, vin)
    code = bench.decisions(record)
    gain, _ = gainfit.fit_residue(vin, bench.residue_volts(record["code"]), -code)
    assert abs(gain - MODEL_GAIN) > 0.5


def test_simulate_refuses_a_truncated_record(program, tmp_path, monkeypatch):
    real_run = subprocess.run

    def truncating(command, **options):
        done = real_run(command, **options)
        record = next(word.split("=", 1)[1] for word in command if word.startswith("+record="))
        lines = open(record).read().splitlines()
        open(record, "w").write("\n".join(lines[:-2]) + "\n")
        return done
    monkeypatch.setattr(bench.subprocess, "run", truncating)
    with pytest.raises(decks.SimulationError, match="recorded"):
        run_model(program, tmp_path, np.zeros(8))


def test_calibration_run_clears_then_ramps_over_the_full_scale_then_tones():
    vin, slope, cal, ramp = bench.calibration_run(1000)
    ramping = cal == 1
    assert np.count_nonzero(~ramping[: bench.CLEAR_SAMPLES]) == bench.CLEAR_SAMPLES > 258
    assert ramp[ramping][0] == -32768 and ramp[ramping][-1] == 32767
    assert np.all(np.diff(ramp[ramping]) == 1)
    assert vin[ramping] == pytest.approx(ramp[ramping] / 65536, abs=0)
    assert slope[ramping] == pytest.approx(80e6 / 65536, rel=1e-12)
    assert np.count_nonzero(cal[-1000:]) == 0 and np.max(np.abs(vin[-1000:])) == pytest.approx(0.4456, abs=1e-3)


# PARAMETER FILE

def test_parameters_file_round_trip(tmp_path):
    fitted = PARAMETERS | {"g_inf": np.float64(2.324544123456789), "cubic": -0.027011, "memory_uv": 6.635299}
    bench.write_parameters(tmp_path / "parameters.toml", fitted, "tt")
    read = bench.read_parameters(tmp_path / "parameters.toml")
    assert list(read) == list(bench.PARAMETERS)
    assert read["g_inf"] == 2.324544123456789 and read["cubic"] == -0.027011 and read["seed"] == 1
    assert isinstance(read["seed"], int)


def test_parameters_file_reads_the_typical_case():
    read = bench.read_parameters(Path(__file__).parent / "cases" / "stage_typical.toml")
    assert read["noise_uv"] == 235 and read["thr_lo_mv"] == -120


@pytest.mark.parametrize("damage", ["missing", "unknown", "text", "nan", "garbled"])
def test_parameters_file_refuses_a_damaged_one(tmp_path, damage):
    path = tmp_path / "parameters.toml"
    bench.write_parameters(path, PARAMETERS, "tt")
    text = path.read_text()
    text = {"missing": text.replace("tau_ns = 0.5\n", ""),
            "unknown": text + "gain = 2.0\n",
            "text": text.replace("tau_ns = 0.5", 'tau_ns = "0.5"'),
            "nan": text.replace("tau_ns = 0.5", "tau_ns = nan"),
            "garbled": text.replace("tau_ns = 0.5", "tau_ns = 0.5 ns")}[damage]
    path.write_text(text)
    with pytest.raises(ValueError):
        bench.read_parameters(path)


# TONE OF ANOTHER FREQUENCY AND LEVEL

def test_tone_record_of_a_chosen_frequency_and_amplitude():
    cycles, sine, slope = bench.tone_record(8192, 10e6, 0.05)
    assert cycles == 1021
    assert np.max(np.abs(sine)) == pytest.approx(0.05, rel=1e-4)
    # the slope is the sine's own derivative, sign included; a centred difference of a sampled sine
    # reads its derivative times sin(wT)/(wT)
    step, omega = 1 / 80e6, 2 * np.pi * cycles / 8192 * 80e6
    centred = (sine[2:] - sine[:-2]) / (2 * step) * (omega * step) / np.sin(omega * step)
    assert slope[1:-1] == pytest.approx(centred, abs=1e-6 * 0.05 * omega)
    assert slope[0] == pytest.approx(0.05 * 2 * np.pi * cycles / 8192 * 80e6, rel=1e-12)


def test_calibration_run_takes_the_tone_it_is_given():
    vin, _, cal, _ = bench.calibration_run(8192, 1e6, 0.005)
    assert np.count_nonzero(cal[-8192:]) == 0
    assert np.max(np.abs(vin[-8192:])) == pytest.approx(0.005, rel=1e-3)


# KNOWN ANSWERS OF THE LARGEST ERROR TERMS

def test_model_noise_rms_is_its_parameter(program, tmp_path):
    # 1 mV rms input-referred at mid-scale: 4000 samples read it within about 2%, a slip of
    # sqrt(2) or 2 is far outside the 8% allowed
    record = run_model(program, tmp_path, np.zeros(4000), noise_uv=1000.0)
    assert np.all(bench.decisions(record) == 0)
    residues = bench.residue_volts(record["code"]) / MODEL_GAIN
    assert np.mean(residues) == pytest.approx(0, abs=1e-4)
    assert np.std(residues) == pytest.approx(1e-3, rel=0.08)


def test_model_noise_off_leaves_one_code(program, tmp_path):
    record = run_model(program, tmp_path, np.full(200, 0.01), noise_uv=0.0)
    assert np.ptp(record["code"]) == 0


@pytest.mark.parametrize("cubic", [-2.0, 2.0])
def test_model_cubic_term_sign_and_power(program, tmp_path, cubic):
    vin = np.array([0.03, 0.06, 0.12, -0.03, -0.06, -0.12])
    record = run_model(program, tmp_path, vin, cubic=cubic)
    assert bench.decisions(record).tolist() == [0] * 6
    amplified = MODEL_GAIN * vin
    bend = bench.residue_volts(record["code"]) - amplified
    assert bend == pytest.approx(cubic * amplified**3, abs=1e-4)
    # a cube grows eight times for twice the level and keeps the level's sign
    assert bend[2] / bend[1] == pytest.approx(8, rel=0.05)
    assert np.sign(bend[:3]).tolist() == [np.sign(cubic)] * 3
    assert np.sign(bend[3:]).tolist() == [-np.sign(cubic)] * 3


@pytest.mark.parametrize("high, low, expected", [(150.0, -100.0, [0, -1, 1, 0]), (100.0, -150.0, [1, 0, 1, 0])])
def test_model_unequal_thresholds(program, tmp_path, high, low, expected):
    # 0.12 and -0.12 V lie between the two thresholds' magnitudes, 0.2 and 0.0 V clear of both
    vin = np.array([0.12, -0.12, 0.2, 0.0])
    record = run_model(program, tmp_path, vin, thr_hi_mv=high, thr_lo_mv=low)
    assert bench.decisions(record).tolist() == expected
    residues = bench.residue_volts(record["code"])
    assert residues == pytest.approx(MODEL_GAIN * (vin - np.array(expected) * 0.25), abs=1e-4)
