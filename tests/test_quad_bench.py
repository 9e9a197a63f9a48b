"""The quad bench on the schematic against the weak-inversion hand calculation."""

import re

import pytest

from conftest import edit, project_copy, signoff_sim

FIGURE = re.compile(r"^(out_equal_na|out_split_na) = (\S+)$", re.MULTILINE)
INPUTS_NA = {"out_equal_na": (5, 5), "out_split_na": (2.5, 7.5)}

# The output is held at 0.6 V while the diodes sit at one VGS, so DIBL lifts the quad by about
# 9 % over the hand value at tt 27 C. It only ever adds, so the band starts at the hand value.
LOW, HIGH = 1.0, 1.15


def stack(top, bottom, gate_top, gate_bottom):
    # With x = exp(-V(N)/VT), the top device passes top * gate_top * x and the bottom one
    # bottom * gate_bottom * (1 - x), each gate current being that of its one-unit diode.
    # Equating the two gives the form below.
    return top * bottom * gate_top * gate_bottom / (top * gate_top + bottom * gate_bottom)


def quad(il, ir, mc1=2, mc2=2, mc3=2, mc4=2):
    # MC1 (gate IL) over MC2 (gate IR), and MC3 (gate IR) over MC4 (gate IL)
    return stack(mc1, mc2, il, ir) + stack(mc3, mc4, ir, il)


def in_band(value, hand):
    return LOW * hand <= value <= HIGH * hand


def run_bench(project):
    result = signoff_sim(project, "quad", "--at", "temp=27")
    figures = {}
    for log in sorted((project / "build").rglob("run.log")):
        for name, value in FIGURE.findall(log.read_text()):
            figures.setdefault(name, []).append(float(value))
    return result, figures


def edit_netlist(project, pattern, replacement):
    edit(project / "netlist" / "primitives" / "quad_n.spice", pattern, replacement, count=1)


def single(figures):
    assert sorted(figures) == sorted(INPUTS_NA)
    assert all(len(values) == 1 for values in figures.values()), figures
    return {name: values[0] for name, values in figures.items()}


def test_hand_values():
    # 2 a IL IR / (IL + IR) with a = 2
    assert quad(5, 5) == pytest.approx(10)
    assert quad(2.5, 7.5) == pytest.approx(7.5)
    assert quad(5, 5, 1, 1, 1, 1) == pytest.approx(5)


def test_clean_quad_matches_hand_calculation(tmp_path):
    result, figures = run_bench(project_copy(tmp_path))
    assert result.returncode == 0, result.stdout + result.stderr
    for name, value in single(figures).items():
        il, ir = INPUTS_NA[name]
        assert in_band(value, quad(il, ir)), (name, value, quad(il, ir))

        # the band is tight enough to tell a = 2 from a = 1
        single_unit = quad(il, ir, 1, 1, 1, 1)
        assert not in_band(single_unit, quad(il, ir))
        assert not in_band(value, single_unit)


def test_stack_with_one_unit_of_mc1_falls_by_hand_amount(tmp_path):
    # MC1 at one unit, MC2 to MC4 at two:
    #   equal, 5 and 5 nA:     1*2/3 * 5 + 2*2/4 * 5 = 3.33 + 5.00 = 8.33 nA (clean 10)
    #   split, 2.5 and 7.5 nA: 1*2*2.5*7.5/(2.5 + 15) + 2*2*2.5*7.5/(15 + 5) = 2.14 + 3.75
    #                          = 5.89 nA (clean 7.5)
    # DIBL lifts both runs alike, so the measured ratio to the clean run is held to 2 %.
    clean_result, clean = run_bench(project_copy(tmp_path / "clean"))
    assert clean_result.returncode == 0, clean_result.stdout + clean_result.stderr
    clean = single(clean)

    project = project_copy(tmp_path / "weak")
    edit_netlist(project, r"^XMC1_0_4_.*\n", "")
    result, weak = run_bench(project)
    assert result.returncode == 0, result.stdout + result.stderr
    for name, value in single(weak).items():
        il, ir = INPUTS_NA[name]
        hand = quad(il, ir, mc1=1)
        assert in_band(value, hand), (name, value, hand)
        assert not in_band(value, quad(il, ir)), (name, value)
        assert value / clean[name] == pytest.approx(hand / quad(il, ir), abs=0.02)


def test_unknown_model_fails(tmp_path):
    project = project_copy(tmp_path)
    edit_netlist(project, r"^(XMC1_0_4_\S+ .*)nfet_01v8_lvt", r"\1nfet_01v8_lvx")
    result, figures = run_bench(project)
    assert result.returncode == 1
    assert "ngspice: Error" in result.stdout + result.stderr
    assert figures == {}
