import importlib.util
from pathlib import Path

import numpy as np
import pytest


def load_post():
    path = Path(__file__).resolve().parents[1] / "benches" / "post" / "flash.py"
    spec = importlib.util.spec_from_file_location("flash_post", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


OFFSETS = (0.003, -0.002, 0.001, 0.0, -0.001, 0.002, -0.004)


def slew_at(level):
    return 2 * np.pi * 39e6 * 0.5 * np.sqrt(1 - (level / 0.5) ** 2)


def flash_record(folder, skew=50e-12, kick=0.0, step=50e-12):
    """A record of the flash's inputs and thermometer outputs: comparator k trips at its nominal
    threshold plus OFFSETS[k] and decides skew after the instant; kick is added to the inputs
    after 6.1 ns of every conversion."""
    post = load_post()
    plan = [(0.0, 1)]
    for k in range(7):
        centre = 0.125 * (k - 3) + OFFSETS[k]
        for sign in (1, -1):
            plan += [(centre + delta, sign) for delta in np.arange(-0.0155, 0.016, 0.002)]
    time = np.arange(0, (len(plan) - 1) * post.PERIOD + 12.2e-9, step)
    conversion = np.minimum((time // post.PERIOD).astype(int), len(plan) - 1)
    local = time - conversion * post.PERIOD
    level, sign = (np.array([entry[i] for entry in plan])[conversion] for i in (0, 1))
    slew = slew_at(level)
    source = level + sign * slew * (local - post.INSTANT)
    node = source + np.where(local > 6.1e-9, kick, 0.0)
    columns = {"time": time, "v(vdd)": np.full_like(time, 1.2), "v(srcp)": 0.6 + source / 2,
               "v(srcn)": 0.6 - source / 2, "v(inp)": 0.6 + node / 2, "v(inn)": 0.6 - node / 2}
    seen = level + sign * slew * skew
    for k in range(7):
        columns[f"v(f{k + 1})"] = np.where(seen > 0.125 * (k - 3) + OFFSETS[k], 1.2, 0.0)
    columns["i(vdd)"] = np.full_like(time, -30e-6)
    names = list(columns)
    with open(folder / "flash.txt", "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, np.column_stack([columns[name] for name in names]), fmt="%.12e")


def printed(capsys):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in capsys.readouterr().out.splitlines()}


def test_flash_post_finds_each_threshold_and_the_skew(tmp_path, capsys):
    flash_record(tmp_path)
    load_post().main(tmp_path)
    figures = printed(capsys)
    worst = 0.0
    for k in range(7):
        nominal = 0.125 * (k - 3)
        shift = slew_at(nominal + OFFSETS[k]) * 50e-12
        rise = 1e3 * (nominal + OFFSETS[k] - shift)
        fall = 1e3 * (nominal + OFFSETS[k] + shift)
        assert figures[f"thr_{k + 1}_rise_mv"] == pytest.approx(rise, abs=1.1)
        assert figures[f"thr_{k + 1}_fall_mv"] == pytest.approx(fall, abs=1.1)
        worst = max(worst, abs(rise - 1e3 * nominal), abs(fall - 1e3 * nominal))
    assert figures["thr_err_max_mv"] == pytest.approx(worst, abs=1.1)
    assert figures["skew_ps"] == pytest.approx(50, abs=10)
    assert figures["kick_mv"] == pytest.approx(0, abs=0.01)
    assert figures["power_uw"] == pytest.approx(36, abs=0.01)
    assert figures["conversions"] == 7 * 2 * 16


def test_flash_post_reports_the_kick(tmp_path, capsys):
    flash_record(tmp_path, kick=0.02)
    load_post().main(tmp_path)
    assert printed(capsys)["kick_mv"] == pytest.approx(20, abs=0.01)


def test_flash_post_fails_when_a_threshold_is_never_crossed(tmp_path):
    flash_record(tmp_path)
    path = tmp_path / "flash.txt"
    lines = path.read_text().splitlines()
    names = lines[0].split()
    column = names.index("v(f7)")
    rows = [line.split() for line in lines[1:]]
    for row in rows:
        row[column] = "0"
    path.write_text("\n".join([lines[0]] + [" ".join(row) for row in rows]) + "\n")
    with pytest.raises(ValueError, match="not crossed"):
        load_post().main(tmp_path)
