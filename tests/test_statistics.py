# ======================================================================
# test_statistics.py  Spread of a figure over the mismatch samples
# ======================================================================

import math

import numpy as np
import pytest

from finegain.statistics import (Spread, StatisticsError, Worst, column_statistics,
                                 sigma_upper_bound, worst_sample)


def chi_square_quantile_even(freedom, chance):
    """Quantile of the chi-square distribution of an even number of degrees
    of freedom, whose CDF is 1 - exp(-x/2) sum_{i<k} (x/2)^i / i! with
    k = freedom/2, by bisection."""
    def cdf(x):
        half = x / 2
        return 1 - math.exp(-half) * sum(half ** i / math.factorial(i) for i in range(freedom // 2))
    low, high = 0.0, 10.0 * freedom + 100
    for _ in range(200):
        middle = 0.5 * (low + high)
        if cdf(middle) < chance:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


# ----------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------

def test_mean_and_sigma_of_a_known_set():
    # deviations -1, -1, -1, 3 from the mean 1: 12 / (4 - 1) = 4
    spread = column_statistics([0.0, 0.0, 0.0, 4.0], [1, 2, 3, 4])
    assert isinstance(spread, Spread)
    assert spread.count == 4
    assert spread.mean == pytest.approx(1.0, abs=1e-15)
    assert spread.sigma == pytest.approx(2.0, rel=1e-15)


def test_sigma_of_equal_values_is_zero():
    spread = column_statistics([-0.3, -0.3, -0.3], [7, 8, 9])
    assert spread.sigma == 0.0
    assert spread.sigma_upper == 0.0
    assert spread.mean_plus_4sigma == pytest.approx(0.3)


def test_sigma_bound_of_three_values_in_closed_form():
    # Two degrees of freedom: the chi-square CDF is 1 - exp(-x/2), so its
    # 5% quantile is -2 ln 0.95 and the bound is sigma / sqrt(-ln 0.95).
    values = [1.0, 2.0, 4.0]
    spread = column_statistics(values, [1, 2, 3])
    sigma = math.sqrt(((1 - 7 / 3) ** 2 + (2 - 7 / 3) ** 2 + (4 - 7 / 3) ** 2) / 2)
    assert spread.sigma == pytest.approx(sigma, rel=1e-14)
    assert spread.sigma_upper == pytest.approx(sigma / math.sqrt(-math.log(0.95)), rel=1e-12)


@pytest.mark.parametrize("count", [5, 9, 31])
def test_sigma_bound_against_the_chi_square_sum(count):
    freedom = count - 1
    quantile = chi_square_quantile_even(freedom, 0.05)
    assert sigma_upper_bound(1.5, count) == pytest.approx(1.5 * math.sqrt(freedom / quantile), rel=1e-9)


def test_sigma_bound_against_the_printed_table():
    # chi-square 5% quantile of 7 degrees of freedom, 2.167 in the tables
    assert sigma_upper_bound(1.0, 8) == pytest.approx(math.sqrt(7 / 2.167), rel=2e-4)


def test_sigma_bound_at_another_confidence():
    assert sigma_upper_bound(2.0, 5, confidence=0.9) == \
        pytest.approx(2.0 * math.sqrt(4 / chi_square_quantile_even(4, 0.1)), rel=1e-9)
    assert sigma_upper_bound(2.0, 5, confidence=0.9) < sigma_upper_bound(2.0, 5)


def test_mean_plus_four_bounds_uses_the_magnitude_of_the_mean():
    up = column_statistics([1.0, 2.0, 4.0], [1, 2, 3])
    down = column_statistics([-1.0, -2.0, -4.0], [1, 2, 3])
    assert up.mean_plus_4sigma == pytest.approx(7 / 3 + 4 * up.sigma_upper, rel=1e-14)
    assert down.mean == pytest.approx(-7 / 3)
    assert down.mean_plus_4sigma == pytest.approx(up.mean_plus_4sigma, rel=1e-14)


# ----------------------------------------------------------------------
# Worst sample
# ----------------------------------------------------------------------

@pytest.mark.parametrize("values, samples, worst", [
    ([0.1, 0.5], [3, 4], Worst(0.5, 4)),
    ([0.5, 0.1], [3, 4], Worst(0.5, 3)),
    ([0.2, -0.7, 0.6], [10, 11, 12], Worst(-0.7, 11)),
    ([-0.6, 0.7, -0.2], [10, 11, 12], Worst(0.7, 11)),
    ([-0.7, 0.6, 0.2], [5, 1, 9], Worst(-0.7, 5)),
    ([0.2, 0.6, -0.7], [5, 1, 9], Worst(-0.7, 9)),
])
def test_worst_sample_has_the_largest_magnitude_and_its_sign(values, samples, worst):
    assert worst_sample(values, samples) == worst
    assert column_statistics(values, samples).worst == worst


def test_worst_of_equal_magnitudes_is_the_first_given():
    assert worst_sample([0.4, -0.4], [1, 2]) == Worst(0.4, 1)
    assert worst_sample([-0.4, 0.4], [1, 2]) == Worst(-0.4, 1)


def test_numpy_input_is_read():
    spread = column_statistics(np.array([0.0, 0.0, 0.0, 4.0]), np.arange(4))
    assert spread.sigma == pytest.approx(2.0)
    assert spread.worst == Worst(4.0, 3)
    assert type(spread.worst.sample) is int


# ----------------------------------------------------------------------
# Garbled input
# ----------------------------------------------------------------------

@pytest.mark.parametrize("values, samples, words", [
    ([], [], "at least 2 values, not 0"),
    ([0.3], [1], "at least 2 values, not 1"),
    ([0.3, float("nan")], [1, 2], "not finite"),
    ([0.3, float("inf")], [1, 2], "not finite"),
    ([0.3, -float("inf")], [1, 2], "not finite"),
    ([0.3, "0.4"], [1, 2], "no number"),
    ([0.3, None], [1, 2], "no number"),
    ([0.3, True], [1, 2], "no number"),
    ("0.3 0.4", [1, 2], "no sequence"),
    (0.3, [1], "no sequence"),
    ([0.3, 0.4], [1], "1 sample numbers for 2 values"),
    ([0.3, 0.4], [1, 2, 3], "3 sample numbers for 2 values"),
    ([0.3, 0.4, 0.5], [1, 2, 2], "given twice: 2"),
    ([0.3, 0.4], [1, 2.5], "no whole number"),
    ([0.3, 0.4], [1, "2"], "no whole number"),
    ([0.3, 0.4], None, "no sequence"),
])
def test_garbled_input_fails(values, samples, words):
    with pytest.raises(StatisticsError, match=words):
        column_statistics(values, samples)
    with pytest.raises(StatisticsError, match=words):
        worst_sample(values, samples)


@pytest.mark.parametrize("sigma, count, confidence, words", [
    (1.0, 1, 0.95, "at least 2 values"),
    (1.0, 2.0, 0.95, "at least 2 values"),
    (-1.0, 5, 0.95, "no spread"),
    (float("nan"), 5, 0.95, "no spread"),
    (1.0, 5, 1.0, "confidence"),
    (1.0, 5, 0.0, "confidence"),
])
def test_garbled_bound_fails(sigma, count, confidence, words):
    with pytest.raises(StatisticsError, match=words):
        sigma_upper_bound(sigma, count, confidence)


def test_errors_are_value_errors():
    assert issubclass(StatisticsError, ValueError)
