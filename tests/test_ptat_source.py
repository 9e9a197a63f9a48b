"""Figures of the PTAT source study, on made-up currents and on the decks it writes."""

import importlib.util
import math
from pathlib import Path

import pytest

from conftest import ROOT

SPEC = importlib.util.spec_from_file_location(
    "ptat_source", ROOT / "benches" / "study" / "ptat_source" / "ptat_source.py")
study = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(study)

TEMPS = study.TEMPS


def currents(source):
    return {temp_c: source(temp_c) for temp_c in TEMPS}


def sweeps(extra=1e-9, changes=None):
    """Sweeps of an ideal source at every point, with the supply current above it"""
    changes = changes or {}
    result = {}
    for corner in (*study.PROCESSES, *study.RESISTOR_CORNERS):
        for vdd in study.SUPPLIES:
            output = currents(study.ideal)
            output.update(changes.get((corner, vdd), {}))
            supply = {temp_c: value + extra for temp_c, value in output.items()}
            supply.update(changes.get((corner, vdd, "supply"), {}))
            result[corner, vdd] = (output, supply, dict.fromkeys(TEMPS, 0.8),
                                   dict.fromkeys(TEMPS, 0.4))
    return result


# ratio and drift

def test_the_ideal_source_gives_its_ratio_and_a_small_drift():
    assert study.ratio(currents(study.ideal)) == pytest.approx(358.15 / 233.15)
    assert study.width_drift_pct(currents(study.ideal)) == pytest.approx(3.2585, abs=1e-3)


def test_a_constant_current_narrows_the_cold_width():
    assert study.width_drift_pct(currents(lambda temp_c: 20e-9)) == pytest.approx(-22.32,
                                                                                  abs=0.01)


def test_a_current_that_falls_under_ix_fails():
    low = currents(study.ideal)
    low[-40] = 9.9e-9
    with pytest.raises(ValueError, match="below 1"):
        study.width_drift_pct(low)


@pytest.mark.parametrize("value", [None, "20n", math.nan, 0.0, -1e-9])
def test_a_garbled_current_fails(value):
    garbled = currents(study.ideal)
    garbled[55] = value
    with pytest.raises(study.FigureError, match="55 C"):
        study.ratio(garbled)


def test_a_missing_temperature_fails():
    missing = currents(study.ideal)
    del missing[-10]
    with pytest.raises(study.FigureError, match="no current at -10 C"):
        study.width_drift_pct(missing)


def test_the_steady_ratio_holds_the_width():
    width = study.fwhm(2, study.KAPPA, 27)
    for temp_c in (-40, 85):
        current = study.steady_current(temp_c)
        assert study.fwhm(current / study.IX, study.KAPPA, temp_c) == pytest.approx(width)
    assert study.steady_current(85) / study.steady_current(-40) == pytest.approx(1.4753, abs=1e-4)


# picks of the largest, in both orders

@pytest.mark.parametrize("values", [[0.9, 1.2], [1.2, 0.9]])
def test_the_change_of_largest_size_wins_with_its_sign(values):
    assert study.largest_change_pct(values, 1.0) == pytest.approx(20)
    assert study.largest_change_pct([value - 0.25 for value in values], 1.0) == pytest.approx(-35)


@pytest.mark.parametrize("values", [[0.9, 1.2, 1.0], [1.0, 1.2, 0.9]])
def test_the_spread_gives_both_ends(values):
    low, high = study.spread_pct(values, 1.0)
    assert (low, high) == (pytest.approx(-10), pytest.approx(20))


@pytest.mark.parametrize("call", [lambda: study.largest_change_pct([], 1.0),
                                  lambda: study.largest_change_pct([1.0], 0.0),
                                  lambda: study.spread_pct([], 1.0)])
def test_nothing_to_compare_fails(call):
    with pytest.raises(study.FigureError):
        call()


def test_the_supply_change_keeps_its_sign():
    assert study.supply_change_pct(19e-9, 21e-9, 20e-9) == pytest.approx(10)
    assert study.supply_change_pct(21e-9, 19e-9, 20e-9) == pytest.approx(-10)
    with pytest.raises(study.FigureError, match="high supply"):
        study.supply_change_pct(19e-9, math.inf, 20e-9)


@pytest.mark.parametrize("first, second", [(3e-9, 2e-9), (2e-9, 3e-9)])
def test_the_summary_takes_the_largest_extra_current_and_supply_change(first, second):
    changes = {("ss", 1.08, "supply"): {85: study.ideal(85) + first},
               ("ff", 1.2, "supply"): {-40: study.ideal(-40) + second},
               ("fs", 1.32): {27: study.ideal(27) * 1.05}}
    row = study.summary("mos", sweeps(changes=changes))
    assert row.extra_worst_na == pytest.approx(3)
    assert row.extra_na == pytest.approx(1)
    assert row.supply_pct == pytest.approx(0)
    assert row.supply_worst_pct == pytest.approx(5)
    assert row.ratio == pytest.approx(358.15 / 233.15)


def test_a_summary_without_the_nominal_point_fails():
    partial = sweeps()
    del partial["tt", study.NOMINAL_VDD]
    with pytest.raises(KeyError):
        study.summary("mos", partial)


# start verdict

def test_a_start_just_inside_the_tolerance_counts():
    assert study.started(20.19e-9, 20e-9)
    assert study.started(19.81e-9, 20e-9)


def test_a_start_just_past_the_tolerance_does_not():
    assert not study.started(20.21e-9, 20e-9)
    assert not study.started(19.79e-9, 20e-9)


@pytest.mark.parametrize("end, wanted", [(math.nan, 20e-9), (20e-9, 0.0), ("20n", 20e-9)])
def test_a_garbled_start_fails(end, wanted):
    with pytest.raises(study.FigureError):
        study.started(end, wanted)


# circuits and decks

def test_the_xhigh_gain_follows_the_card():
    assert study.xhigh_gain(25, "tt") == 0
    delta = -65
    assert study.xhigh_gain(-40, "tt") == pytest.approx(-2.47e-3 * delta + 2.7e-6 * delta ** 2)
    assert study.xhigh_gain(-40, "hh") == pytest.approx(-2.62e-3 * delta + 2.7e-6 * delta ** 2)


def test_a_long_device_splits_into_the_longest_bin():
    circuit = study.Circuit()
    circuit.stack("MR", "s", "gr", "0", "n", 0.42, 153.0)
    lengths = [line.split("L=")[1] for line in circuit.lines]
    assert lengths == ["20"] * 7 + ["13"]
    assert circuit.lines[0].startswith("XMR_1 s gr mr_1 0 ")
    assert circuit.lines[-1].startswith("XMR_8 mr_7 gr 0 0 ")


def test_the_strip_area_counts_heads_and_spaces():
    assert study.strip_area_um2([(40.0, 2)]) == pytest.approx(2 * 0.83 * 43.97)


def test_every_temperature_of_a_resistor_deck_sets_its_gain(monkeypatch):
    monkeypatch.setattr(study, "library", lambda: Path("/nokit/sky130.lib.spice"))
    deck = study.sweep_deck(study.beta(), "beta", "tt", 1.2)
    assert deck.count("alter erxtc gain = ") == len(TEMPS)
    assert "ERXtc rx_tc 0 s rx_tc 0" in deck
    assert "alter" not in study.sweep_deck(study.mos(), "mos", "tt", 1.2)


def test_a_changed_card_stops_the_study(monkeypatch, tmp_path):
    (tmp_path / "continuous").mkdir()
    (tmp_path / "continuous" / "models_resistors.spice").write_text(
        study.XHIGH_CARD.replace("2.7e-6", "2.8e-6"))
    monkeypatch.setattr(study, "library", lambda: tmp_path / "sky130.lib.spice")
    with pytest.raises(SystemExit, match="has changed"):
        study.check_card()


def test_a_missing_card_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(study, "library", lambda: tmp_path / "sky130.lib.spice")
    with pytest.raises(FileNotFoundError):
        study.check_card()
