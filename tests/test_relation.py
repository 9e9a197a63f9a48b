"""Weak-inversion relation of the similarity cell, its widths and the folded form."""

import math

import numpy as np
import pytest

from hohgrid.measure import half_max_crossings, peak
from hohgrid.sizing.relation import (correlator, folded, fwhm, half_width, io,
                                     settings_ratio, thermal_voltage, width_ratio)

IX = 10e-9
KAPPA = 0.7
TEMP_C = 27.0
VT = thermal_voltage(TEMP_C)


def cut_off_vin(m, kappa=KAPPA, vt=VT):
    return 2 * vt / kappa * math.atanh(1 / m)


# shape

def test_peak_is_ix_at_the_centre():
    assert io(0.0, IX, 4 * IX, KAPPA, TEMP_C) == pytest.approx(IX, rel=1e-12)
    assert io(0.02, IX, 4 * IX, KAPPA, TEMP_C, vc=0.02) == pytest.approx(IX, rel=1e-12)
    assert io(0.0, IX, 4 * IX, KAPPA, TEMP_C, vc=0.02) < IX


def test_output_is_zero_past_the_cut_off_and_positive_just_inside():
    edge = cut_off_vin(4)
    assert io(edge * 1.01, IX, 4 * IX, KAPPA, TEMP_C) == 0.0
    assert io(-edge * 1.01, IX, 4 * IX, KAPPA, TEMP_C) == 0.0
    assert io(0.2, IX, 4 * IX, KAPPA, TEMP_C) == 0.0
    assert io(edge * 0.99, IX, 4 * IX, KAPPA, TEMP_C) > 0.0


def test_array_input_gives_an_array():
    vin = np.array([-0.2, 0.0, 0.2])
    out = io(vin, IX, 1.25 * IX, KAPPA, TEMP_C)
    assert out.shape == (3,)
    assert out[1] == pytest.approx(IX)
    assert out[0] == pytest.approx(out[2])


def test_m_of_one_never_cuts_off():
    assert io(0.5, IX, IX, KAPPA, TEMP_C) > 0.0


# widths

@pytest.mark.parametrize("m1, m2", [(1.25, 4), (4, 1.25)])
def test_settings_ratio_is_3_59_in_either_order(m1, m2):
    assert settings_ratio(m1, m2) == pytest.approx(3.59, abs=0.01)


@pytest.mark.parametrize("first, second", [(fwhm(1.25, KAPPA, TEMP_C), fwhm(4, KAPPA, TEMP_C)),
                                           (fwhm(4, KAPPA, TEMP_C), fwhm(1.25, KAPPA, TEMP_C))])
def test_width_ratio_of_the_two_settings(first, second):
    assert width_ratio(first, second) == pytest.approx(3.59, abs=0.01)


@pytest.mark.parametrize("first, second", [(0.0, 1.0), (1.0, -2.0), (float("nan"), 1.0)])
def test_width_ratio_refuses_a_bad_width(first, second):
    with pytest.raises(ValueError):
        width_ratio(first, second)


@pytest.mark.parametrize("m, temp_c", [(1.25, 27.0), (4, 27.0), (2, -40.0), (1.1, 85.0)])
def test_half_width_against_a_numeric_root(m, temp_c):
    # bisection on io = Ix/2 between the centre and the cut-off
    low, high = 0.0, cut_off_vin(m, vt=thermal_voltage(temp_c))
    for _ in range(200):
        middle = (low + high) / 2
        if io(middle, IX, m * IX, KAPPA, temp_c) > IX / 2:
            low = middle
        else:
            high = middle
    assert half_width(m, KAPPA, temp_c) == pytest.approx(low, rel=1e-9)
    assert fwhm(m, KAPPA, temp_c) == pytest.approx(2 * low, rel=1e-9)


# refusals

@pytest.mark.parametrize("ix, ib, kappa, name", [
    (IX, 0.9 * IX, KAPPA, "^m = ib/ix = 0.9 "),
    (-IX, 4 * IX, KAPPA, "^ix = "),
    (0.0, 4 * IX, KAPPA, "^ix = "),
    (IX, -4 * IX, KAPPA, "^ib = "),
    (IX, 4 * IX, "abc", "^kappa = "),
    (IX, 4 * IX, float("nan"), "^kappa = "),
    (IX, 4 * IX, None, "^kappa = "),
    (IX, 4 * IX, 0.0, "^kappa = "),
    (IX, 4 * IX, 1.5, "^kappa = "),
    (IX, 4 * IX, True, "^kappa = "),
])
def test_io_refuses_bad_arguments(ix, ib, kappa, name):
    with pytest.raises(ValueError, match=name):
        io(0.0, ix, ib, kappa, TEMP_C)


def test_io_accepts_m_of_exactly_one_and_kappa_of_one():
    assert io(0.0, IX, IX, 1.0, TEMP_C) == pytest.approx(IX)


@pytest.mark.parametrize("vin", [float("nan"), [0.0, float("inf")], "abc"])
def test_io_refuses_a_garbled_vin(vin):
    with pytest.raises(ValueError, match="^vin"):
        io(vin, IX, 4 * IX, KAPPA, TEMP_C)


@pytest.mark.parametrize("m", [0.99, 0.0, float("nan")])
def test_half_width_refuses_m_below_one(m):
    with pytest.raises(ValueError, match="^m = "):
        half_width(m, KAPPA, TEMP_C)


# folded form

@pytest.mark.parametrize("m", [1, 1.25, 2, 4])
def test_folded_form_without_imbalance_is_io(m):
    vin = np.linspace(-0.2, 0.2, 801)
    left, right = folded(vin, IX, m * IX, KAPPA, TEMP_C)
    assert np.allclose(left + right, IX, rtol=1e-12, atol=0)
    expected = io(vin, IX, m * IX, KAPPA, TEMP_C)
    # the zeros past the cut-off compare exactly, the rest to 1e-12 relative
    assert np.array_equal(correlator(left, right) == 0, expected == 0)
    on = expected > 0
    assert np.allclose(correlator(left, right)[on], expected[on], rtol=1e-12, atol=0)


def test_correlator_is_zero_when_a_folded_current_is_not_positive():
    assert correlator(-1e-9, 11e-9) == 0.0
    assert correlator(11e-9, 0.0) == 0.0
    assert correlator(5e-9, 5e-9) == pytest.approx(10e-9)
    assert correlator(5e-9, 5e-9, a=1) == pytest.approx(5e-9)


def test_correlator_refuses_mismatched_shapes():
    with pytest.raises(ValueError, match="shape"):
        correlator(np.ones(3), np.ones(4))


# R6, a top-source imbalance moves the crossings' midpoint farther than the peak

GRID = np.linspace(-0.2, 0.2, 40001)


def shifts(m, top_a, top_b):
    left, right = folded(GRID, IX, m * IX, KAPPA, TEMP_C, top_a=top_a, top_b=top_b)
    out = correlator(left, right)
    x_peak, _ = peak(GRID, out)
    low, high = half_max_crossings(GRID, out)
    return x_peak, (low + high) / 2


# A 1 % imbalance also raises IL + IR by (1 + m)/2 %, which widens the half
# maximum and moves the ratio off its small-signal value by about 1.1 % at
# m = 1.25 and 0.2 % at m = 4, so we allow 2 %.
@pytest.mark.parametrize("m, factor", [(1.25, 1.47), (4, 1.03)])
def test_midpoint_moves_by_the_midpoint_factor(m, factor):
    assert 1 / (1 - 1 / (2 * m * m)) == pytest.approx(factor, abs=0.005)
    x_peak, midpoint = shifts(m, 1.01, 1.0)
    assert x_peak > 1e-4
    assert midpoint / x_peak == pytest.approx(factor, rel=0.02)


@pytest.mark.parametrize("m", [1.25, 4])
def test_imbalance_on_the_other_side_flips_both_shifts(m):
    x_peak, midpoint = shifts(m, 1.01, 1.0)
    x_flipped, midpoint_flipped = shifts(m, 1.0, 1.01)
    assert x_peak > 0 and midpoint > 0
    assert x_flipped < 0 and midpoint_flipped < 0
    assert x_flipped == pytest.approx(-x_peak, rel=1e-3)
    assert midpoint_flipped == pytest.approx(-midpoint, rel=1e-3)


def test_balanced_top_sources_leave_the_centre_at_zero():
    x_peak, midpoint = shifts(1.25, 1.0, 1.0)
    assert abs(x_peak) < 1e-7
    assert abs(midpoint) < 1e-7
