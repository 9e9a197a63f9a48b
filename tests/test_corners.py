"""Figures of the corner study from curves of the relation, without simulation."""

import numpy as np
import pytest

from hohgrid.sizing import corners, relation

KAPPA = 0.75


def ideal_curves(scale=1.0, temp_c=27):
    vin = np.arange(-0.2, 0.2001, 0.0005)
    return {m: (vin, scale * relation.io(vin, 10e-9, m * 10e-9, KAPPA, temp_c))
            for m in corners.SETTINGS}


def test_ideal_cell_gives_the_relation():
    point = corners.summarise("tt", 27, 1.2, ideal_curves())
    for m in corners.SETTINGS:
        assert point.peaks[m] == pytest.approx(1, abs=1e-3)
        assert point.widths_mv[m] == pytest.approx(1e3 * relation.fwhm(m, KAPPA, 27), rel=2e-3)
        assert max(point.tails[m]) < 1e-3
    assert point.width_ratio == pytest.approx(relation.settings_ratio(1.25, 4), rel=3e-3)
    assert point.peak_change_pct == pytest.approx(0, abs=0.1)


def test_peak_change_has_the_sign_of_the_narrow_setting():
    curves = ideal_curves()
    vin, io = curves[4]
    curves[4] = (vin, 0.95 * io)
    assert corners.summarise("tt", 27, 1.2, curves).peak_change_pct == pytest.approx(-5, abs=0.1)


@pytest.mark.parametrize("order", [1, -1])
def test_extremes_in_both_orders(order):
    low = corners.summarise("sf", -40, 1.08, ideal_curves(0.9, -40))
    high = corners.summarise("fs", 85, 1.08, ideal_curves(1.1, 85))
    found = corners.extremes([low, high][::order])
    assert found["peak / Ix"] == pytest.approx((0.9, 1.1), abs=2e-3)


def test_no_points_fails():
    with pytest.raises(ValueError):
        corners.extremes([])
