"""Comparator offset tolerance"""

import math

import pytest

from leitho import fit, loop, tolerance


@pytest.fixture(scope="module")
def caps():
    return loop.load_capacitors()


@pytest.fixture(scope="module")
def slope():
    return fit.load_fit()


@pytest.fixture(scope="module")
def grid(caps, slope):
    return tolerance.reading_grid(caps.alpha, *slope)


def test_scan_finds_a_known_threshold():
    assert tolerance.largest_passing(lambda offset: offset < 3.05e-3, 1e-4, 0.01) == pytest.approx(3.0e-3)
    assert tolerance.largest_passing(lambda offset: offset < 0.5e-4, 1e-4, 0.01) == 0.0


def test_scan_stops_at_the_first_failure():
    # a pass beyond a failure must not raise the tolerance
    def judge(offset):
        return offset < 2.05e-3 or offset > 5e-3
    assert tolerance.largest_passing(judge, 1e-4, 0.01) == pytest.approx(2.0e-3)


def test_grid_spans_the_temperature_range(caps, slope):
    a, b = slope
    grid = tolerance.reading_grid(caps.alpha, a, b)
    readings = [a * inputs.mu(caps.alpha) + b for inputs in grid]
    assert min(readings) == pytest.approx(fit.RANGE[0], abs=0.005 * a)
    assert max(readings) == pytest.approx(fit.RANGE[1], abs=0.005 * a)


def test_no_offset_moves_nothing(caps, slope, grid):
    effect = tolerance.offset_effect(caps, grid, slope[0], 0.0, True)
    assert effect.error_c == 0.0
    low, high = loop.state_ranges(caps, grid, tolerance.CLOCKS)
    assert effect.swing == pytest.approx([max(-low[0], high[0]), max(-low[1], high[1])])


def test_either_sign_of_the_offset_can_fail(caps, slope, grid):
    # with the comparator inverted at the chop, +0.6 mV reads within 0.1 C and -0.6 mV does not
    a = slope[0]
    positive = tolerance.offset_effect(caps, grid, a, 0.6e-3, False)
    negative = tolerance.offset_effect(caps, grid, a, -0.6e-3, False)
    assert positive.error_c <= tolerance.ERROR_LIMIT_C < negative.error_c
    assert not tolerance.holds(caps, grid, a, 0.6e-3, False)


def test_worst_input_is_picked_in_either_order(caps, slope, grid):
    a = slope[0]
    singles = [tolerance.offset_effect(caps, [inputs], a, -0.6e-3, False) for inputs in grid]
    errors = [effect.error_c for effect in singles]
    low, high = grid[errors.index(min(errors))], grid[errors.index(max(errors))]
    assert max(errors) > min(errors)
    forward = tolerance.offset_effect(caps, [low, high], a, -0.6e-3, False)
    backward = tolerance.offset_effect(caps, [high, low], a, -0.6e-3, False)
    assert forward.error_c == backward.error_c == max(errors)
    assert list(forward.swing) == list(backward.swing)


def test_exchanged_inputs_tolerate_far_more_offset(caps, slope, grid):
    a = slope[0]
    exchanged = tolerance.largest_offset(caps, grid, a, True, step=1e-3)
    inverted = tolerance.largest_offset(caps, grid, a, False, step=1e-3)
    assert exchanged >= 10e-3
    assert inverted < exchanged / 10


def test_sigma_bound_is_a_third_rounded_down():
    assert tolerance.sigma_bound_mv(12.1e-3) == 4.0
    assert tolerance.sigma_bound_mv(12.0e-3) == 4.0
    assert tolerance.sigma_bound_mv(11.99e-3) == 3.9


@pytest.mark.parametrize("call", [
    lambda caps, a: tolerance.offset_effect(caps, [], a, 1e-3, True),
    lambda caps, a: tolerance.offset_effect(caps, tolerance.reading_grid(caps.alpha, a, -285), a, math.nan, True),
    lambda caps, a: tolerance.offset_effect(caps, tolerance.reading_grid(caps.alpha, a, -285), math.nan, 1e-3, True),
    lambda caps, a: tolerance.reading_grid(caps.alpha, -a, -285),
    lambda caps, a: tolerance.reading_grid(caps.alpha, math.nan, -285),
    lambda caps, a: tolerance.largest_passing(lambda offset: True, 1e-4, 0.01),
    lambda caps, a: tolerance.largest_passing(lambda offset: True, 0.0, 0.01),
    lambda caps, a: tolerance.sigma_bound_mv(0.0),
])
def test_garbled_input_fails(caps, slope, call):
    with pytest.raises(ValueError):
        call(caps, slope[0])
