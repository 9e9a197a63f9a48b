"""Figures of the square-mode study, without ngspice."""

import importlib.util
import math

import numpy as np
import pytest

from conftest import ROOT

HERE = ROOT / "benches" / "study" / "square_mode"
SPEC = importlib.util.spec_from_file_location("square_mode", HERE / "square_mode.py")
square_mode = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(square_mode)

StudyError = square_mode.StudyError
CANDIDATE = square_mode.Candidate("test", "square.toml", 800e-9, 4, 0.9)


def point(ic=12.0, fit=2.0, margin=0.05, process="tt", temp_c=27):
    return square_mode.Point(CANDIDATE, process, temp_c, ic=ic, gm_over_id=7.0, fit_pct=fit,
                             peak_pct=0.0, supply=2.6e-6, margin_device="MT",
                             margin=margin)


# inversion coefficient

def test_ic_of_weak_inversion_is_zero():
    assert square_mode.inversion_coefficient(30.0, 1 / 30.0) == pytest.approx(0.0, abs=1e-12)


def test_ic_of_ten():
    # IC = 10 gives q = 2 / (1 + sqrt(41))
    q = 2 / (1 + math.sqrt(41))
    assert square_mode.inversion_coefficient(q / 0.032, 0.032) == pytest.approx(10.0)


def test_ic_just_past_weak_inversion_fails():
    with pytest.raises(StudyError, match="above 1"):
        square_mode.inversion_coefficient(30.01, 1 / 30.0)


@pytest.mark.parametrize("gm_over_id, nvt", [(0.0, 0.032), (7.0, -0.032), (float("nan"), 0.032),
                                             ("7", 0.032), (True, 0.032), (7.0, None)])
def test_ic_of_a_bad_figure_fails(gm_over_id, nvt):
    with pytest.raises(StudyError):
        square_mode.inversion_coefficient(gm_over_id, nvt)


# row criteria

def test_ic_just_under_ten_does_not_count():
    assert point(ic=10.0).counts
    assert not point(ic=9.999).counts
    assert not point(ic=9.999).meets


def test_fit_at_the_limit_misses():
    assert point(fit=3.999).meets
    assert not point(fit=4.0).meets


def test_margin_at_zero_misses():
    assert point(margin=1e-6).meets
    assert not point(margin=0.0).meets


def test_point_without_a_fit_misses():
    assert not point(fit=None).meets


# worst and least

@pytest.mark.parametrize("order", [1, -1])
def test_least_picks_the_smaller_in_both_orders(order):
    values = dict(list({"xmt_1": 0.02, "xmpa_1": 0.01}.items())[::order])
    assert square_mode.least(values) == ("xmpa_1", 0.01)


def test_least_of_nothing_fails():
    with pytest.raises(StudyError):
        square_mode.least({})


@pytest.mark.parametrize("order", [1, -1])
def test_summary_in_both_orders(order):
    points = [point(ic=14, fit=2.0, margin=0.05, process="ss"),
              point(ic=11, fit=3.0, margin=-0.01, process="ff")][::order]
    found = square_mode.summary(points)
    assert found.worst.process == "ff"
    assert found.low_ic.process == "ff"
    assert found.tight.process == "ff"
    assert not found.meets


@pytest.mark.parametrize("order", [1, -1])
def test_summary_counts_a_missing_fit_as_worst(order):
    points = [point(fit=30.0, process="ss"), point(fit=None, process="fs")][::order]
    assert square_mode.summary(points).worst.process == "fs"


def test_summary_of_nothing_fails():
    with pytest.raises(StudyError):
        square_mode.summary([])


# sweeps

def parabola(tmp_path):
    vin = np.linspace(-0.2, 0.2, 401)
    io = np.clip(200e-9 * (1 - (vin / 0.08) ** 2), 0, None)
    path = tmp_path / "io.txt"
    np.savetxt(path, np.column_stack([vin, io]))
    return path


def test_sweep_of_a_parabola_fits(tmp_path):
    vin, io = square_mode.read_sweep(parabola(tmp_path))
    assert square_mode.fit_error_pct(vin, io) == pytest.approx(0.0, abs=1e-6)


def test_sweep_without_a_zero_crossing_fails():
    vin = np.linspace(-0.2, 0.2, 401)
    with pytest.raises(StudyError, match="no parabola"):
        square_mode.fit_error_pct(vin, 200e-9 * np.exp(-vin ** 2))


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(StudyError):
        square_mode.read_sweep(tmp_path / "none.txt")


@pytest.mark.parametrize("text", ["0.0 1e-9 2e-9\n0.001 1e-9 2e-9\n", "0.0 abc\n0.001 1e-9\n",
                                  "0.0 nan\n0.001 1e-9\n", "0.0 1e-9\n"])
def test_garbled_sweep_fails(tmp_path, text):
    path = tmp_path / "io.txt"
    path.write_text(text)
    with pytest.raises(StudyError):
        square_mode.read_sweep(path)


# netlists

def test_pair_unit_of_the_drawn_netlist():
    text = (square_mode.ROOT / "netlist" / "similarity.spice").read_text()
    assert square_mode.first_unit(text, "MI1") == (
        "xmi1_1_f0_s0", "msky130_fd_pr__nfet_01v8_lvt", 2.0, 4.0)


def test_pair_unit_of_a_scaled_set():
    cell = square_mode.load(HERE / "square.toml")
    text = square_mode.subckt(cell)
    assert square_mode.first_unit(text, "MI1")[2:] == (0.42, 8.0)


def test_missing_pair_unit_fails():
    with pytest.raises(StudyError):
        square_mode.first_unit("* empty\n", "MI1")
