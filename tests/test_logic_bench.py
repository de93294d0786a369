import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
_spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "tb" / "bench.py")
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)


def result(**checks):
    return {"checks": checks, "details": {name: "detail" for name in checks},
            "failures": sum(not passed for passed in checks.values()), "ramp_codes": {-1: (0, 100), 0: (0, 100), 1: (0, 100)}}


def test_calib_exits_non_zero_on_a_failed_check_and_prints_no_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(bench, "simulate", lambda *arguments: result(sweep_complete=True, unknown_outputs=False))
    with pytest.raises(SystemExit) as stop:
        bench.calib(tmp_path)
    assert stop.value.code and "unknown_outputs" in str(stop.value.code)
    assert "cubic_err_lsb" not in capsys.readouterr().out


def test_logic_adds_the_failures_of_both_testbenches(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(bench, "simulate", lambda *arguments: result(tables_at_valid=True, thin_bins=False))
    monkeypatch.setattr(bench, "correction", lambda folder: result(aligned_words=False, correction_sum=True))
    bench.logic(tmp_path)
    assert "failures = 2" in capsys.readouterr().out.splitlines()


def test_logic_refuses_a_check_printed_by_both_testbenches(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "simulate", lambda *arguments: result(unknown_outputs=True))
    monkeypatch.setattr(bench, "correction", lambda folder: result(unknown_outputs=True))
    with pytest.raises(SystemExit):
        bench.logic(tmp_path)
