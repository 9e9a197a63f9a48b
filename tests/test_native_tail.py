"""The native copy of the tail mirror in the native-tail study, on the committed netlist."""

import importlib.util
import re

import pytest

from conftest import ROOT

SPEC = importlib.util.spec_from_file_location(
    "native_tail", ROOT / "benches" / "study" / "native_tail.py")
study = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(study)

SOURCE = (ROOT / "netlist" / "similarity_b.spice").read_text()


def units(text, model):
    return re.findall(rf"^X(\w+?)_\d+ .*{model}.*$", text, flags=re.MULTILINE)


def test_every_tail_mirror_unit_and_nothing_else_turns_native():
    edited = study.native(SOURCE)
    assert sorted(units(edited, "nfet_03v3_nvt")) == ["MBD", "MBD", "MBH", "MLB", "MT", "MT"]
    assert all(line.endswith(" L=0.9") for line in edited.splitlines() if "nvt" in line)
    assert len(units(edited, "nfet_01v8_lvt")) == len(units(SOURCE, "nfet_01v8_lvt")) - 6
    assert "XMLB_1 NLL NB VSS VSS sky130_fd_pr__nfet_03v3_nvt W=0.5 L=0.9" in edited


def test_a_unit_at_another_length_fails():
    text = SOURCE.replace("XMT_2 TAIL MTG VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=8",
                          "XMT_2 TAIL MTG VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=4")
    assert text != SOURCE
    with pytest.raises(SystemExit, match="changed 5 of the 6"):
        study.native(text)


def test_a_netlist_without_the_mirror_fails():
    text = re.sub(r"^X(MBD|MT|MBH|MLB)_.*\n", "", SOURCE, flags=re.MULTILINE)
    with pytest.raises(SystemExit, match="changed 0 of the 0"):
        study.native(text)
