"""Bracketed secant search"""

import math

import pytest

from mesa_clk.characterise.search import MOST_STEPS, SearchError, secant


def step_at(edge: float):
    """A pass or fail curve with a cliff at edge: bisection is the only way in."""
    return lambda x: 1.0 if x >= edge else -10.0


# the step cap

def test_eight_halvings_fit_the_cap():
    result = secant(step_at(100.5), 0.0, 256.0, 1.0)
    print(f"bracket {result.bracket} after {result.steps} steps")
    assert result.steps == MOST_STEPS == 8
    assert result.bracket[1] - result.bracket[0] <= 1.0
    assert result.value >= 100.5


def test_a_ninth_halving_is_past_the_cap():
    with pytest.raises(SearchError, match="within 8 steps"):
        secant(step_at(100.5), 0.0, 256.0, 0.99)


def test_a_push_out_curve_closes_within_the_cap():
    """A delay that grows as the offset shrinks towards a wall at 20, with a 5 % limit over its nominal 100."""
    def margin(offset):
        delay = 100.0 + 30.0 / (offset - 20.0) if offset > 20.0 else math.inf
        return 105.0 - min(delay, 300.0)

    exact = 20.0 + 30.0 / 5.0
    result = secant(margin, 0.0, 100.0, 1.0, tolerance=1.0)
    print(f"offset {result.value:.3f} in {result.steps} steps, exact {exact:.3f}")
    assert 0.0 <= margin(result.value) <= 1.0
    assert exact <= result.value <= exact + 1.0


# the answer stands on the working side

@pytest.mark.parametrize("sign", [1, -1])
def test_answer_is_where_the_function_holds(sign):
    function = (lambda x: x - 3.3) if sign > 0 else (lambda x: 3.3 - x)
    result = secant(function, 0.0, 10.0, 0.01)
    assert function(result.value) >= 0
    assert abs(result.value - 3.3) <= 0.01


def test_tolerance_ends_the_search_early():
    result = secant(lambda x: x - 50.0, 0.0, 101.0, 1e-6, tolerance=2.0)
    assert 0 <= result.value - 50.0 <= 2.0


# curves and inputs that give no answer

@pytest.mark.parametrize("level", [1.0, -1.0])
def test_a_curve_that_never_crosses_fails(level):
    with pytest.raises(SearchError, match="no crossing"):
        secant(lambda x: level, 0.0, 1.0, 0.01)


def test_given_ends_on_one_side_fail():
    with pytest.raises(SearchError, match="no crossing"):
        secant(lambda x: x, 1.0, 2.0, 0.01, ends=(1.0, 2.0))


def test_no_number_fails():
    with pytest.raises(SearchError, match="no number"):
        secant(lambda x: float("nan") if 0.2 < x < 0.8 else x - 0.5, 0.0, 1.0, 0.001)


@pytest.mark.parametrize("low, high, resolution", [(1.0, 1.0, 0.1), (2.0, 1.0, 0.1), (0.0, 1.0, 0.0)])
def test_an_empty_bracket_or_resolution_fails(low, high, resolution):
    with pytest.raises(SearchError):
        secant(lambda x: x - 0.5, low, high, resolution)
