"""The cascode bench on the schematic, clean and with planted faults in cascode_n and
cascode_n_stacked."""

import re

import pytest

from conftest import edit, project_copy, signoff_sim

FIGURE = re.compile(r"^ratio_error_pct = (\S+)$", re.MULTILINE)
STACKED = re.compile(r"^stacked_ratio_error_pct = (\S+)$", re.MULTILINE)
LIMIT_PCT = 1


def run_bench(project):
    # We pin vdd too, because the cascode_ratio row would otherwise add runs at 1.08 V and 1.32 V.
    result = signoff_sim(project, "cascode", "--at", "temp=27", "--at", "vdd=1.2")
    logs = sorted((project / "build").rglob("run.log"))
    values = [float(value) for log in logs for value in FIGURE.findall(log.read_text())]
    # O2 of cascode_n_stacked, judged by a stretch row of its own
    values += [float(value) for log in logs for value in STACKED.findall(log.read_text())]
    return result, logs, values


def edit_netlist(project, pattern, replacement, count, cell="cascode_n"):
    edit(project / "netlist" / "primitives" / f"{cell}.spice", pattern, replacement, count)


# values: cascode_n O1, cascode_n O2, cascode_p O1, cascode_p O2, cascode_n_stacked O1,
# then cascode_n_stacked O2 from its own figure

def test_clean_cascode_is_within_one_percent(tmp_path):
    result, logs, values = run_bench(project_copy(tmp_path))
    assert result.returncode == 0, result.stdout + result.stderr
    assert len(logs) == 1
    assert len(values) == 6
    assert max(abs(value) for value in values[:5]) < LIMIT_PCT


def test_stacked_output_of_its_own_width_reads_high(tmp_path):
    # a listed miss, judged by a stretch row: 2.2 um units against 2 um of reference
    # carry more than their drawn share, +1.76 % at worst over the corners
    result, _, values = run_bench(project_copy(tmp_path))
    assert result.returncode == 0, result.stdout + result.stderr
    assert 0 < values[5] < 3


def test_output_short_of_one_unit_reads_minus_half(tmp_path):
    # unit 4 of O2 removed from both rows: the mirror device and its cascode
    project = project_copy(tmp_path)
    edit_netlist(project, r"^XC?O24_.*\n", "", count=2)
    result, _, values = run_bench(project)
    assert result.returncode == 1, result.stdout + result.stderr
    assert len(values) == 6
    assert values[1] == pytest.approx(-50, abs=2)
    assert max(abs(value) for index, value in enumerate(values[:5]) if index != 1) < LIMIT_PCT


@pytest.mark.parametrize("width, sign", [("2.02", 1), ("1.97", -1)])
def test_output_just_past_the_limit_is_missed(tmp_path, width, sign):
    # The clean O1 already reads +0.28 %, so +1 % of width lands past +1 % but -1 % would not
    # reach -1 %. We narrow by 1.5 % instead for the lower limit.
    project = project_copy(tmp_path)
    edit_netlist(project, r"^(XO13_\S+ .*) W=2 ", rf"\1 W={width} ", count=1)
    result, _, values = run_bench(project)
    assert result.returncode == 1, result.stdout + result.stderr
    assert len(values) == 6
    assert LIMIT_PCT < sign * values[0] < 2 * LIMIT_PCT
    assert max(abs(value) for value in values[1:5]) < LIMIT_PCT


def test_stacked_wide_output_at_the_mirror_width_reads_minus_9(tmp_path):
    # O2 of the stacked mirror drawn at 2 um in both rows: 2/2.2 of its drawn current
    project = project_copy(tmp_path)
    edit_netlist(project, r"^(XC?O2\d+_\S+ .*) W=2.2 ", r"\1 W=2 ", count=4,
                 cell="cascode_n_stacked")
    # the stretch row shows the miss and gates nothing, so the run passes
    result, _, values = run_bench(project)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "row stacked_width_ratio, missed" in result.stdout + result.stderr
    assert len(values) == 6
    assert values[5] == pytest.approx(-9.1, abs=1.5)
    assert max(abs(value) for value in values[:5]) < LIMIT_PCT


def test_stacked_lower_gate_on_d_is_missed(tmp_path):
    # O1's lower device with its gate on D instead of X runs far above its share.
    # O2 is left out here, the clean test judges it.
    project = project_copy(tmp_path)
    edit_netlist(project, r"^(XO13_\S+ Y1) X ", r"\1 D ", count=1, cell="cascode_n_stacked")
    result, _, values = run_bench(project)
    assert result.returncode == 1, result.stdout + result.stderr
    assert len(values) == 6
    assert values[4] > 100
    assert max(abs(value) for value in values[:4]) < LIMIT_PCT


@pytest.mark.parametrize("cell", ["cascode_n", "cascode_n_stacked"])
@pytest.mark.parametrize("change", ["renamed", "deleted"])
def test_missing_cell_fails(tmp_path, change, cell):
    project = project_copy(tmp_path)
    path = project / "netlist" / "primitives" / f"{cell}.spice"
    if change == "renamed":
        text = path.read_text()
        renamed = (text.replace(f".subckt {cell} ", ".subckt cascode_x ")
                   .replace(f".ends {cell}\n", ".ends cascode_x\n"))
        assert renamed.count("cascode_x") == 2
        path.write_text(renamed)
    else:
        path.unlink()
    result, logs, values = run_bench(project)
    assert result.returncode == 2
    assert "SIGNOFF ERROR" in result.stdout + result.stderr
    assert logs == []
    assert values == []
