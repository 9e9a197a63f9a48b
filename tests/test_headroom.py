"""Nodes of the headroom asserts found in netlists of the cell, and the asserts' arithmetic."""

import re

import pytest

from conftest import ROOT
from hohgrid.measure import MeasureError
from hohgrid.sizing import headroom, operating
from hohgrid.sizing.headroom import Headroom, NetlistError
from hohgrid.sizing.relation import thermal_voltage
from hohgrid.sizing.simulate import SimulationError, library, variant_files

CASE = ROOT / "tests" / "cases" / "crossings" / "extracted.spice"


def nodes_of(text):
    return headroom.find_nodes(headroom.read_netlist(text))


def changed(pattern, replacement):
    text, made = re.subn(pattern, replacement, CASE.read_text(), flags=re.MULTILINE)
    assert made >= 1, pattern
    return text


def test_extracted_pieces_are_joined_into_nets():
    nodes = nodes_of(CASE.read_text())
    assert [device.name for device in nodes.inputs] == ["x1", "x2"]
    assert (nodes.drain, nodes.tail) == ("da__a_555_822t2", "tail__a_217_6831t8")

    # MPA is written source first, which must not swap its terminals
    assert nodes.top.name == "x5"
    assert (nodes.top_source, nodes.top_drain) == ("vdd__label0xt4", "da__a_555_822t1")
    assert [device.name for device in nodes.diodes] == ["x8"]
    assert nodes.top.probe("vdsat") == "@m.xdut.x5.msky130_fd_pr__pfet_01v8_lvt[vdsat]"


def test_named_netlist_of_the_cell():
    nodes = nodes_of((ROOT / "netlist" / "similarity.spice").read_text())
    assert len(nodes.inputs) == 4
    assert all(device.name.startswith("xmi1_") for device in nodes.inputs)
    assert (nodes.drain, nodes.tail) == ("da", "tail")
    assert nodes.top.name == "xmpa_1_f0_s0"
    assert (nodes.top_source, nodes.top_drain) == ("vdd", "da")
    assert [device.name for device in nodes.diodes] == ["xm3_1_f0_s0"]


def test_the_kits_mim_is_read_as_a_capacitor():
    text = changed(r"^\.ends similarity", "X40 ns VDD sky130_fd_pr__cap_mim_m3_2 w=23 l=23\n"
                   ".ends similarity")
    assert nodes_of(text) == nodes_of(CASE.read_text())


@pytest.mark.parametrize("pattern, replacement, says", [
    (r"^(X[12] \S+ )INP__label6xt\d", r"\1INN", "no nfet is gated by INP"),
    (r"^\.ends similarity", "X40 ns VDD zz sky130_fd_pr__cap_mim_m3_2 w=23 l=23\n.ends similarity",
     "is not a fet"),
    (r"^Rw3 .*\n", "", "do not share one drain net"),
    (r"^X5 .*\n", "", "no pfet lies between"),
    (r"^X8 .*\n", "", "no nfet diode"),
    (r"^X11 VDD ns VDD", "X11 ns ns da__a_555_822t1", "lead to 2 nets"),
    (r"^\.ends similarity\n", "", "has no .ends"),
    (r"^\.subckt similarity", ".subckt other", "no subcircuit similarity"),
    (r"^X6 pref pref VDD VDD", "X6 pref pref VDD", "is not a fet"),
    (r"^X11 ", "L11 ", "is not a fet instance"),
    (r"^Rw0 INP INP__label6xt1 140.2", "Rw0 INP", "needs two nodes"),
    (r"^\+ ad=0.53", "+ ad=0.53\n+ extra", "is not a fet"),
])
def test_broken_netlists_fail(pattern, replacement, says):
    with pytest.raises(NetlistError, match=re.escape(says)):
        nodes_of(changed(pattern, replacement))


@pytest.mark.parametrize("ports", ["VDD VSS INN IB IX IOUT", "VSS VDD INP INN IB IX IOUT"])
def test_ports_missing_or_out_of_order_fail(ports):
    text = changed(r"^\.subckt similarity VDD VSS INP INN IB IX IOUT", f".subckt similarity {ports}")
    with pytest.raises(NetlistError, match="the bench connects"):
        nodes_of(text)


def test_ports_are_read_at_the_bench_nodes():
    assert headroom.voltage("vdd") == "v(vdd)"
    assert headroom.voltage("vss") == "v(0)"
    assert headroom.voltage("da__a_555_822t1") == "v(xdut.da__a_555_822t1)"


def test_missing_or_unnamed_inputs_fail(tmp_path, capsys):
    assert headroom.main(["--nodes", "--netlist", str(tmp_path / "none.spice")]) == 1
    assert "no such file" in capsys.readouterr().err
    assert headroom.main(["--nodes", "--netlist", ""]) == 1
    assert "no netlist" in capsys.readouterr().err
    assert headroom.main(["--netlist", str(CASE), "--header", str(tmp_path / "none"),
                          "--temp", "85"]) == 1
    assert "no header file" in capsys.readouterr().err


def test_limits_at_the_bench_temperatures():
    # 4 VT at 85 C is 123.5 mV, as the sizing report prints
    hot = Headroom(1.25, 0.1235, 0.2, 0.05, 85)
    assert 1e3 * hot.input_limit == pytest.approx(123.5, abs=0.05)
    cold = Headroom(1.25, 0.15, 0.1, 0.06, -40)
    assert cold.top_limit == pytest.approx(0.06 + 2 * thermal_voltage(-40))


@pytest.mark.parametrize("vds, vsd, input_holds, top_holds", [
    (0.1236, 0.2, True, True), (0.1233, 0.2, False, True),
    (0.2, 0.0999, True, False), (0.2, 0.1001, True, True)])
def test_margins_just_either_side_of_the_limits(vds, vsd, input_holds, top_holds):
    # VDsat + 2 VT at -40 C is 0.0598 + 0.0402 = 0.1000 V
    vdsat = 0.1 - 2 * thermal_voltage(-40)
    hot = dict(line.split(" = ") for line in Headroom(4, vds, 1, 0, 85).lines())
    cold = dict(line.split(" = ") for line in Headroom(4, 1, vsd, vdsat, -40).lines())
    assert (float(hot["input_margin_mv"]) > 0) is input_holds
    assert (float(cold["top_margin_mv"]) > 0) is top_holds
    assert float(hot["vds_mi1_mv"]) == pytest.approx(1e3 * vds, abs=0.01)


def test_missing_figures_or_tables_fail(tmp_path):
    figures = {"vsd_wide": 0.5, "vdsat_wide": 0.1, "vsd_narrow": 0.5}
    with pytest.raises(SimulationError, match="vdsat_narrow"):
        headroom.measure(figures, tmp_path, 85)
    figures["vdsat_narrow"] = float("nan")
    with pytest.raises(SimulationError, match="not finite"):
        headroom.measure(figures, tmp_path, 85)
    figures["vdsat_narrow"] = 0.1
    with pytest.raises(MeasureError, match="no such file"):
        headroom.measure(figures, tmp_path, 85)


def test_a_folded_sweep_that_never_falls_fails(tmp_path):
    figures = {"vsd_wide": 0.5, "vdsat_wide": 0.1, "vsd_narrow": 0.5, "vdsat_narrow": 0.1}
    for tag in ("wide", "narrow"):
        (tmp_path / f"folded_{tag}.txt").write_text(
            "v-sweep il vds\n-0.2 5e-9 0.2\n0 6e-9 0.2\n0.2 5e-9 0.2\n")
    with pytest.raises(SimulationError, match="never falls"):
        headroom.measure(figures, tmp_path, 85)


def run_named(tmp_path, corner, temp_c, vdd):
    """The headroom deck on the cell's LVS netlist, without extraction."""
    folder = tmp_path / corner
    folder.mkdir()
    (folder / ".spiceinit").write_text("set ngbehavior=a\nset ng_nomodcheck\n")
    header = folder / "header.spice"
    header.write_text(f".lib {library()} {corner}\n.temp {temp_c}\n.param vdd={vdd}\n"
                      ".option num_threads=1\n")
    nodes = nodes_of((ROOT / "netlist" / "similarity.spice").read_text())
    text = headroom.deck(nodes, header, ROOT / "netlist" / "similarity.spice")
    return headroom.measure(headroom.simulate(text, folder), folder, temp_c)


def test_the_deck_agrees_with_the_sizing_code(tmp_path):
    # a second simulation of the same asserts: the sizing code's own decks on variant B
    cell, netlist = variant_files("B")
    hot = run_named(tmp_path, *operating.HOT)[0]
    assert 1e3 * hot.vds_mi1 == pytest.approx(
        operating.input_headroom(cell, netlist, 1.25).value_mv, abs=1)
    cold = run_named(tmp_path, *operating.COLD)[0]
    check = operating.top_headroom(cell, netlist, 1.25)
    assert 1e3 * cold.vsd_mpa == pytest.approx(check.value_mv, abs=1)
    assert 1e3 * cold.top_limit == pytest.approx(check.limit_mv, abs=1)
