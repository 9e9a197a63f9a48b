"""The netlists of the tail delay study, each an edit of the committed sizing netlist."""

import difflib
import importlib.util

import pytest

from conftest import ROOT

SPEC = importlib.util.spec_from_file_location(
    "tail_delay_variants", ROOT / "benches" / "study" / "tail_delay" / "variants.py")
study = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(study)

SOURCE = ROOT / "netlist" / "similarity_b.spice"


def changed(name, tmp_path):
    written = study.write(name, source=SOURCE, out=tmp_path).read_text().splitlines()[1:]
    before = SOURCE.read_text().replace("similarity_b", "similarity").splitlines()
    diff = difflib.unified_diff(before, written, lineterm="", n=0)
    lines = [line for line in diff if line[:1] in "+-" and line[:3] not in ("+++", "---")]
    return sorted(line for line in lines if line[1:].strip())


def test_the_cell_variant_is_the_sizing_netlist(tmp_path):
    assert changed("cell", tmp_path) == []


def test_each_variant_changes_only_its_own_device(tmp_path):
    assert changed("mr_1_8", tmp_path) == [
        "+XMR_1 MTG IB NB VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=8",
        "-XMR_1 MTG IB NB VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=4"]
    assert changed("mr_gate_ix", tmp_path) == [
        "+XMR_1 MTG IX NB VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=4",
        "-XMR_1 MTG IB NB VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=4"]
    assert changed("ideal_5meg", tmp_path) == [
        "+RTD MTG NB 5Meg", "-XMR_1 MTG IB NB VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=4"]
    assert changed("mim_17", tmp_path) == [
        "+XCC_1 NS NC sky130_fd_pr__cap_mim_m3_2 W=17 L=17",
        "-XCC_1 NS NC sky130_fd_pr__cap_mim_m3_2 W=23 L=23"]
    capacitor = changed("mos_capacitor", tmp_path)
    assert len(capacitor) == 5 and capacitor[0].startswith("+XMCC_1 NC NS NC VDD")


def test_without_the_delay_the_tail_gates_sit_on_nb(tmp_path):
    text = study.write("no_delay", source=SOURCE, out=tmp_path).read_text()
    assert "MTG" not in text and "XMR_1" not in text
    assert "XMT_1 TAIL NB VSS VSS" in text


def test_a_netlist_without_the_delay_device_fails(tmp_path):
    source = tmp_path / "similarity_b.spice"
    source.write_text(SOURCE.read_text().replace("XMR_1 ", "XMQ_1 "))
    with pytest.raises(study.VariantError):
        study.write("mr_1_8", source=source, out=tmp_path / "out")


def test_another_subcircuit_fails(tmp_path):
    source = tmp_path / "similarity_b.spice"
    source.write_text(SOURCE.read_text().replace("similarity_b", "nokit_cell"))
    with pytest.raises(study.VariantError):
        study.write("cell", source=source, out=tmp_path / "out")


def test_an_unknown_variant_fails(capsys):
    assert study.main(["mim_99"]) == 2
    assert "unknown variants" in capsys.readouterr().out
