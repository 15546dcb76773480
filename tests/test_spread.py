# ============================================================================
#  test_spread.py   minimum of two normal figures and its sample statistic
# ============================================================================

import math

import numpy as np
import pytest

from cutmargin import CutmarginError
from cutmargin.spread import (Part, clark_minimum, correlation, minimum_moments, minimum_spread,
                              sample_statistic, statistic_quantile)


def draws(mean_1, sigma_1, mean_2, sigma_2, rho, shape, seed=7):
    generator = np.random.default_rng(seed)
    first = generator.standard_normal(shape)
    second = rho * first + math.sqrt(1.0 - rho * rho) * generator.standard_normal(shape)
    return np.minimum(mean_1 + sigma_1 * first, mean_2 + sigma_2 * second)


# ----------------------------------------------------------------------------
#  Closed forms
# ----------------------------------------------------------------------------

def test_two_equal_independent_lobes_follow_the_closed_form():
    mean, sigma = clark_minimum(255.0, 40.0, 255.0, 40.0, 0.0)
    assert mean == pytest.approx(255.0 - 40.0 / math.sqrt(math.pi), abs=1e-9)
    assert sigma == pytest.approx(40.0 * math.sqrt(1.0 - 1.0 / math.pi), abs=1e-9)


def test_mirror_lobes_give_the_folded_normal():
    mean, sigma = clark_minimum(255.0, 40.0, 255.0, 40.0, -1.0)
    assert mean == pytest.approx(255.0 - 40.0 * math.sqrt(2.0 / math.pi), abs=1e-9)
    assert sigma == pytest.approx(40.0 * math.sqrt(1.0 - 2.0 / math.pi), abs=1e-9)


def test_identical_lobes_give_the_lobe():
    assert clark_minimum(255.0, 40.0, 255.0, 40.0, 1.0) == pytest.approx((255.0, 40.0))


@pytest.mark.parametrize("order", [0, 1])
def test_far_lower_lobe_decides_in_both_orders(order):
    lobes = [(100.0, 5.0), (400.0, 30.0)]
    (mean_1, sigma_1), (mean_2, sigma_2) = lobes if order == 0 else lobes[::-1]
    mean, sigma = clark_minimum(mean_1, sigma_1, mean_2, sigma_2, 0.3)
    assert mean == pytest.approx(100.0, abs=1e-6) and sigma == pytest.approx(5.0, abs=1e-6)


@pytest.mark.parametrize("case", [(255.0, 40.0, 255.0, 40.0, -0.8), (300.0, 20.0, 260.0, 30.0, 0.2),
                                  (260.0, 30.0, 300.0, 20.0, 0.2)])
def test_moments_agree_with_a_fixed_seed_draw(case):
    mean, sigma, skew, kurtosis = minimum_moments(*case)
    low = draws(*case, 400_000)
    centred = (low - low.mean()) / low.std()
    assert mean == pytest.approx(low.mean(), abs=0.01 * sigma)
    assert sigma == pytest.approx(low.std(), rel=0.01)
    assert skew == pytest.approx(np.mean(centred ** 3), abs=0.03)
    assert kurtosis == pytest.approx(np.mean(centred ** 4), abs=0.06)


def test_correlation_of_mirror_parts_is_minus_one():
    assert correlation(Part(0.25, (0.02, -0.01)), Part(0.25, (-0.02, 0.01))) == pytest.approx(-1.0)
    assert correlation(Part(0.25, (0.02, 0.0)), Part(0.25, (0.0, 0.03))) == pytest.approx(0.0)


def test_parts_of_different_devices_are_refused():
    with pytest.raises(CutmarginError, match="different devices"):
        correlation(Part(0.25, (0.02,)), Part(0.25, (0.02, 0.01)))


# ----------------------------------------------------------------------------
#  Sample statistic
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("case", [(255.0, 40.0, 255.0, 40.0, -0.8), (255.0, 40.0, 300.0, 30.0, -0.5),
                                  (100.0, 10.0, 100.0, 10.0, 0.0)])
def test_quantile_of_the_40_sample_statistic_agrees_with_a_fixed_seed_draw(case):
    mean, sigma, skew, kurtosis = minimum_moments(*case)
    predicted = statistic_quantile(mean, sigma, skew, kurtosis)
    low = draws(*case, (40_000, 40))
    statistic = low.mean(axis=1) - 3.0 * low.std(axis=1, ddof=1)
    assert predicted == pytest.approx(np.quantile(statistic, 0.01), abs=0.1 * sigma)


def test_rsnm_shape_sits_about_four_sigma_under_the_mean():
    spread = minimum_spread(Part(0.255, (0.03, -0.02, 0.015)), Part(0.255, (-0.03, 0.02, -0.01)))
    assert 3.9 < (spread.mean - spread.quantile) / spread.sigma < 4.3
    assert spread.shift < 0.0


def test_normal_figure_sits_at_the_normal_quantile():
    quantile = statistic_quantile(0.0, 1.0, 0.0, 3.0)
    spread = math.sqrt(1.0 / 40 + 9.0 * 2.0 / (4.0 * 40))
    assert quantile == pytest.approx(-3.0 * (1.0 - 2.0 / 320.0) - 2.3263 * spread, abs=1e-3)


@pytest.mark.parametrize("count, level", [(1, 0.01), (40, 0.0), (40, 1.0)])
def test_statistic_of_too_few_samples_or_no_level_is_refused(count, level):
    with pytest.raises(CutmarginError):
        statistic_quantile(0.0, 1.0, 0.0, 3.0, count=count, level=level)


def test_sample_statistic_is_mean_minus_three_sample_sigmas():
    assert sample_statistic([1.0, 2.0, 3.0]) == pytest.approx(2.0 - 3.0)
    with pytest.raises(CutmarginError):
        sample_statistic([1.0])
