"""The studies of the temperature and square benches: the width comparison with the relation,
the devices judged for saturation, and the replica unit's deck."""

import importlib.util

import pytest

from conftest import ROOT


def study(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / "study" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


relation = study("ptat_relation")
currents = study("square_currents")
TEMPS = [-40, -10, 27, 55, 85]


# width changes against the relation

def test_changes_against_27_c():
    assert relation.changes([1.1, 1.0, 1.0, 0.9, 0.8], TEMPS) == pytest.approx(
        [10, 0, 0, -10, -20])


@pytest.mark.parametrize("gap, inside", [(7.9, True), (8.1, False)])
def test_tolerance_either_side(gap, inside):
    bench = [1.0, 1.0, 1.0, 1.0, 1.0]
    worked = [1.0, 1.0, 1.0, 1.0, 1.0 + gap / 100]
    assert relation.compare(bench, worked, TEMPS)[2] == inside


@pytest.mark.parametrize("cold, hot, where", [(5.0, 3.0, -40), (3.0, 5.0, 85)])
def test_largest_gap_in_either_order(cold, hot, where):
    bench = [1.0] * 5
    worked = [1 + cold / 100, 1.0, 1.0, 1.0, 1 - hot / 100]
    gap, found, inside = relation.compare(bench, worked, TEMPS)
    assert (gap, found, inside) == (pytest.approx(max(cold, hot)), where, True)


def test_vt_held_at_27_c_is_caught():
    # the relation's own widths with VT at 27 C everywhere, against VT that moves
    from hohgrid.sizing.relation import fwhm
    moving = [fwhm(2 * (t + 273.15) / 300.15, 0.75, t) for t in TEMPS]
    held = [fwhm(2 * (t + 273.15) / 300.15, 0.75, 27) for t in TEMPS]
    assert not relation.compare(moving, held, TEMPS)[2]


@pytest.mark.parametrize("widths, temps, says", [
    ([1.0] * 4, TEMPS, "4 widths for 5"),
    ([1.0] * 5, [-40, -10, 20, 55, 85], "reference"),
    ([1.0, 1.0, 0.0, 1.0, 1.0], TEMPS, "not positive"),
])
def test_bad_input_fails(widths, temps, says):
    with pytest.raises(ValueError, match=says):
        relation.changes(widths, temps)


# devices judged for saturation

def test_saturation_leaves_out_only_the_named_devices():
    text = (ROOT / "netlist" / "similarity_b.spice").read_text()
    judged = {name for name, _ in currents.devices(text)}
    assert "xmi1_1" in judged and "xmpa_1" in judged and "xmxhc_1" in judged
    assert not {name for name in judged if name.startswith(("xmr_", "xmrz_", "xmc2_",
                                                            "xmc4_", "xmlb_", "xmlx_"))}
    # the lower unit of a series stack sits in triode, its upper unit is judged
    assert "xms3_1_s1" in judged and "xms3_1_s0" not in judged
    assert len(judged) == 42


def test_replica_unit_matches_a_pair_unit():
    deck = (ROOT / "benches" / "square.sp").read_text()
    pair = (ROOT / "netlist" / "similarity.spice").read_text()
    unit = next(line for line in pair.splitlines() if line.startswith("XMI1_1_"))
    size = unit.split()[-2:]
    for name in ("Xbias", "Xunit"):
        line = next(line for line in deck.splitlines() if line.startswith(name))
        assert line.split()[-3:] == ["sky130_fd_pr__nfet_01v8_lvt", *size]
    units = sum(line.startswith(("XMI1_", "XMI2_")) for line in pair.splitlines())
    assert "Ibias sbias 0 12.5n" in deck and "Iib vdd ib 100n" in deck and units == 8

    # the post script is told the same currents
    config = (ROOT / "signoff" / "similarity.toml").read_text()
    post = next(line for line in config.splitlines() if "measure square" in line)
    assert "--ix 25e-9" in post and "--unit-id 12.5e-9" in post and "Iix vdd ix 25n" in deck
