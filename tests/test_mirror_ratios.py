"""Arithmetic of the mirror-ratio study, on made-up currents and netlist text, without ngspice."""

import importlib.util

import pytest

from conftest import ROOT

SPEC = importlib.util.spec_from_file_location(
    "mirror_ratios", ROOT / "benches" / "study" / "mirror_ratios.py")
ratios = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(ratios)

IX = 10e-9
IB = {1.25: 12.5e-9, 4: 40e-9}


def currents(m, gain=1.0, replica=1.0, tail=1.0):
    """Variant A at Vin = 0 with a top-source gain and Ib/2 and tail errors as factors."""
    mbh = replica * IB[m] / 2
    mpd = mbh + IX / 2
    mt = tail * IB[m]
    mpa = gain * mpd
    folded = 2 * mpa - mt
    return {"MPD": mpd, "MPA": mpa, "MPB": mpa, "MT": mt, "MBH": mbh,
            "M3": folded / 2, "M4": folded / 2}


def point(**errors):
    found = {m: currents(m, **errors) for m in IB}
    peaks = {m: found[m]["M3"] + found[m]["M4"] for m in IB}
    return ratios.Point("tt", 27, 1.2, found, {m: None for m in IB}, peaks)


def test_exact_mirrors_leave_the_peak_alone():
    exact = point()
    for m in IB:
        assert exact.gain(m) == pytest.approx(1)
        assert exact.replica(m) == pytest.approx(1)
        assert exact.term(m) == pytest.approx(0, abs=1e-12)
    assert exact.hand_change_pct() == pytest.approx(0, abs=1e-9)
    assert exact.sweep_change_pct() == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("errors", [{"gain": 0.99}, {"replica": 0.99}, {"tail": 1.01}])
def test_each_term_moves_the_peak_by_its_value_times_its_ib_step(errors):
    # every part of the term is -1 %, so the sum moves by -1 % of 27.5 nA
    moved = point(**errors)
    for m in IB:
        assert moved.term(m) == pytest.approx(-0.01, rel=0.02)
    expected = 100 * (IB[4] - IB[1.25]) * -0.01 / moved.folded_sum(1.25)
    assert moved.hand_change_pct() == pytest.approx(expected, rel=0.03)
    assert moved.sweep_change_pct() == pytest.approx(moved.sum_change_pct())


def test_the_rest_of_the_sink_closes_the_sum():
    # a gain error also scales the Ix/2 part, which moves only if the gain moves with m
    moved = point(gain=0.98)
    moved.currents[4]["MPA"] *= 1.01
    moved.currents[4]["MPB"] *= 1.01
    for m in IB:
        moved.currents[m]["M3"] = moved.currents[m]["MPA"] - moved.currents[m]["MT"] / 2
        moved.currents[m]["M4"] = moved.currents[m]["M3"]
    both = moved.hand_change_pct() + moved.rest_change_pct()
    assert both == pytest.approx(moved.sum_change_pct(), abs=0.05)
    assert moved.rest_change_pct() == pytest.approx(100 * 0.0098 * IX / moved.folded_sum(1.25),
                                                    rel=0.05)


def test_units_are_read_from_the_netlist():
    text = """.subckt similarity_b VDD VSS INP INN IB IX IOUT
XMT_1 TAIL IB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=8
XMT_2 TAIL IB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=8
XML_1_s0 XML_1_n1 NS NLL VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=8
XML_1_s1 PREF NS XML_1_n1 VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=8
XMLX_1 NLL NXD VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2.2 L=8
XMLB_1 NLL IB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=8
.ends similarity_b
"""
    assert ratios.units(text, "MT") == ["1", "2"]
    assert ratios.units(text, "ML") == ["1_s0"]
    assert ratios.units(text, "MLX") == ["1"]
    assert ratios.units(text, "MLB") == ["1"]
    assert ratios.units(text, "MPA") == []


@pytest.mark.parametrize("cell, loop", [("similarity_a", False), ("similarity_b", True)])
def test_committed_netlists_hold_every_probed_device(cell, loop):
    # in variant B the PREF sink is MBH through MIR plus the loop device
    text = (ROOT / "netlist" / f"{cell}.spice").read_text()
    for device in ratios.DEVICES:
        assert ratios.units(text, device), device
    assert all(bool(ratios.units(text, device)) == loop for device in ratios.SINK)


def test_extremes_rank_ratios_by_distance_from_one():
    points = [point(gain=gain) for gain in (0.97, 1.002, 1.01)]
    worst, best = ratios.extremes(points, lambda p: p.gain(4), 1)
    assert (worst[0], best[0]) == pytest.approx((0.97, 1.002))
    lowest, highest = ratios.extremes(points, lambda p: p.gain(4), None)
    assert (lowest[0], highest[0]) == pytest.approx((0.97, 1.01))
