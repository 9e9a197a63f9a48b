"""Netlist handling of the sensitivity study, without ngspice."""

import importlib.util

import pytest

from conftest import ROOT

SPEC = importlib.util.spec_from_file_location("sensitivity",
                                              ROOT / "benches" / "study" / "sensitivity.py")
sensitivity = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(sensitivity)


def netlist(variant):
    return (ROOT / "netlist" / f"similarity_{variant}.spice").read_text()


@pytest.mark.parametrize("variant", ["a", "b"])
def test_every_device_has_a_group(variant):
    found = sensitivity.devices(netlist(variant), f"similarity_{variant}")
    ungrouped = [name for name, device in found.items()
                 if sensitivity.group_of(name) == "other" and not device.capacitor]
    assert ungrouped == []


def test_units_segments_and_capacitor_of_variant_b():
    found = sensitivity.devices(netlist("b"), "similarity_b")
    assert (found["MI1"].units, found["MI1"].segments) == (4, 1)
    assert (found["MS3"].units, found["MS3"].segments, found["MS3"].l) == (1, 2, 8)
    assert found["MS3"].gate == "NL"
    assert not found["MPD"].capacitor
    # the MIM capacitor has no gate, so no offset source reaches it
    assert "CC" not in found


def test_offset_source_sits_on_every_unit_and_segment():
    text = sensitivity.with_offsets(netlist("b"), "similarity_b", ["MI1", "MS3"])
    lines = text.splitlines()
    assert sum(line.startswith("XMI1_") and " MI1_ofs " in line for line in lines) == 4
    assert sum(line.startswith("XMS3_1_s") and " MS3_ofs " in line for line in lines) == 2
    assert "Vofs_MI1 MI1_ofs INP 0" in lines
    assert "Vofs_MS3 MS3_ofs NL 0" in lines
    assert lines.index("Vofs_MS3 MS3_ofs NL 0") < lines.index(".ends similarity_b")

    # the other devices keep their gates
    assert "XMI2_1 DB INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=4" in lines


def test_unknown_subckt_is_refused():
    with pytest.raises(SystemExit):
        sensitivity.devices(netlist("a"), "similarity_b")


def test_root_sum_square():
    assert sensitivity.rss([3, -4]) == pytest.approx(5)


def test_sigma_cache_draws_a_size_again_at_another_current(tmp_path, monkeypatch):
    drawn = []

    def fake_sigma(model, w, l, current, samples, corner, temp_c, folder):
        drawn.append(current)
        return 1.0, 7

    monkeypatch.setattr(sensitivity, "size_sigma", fake_sigma)
    found = sensitivity.devices(netlist("b"), "similarity_b")
    args = sensitivity.SimpleNamespace(corner="tt", temp=27, device_samples=10, workers=1)
    folder = tmp_path / "run"
    currents = {name: 5e-9 for name in found}

    sensitivity.kit_sigmas(found, currents, args, folder)
    first = len(drawn)
    assert first > 0

    # the same currents come from the cache, a new one is drawn
    sensitivity.kit_sigmas(found, currents, args, folder)
    assert len(drawn) == first
    sensitivity.kit_sigmas(found, {name: 11e-9 for name in found}, args, folder)
    assert len(drawn) == 2 * first and set(drawn[first:]) == {11e-9}
