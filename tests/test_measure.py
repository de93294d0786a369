import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from krevan import gainfit, spectrum, thresholds, wrdata

# GAIN FIT

def synthetic_stage(vin, gain=1.9, offset=0.003):
    code = np.where(vin > 0.125, 1, np.where(vin < -0.125, -1, 0))
    return gain * (vin - code * 0.25) + offset, code


@pytest.mark.parametrize("order", ["rising", "falling"])
def test_gain_fit_recovers_gain_and_offsets_in_both_orders(order):
    vin = np.linspace(-0.5, 0.5, 41)
    if order == "falling":
        vin = vin[::-1]
    vout, code = synthetic_stage(vin)
    gain, offsets = gainfit.fit_residue(vin, vout, code)
    assert gain == pytest.approx(1.9, abs=1e-9)
    assert offsets == pytest.approx({-1: 0.003, 0: 0.003, 1: 0.003}, abs=1e-9)


def test_gain_fit_reports_a_sub_range_offset():
    vin = np.linspace(-0.5, 0.5, 41)
    vout, code = synthetic_stage(vin)
    vout[code == 1] += 0.01
    gain, offsets = gainfit.fit_residue(vin, vout, code)
    assert offsets[1] - offsets[0] == pytest.approx(0.01, abs=2e-3)
    assert gain == pytest.approx(1.9, abs=0.05)


def test_gain_fit_sees_a_swapped_reference():
    vin = np.linspace(-0.5, 0.5, 41)
    vout, code = synthetic_stage(vin)
    swapped = 1.9 * (vin + code * 0.25)
    gain, _ = gainfit.fit_residue(vin, swapped, code)
    assert not 1.8 <= gain <= 2.0


def test_gain_fit_needs_every_sub_range():
    vin = np.linspace(0.2, 0.5, 10)
    vout, code = synthetic_stage(vin)
    with pytest.raises(ValueError, match="sub-range"):
        gainfit.fit_residue(vin, vout, code)


def test_gain_fit_refuses_arrays_of_other_lengths():
    vin = np.linspace(-0.5, 0.5, 41)
    vout, code = synthetic_stage(vin)
    with pytest.raises(ValueError, match="shape"):
        gainfit.fit_residue(vin[:-1], vout, code)


# SPECTRUM

LENGTH, CYCLES = 1024, 499


def sine_with_harmonics(amplitude=0.4456, hd3=1e-3, hd2=3e-4):
    n = np.arange(LENGTH)
    phase = 2 * np.pi * CYCLES * n / LENGTH
    return amplitude * np.sin(phase) + hd2 * np.sin(2 * phase) + hd3 * np.sin(3 * phase + 0.3)


def test_sine_of_known_sndr():
    result = spectrum.tone(sine_with_harmonics(), CYCLES, LENGTH)
    expected = 10 * math.log10(0.4456**2 / (1e-3**2 + 3e-4**2))
    assert result["sndr_db"] == pytest.approx(expected, abs=1e-6)
    assert result["hd3_dbc"] == pytest.approx(20 * math.log10(1e-3 / 0.4456), abs=1e-6)
    assert result["hd2_dbc"] == pytest.approx(20 * math.log10(3e-4 / 0.4456), abs=1e-6)
    assert result["amplitude"] == pytest.approx(0.4456, rel=1e-9)


def test_halved_distortion_moves_sndr_by_six_db():
    full = spectrum.tone(sine_with_harmonics(), CYCLES, LENGTH)["sndr_db"]
    half = spectrum.tone(sine_with_harmonics(hd3=5e-4, hd2=1.5e-4), CYCLES, LENGTH)["sndr_db"]
    assert half - full == pytest.approx(20 * math.log10(2), abs=1e-6)


def test_truncated_record_fails():
    record = sine_with_harmonics()[:-100]
    with pytest.raises(ValueError, match="samples"):
        spectrum.tone(record, CYCLES, LENGTH)
    with pytest.raises(ValueError):
        spectrum.tone(record, CYCLES, LENGTH - 100)


def test_record_that_is_not_a_number_fails():
    record = sine_with_harmonics()
    record[17] = np.nan
    with pytest.raises(ValueError, match="not a number"):
        spectrum.tone(record, CYCLES, LENGTH)


# THRESHOLDS

@pytest.mark.parametrize("level", [0.125, -0.125, 0.151])
def test_crossing_of_clean_decisions(level):
    values = np.linspace(-0.5, 0.5, 2001)
    decisions = (values > level).astype(int)
    assert thresholds.crossing(values, decisions) == pytest.approx(level, abs=1e-3)


def test_crossing_in_either_order_and_with_noise():
    rng = np.random.default_rng(7)
    values = rng.uniform(-0.5, 0.5, 4000)
    decisions = (values + rng.normal(0, 0.002, values.size) > 0.130).astype(int)
    forward = thresholds.crossing(values, decisions)
    backward = thresholds.crossing(values[::-1], decisions[::-1])
    assert forward == pytest.approx(0.130, abs=2e-3)
    assert backward == pytest.approx(forward, abs=1e-12)


def test_crossing_of_inverted_decisions_fails():
    values = np.linspace(-0.5, 0.5, 2001)
    decisions = (values < 0.125).astype(int)
    with pytest.raises(ValueError, match="outside"):
        thresholds.crossing(values, decisions)


def test_crossing_needs_both_sides():
    values = np.linspace(-0.5, 0.5, 101)
    with pytest.raises(ValueError, match="both sides"):
        thresholds.crossing(values, np.ones(101, dtype=int))


def test_crossing_refuses_garbled_decisions():
    values = np.linspace(-0.5, 0.5, 101)
    with pytest.raises(ValueError, match="neither"):
        thresholds.crossing(values, np.full(101, 2))


def test_crossing_of_a_single_bracket():
    assert thresholds.crossing([0.112, 0.124, 0.2], [0, 1, 1]) == pytest.approx(0.118, abs=1e-12)


@pytest.mark.parametrize("rise, fall, expected", [(3.0, -7.0, 7.0), (-7.0, 3.0, 7.0), (12.5, -2.0, 12.5), (-2.0, 12.5, 12.5)])
def test_worst_is_the_larger_magnitude_in_either_order(rise, fall, expected):
    assert thresholds.worst(rise, fall) == expected


def test_worst_refuses_a_missing_crossing():
    with pytest.raises(ValueError, match="not a number"):
        thresholds.worst(float("nan"), 4.0)


# ISLAND CHARGE

def test_charge_of_a_known_current_on_uneven_steps():
    time = np.concatenate((np.linspace(0, 1e-9, 7), np.linspace(1.1e-9, 3e-9, 300)))
    current = 2e-6 * np.sin(2 * np.pi * time / 4e-9)
    expected = 2e-6 * 4e-9 / (2 * np.pi) * (1 - np.cos(2 * np.pi * time / 4e-9))
    assert thresholds.charge(time, current)[-1] == pytest.approx(expected[-1], rel=2e-3)
    assert thresholds.charge(time, np.full(time.size, 1e-6))[-1] == pytest.approx(3e-15, rel=1e-9)


@pytest.mark.parametrize("damage", ["short", "nan", "backwards"])
def test_charge_refuses_a_damaged_record(damage):
    time, current = np.linspace(0, 1e-9, 11), np.zeros(11)
    if damage == "short":
        current = current[:-1]
    elif damage == "nan":
        current[4] = np.nan
    else:
        time[4], time[5] = time[5], time[4]
    with pytest.raises(ValueError):
        thresholds.charge(time, current)


PERIOD, OPENING, CAPACITANCE = 12.5e-9, 6.2e-9, 236e-15
TRACK, HOLD = (2.0e-9, 5.5e-9), (5.9e-9, 6.6e-9)


def held_island(phases, slew=0.3e9):
    """Plate and island current of conversions whose switch opens exactly at OPENING."""
    time = np.arange(0, len(phases) * PERIOD, 2e-12)
    local = time % PERIOD
    conversion = np.minimum((time // PERIOD).astype(int), len(phases) - 1)
    angle = np.array(phases)[conversion] + slew / 0.1 * (local - OPENING)
    plate = 0.6 + 0.1 * np.sin(angle)
    rate = 0.1 * np.cos(angle) * slew / 0.1
    current = np.where(local < OPENING, -CAPACITANCE * rate, 0.0)
    expected = 0.6 + 0.1 * np.sin(np.array(phases))
    return time, plate, current, np.arange(len(phases)) * PERIOD, expected


def test_sampled_plate_is_the_plate_at_the_opening_on_both_slopes():
    phases = [0.3, np.pi - 0.3, -0.5, np.pi + 0.5, 1.0, np.pi - 1.0]
    time, plate, current, starts, expected = held_island(phases)
    level, capacitance = thresholds.sampled_plate(time, plate, current, starts, TRACK, HOLD)
    assert capacitance == pytest.approx(CAPACITANCE, rel=1e-3)
    assert level == pytest.approx(expected, abs=5e-4)
    # the plate moves at least 5 mV between the start of the hold window and the opening
    assert np.min(np.abs(np.interp(starts + HOLD[0], time, plate) - expected)) > 0.005


def test_sampled_plate_sees_a_later_opening():
    phases = [0.3, np.pi - 0.3, -0.5, np.pi + 0.5]
    time, plate, current, starts, expected = held_island(phases)
    still_held = (time % PERIOD >= OPENING) & (time % PERIOD < OPENING + 50e-12)
    late = np.where(still_held, -CAPACITANCE * np.gradient(plate, time), current)
    level, _ = thresholds.sampled_plate(time, plate, late, starts, TRACK, HOLD)
    shift = np.interp(starts + OPENING + 50e-12, time, plate) - expected
    assert level - expected == pytest.approx(shift, abs=5e-4)
    assert np.all(np.abs(shift) > 5e-3)


@pytest.mark.parametrize("damage", ["no conversions", "outside", "inverted", "nan", "still"])
def test_sampled_plate_refuses_a_damaged_record(damage):
    time, plate, current, starts, _ = held_island([0.3, np.pi - 0.3])
    if damage == "no conversions":
        starts = starts[:0]
    elif damage == "outside":
        starts = starts + PERIOD
    elif damage == "inverted":
        current = -current
    elif damage == "nan":
        plate = plate.copy()
        plate[100] = np.nan
    else:
        plate = np.full(time.size, 0.6)
    with pytest.raises(ValueError):
        thresholds.sampled_plate(time, plate, current, starts, TRACK, HOLD)


# WRDATA

def test_wrdata_reads_columns(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text("time v(out)\n0 0.6\n1e-9 0.7\n")
    columns = wrdata.read(path)
    assert columns["v(out)"].tolist() == [0.6, 0.7]


def test_wrdata_missing_or_garbled_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        wrdata.read(tmp_path / "absent.txt")
    path = tmp_path / "bad.txt"
    path.write_text("time v(out)\n0 nope\n")
    with pytest.raises(ValueError):
        wrdata.read(path)


# SUBADC POST

def load_post():
    path = Path(__file__).resolve().parents[1] / "benches" / "post" / "subadc.py"
    spec = importlib.util.spec_from_file_location("subadc_post", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def subadc_record(folder, offset_hi=0.004, offset_lo=-0.006, skew=40e-12, step=10e-12, clock_after=30e-12,
                  late=None):
    """A record whose islands freeze 0.2 ns after the nominal instant, whose comparator clock rises
    clock_after the freeze and whose comparators decide skew later (late: conversion index and
    extra decision delay of the high comparator)."""
    post = load_post()
    slew = 2 * np.pi * 39e6 * 0.5 * np.sqrt(1 - 0.25**2)
    freeze = post.INSTANT + 0.2e-9
    plan = [(0.2, 1)]
    for centre, sign in ((0.125 + offset_hi, 1), (-0.125 + offset_lo, -1), (0.125 + offset_hi, -1), (-0.125 + offset_lo, 1)):
        plan += [(centre + delta, sign) for delta in np.arange(-0.0155, 0.016, 0.002)]
    time = np.arange(0, (len(plan) - 1) * post.PERIOD + 12.2e-9, step)
    conversion = np.minimum((time // post.PERIOD).astype(int), len(plan) - 1)
    local = time - conversion * post.PERIOD
    level, sign = (np.array([entry[i] for entry in plan])[conversion] for i in (0, 1))
    source = level + sign * slew * (local - freeze)
    seen = level + sign * slew * skew
    columns = {"time": time, "v(srcp)": 0.6 + source / 2, "v(srcn)": 0.6 - source / 2}
    columns["v(platep)"], columns["v(platen)"] = columns["v(srcp)"], columns["v(srcn)"]
    held = local < freeze
    for island, side in (("np", 1), ("pp", 1), ("nn", -1), ("pn", -1)):
        columns[f"i(vsense{island})"] = np.where(held, -236e-15 * side * sign * slew / 2, 0.0)
    decided = local > freeze + skew + 0.3e-9
    for name, threshold in (("dhi", 0.125 + offset_hi), ("dlo", -0.125 + offset_lo)):
        columns[f"v({name})"] = np.where(decided & (seen > threshold), 1.2, 0.0)
    columns["v(clkc)"] = np.clip((local - freeze - clock_after) / 20e-12 + 0.5, 0, 1) * 1.2
    for gate, island in (("gbnp", "ngatep"), ("gbnn", "ngaten"), ("gbpp", "pgatep"), ("gbpn", "pgaten")):
        columns[f"v({island})"] = np.full_like(time, 0.5)
        columns[f"v({gate})"] = 0.9 - np.clip((local - freeze) / 40e-12, -0.5, 0.5) * 1.6
    for comparator, threshold in (("h", 0.125 + offset_hi), ("l", -0.125 + offset_lo)):
        when = np.full_like(time, freeze + skew + 0.3e-9)
        if late is not None and comparator == "h":
            when = np.where(conversion == late[0], when + late[1], when)
        decision = np.clip((local - when) / 20e-12 + 0.5, 0, 1) * 1.2
        columns[f"v(set{comparator})"] = np.where(seen > threshold, decision, 0.0)
        columns[f"v(rst{comparator})"] = np.where(seen > threshold, 0.0, decision)
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    with open(folder / "subadc.txt", "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, rows, fmt="%.12e")
    return slew


def printed(capsys):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in capsys.readouterr().out.splitlines()}


def test_subadc_post_splits_offset_and_skew(tmp_path, capsys):
    slew = subadc_record(tmp_path)
    load_post().main(tmp_path)
    figures = printed(capsys)
    shift = slew * 40e-12 * 1e3
    assert figures["thr_err_hi_rise_mv"] == pytest.approx(4.0 - shift, abs=1.1)
    assert figures["thr_err_hi_fall_mv"] == pytest.approx(4.0 + shift, abs=1.1)
    assert figures["thr_err_lo_rise_mv"] == pytest.approx(-6.0 - shift, abs=1.1)
    assert figures["thr_err_lo_fall_mv"] == pytest.approx(-6.0 + shift, abs=1.1)
    assert figures["thr_err_hi_mv"] == pytest.approx(4.0 + shift, abs=1.1)
    assert figures["thr_err_lo_mv"] == pytest.approx(6.0 + shift, abs=1.1)
    assert figures["skew_hi_ps"] == pytest.approx(40, abs=10)
    assert figures["skew_lo_ps"] == pytest.approx(40, abs=10)
    assert figures["mdac_slope_shift_mv"] == pytest.approx(slew * 0.2e-9 * 1e3, abs=0.5)
    assert figures["clkc_after_freeze_ps"] == pytest.approx(30, abs=2)
    assert figures["decision_slack_ns"] == pytest.approx(7.0 - 6.54, abs=0.005)


def test_subadc_post_sees_an_early_clock_and_a_late_decision(tmp_path, capsys):
    # conversion 0 is the warm-up; the high comparator's rising search follows, 15.5 mV below its
    # trip to 15.5 mV above in 2 mV steps, and the 40 ps skew moves each level by about 4.7 mV:
    # conversion 16 is 20 mV past the trip and counts, conversion 3 is 6.8 mV short and does not
    subadc_record(tmp_path, clock_after=-25e-12, late=(16, 0.3e-9))
    load_post().main(tmp_path)
    figures = printed(capsys)
    assert figures["clkc_after_freeze_ps"] == pytest.approx(-25, abs=2)
    assert figures["decision_slack_ns"] == pytest.approx(7.0 - 6.84, abs=0.005)
    subadc_record(tmp_path, late=(3, 0.3e-9))
    load_post().main(tmp_path)
    assert printed(capsys)["decision_slack_ns"] == pytest.approx(7.0 - 6.54, abs=0.005)


def test_subadc_post_with_an_early_comparator(tmp_path, capsys):
    slew = subadc_record(tmp_path, offset_hi=-0.003, offset_lo=0.002, skew=-60e-12)
    load_post().main(tmp_path)
    figures = printed(capsys)
    shift = slew * 60e-12 * 1e3
    assert figures["thr_err_hi_rise_mv"] == pytest.approx(-3.0 + shift, abs=1.1)
    assert figures["thr_err_hi_mv"] == pytest.approx(3.0 + shift, abs=1.1)
    assert figures["thr_err_lo_fall_mv"] == pytest.approx(2.0 - shift, abs=1.1)
    assert figures["thr_err_lo_rise_mv"] == pytest.approx(2.0 + shift, abs=1.1)
    assert figures["thr_err_lo_mv"] == pytest.approx(2.0 + shift, abs=1.1)
    assert figures["skew_hi_ps"] == pytest.approx(-60, abs=10)


@pytest.mark.parametrize("damage", ["missing island", "no decisions", "truncated"])
def test_subadc_post_fails_on_a_damaged_record(tmp_path, damage):
    subadc_record(tmp_path)
    path = tmp_path / "subadc.txt"
    lines = path.read_text().splitlines()
    if damage == "missing island":
        names = lines[0].split()
        drop = names.index("i(vsensepn)")
        lines = [" ".join(word for i, word in enumerate(line.split()) if i != drop) for line in lines]
    elif damage == "no decisions":
        names = lines[0].split()
        column = names.index("v(dhi)")
        lines = lines[:1] + [" ".join("0" if i == column else word for i, word in enumerate(line.split()))
                             for line in lines[1:]]
    else:
        lines = lines[: len(lines) // 40]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises((KeyError, ValueError)):
        load_post().main(tmp_path)


# EDGE TIMES

from krevan import timing  # noqa: E402


def test_rising_crossing_interpolates_a_ramp():
    time = np.linspace(0, 1e-9, 101)
    ramp = np.clip((time - 0.3e-9) / 0.2e-9, 0, 1) * 1.2
    assert timing.rising_crossing(time, ramp, 0.6, 0, 1e-9) == pytest.approx(0.4e-9, abs=1e-13)
    assert timing.rising_crossing(time, ramp, 0.3, 0, 1e-9) == pytest.approx(0.35e-9, abs=1e-13)


def test_rising_crossing_ignores_a_falling_edge_and_a_crossing_outside_the_window():
    time = np.linspace(0, 2e-9, 201)
    edge = np.where(time < 0.5e-9, 1.2, np.where(time < 1.5e-9, 0.0, 1.2))
    found = timing.rising_crossing(time, edge, 0.6, 0, 2e-9)
    assert 1.49e-9 < found < 1.51e-9
    with pytest.raises(ValueError):
        timing.rising_crossing(time, edge, 0.6, 0, 1.2e-9)


def test_rising_crossing_refuses_garbled_input():
    with pytest.raises(ValueError):
        timing.rising_crossing([0, 1e-9], [0.0], 0.5, 0, 1e-9)
    with pytest.raises(ValueError):
        timing.rising_crossing([0, 1e-9, 2e-9], [0, 1, 1], 0.5, 3e-9, 4e-9)


def test_activity_end_finds_the_last_pulse_in_both_orders():
    time = np.linspace(0, 1e-9, 1001)
    current = np.zeros_like(time)
    current[(time > 0.2e-9) & (time < 0.3e-9)] = 1e-3      # large, early
    current[(time > 0.6e-9) & (time < 0.62e-9)] = -1e-4    # small, late, negative
    assert timing.activity_end(time, current, 0, 1e-9) == pytest.approx(0.62e-9, abs=2e-12)
    current[(time > 0.6e-9) & (time < 0.62e-9)] = -1e-6    # below 2 % of the peak
    assert timing.activity_end(time, current, 0, 1e-9) == pytest.approx(0.3e-9, abs=2e-12)
    late_first = current[::-1].copy()
    assert timing.activity_end(time, late_first, 0, 1e-9) == pytest.approx(0.8e-9, abs=2e-12)


def test_activity_end_refuses_a_silent_window():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError):
        timing.activity_end(time, np.zeros_like(time), 0, 1e-9)
