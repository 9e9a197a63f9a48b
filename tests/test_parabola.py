"""Minimax parabola of a dc sweep, on exact parabolas, a Gaussian and the weak-inversion cell."""

import math

import numpy as np
import pytest

from hohgrid import parabola
from hohgrid.measure import MeasureError
from hohgrid.parabola import fit_parabola
from hohgrid.sizing.relation import io, thermal_voltage

IX = 10e-9
KAPPA = 0.7
TEMP_C = 27.0
FLOOR = 0.01

# integer multiples of the step, so the grid is exactly symmetric and holds 0
STEP = 1e-4
GRID = STEP * np.arange(-3000, 3001)

# unequal spacing, samples beyond both zeros of the parabolas below
UNEVEN = [-1.9, -1.3, -1.0, -0.7, -0.2, 0.1, 0.15, 0.6, 1.1, 1.9, 2.4, 2.8, 3.3, 3.7, 4.6]


def parabola_at(x, peak, centre, width):
    return peak * (1 - (np.asarray(x, dtype=float) - centre) ** 2 / width ** 2)


def bisect_rising(function, low, high, rounds=200):
    for _ in range(rounds):
        middle = (low + high) / 2
        if function(middle) < 0:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def tangent_error(g, slope_of_g, end):
    """Error of the best line to a convex g on [0, end], the tangent point and g'' there.

    The best line is parallel to the chord and lies halfway between the chord and the
    tangent of the same slope.
    """
    chord = (g(end) - g(0.0)) / end
    touch = bisect_rising(lambda u: slope_of_g(u) - chord, 0.0, end)
    error = (g(0.0) + chord * touch - g(touch)) / 2
    h = 1e-4 * touch
    curvature = (g(touch + h) - 2 * g(touch) + g(touch - h)) / h ** 2
    return error, touch, curvature


def check_against_tangent(x, y, g, slope_of_g):
    # the fit range taken straight from the samples, and the evenness the argument needs
    above = x[y > FLOOR * y.max()]
    end = above[-1]
    assert above[0] == -end
    assert np.array_equal(y, y[::-1])
    u = x[(x >= 0) & (x <= end)] ** 2
    values = np.array([g(value) for value in u])
    assert np.all(np.diff(np.diff(values) / np.diff(u)) > 0), "g is not convex in u"

    fit = fit_parabola(x, y, floor=FLOOR)
    assert (fit.low, fit.high, fit.points) == (-end, end, len(above))

    # Near the tangent point x = sqrt(u) the samples lie 2 x STEP apart in u and can miss it
    # by half of that, so the sampled fit may do better than the continuous line by up to
    # g'' step^2 / 16. We allow twice that, since g'' changes across one step, and only
    # rounding the other way.
    error, touch, curvature = tangent_error(g, slope_of_g, end ** 2)
    tolerance = 2 * curvature * (2 * math.sqrt(touch) * STEP) ** 2 / 16
    assert error - tolerance <= fit.error <= error + 1e-12
    assert fit.centre == pytest.approx(0.0, abs=1e-12)
    return fit, error, tolerance


# exact parabolas

@pytest.mark.parametrize("centre, width", [(1.2, 1.8), (-0.35, 1.5)])
def test_sampled_parabola_comes_back_exactly(centre, width):
    x = np.array(UNEVEN)
    y = parabola_at(x, 5e-9, centre, width)
    fit = fit_parabola(x, y)
    assert 0 <= fit.error <= 1e-9
    assert fit.peak == pytest.approx(5e-9, rel=1e-12)
    assert fit.centre == pytest.approx(centre, rel=1e-12)
    assert fit.width == pytest.approx(width, rel=1e-12)
    inside = x[y > FLOOR * y.max()]
    assert (fit.low, fit.high, fit.points) == (inside[0], inside[-1], len(inside))


def test_parabola_clipped_at_zero_is_fitted_over_its_positive_run():
    x = np.linspace(-1.0, 1.0, 41)
    y = np.clip(parabola_at(x, 1.0, 0.13, 0.6), 0.0, None)
    fit = fit_parabola(x, y, floor=0.0)
    assert fit.error <= 1e-9
    assert (fit.peak, fit.centre, fit.width) == pytest.approx((1.0, 0.13, 0.6), rel=1e-12)
    assert fit.error_pct == pytest.approx(100 * fit.error)


# against the tangent construction

def test_gaussian_error_matches_the_tangent_construction():
    sigma = 0.03
    y = np.exp(-GRID ** 2 / (2 * sigma ** 2))
    fit, error, tolerance = check_against_tangent(
        GRID, y,
        lambda u: math.exp(-u / (2 * sigma ** 2)),
        lambda u: -math.exp(-u / (2 * sigma ** 2)) / (2 * sigma ** 2))
    assert 0.2 < error < 0.25
    assert tolerance < 1e-6


@pytest.mark.parametrize("m", [4.0, 2.0])
def test_weak_inversion_error_matches_the_tangent_construction(m):
    y = io(GRID, IX, m * IX, KAPPA, TEMP_C)
    scale = KAPPA / (2 * thermal_voltage(TEMP_C))

    def g(u):
        return 1 - (m * math.tanh(scale * math.sqrt(u))) ** 2

    def slope_of_g(u):
        t = scale * math.sqrt(u)
        return -m * m * math.tanh(t) / math.cosh(t) ** 2 * scale / math.sqrt(u)

    fit, error, tolerance = check_against_tangent(GRID, y, g, slope_of_g)
    assert tolerance < 1e-6
    assert fit.peak < IX


# the largest sample and the largest error

@pytest.mark.parametrize("larger", ["left", "right"])
def test_the_larger_hump_is_fitted(larger):
    x = np.linspace(-2.0, 2.0, 81)
    left = np.clip(parabola_at(x, 1.0, -1.0, 0.7), 0.0, None)
    right = np.clip(parabola_at(x, 1.0, 1.0, 0.7), 0.0, None)
    y = 3 * left + 2 * right if larger == "left" else 2 * left + 3 * right
    fit = fit_parabola(x, y)
    assert fit.centre == pytest.approx(-1.0 if larger == "left" else 1.0, abs=1e-12)
    assert fit.peak == pytest.approx(3.0, rel=1e-12)


@pytest.mark.parametrize("side", ["left", "right"])
def test_largest_error_is_found_on_either_side(side):
    # residuals +d, -d, +d, -d at four samples on one side make the parabola itself the best
    # fit, with error d; the other side carries smaller residuals
    x = np.linspace(-1.0, 1.0, 41)
    y = parabola_at(x, 1.0, 0.07, 0.8)
    inner = x[np.abs(x) <= 0.6]
    count = len(inner)
    offset = np.searchsorted(x, inner[0])
    big = [3, 6, 9, 12] if side == "left" else [count - 13, count - 10, count - 7, count - 4]
    small = [count - 5, count - 3] if side == "left" else [4, 2]
    deviation = 0.01
    for index, sign in zip(big, (1, -1, 1, -1)):
        y[offset + index] += sign * deviation
    for index in small:
        y[offset + index] += deviation / 2

    fit = fit_parabola(x, y)
    assert fit.error == pytest.approx(deviation / y.max(), rel=1e-9)
    assert (fit.peak, fit.centre, fit.width) == pytest.approx((1.0, 0.07, 0.8), rel=1e-9)


# refused curves

@pytest.mark.parametrize("side", ["left", "right"])
def test_curve_without_a_zero_crossing_on_one_side_fails(side):
    x = np.linspace(-1.0, 1.0, 41)
    centre = -0.9 if side == "left" else 0.9
    y = np.clip(parabola_at(x, 1.0, centre, 0.5), 0.0, None)
    with pytest.raises(MeasureError, match=f"no zero crossing on the {side}"):
        fit_parabola(x, y)


def test_curve_that_stays_just_above_the_floor_has_no_crossing():
    x = np.linspace(-1.0, 1.0, 41)
    y = np.clip(parabola_at(x, 1.0, 0.0, 1.0), 0.0, None) + 0.0102
    with pytest.raises(MeasureError, match="no zero crossing on the left"):
        fit_parabola(x, y)
    assert fit_parabola(x, y, floor=0.02).points == 39


def test_valley_fails():
    x = np.linspace(-1.2, 1.2, 25)
    y = np.where(np.abs(x) <= 1.0 + 1e-9, 0.2 + x ** 2, 0.0)
    with pytest.raises(MeasureError, match="opens upward"):
        fit_parabola(x, y)


def test_curve_without_a_positive_sample_fails():
    x = np.linspace(-1.0, 1.0, 11)
    with pytest.raises(MeasureError, match="not positive"):
        fit_parabola(x, -1 - x ** 2)
    with pytest.raises(MeasureError, match="not positive"):
        fit_parabola(x, np.zeros(11))


@pytest.mark.parametrize("floor", [-1e-12, 0.5, float("nan"), float("inf"), "0.1x", None, True])
def test_floor_out_of_range_or_not_a_number_fails(floor):
    x = np.array(UNEVEN)
    with pytest.raises(MeasureError, match="floor"):
        fit_parabola(x, parabola_at(x, 1.0, 1.2, 1.8), floor=floor)


@pytest.mark.parametrize("floor", [0.0, 0.4999])
def test_floor_just_inside_the_limits_is_taken(floor):
    x = np.linspace(-1.0, 1.0, 41)
    fit = fit_parabola(x, parabola_at(x, 1.0, 0.0, 0.9), floor=floor)
    assert fit.error <= 1e-9


def test_five_samples_are_enough_and_four_are_not():
    y = [0.0, 0.5, 0.875, 1.0, 0.875, 0.5, 0.0]
    fit = fit_parabola(range(7), y)
    assert fit.points == 5
    assert fit.error <= 1e-9
    with pytest.raises(MeasureError, match="4 sample"):
        fit_parabola(range(6), [0.0, 0.5, 1.0, 0.9, 0.5, 0.0])


@pytest.mark.parametrize("x, y, message", [
    ([0, 1, 2, 3, 4, 5, 6], [0, 1, 2, float("nan"), 2, 1, 0], "not finite"),
    ([0, 1, 2, float("nan"), 4, 5, 6], [0, 1, 2, 3, 2, 1, 0], "not finite"),
    ([0, 1, 2, 3, 4, 5, 6], [0, 1, 2, "3", "x", 1, 0], "not a number"),
    ([0, 1, 2, 3, 4, 5, 6], [0, 1, 2, None, 2, 1, 0], "not a number"),
    ([0, 1, 2, 3, 4, 5], [0, 1, 2, 3, 2, 1, 0], "differ in length"),
    ([0, 1, 2, 4, 3, 5, 6], [0, 1, 2, 3, 2, 1, 0], "does not rise"),
])
def test_garbled_input_fails(x, y, message):
    with pytest.raises(MeasureError, match=message):
        fit_parabola(x, y)


def test_exchange_that_does_not_settle_fails(monkeypatch):
    y = np.exp(-GRID ** 2 / (2 * 0.03 ** 2))
    monkeypatch.setattr(parabola, "ROUNDS", 1)
    with pytest.raises(MeasureError, match="did not settle"):
        fit_parabola(GRID, y)


def test_fit_is_frozen():
    fit = fit_parabola(UNEVEN, parabola_at(UNEVEN, 1.0, 1.2, 1.8))
    with pytest.raises(AttributeError):
        fit.peak = 2.0
