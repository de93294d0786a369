import importlib.util
from pathlib import Path

import numpy as np
import pytest

from krevan import reconstruct

ROOT = Path(__file__).resolve().parents[1]
_spec = importlib.util.spec_from_file_location("converter_bench", ROOT / "benches" / "converter.py")
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)

GAINS = np.array([1.86, 1.84] + [1.85] * 8)
LEVELS, _ = reconstruct.choose_levels(GAINS)
PORTS = 39


# TIMING

def test_sampling_instants_of_each_stage():
    assert bench.sample_time(1, 1) == pytest.approx(18.5e-9)
    assert bench.sample_time(2, 1) == pytest.approx(24.4e-9)
    assert bench.sample_time(3, 1) == pytest.approx(31.0e-9)
    assert bench.sample_time(10, 1) == pytest.approx(11.9e-9 + 5 * 12.5e-9)
    assert bench.sample_time(11, 1) == pytest.approx(6e-9 + 6 * 12.5e-9)
    # stage k samples a conversion about (k - 1)/2 periods after stage 1
    for k in range(1, 12):
        lag = bench.sample_time(k, 3) - bench.sample_time(1, 3)
        assert abs(lag - (k - 1) / 2 * 12.5e-9) <= 0.35e-9 + 1e-15


def test_run_ends_after_the_flash_reads_the_last_level():
    assert bench.stop_time(6) == pytest.approx((6 + 5) * 12.5e-9 + 6e-9 + 6.75e-9 + 0.5e-9)


def pwl_points(source):
    words = source[source.index("pwl(") + 4:-1].split()
    return (np.array([float(word[:-1]) * 1e-9 for word in words[0::2]]), np.array([float(word) for word in words[1::2]]))


def test_stimulus_holds_each_level_over_its_sampling_instant():
    instants, values = pwl_points(bench.stimulus(LEVELS))
    assert np.all(np.diff(instants) > 0)
    sampled = np.interp([bench.sample_time(1, n) for n in range(7)], instants, values)
    assert sampled == pytest.approx(np.concatenate(([LEVELS[0]], LEVELS)), abs=1e-9)
    # every change starts and ends within 0.2 to 0.5 ns after phi1 falls (6.25 ns)
    after = np.mod(instants[2:], 12.5e-9) - 6.25e-9
    assert np.all((after > 0.2e-9) & (after < 0.5e-9))


# DECKS

@pytest.fixture
def project(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "spice").mkdir()
    (tmp_path / "benches" / "converter.sp").write_text((ROOT / "benches" / "converter.sp").read_text())
    (tmp_path / "benches" / "converter_ports.spice").write_text("vdd vdd 0 1.2\n")
    (tmp_path / "spice" / "krevan_converter.spice").write_text(
        ".subckt krevan_converter " + " ".join(f"p{i}" for i in range(PORTS)) + "\nr1 p0 p1 1k\n.ends\n"
        ".subckt strongarm a b\nr1 a b 1\n.ends strongarm\n")
    (tmp_path / "netlist.spice").write_text(".subckt strongarm a b\nr1 a b 2\n.ends strongarm\n")
    return tmp_path


def test_converter_deck_carries_levels_run_and_records(project):
    text = bench.converter_deck(LEVELS, project / "header.spice", project / "netlist.spice",
                                deck=project / "benches" / "converter.sp")
    lines = text.splitlines()
    assert lines[0].startswith("Krevan converter")
    assert lines[1] == f".include {project / 'header.spice'}" and lines[2] == f".include {project / 'netlist.spice'}"
    sources = [line for line in lines if line.startswith("vdiff ")]
    assert sources == [bench.stimulus(LEVELS)]
    instance = next(line for line in lines if line.startswith("xconv"))
    assert len(instance.split()) == PORTS + 2 and instance.split()[-1] == "krevan_converter"
    assert "r1 a b 1" not in lines and "r1 p0 p1 1k" in lines
    assert "tran 100p 150.750n" in lines
    assert any(line.startswith("wrdata converter.txt r1 r2") and line.endswith("f7 supply") for line in lines)
    assert "let r10 = v(xconv.v10p) - v(xconv.v10n)" in lines
    assert text.count(".control") == 1


def test_converter_deck_without_the_top_level_fails(project):
    (project / "spice" / "krevan_converter.spice").unlink()
    with pytest.raises(FileNotFoundError):
        bench.converter_deck(LEVELS, project / "header.spice", project / "netlist.spice",
                             deck=project / "benches" / "converter.sp")


def test_converter_deck_with_two_sources_fails(project):
    deck = project / "benches" / "converter.sp"
    deck.write_text(deck.read_text().replace("vdiff vdiff 0 0", "vdiff vdiff 0 0\nvdiff vdiff2 0 0"))
    with pytest.raises(ValueError, match="exactly one"):
        bench.converter_deck(LEVELS, project / "header.spice", project / "netlist.spice", deck=deck)


# RECORD

def record(levels=LEVELS, gains=GAINS, step=50e-12, supply=1.2):
    """The record an ideal converter would write: decisions after 0.5 ns, residues from 3 ns before the next stage samples."""
    high, low, thermometer, residues = reconstruct.ideal_pipeline(np.concatenate(([levels[0]], levels)), gains)
    stop = bench.stop_time(len(levels))
    instants = np.arange(0, stop, step)
    run = {"time": instants, "supply": np.full(instants.size, supply)}

    def held(events, values):
        index = np.searchsorted(events, instants, side="right") - 1
        return np.where(index >= 0, values[np.clip(index, 0, None)], values[0])

    conversions = np.arange(len(levels) + 1)
    for k in range(1, 11):
        decided = np.array([bench.sample_time(k, n) for n in conversions]) + 0.5e-9
        run[f"d{k}h"] = held(decided, high[:, k - 1] * supply)
        run[f"d{k}l"] = held(decided, low[:, k - 1] * supply)
        settled = np.array([bench.sample_time(k + 1, n) for n in conversions]) - 3e-9
        run[f"r{k}"] = held(settled, residues[:, k - 1])
    decided = np.array([bench.sample_time(11, n) for n in conversions]) + 0.5e-9
    for j in range(1, 8):
        run[f"f{j}"] = held(decided, thermometer[:, j - 1] * supply)
    return run, residues[1:]


def test_record_of_an_ideal_converter_reconstructs_its_levels():
    run, residues = record()
    high, low, thermometer, read = bench.read_run(run, len(LEVELS))
    assert read == pytest.approx(residues, abs=1e-12)
    result = bench.measure(high, low, thermometer, read, LEVELS, GAINS)
    assert abs(result["error"]) <= 0.0625 / np.prod(GAINS) / reconstruct.LSB_12
    assert result["overrange"] == 0 and result["misses"] == 0


def test_record_read_with_gains_off_by_two_fails_its_error():
    run, _ = record()
    high, low, thermometer, read = bench.read_run(run, len(LEVELS))
    gains = GAINS.copy()
    gains[1] *= 2
    assert abs(bench.measure(high, low, thermometer, read, LEVELS, gains)["error"]) > 2


def test_one_conversion_late_fails_its_error():
    run, _ = record()
    shifted = {name: values for name, values in run.items()}
    late, _ = record(levels=np.concatenate(([LEVELS[0]], LEVELS[:-1])))
    for k in range(1, 11):
        shifted[f"d{k}h"], shifted[f"d{k}l"] = late[f"d{k}h"], late[f"d{k}l"]
    high, low, thermometer, read = bench.read_run(shifted, len(LEVELS))
    assert abs(bench.measure(high, low, thermometer, read, LEVELS, GAINS)["error"]) > 10


def test_residue_beyond_the_reference_is_counted():
    run, _ = record()
    instant = bench.sample_time(5, 2)
    run["r4"] = np.where(np.abs(run["time"] - instant) < 1e-9, 0.61, run["r4"])
    *_, read = bench.read_run(run, len(LEVELS))
    assert reconstruct.overrange_count(read) == 1


@pytest.mark.parametrize("damage", ["column", "short", "undecided", "nan"])
def test_damaged_record_fails(damage):
    run, _ = record()
    if damage == "column":
        del run["f4"]
    elif damage == "short":
        keep = run["time"] < bench.sample_time(11, len(LEVELS))
        run = {name: values[keep] for name, values in run.items()}
    elif damage == "undecided":
        run["d3h"] = np.full(run["time"].size, 0.6)
    else:
        run["r2"] = np.full(run["time"].size, np.nan)
    with pytest.raises(ValueError):
        bench.read_run(run, len(LEVELS))
