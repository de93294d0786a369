import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from datasheet import plots, sweep
from model import bench

ROOT = Path(__file__).resolve().parent.parent
CYCLES = 3989


def calibrated(level_dbfs=-1.0, noise=200e-6, cycles=CYCLES, length=bench.RECORD, seed=3):
    """A calibrated run's record: a tone with gaussian noise, as x_out steps, all valid."""
    n = np.arange(length)
    generator = np.random.default_rng(seed)
    volts = sweep.amplitude(level_dbfs) * np.sin(2 * np.pi * cycles * n / bench.RECORD + 0.3)
    volts += generator.normal(0, noise, length)
    return {"x_out": np.round(volts / bench.RAMP_LSB).astype(int), "x_valid": np.ones(length, dtype=int)}


# LEVELS AND PLAN

def test_amplitude_of_a_level():
    assert sweep.amplitude(0) == pytest.approx(0.5, rel=1e-12)
    assert sweep.amplitude(-1) == pytest.approx(0.44563, rel=1e-4)
    assert sweep.amplitude(-40) == pytest.approx(0.005, rel=1e-12)


def test_plan_spans_the_frequencies_and_levels_with_coherent_prime_tones():
    points = sweep.plan()
    frequencies = [frequency for kind, frequency, _ in points if kind == "frequency"]
    levels = [level for kind, _, level in points if kind == "level"]
    assert min(frequencies) == pytest.approx(1e6) and max(frequencies) == pytest.approx(39e6)
    assert min(levels) == -40 and max(levels) == 0
    for _, frequency, _ in points:
        cycles = bench.coherent_cycles(bench.RECORD, frequency)
        assert math.gcd(cycles, bench.RECORD) == 1
        assert abs(cycles / bench.RECORD * bench.RATE - frequency) < 0.1e6


def test_verdict_holds_the_limit_and_names_a_low_level():
    assert sweep.verdict(-1, 56.0) == "met"
    assert sweep.verdict(-1, 55.99) == "below 56 dB"
    assert sweep.verdict(-40, 23.0) == "below 56 dB (level under the specified -1 dBFS)"
    assert sweep.judged(0) and sweep.judged(-1) and not sweep.judged(-3)


# MEASUREMENT

def test_measure_of_a_known_tone():
    # 200 uV rms against a -1 dBFS sine of 0.4456 V peak: 20 log10(0.3151 / 200e-6) = 63.95 dB
    result = sweep.measure(calibrated(), CYCLES)
    assert result["measured_dbfs"] == pytest.approx(-1.0, abs=0.01)
    assert result["sndr_db"] == pytest.approx(63.95, abs=0.15)


def test_measure_sees_a_halved_tone():
    result = sweep.measure(calibrated(level_dbfs=-7.0206), CYCLES)
    assert result["measured_dbfs"] == pytest.approx(-7.02, abs=0.01)
    assert result["sndr_db"] == pytest.approx(63.95 - 6.02, abs=0.15)


def test_measure_keeps_only_the_last_record():
    record = calibrated(length=bench.RECORD + 500)
    record["x_out"][:500] = 30000
    record["x_valid"][:500] = 0
    assert sweep.measure(record, CYCLES)["sndr_db"] == pytest.approx(63.95, abs=0.15)


@pytest.mark.parametrize("damage", ["invalid", "short", "wrong tone"])
def test_measure_refuses_a_damaged_run(damage):
    record, cycles = calibrated(), CYCLES
    if damage == "invalid":
        record["x_valid"][100] = 0
    elif damage == "short":
        record = {key: value[:-10] for key, value in record.items()}
    else:
        cycles = 3967
    with pytest.raises(ValueError):
        sweep.measure(record, cycles)


# RESULT TABLE

ROWS = [
    {"sweep": "frequency", "frequency_mhz": "1.0059", "cycles": 103, "level_dbfs": "-1.0", "measured_dbfs": "-1.00",
     "sndr_db": "63.40", "sfdr_db": "91.20", "seconds": "9.5", "status": "met"},
    {"sweep": "level", "frequency_mhz": "38.9551", "cycles": 3989, "level_dbfs": "-40.0", "measured_dbfs": "-40.01",
     "sndr_db": "23.90", "sfdr_db": "60.10", "seconds": "9.4", "status": sweep.verdict(-40, 23.9)},
    {"sweep": "level", "frequency_mhz": "38.9551", "cycles": 3989, "level_dbfs": "0.0", "measured_dbfs": "",
     "sndr_db": "", "sfdr_db": "", "seconds": "0.2", "status": "failed: vvp point13: x_valid is low, in 3"},
]


def written(tmp_path, monkeypatch):
    monkeypatch.setattr(sweep, "commit_label", lambda: "abc1234")
    path = tmp_path / "sweep.csv"
    sweep.write_table(path, ROWS, "make sweep", "parameters.toml", {"g_inf": 2.3, "seed": 1})
    return path


def test_table_round_trip_keeps_failures(tmp_path, monkeypatch):
    table = sweep.read_table(written(tmp_path, monkeypatch))
    assert table["command"].startswith("make sweep at commit abc1234")
    assert [row["sndr_db"] for row in table["rows"]] == [63.4, 23.9, None]
    assert table["rows"][2]["status"].startswith("failed: vvp point13: x_valid is low, in 3")
    assert table["rows"][1]["cycles"] == 3989


@pytest.mark.parametrize("damage", ["no header", "extra field", "status", "number", "no rows", "comment inside"])
def test_table_refuses_a_garbled_file(tmp_path, monkeypatch, damage):
    path = written(tmp_path, monkeypatch)
    lines = path.read_text().splitlines()
    if damage == "no header":
        lines = lines[1:]
    elif damage == "extra field":
        lines[-2] += ",7"
    elif damage == "status":
        lines[-3] = lines[-3].replace(",met", ",below 56 dB")
    elif damage == "number":
        lines[-3] = lines[-3].replace("63.40", "63.4x")
    elif damage == "no rows":
        lines = lines[:4]
    else:
        lines.insert(5, "# later note")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        sweep.read_table(path)


# PLOTS: SPECTRUM, STAIRCASE, ERROR, POWER

def test_spectrum_in_dbfs_of_a_known_tone():
    record = calibrated(noise=0)
    frequency, level = plots.spectrum_dbfs(record["x_out"] * bench.RAMP_LSB, CYCLES, bench.RECORD)
    assert frequency[CYCLES - 1] == pytest.approx(CYCLES / bench.RECORD * 80e6)
    assert level[CYCLES - 1] == pytest.approx(-1.0, abs=0.01)
    assert np.argmax(level) == CYCLES - 1
    half = plots.spectrum_dbfs(record["x_out"] * bench.RAMP_LSB / 2, CYCLES, bench.RECORD)[1]
    assert half[CYCLES - 1] == pytest.approx(-7.02, abs=0.01)


def test_spectrum_refuses_a_record_that_is_not_coherent():
    record = calibrated(cycles=3967)
    with pytest.raises(ValueError):
        plots.spectrum_dbfs(record["x_out"] * bench.RAMP_LSB, CYCLES, bench.RECORD)


STAIRCASE = """residue at -450 mV (D -1): -369.7 mV
residue at -220 mV (D -1): +55.9 mV
residue at -80 mV (D +0): -148.2 mV
residue at +80 mV (D +0): +148.2 mV
residue at +220 mV (D +1): -55.9 mV
residue at +450 mV (D +1): +369.5 mV
gain = 1.8489
offset_low_mv = 0.29
"""


def test_staircase_of_the_residue_post_script():
    stairs = plots.read_staircase(STAIRCASE)
    assert stairs["vin"] == pytest.approx([-0.45, -0.22, -0.08, 0.08, 0.22, 0.45])
    assert stairs["vout"] == pytest.approx([-0.3697, 0.0559, -0.1482, 0.1482, -0.0559, 0.3695])
    assert stairs["code"].tolist() == [-1, -1, 0, 0, 1, 1]
    assert stairs["gain"] == 1.8489


@pytest.mark.parametrize("damage", ["missing level", "garbled level", "no gain"])
def test_staircase_refuses_a_garbled_output(damage):
    text = {"missing level": STAIRCASE.replace("residue at +80 mV (D +0): +148.2 mV\n", ""),
            "garbled level": STAIRCASE.replace("+148.2 mV", "+148.2 uV"),
            "no gain": STAIRCASE.replace("gain = 1.8489\n", "")}[damage]
    with pytest.raises(ValueError):
        plots.read_staircase(text)


def test_error_in_lsb_keeps_its_sign():
    truth = np.array([-0.1, 0.0, 0.2])
    lsb = 1 / 4096
    error = plots.error_lsb(truth, truth + np.array([2 * lsb, -0.5 * lsb, 0]))
    assert error == pytest.approx([2.0, -0.5, 0.0], abs=1e-9)
    with pytest.raises(ValueError):
        plots.error_lsb(truth, truth[:2])


POWER = """p_total_uw = 1072.25
p_mdac_core_uw = 833.177
p_switch_boost_uw = 91.3088
p_strongarm_uw = 12.1897
p_subdac_uw = 35.1926
p_bias_replica_uw = 19.6475
p_clkgen_uw = 47.5126
p_bench_uw = 33.226
"""


def test_power_split_adds_up(tmp_path):
    path = tmp_path / "run.log"
    path.write_text(POWER)
    power = plots.read_power(path)
    assert power["p_mdac_core_uw"] == pytest.approx(833.177)
    assert sum(value for name, value in power.items() if name != "p_total_uw") == pytest.approx(1072.25, abs=0.01)


@pytest.mark.parametrize("damage", ["missing", "doubled"])
def test_power_split_refuses_a_garbled_log(tmp_path, damage):
    path = tmp_path / "run.log"
    path.write_text(POWER.replace("p_subdac_uw = 35.1926\n", "") if damage == "missing"
                    else POWER.replace("833.177", "1666.354"))
    with pytest.raises(ValueError):
        plots.read_power(path)


# GENERATOR

def test_generator_fails_without_its_runs(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "datasheet" / "plots.py"), "--runs", str(tmp_path / "none"),
                           "--sweep", str(tmp_path / "none.csv"), "--out", str(tmp_path)],
                          capture_output=True, text=True, timeout=120)
    assert done.returncode != 0
    assert "plots:" in done.stderr
    assert not list(tmp_path.glob("*.png"))
