import numpy as np
import pytest

from krevan import calibration

X_LSB = calibration.X_LSB
LSB_12 = calibration.LSB_12

LOG = """\
check tables_at_valid: pass (0 unknown, 0 unfinished of 192 words)
ramp_codes -1 = 912 12154
ramp_codes 0 = 4591 12154
ramp_codes 1 = 4591 15538
check sweep_complete: pass (16384 of 16384 levels valid)
check unknown_outputs: FAIL (3 unknown events after the first release, first at 12.5 ns)
failures = 1
bench done after 95787 samples
"""


# LOG

def test_log_gives_checks_count_and_ramp_codes():
    result = calibration.read_log(LOG)
    assert result["checks"] == {"tables_at_valid": True, "sweep_complete": True, "unknown_outputs": False}
    assert result["failures"] == 1
    assert result["ramp_codes"] == {-1: (912, 12154), 0: (4591, 12154), 1: (4591, 15538)}


def test_log_without_its_end_fails():
    with pytest.raises(ValueError, match="end"):
        calibration.read_log(LOG.replace("bench done after 95787 samples\n", ""))


def test_log_without_a_failure_count_fails():
    with pytest.raises(ValueError, match="failure count"):
        calibration.read_log(LOG.replace("failures = 1\n", ""))


def test_log_whose_count_disagrees_fails():
    with pytest.raises(ValueError, match="counts 0"):
        calibration.read_log(LOG.replace("failures = 1", "failures = 0"))


def test_garbled_check_line_fails():
    with pytest.raises(ValueError, match="garbled check"):
        calibration.read_log(LOG.replace("check sweep_complete: pass", "check sweep_complete: maybe"))


def test_log_with_no_check_fails():
    with pytest.raises(ValueError, match="no check"):
        calibration.read_log("failures = 0\nbench done after 10 samples\n")


def test_truncated_log_fails():
    with pytest.raises(ValueError):
        calibration.read_log(LOG[: len(LOG) // 2])


# WORST ERROR

def test_worst_error_in_lsb_at_12_bits():
    x_out = np.arange(-32768, 32768, 655)
    truth = x_out * X_LSB
    x_out[30] += 32                      # 32 / 65536 V is 2 LSB at 12 bits
    worst, where = calibration.worst_error_lsb(truth, x_out)
    assert worst == pytest.approx(2.0, abs=1e-9)
    assert where == truth[30]


@pytest.mark.parametrize("order", ["rising", "falling"])
def test_worst_error_picks_the_larger_in_both_orders(order):
    truth = np.array([0.1, -0.2])
    x_out = truth / X_LSB + np.array([8.0, -24.0])
    if order == "falling":
        truth, x_out = truth[::-1], x_out[::-1]
    worst, where = calibration.worst_error_lsb(truth, x_out)
    assert worst == pytest.approx(1.5)
    assert where == -0.2


def test_worst_error_sees_a_factor_of_two_and_a_sign():
    truth = np.linspace(-0.4, 0.4, 41)
    exact = truth / X_LSB
    assert calibration.worst_error_lsb(truth, exact)[0] < 0.01
    assert calibration.worst_error_lsb(truth, 2 * exact)[0] == pytest.approx(0.4 / LSB_12)
    assert calibration.worst_error_lsb(truth, -exact)[0] == pytest.approx(0.8 / LSB_12)


def test_worst_error_refuses_unequal_or_empty_records():
    with pytest.raises(ValueError, match="shape"):
        calibration.worst_error_lsb(np.zeros(5), np.zeros(4))
    with pytest.raises(ValueError, match="empty"):
        calibration.worst_error_lsb(np.zeros(0), np.zeros(0))


# UNCALIBRATED READ-BACK

def ideal_stage(vin, gain):
    decision = np.where(vin > 0.125, 1, np.where(vin < -0.125, -1, 0))
    residue = gain * (vin - decision * 0.25)
    code = np.clip(np.floor((residue + 0.5) * 16384), 0, 16383).astype(int)
    return (decision == 1).astype(int), (decision >= 0).astype(int), code


def test_uncalibrated_read_back_of_an_ideal_stage_is_within_a_code():
    vin = np.linspace(-0.49, 0.49, 997)
    decoded = calibration.uncalibrated_input(*ideal_stage(vin, 2.0))
    assert np.max(np.abs(decoded - vin)) < 0.5 / 32768 + 1e-12


def test_uncalibrated_read_back_carries_the_gain_error():
    vin = np.array([0.375, -0.375])
    decoded = calibration.uncalibrated_input(*ideal_stage(vin, 1.9))
    # residue 1.9 x 0.125 read as gain 2: 6.25 mV short at the sub-range ends
    assert decoded - vin == pytest.approx([-6.25e-3, 6.25e-3], abs=5e-5)


def test_uncalibrated_read_back_takes_the_decision_with_its_sign():
    dhi, dlo, code = ideal_stage(np.array([0.3]), 2.0)
    assert calibration.uncalibrated_input(dhi, dlo, code)[0] == pytest.approx(0.3, abs=1e-4)
    assert calibration.uncalibrated_input(0, 0, code)[0] == pytest.approx(-0.2, abs=1e-4)


# OUTER BINS

def test_outer_bin_shares():
    low, high = calibration.outer_bin_shares(912, 15538)
    assert low == pytest.approx(112 / 256)
    assert high == pytest.approx(179 / 256)


def test_outer_bin_shares_of_whole_bins():
    assert calibration.outer_bin_shares(1024, 2047) == (1.0, 1.0)


def test_outer_bin_shares_refuse_codes_out_of_order():
    with pytest.raises(ValueError, match="order"):
        calibration.outer_bin_shares(15538, 912)


# SWEEP RECORD

def write(path, text):
    path.write_text(text)
    return path


def test_sweep_record_is_read(tmp_path):
    sweep = calibration.read_sweep(write(tmp_path / "sweep.txt", "-0.5 -32764 0 0 912\n0.25 16384 1 1 8192\n"))
    assert sweep["truth"].tolist() == [-0.5, 0.25]
    assert sweep["x_out"].tolist() == [-32764, 16384]
    assert sweep["code"].tolist() == [912, 8192]


@pytest.mark.parametrize("text, message", [
    ("", "no sweep"),
    ("-0.5 -32764 0 0\n", "4 fields"),
    ("-0.5 -32764 0 0 x\n", "invalid literal"),
    ("nan 0 0 0 10\n", "not a number"),
    ("0.1 0 1 0 10\n", "thermometer"),
    ("0.1 0 2 1 10\n", "neither 0 nor 1"),
    ("0.1 0 1 1 16384\n", "14 bits"),
    ("0.1 40000 1 1 100\n", "16 bits"),
])
def test_garbled_sweep_record_fails(tmp_path, text, message):
    with pytest.raises(ValueError, match=message):
        calibration.read_sweep(write(tmp_path / "sweep.txt", text))


def test_missing_sweep_record_fails(tmp_path):
    with pytest.raises(OSError):
        calibration.read_sweep(tmp_path / "absent.txt")
