import numpy as np
import pytest

from krevan import reconstruct

GAINS = np.array([1.86, 1.83, 1.87, 1.85, 1.82, 1.88, 1.84, 1.86, 1.81, 1.85])
LSB = reconstruct.LSB_12


def pipeline(count=3000, seed=3, gains=GAINS):
    vin = np.random.default_rng(seed).uniform(-0.5, 0.5, count)
    high, low, thermometer, residues = reconstruct.ideal_pipeline(vin, gains)
    return vin, reconstruct.decisions(high, low), reconstruct.flash_code(thermometer), residues


def worst(estimate, vin):
    return abs(reconstruct.worst_error_lsb(estimate, vin)[0])


# KNOWN PIPELINE

def test_ideal_pipeline_reconstructs_within_its_quantisation():
    vin, code, flash, residues = pipeline()
    bound = reconstruct.FLASH_STEP / 2 / np.prod(GAINS) / LSB
    error = worst(reconstruct.reconstruct(code, flash, GAINS), vin)
    assert error <= bound * (1 + 1e-9)
    assert error > 0.8 * bound
    assert reconstruct.overrange_count(residues) == 0


def test_one_conversion_by_hand():
    # 0.3 V: D1 = +1, residue 1.86 x 0.05 = 0.093 V, which every later stage halves around
    high, low, thermometer, residues = reconstruct.ideal_pipeline([0.3], GAINS)
    assert residues[0, 0] == pytest.approx(0.093, abs=1e-12)
    assert reconstruct.decisions(high, low)[0, :2].tolist() == [1, 0]
    assert residues[0, 1] == pytest.approx(1.83 * 0.093, abs=1e-12)


def test_stage_gains_of_the_three_scales():
    assert reconstruct.stage_gains(1.86, 1.85, 1.84).tolist() == [1.86, 1.85] + [1.84] * 8


@pytest.mark.parametrize("damage", ["stage 1 doubled", "stage 2 halved", "stage 5 doubled"])
def test_a_factor_two_slip_in_a_gain_fails(damage):
    vin, code, flash, _ = pipeline()
    gains = GAINS.copy()
    stage, factor = {"stage 1 doubled": (0, 2), "stage 2 halved": (1, 0.5), "stage 5 doubled": (4, 2)}[damage]
    gains[stage] *= factor
    assert worst(reconstruct.reconstruct(code, flash, gains), vin) > 2


def test_a_swapped_decision_sign_fails():
    vin, code, flash, _ = pipeline()
    assert worst(reconstruct.reconstruct(-code, flash, GAINS), vin) > 100
    code[:, 3] *= -1
    assert worst(reconstruct.reconstruct(code, flash, GAINS), vin) > 10


def test_a_swapped_stage_order_fails():
    vin, code, flash, _ = pipeline()
    swapped = code[:, [1, 0, 2, 3, 4, 5, 6, 7, 8, 9]]
    assert worst(reconstruct.reconstruct(swapped, flash, GAINS), vin) > 100
    swapped = code[:, [0, 1, 2, 3, 4, 5, 6, 8, 7, 9]]
    assert worst(reconstruct.reconstruct(swapped, flash, GAINS), vin) > 1


def test_a_mirrored_flash_fails():
    vin, code, flash, _ = pipeline()
    assert worst(reconstruct.reconstruct(code, 7 - flash, GAINS), vin) > 1


# WORST AND OVERRANGE

@pytest.mark.parametrize("order", [1, -1])
def test_worst_error_picks_the_largest_magnitude_in_both_orders(order):
    truth = np.zeros(3)
    estimate = np.array([3, 0.5, -5])[::order] * LSB
    error, where = reconstruct.worst_error_lsb(estimate, truth)
    assert error == pytest.approx(-5)
    assert where == (2 if order == 1 else 0)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_positive_error_in_both_orders(order):
    estimate = np.array([-2, 4.5, 1])[::order] * LSB
    assert reconstruct.worst_error_lsb(estimate, np.zeros(3))[0] == pytest.approx(4.5)


def test_overrange_counts_residues_beyond_the_reference_only():
    assert reconstruct.overrange_count([0.5, -0.5, 0.49, 0.5001, -0.62]) == 2
    assert reconstruct.overrange_count(np.zeros((6, 10))) == 0


# LEVELS

def test_chosen_levels_meet_every_sub_range_of_every_stage():
    levels, distance = reconstruct.choose_levels(GAINS)
    assert levels.size == 6 and np.all(np.abs(levels) <= 0.45) and np.all(np.diff(levels) > 0)
    high, low, _, residues = reconstruct.ideal_pipeline(levels, GAINS)
    code = reconstruct.decisions(high, low)
    assert all(set(code[:, k]) == {-1, 0, 1} for k in range(10))
    inputs = np.column_stack([levels, residues[:, :-1]])
    assert np.min(np.abs(np.abs(inputs) - 0.125)) == pytest.approx(distance, abs=1e-12)
    assert distance > 0.002


def test_chosen_levels_are_the_same_on_every_run():
    assert np.array_equal(reconstruct.choose_levels(GAINS)[0], reconstruct.choose_levels(GAINS)[0])


def test_too_few_levels_fail():
    with pytest.raises(ValueError, match="sub-ranges"):
        reconstruct.choose_levels(GAINS, count=2, trials=200)


# DAMAGED INPUTS

@pytest.mark.parametrize("damage", ["two", "nan", "no dlo", "short", "empty"])
def test_garbled_decisions_fail(damage):
    high = np.zeros((4, 10), dtype=int)
    low = np.ones((4, 10), dtype=int)
    if damage == "two":
        high[1, 2] = 2
    elif damage == "nan":
        high = high.astype(float)
        high[0, 0] = np.nan
    elif damage == "no dlo":
        high[2, 5], low[2, 5] = 1, 0
    elif damage == "short":
        high, low = high[:, :9], low[:, :9]
    else:
        high, low = high[:0], low[:0]
    with pytest.raises(ValueError):
        reconstruct.decisions(high, low)


@pytest.mark.parametrize("damage", ["bubble", "two", "short", "empty"])
def test_garbled_flash_codes_fail(damage):
    bits = np.array([[1, 1, 1, 0, 0, 0, 0], [1, 1, 1, 1, 1, 1, 1]])
    bits = {"bubble": np.array([[1, 0, 1, 0, 0, 0, 0]]), "two": bits * 2, "short": bits[:, :6],
            "empty": bits[:0]}[damage]
    with pytest.raises(ValueError):
        reconstruct.flash_code(bits)


def test_flash_code_counts_the_comparators_set():
    bits = np.array([[0] * 7, [1, 1, 1, 0, 0, 0, 0], [1] * 7])
    assert reconstruct.flash_code(bits).tolist() == [0, 3, 7]


@pytest.mark.parametrize("damage", ["flash missing", "flash too high", "nine gains", "decision of 2"])
def test_reconstruction_refuses_missing_inputs(damage):
    _, code, flash, _ = pipeline(count=5)
    gains = GAINS
    if damage == "flash missing":
        flash = flash[:-1]
    elif damage == "flash too high":
        flash = flash + 8
    elif damage == "nine gains":
        gains = GAINS[:9]
    else:
        code = code.copy()
        code[0, 0] = 2
    with pytest.raises(ValueError):
        reconstruct.reconstruct(code, flash, gains)


@pytest.mark.parametrize("gains", [(float("nan"), 1.85, 1.84), (1.86, 0.93, 1.84), (1.86, 1.85, -1.84)])
def test_unusable_gains_fail(gains):
    with pytest.raises(ValueError):
        reconstruct.stage_gains(*gains)


@pytest.mark.parametrize("damage", ["nan", "shape", "empty"])
def test_worst_error_refuses_damaged_records(damage):
    estimate, truth = np.zeros(4), np.zeros(4)
    if damage == "nan":
        estimate[1] = np.nan
    elif damage == "shape":
        truth = truth[:3]
    else:
        estimate, truth = estimate[:0], truth[:0]
    with pytest.raises(ValueError):
        reconstruct.worst_error_lsb(estimate, truth)


def test_overrange_refuses_missing_residues():
    with pytest.raises(ValueError):
        reconstruct.overrange_count([0.1, np.nan])
    with pytest.raises(ValueError):
        reconstruct.overrange_count([])
