"""Peak, half-maximum crossings, centre and widths of a dc sweep."""

import math

import numpy as np
import pytest

from hohgrid import measure
from hohgrid.measure import (MeasureError, centre, fwhm, half_max_crossings, peak,
                             width_ratio)

# Gaussian half-maximum half-width over sigma
HALF = math.sqrt(2 * math.log(2))


def gaussian(x, mu, sigma, height=1.0):
    return [height * math.exp(-0.5 * ((value - mu) / sigma) ** 2) for value in x]


def grid(start, stop, step):
    count = int(round((stop - start) / step)) + 1
    return [start + step * index for index in range(count)]


# the grid is offset by 0.3 mV so that neither the peak nor a crossing falls on a point
X = grid(-0.1997, 0.2003, 1e-3)


@pytest.mark.parametrize("mu", [0.0213, -0.0371])
def test_gaussian_peak_and_crossings(mu):
    sigma = 0.03
    y = gaussian(X, mu, sigma, height=10e-9)
    x_peak, y_peak = peak(X, y)
    assert x_peak == pytest.approx(mu, abs=1e-5)
    assert y_peak == pytest.approx(10e-9, rel=1e-3)

    left, right = half_max_crossings(X, y)
    assert left == pytest.approx(mu - HALF * sigma, abs=2e-5)
    assert right == pytest.approx(mu + HALF * sigma, abs=2e-5)
    assert centre(X, y) == pytest.approx(mu, abs=2e-5)
    assert fwhm(X, y) == pytest.approx(2 * HALF * sigma, abs=4e-5)


def test_lopsided_curve_gives_each_side_its_own_crossing():
    # sigma 20 mV on the left of the peak, 50 mV on the right
    mu = 0.0104
    y = [math.exp(-0.5 * ((value - mu) / (0.02 if value < mu else 0.05)) ** 2) for value in X]
    left, right = half_max_crossings(X, y)
    assert left == pytest.approx(mu - HALF * 0.02, abs=2e-5)
    assert right == pytest.approx(mu + HALF * 0.05, abs=2e-5)
    assert centre(X, y) == pytest.approx(mu + HALF * 0.015, abs=2e-5)


def test_parabola_refines_the_peak_between_samples():
    x = [0.0, 1.0, 3.0, 4.0]
    y = [1 - (value - 1.4) ** 2 for value in x]
    x_peak, y_peak = peak(x, y)
    assert x_peak == pytest.approx(1.4, abs=1e-12)
    assert y_peak == pytest.approx(1.0, abs=1e-12)


def test_peak_at_an_end_is_the_sample():
    x = [0.0, 1.0, 2.0, 3.0]
    assert peak(x, [4.0, 3.0, 2.0, 1.0]) == (0.0, 4.0)
    assert peak(x, [1.0, 2.0, 3.0, 4.0]) == (3.0, 4.0)


def test_crossing_on_a_sample_is_that_sample():
    x = [-2.0, -1.0, 0.0, 1.0, 2.0]
    assert half_max_crossings(x, [0.0, 0.5, 1.0, 0.5, 0.0]) == (-1.0, 1.0)


def test_numpy_arrays_are_accepted():
    y = np.array(gaussian(X, 0.0, 0.03))
    assert fwhm(np.array(X), y) == pytest.approx(2 * HALF * 0.03, abs=4e-5)


# missing crossings

@pytest.mark.parametrize("mu, side", [(-0.19, "left"), (0.19, "right")])
def test_curve_without_a_crossing_on_one_side_fails_naming_it(mu, side):
    y = gaussian(X, mu, 0.03)
    with pytest.raises(MeasureError, match=f"no half-maximum crossing on the {side}"):
        half_max_crossings(X, y)
    with pytest.raises(MeasureError, match=side):
        centre(X, y)
    with pytest.raises(MeasureError, match=side):
        fwhm(X, y)


@pytest.mark.parametrize("y, side", [([5.0, 4.0, 1.0], "left"), ([1.0, 4.0, 5.0], "right")])
def test_peak_at_an_end_has_no_crossing_on_that_side(y, side):
    with pytest.raises(MeasureError, match=side):
        half_max_crossings([0.0, 1.0, 2.0], y)


def test_curve_that_never_falls_to_half_fails():
    y = [1.0 - 0.1 * value ** 2 for value in X]
    with pytest.raises(MeasureError, match="left"):
        half_max_crossings(X, y)


def test_peak_that_is_not_positive_has_no_half_maximum():
    with pytest.raises(MeasureError, match="not positive"):
        half_max_crossings([0.0, 1.0, 2.0], [-3.0, -1.0, -2.0])


# width ratio

@pytest.mark.parametrize("first, second", [(0.0718, 0.02), (0.02, 0.0718)])
def test_width_ratio_is_larger_over_smaller(first, second):
    assert width_ratio(first, second) == pytest.approx(3.59)


@pytest.mark.parametrize("first, second", [(0.0, 1.0), (1.0, -0.5), (float("nan"), 1.0),
                                           (1.0, float("inf")), ("abc", 1.0), (None, 1.0)])
def test_width_ratio_refuses_a_bad_width(first, second):
    with pytest.raises(MeasureError, match="width"):
        width_ratio(first, second)


# garbled sweeps

@pytest.mark.parametrize("x, y, message", [
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0], "does not rise"),
    ([0.0, 1.0, 1.0, 2.0], [0.0, 1.0, 1.0, 0.0], "does not rise"),
    ([2.0, 1.0, 0.0], [0.0, 1.0, 0.0], "does not rise"),
    ([0.0, 1.0, 2.0], [0.0, 1.0], "differ in length"),
    ([0.0, 1.0], [0.0, 1.0], "at least three"),
    ([], [], "at least three"),
    ([0.0, 1.0, 2.0], [0.0, float("nan"), 0.0], "not finite"),
    ([0.0, float("nan"), 2.0], [0.0, 1.0, 0.0], "not finite"),
    ([0.0, 1.0, 2.0], [0.0, float("inf"), 0.0], "not finite"),
    ([0.0, 1.0, 2.0], [0.0, "abc", 0.0], "not a number"),
    ([0.0, 1.0, 2.0], [0.0, None, 0.0], "not a number"),
])
@pytest.mark.parametrize("measure", [peak, half_max_crossings, centre, fwhm])
def test_garbled_sweep_is_refused(measure, x, y, message):
    with pytest.raises(MeasureError, match=message):
        measure(x, y)


# the centre command of the post scripts

def write_io(path, centre_v, half_width_v, skew=0.0):
    lines = [f" {'v-sweep':<15} {'io':<15}"]
    for step in range(-150, 151):
        vin = step * 1e-3
        io = 1e-8 * math.exp(-((vin - centre_v) / half_width_v) ** 2 * math.log(2))
        lines.append(f" {vin: .8e} {io + skew * vin: .8e} ")
    path.write_text("\n".join(lines) + "\n")
    return path


def test_centre_command_names_each_figure_after_its_file(tmp_path, monkeypatch, capsys):
    write_io(tmp_path / "wide.txt", 0.0042, 0.04)
    write_io(tmp_path / "narrow.txt", -0.0013, 0.012)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["centre", "wide.txt", "narrow.txt"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["centre_wide_mv"]) == pytest.approx(4.2, abs=0.02)
    assert float(printed["centre_narrow_mv"]) == pytest.approx(-1.3, abs=0.02)


def test_centre_command_prints_nothing_when_one_table_is_bad(tmp_path, capsys):
    good = write_io(tmp_path / "wide.txt", 0.0, 0.04)
    # a sweep that never falls to half on the right
    bad = write_io(tmp_path / "narrow.txt", 0.12, 0.2)
    assert measure.main(["centre", str(good), str(bad)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "narrow.txt" in captured.err


def test_centre_command_refuses_a_missing_table(tmp_path, capsys):
    assert measure.main(["centre", str(tmp_path / "wide.txt")]) == 1
    assert "no such file" in capsys.readouterr().err
