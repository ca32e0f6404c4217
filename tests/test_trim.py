import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from model.trim import (CODES, TrimInputError, TrimOutOfReach, choose_code,  # noqa: E402
                        range_gain)

GAIN_A = 1.25          # bitstream mean per volt, range A (0.8 V full scale)
LEVELS_A = (-0.4, 0.4)
LEVELS_B = (-0.2, 0.2)


def measured(levels, gain, offset):
    return (levels, [offset + gain * level for level in levels])


def bank(ratio_of_code, levels_a=LEVELS_A, levels_b=LEVELS_B, offset_a=0.003, offset_b=-0.002):
    """Range A's points and range B's points at every code for the given ratios."""
    range_a = measured(levels_a, GAIN_A, offset_a)
    range_b = {code: measured(levels_b, GAIN_A * ratio_of_code(code), offset_b) for code in CODES}
    return range_a, range_b


def linear(first, step):
    return lambda code: first + step * code


# KNOWN RATIOS

def test_gain_is_the_slope_through_both_points():
    assert range_gain((-0.4, 0.4), (-0.49, 0.51)) == pytest.approx(1.25)
    assert range_gain((0.4, -0.4), (0.51, -0.49)) == pytest.approx(1.25)
    assert range_gain((-0.2, 0.1), (0.3, 0.0)) == pytest.approx(-1.0)


def test_code_nearest_two_is_picked():
    # 15 gives 1.9975, 16 gives 2.0040
    result = choose_code(*bank(linear(1.9, 0.0065)))
    assert result.code == 15
    assert result.ratio == pytest.approx(1.9975)
    assert result.ratios[16] == pytest.approx(2.004)
    assert result.gain_a == pytest.approx(GAIN_A)


def test_other_side_of_the_midpoint():
    # 16 gives 1.9990, 17 gives 2.0055
    result = choose_code(*bank(linear(1.8950, 0.0065)))
    assert result.code == 16
    assert result.ratio == pytest.approx(1.999)


@pytest.mark.parametrize("levels_a, levels_b", [
    ((0.4, -0.4), LEVELS_B),
    (LEVELS_A, (0.2, -0.2)),
    ((0.4, -0.4), (0.2, -0.2)),
    ((-0.1, 0.35), (0.15, -0.05)),
])
def test_either_order_of_the_levels(levels_a, levels_b):
    result = choose_code(*bank(linear(1.9, 0.0065), levels_a, levels_b))
    assert result.code == 15
    assert result.ratio == pytest.approx(1.9975)


def test_range_b_gain_read_at_half_is_out_of_reach():
    range_a, range_b = bank(linear(0.95, 0.00325))
    with pytest.raises(TrimOutOfReach):
        choose_code(range_a, range_b)


def test_ratios_of_opposite_sign_are_out_of_reach():
    range_a, range_b = bank(linear(1.9, 0.0065))
    flipped = (range_a[0], [-m for m in range_a[1]])
    with pytest.raises(TrimOutOfReach):
        choose_code(flipped, range_b)


# ENDS OF THE RANGE

def test_code_zero():
    result = choose_code(*bank(linear(1.9995, 0.0054)))
    assert result.code == 0
    assert result.ratio == pytest.approx(1.9995)


def test_code_thirty_one():
    result = choose_code(*bank(linear(2.0005 - 31 * 0.0054, 0.0054)))
    assert result.code == 31
    assert result.ratio == pytest.approx(2.0005)


def test_target_exactly_at_an_end_is_in_reach():
    result = choose_code(*bank(linear(2.0, 0.0054)))
    assert result.code == 0


# OUT OF REACH

def test_two_above_every_code_is_reported():
    with pytest.raises(TrimOutOfReach) as caught:
        choose_code(*bank(linear(1.80, 0.0054)))
    assert caught.value.nearest_code == 31
    assert caught.value.nearest_ratio == pytest.approx(1.80 + 31 * 0.0054)
    assert len(caught.value.ratios) == 32


def test_two_below_every_code_is_reported():
    with pytest.raises(TrimOutOfReach) as caught:
        choose_code(*bank(linear(2.0010, 0.0054)))
    assert caught.value.nearest_code == 0


def test_out_of_reach_by_less_than_half_a_step_is_still_reported():
    with pytest.raises(TrimOutOfReach):
        choose_code(*bank(linear(2.0001, 0.0054)))


# GARBLED INPUT

def good():
    return bank(linear(1.9, 0.0065))


def test_equal_levels_fail():
    range_a, range_b = good()
    with pytest.raises(TrimInputError):
        choose_code(((0.4, 0.4), (0.5, 0.5)), range_b)
    range_b[7] = ((0.2, 0.2), (0.25, 0.26))
    with pytest.raises(TrimInputError):
        choose_code(range_a, range_b)


def test_means_that_do_not_move_fail():
    range_a, range_b = good()
    with pytest.raises(TrimInputError):
        choose_code((LEVELS_A, (0.1, 0.1)), range_b)


@pytest.mark.parametrize("bad", [math.nan, math.inf, None, "0.5"])
def test_non_numbers_fail(bad):
    range_a, range_b = good()
    range_b[12] = (LEVELS_B, (bad, 0.5))
    with pytest.raises(TrimInputError):
        choose_code(range_a, range_b)
    with pytest.raises(TrimInputError):
        choose_code((LEVELS_A, (-0.5, bad)), good()[1])
    with pytest.raises(TrimInputError):
        choose_code(((bad, 0.4), (-0.5, 0.5)), good()[1])


def test_missing_code_fails():
    range_a, range_b = good()
    del range_b[31]
    with pytest.raises(TrimInputError):
        choose_code(range_a, range_b)


def test_unknown_code_fails():
    range_a, range_b = good()
    range_b[32] = range_b[31]
    with pytest.raises(TrimInputError):
        choose_code(range_a, range_b)


@pytest.mark.parametrize("levels, means", [
    ((-0.4, 0.0, 0.4), (-0.5, 0.0, 0.5)),
    ((-0.4,), (-0.5,)),
    ((-0.4, 0.4), (-0.5,)),
    ((), ()),
])
def test_wrong_lengths_fail(levels, means):
    range_a, range_b = good()
    with pytest.raises(TrimInputError):
        choose_code((levels, means), range_b)
    range_b[3] = (levels, means)
    with pytest.raises(TrimInputError):
        choose_code(range_a, range_b)


@pytest.mark.parametrize("target", [0, -2, math.nan])
def test_bad_target_fails(target):
    with pytest.raises(TrimInputError):
        choose_code(*good(), target=target)
