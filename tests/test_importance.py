# ============================================================================
#  test_importance.py   failure points, mixture weights and estimates
# ============================================================================

import math

import numpy as np
import pytest
from scipy.stats import norm

from cutmargin import CutmarginError
from cutmargin.importance import (Part, counted_estimate, failure_flags, failure_points, mixture_draw,
                                  mixture_weights, weighted_estimate)

DEVICES     = 10
NOMINAL     = 100.0
SENSITIVITY = np.array([3.0, -1.0, 0.5, 2.0, 0.0, -0.25, 1.5, 0.0, -2.0, 1.0])
SLOPE       = float(np.linalg.norm(SENSITIVITY))


def linear(points):
    """A figure linear in normal draws, and its mirror image."""
    values = NOMINAL + np.atleast_2d(points) @ SENSITIVITY
    return [{"up": value, "down": 2 * NOMINAL - value} for value in values]


def parts_at(beta):
    limit = NOMINAL - beta * SLOPE
    return [Part("up", "up", "min", limit, tuple(SENSITIVITY)),
            Part("down", "down", "min", limit, tuple(-SENSITIVITY))]


def estimates(beta, count, seed=7, points=None, share=0.1):
    parts = parts_at(beta)
    if points is None:
        points = [found.point for found in failure_points(parts, linear, DEVICES)[0]]
    drawn, _, weights = mixture_draw(points, count, np.random.default_rng(seed), share)
    flags = failure_flags(parts, linear(drawn))
    return {name: weighted_estimate(flag, weights) for name, flag in flags.items()}


# ----------------------------------------------------------------------------
#  Closed form
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("beta", [4.0, 6.0])
def test_linear_figure_matches_the_closed_form(beta):
    exact = norm.sf(beta)
    found = estimates(beta, 2000)
    for name, truth in (("up", exact), ("down", exact), ("cell", 2 * exact)):
        assert found[name].lower <= truth <= found[name].upper
        assert found[name].probability == pytest.approx(truth, rel=0.15)
    assert found["cell"].sigma == pytest.approx(norm.isf(2 * exact), abs=0.03)


def test_linear_failure_point_is_the_scaled_sensitivity():
    found, _ = failure_points(parts_at(6.0), linear, DEVICES)
    assert found[0].point == pytest.approx(-6.0 * SENSITIVITY / SLOPE, abs=1e-9)
    assert found[1].point == pytest.approx(6.0 * SENSITIVITY / SLOPE, abs=1e-9)
    assert found[0].angle < 1e-6 and found[0].rounds == 1


def test_proposal_around_one_point_reports_half():
    parts = parts_at(6.0)
    up = failure_points(parts, linear, DEVICES)[0][0].point
    drawn, _, weights = mixture_draw([up], 2000, np.random.default_rng(7))
    found = weighted_estimate(failure_flags(parts, linear(drawn))["cell"], weights)
    assert found.probability == pytest.approx(norm.sf(6.0), rel=0.15)
    assert found.upper < 2 * norm.sf(6.0)


def test_search_bends_to_a_curved_surface():
    def curved(points):
        z = np.atleast_2d(points)
        return [{"curved": 100.0 - 10.0 * row[0] - 2.0 * row[1] ** 2} for row in z]
    part = Part("curved", "curved", "min", 40.0, (10.0,) + (0.0,) * (DEVICES - 1))
    found, _ = failure_points([part], curved, DEVICES)
    # on 10 a + 2 b^2 = 60 the nearest point has a = 2.5 and b^2 = 17.5
    assert found[0].beta == pytest.approx(math.sqrt(2.5 ** 2 + 17.5), rel=0.01)


# ----------------------------------------------------------------------------
#  Failure points on either side
# ----------------------------------------------------------------------------

def test_min_and_max_limits_find_points_on_either_side_in_both_orders():
    def figure(points):
        return [{"value": NOMINAL + value} for value in np.atleast_2d(points) @ SENSITIVITY]
    low = Part("low", "value", "min", NOMINAL - 4.0 * SLOPE, tuple(SENSITIVITY))
    high = Part("high", "value", "max", NOMINAL + 5.0 * SLOPE, tuple(SENSITIVITY))
    for order in ([low, high], [high, low]):
        found = {point.part.name: point.point for point in failure_points(order, figure, DEVICES)[0]}
        assert found["low"] == pytest.approx(-4.0 * SENSITIVITY / SLOPE, abs=1e-9)
        assert found["high"] == pytest.approx(5.0 * SENSITIVITY / SLOPE, abs=1e-9)


def test_value_at_the_limit_passes_and_just_past_fails():
    low = Part("low", "value", "min", 250.0, (1.0,))
    high = Part("high", "value", "max", 700.0, (1.0,))
    assert not low.fails({"value": 250.0}) and low.fails({"value": 249.999})
    assert not high.fails({"value": 700.0}) and high.fails({"value": 700.001})


# ----------------------------------------------------------------------------
#  Weights
# ----------------------------------------------------------------------------

def test_weights_without_shift_are_one_and_sum_to_the_count():
    points, components, weights = mixture_draw(np.zeros((2, DEVICES)), 1000, np.random.default_rng(3))
    assert np.allclose(weights, 1.0) and weights.sum() == pytest.approx(1000.0)
    assert list(np.bincount(components)) == [100, 450, 450]


@pytest.mark.parametrize("beta", [1.0, 4.0, 6.0])
def test_weights_sum_to_the_count_within_their_band(beta):
    centres = [beta * SENSITIVITY / SLOPE, -beta * SENSITIVITY / SLOPE]
    _, _, weights = mixture_draw(centres, 4000, np.random.default_rng(11))
    band = 3.0 * weights.std(ddof=1) * math.sqrt(weights.size)
    assert abs(weights.sum() - weights.size) <= band


def test_weights_hold_far_past_the_range_of_a_float():
    centre = np.zeros(DEVICES)
    centre[0] = 40.0
    weights = mixture_weights([centre], [centre], nominal_share=0.0)
    assert weights[0] == pytest.approx(math.exp(-800.0), rel=1e-9)


# ----------------------------------------------------------------------------
#  Failed simulations and unreached limits
# ----------------------------------------------------------------------------

def test_failed_simulations_count_as_failures_and_are_never_dropped():
    parts = parts_at(4.0)
    points = [found.point for found in failure_points(parts, linear, DEVICES)[0]]
    drawn, _, weights = mixture_draw(points, 1000, np.random.default_rng(5))
    results = linear(drawn)
    lost = [index for index in range(0, len(results), 10)]
    for index in lost:
        results[index] = None
    flags = failure_flags(parts, results)
    assert all(flags[name][index] for name in ("up", "down", "cell") for index in lost)
    whole = weighted_estimate(failure_flags(parts, linear(drawn))["cell"], weights)
    found = weighted_estimate(flags["cell"], weights)
    assert found.count == 1000 and found.failing > whole.failing
    assert found.probability >= whole.probability


def test_failed_simulation_in_the_search_is_taken_as_failing():
    def breaks(points):
        return [None if value < 70.0 else {"value": value}
                for value in NOMINAL + np.atleast_2d(points) @ SENSITIVITY]
    part = Part("low", "value", "min", 60.0, tuple(SENSITIVITY))
    found, _ = failure_points([part], breaks, DEVICES)
    assert found[0].beta < 40.0 / SLOPE


def test_limit_never_reached_ends_with_a_message():
    def saturates(points):
        return [{"value": NOMINAL + 5.0 * math.tanh(value)} for value in np.atleast_2d(points) @ SENSITIVITY]
    part = Part("low", "value", "min", NOMINAL - 6.0, tuple(SENSITIVITY))
    with pytest.raises(CutmarginError, match=r"never reaches its limit of 94 .* rounds and \d+ simulations .*no failure probability"):
        failure_points([part], saturates, DEVICES)


def test_run_without_a_failing_sample_reports_no_probability():
    with pytest.raises(CutmarginError, match="no sample of 4 fails"):
        weighted_estimate([False] * 4, [1.0] * 4)


def test_count_of_failing_parts_gives_the_sum_of_their_probabilities():
    flags = failure_flags(parts_at(1.0), linear(np.random.default_rng(2).standard_normal((400, DEVICES))))
    weights = np.ones(400)
    both = weighted_estimate(flags["up"].astype(int) + flags["down"].astype(int), weights)
    assert both.probability == pytest.approx(weighted_estimate(flags["up"], weights).probability
                                             + weighted_estimate(flags["down"], weights).probability)
    with pytest.raises(CutmarginError, match="true or false, or counts"):
        weighted_estimate([0.5, 1.0], weights[:2])


def test_counted_estimate_has_the_exact_binomial_interval():
    found = counted_estimate([True] * 100 + [False] * 900)
    assert found.probability == 0.1
    assert found.lower == pytest.approx(0.0821, abs=5e-4) and found.upper == pytest.approx(0.1203, abs=5e-4)


# ----------------------------------------------------------------------------
#  Garbled inputs
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("part, message", [
    (Part("a", "up", "least", 50.0, tuple(SENSITIVITY)), "'min' or 'max'"),
    (Part("a", "up", "min", math.nan, tuple(SENSITIVITY)), "no finite number"),
    (Part("a", "up", "min", 50.0, (1.0, 2.0)), "2 sensitivities for 10 devices"),
    (Part("a", "up", "min", 50.0, (0.0,) * DEVICES), "all zero"),
    (Part("a", "up", "min", 50.0, (math.inf,) + (1.0,) * (DEVICES - 1)), "not finite"),
    (Part("a", "up", "min", 150.0, tuple(SENSITIVITY)), "already misses its limit"),
])
def test_garbled_part_fails(part, message):
    with pytest.raises(CutmarginError, match=message):
        failure_points([part], linear, DEVICES)


def test_two_parts_of_one_name_fail():
    part = Part("a", "up", "min", 50.0, tuple(SENSITIVITY))
    with pytest.raises(CutmarginError, match="share a name"):
        failure_points([part, part], linear, DEVICES)


def test_simulator_giving_too_few_results_fails():
    with pytest.raises(CutmarginError, match="results for"):
        failure_points(parts_at(4.0), lambda points: linear(points)[:-1] if len(points) > 1 else [], DEVICES)


@pytest.mark.parametrize("failing, weights", [([True, False], [1.0]), ([True], [1.0]),
                                              ([True, False], [math.nan, 1.0]), ([True, False], [-1.0, 1.0])])
def test_garbled_weights_fail(failing, weights):
    with pytest.raises(CutmarginError):
        weighted_estimate(failing, weights)


@pytest.mark.parametrize("count, share", [(1, 0.1), (100, 1.0), (100, -0.1)])
def test_garbled_draw_fails(count, share):
    with pytest.raises(CutmarginError):
        mixture_draw(np.zeros((2, DEVICES)), count, np.random.default_rng(1), share)


@pytest.mark.parametrize("betas, margins, crossing", [
    ([1.0, 2.0, 3.0], [2.0, 1.0, -1.0], 2.5),
    ([3.0, 1.0, 2.0], [-1.0, 2.0, 1.0], 2.5),
    ([1.0, 2.0, 3.0, 4.0], [1.0, -1.0, 1.0, -1.0], 1.5),
    ([1.0, 2.0], [1.0, None], 1.5),
    ([1.0, 2.0], [1.0, 0.5], None),
    ([1.0, 2.0], [-1.0, -0.5], None),
])
def test_crossing_is_the_first_from_the_nominal_cell_in_either_order(betas, margins, crossing):
    from cutmargin.importance import limit_crossing
    found = limit_crossing(betas, margins)
    assert found == (None if crossing is None else pytest.approx(crossing))
