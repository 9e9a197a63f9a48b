"""The cascode bench on the schematic, clean and with planted faults in cascode_n."""

import re

import pytest

from conftest import edit, project_copy, signoff_sim

FIGURE = re.compile(r"^ratio_error_pct = (\S+)$", re.MULTILINE)
LIMIT_PCT = 1


def run_bench(project):
    # We pin vdd too, because the cascode_ratio row would otherwise add runs at 1.08 V and 1.32 V.
    result = signoff_sim(project, "cascode", "--at", "temp=27", "--at", "vdd=1.2")
    logs = sorted((project / "build").rglob("run.log"))
    values = [float(value) for log in logs for value in FIGURE.findall(log.read_text())]
    return result, logs, values


def edit_netlist(project, pattern, replacement, count):
    edit(project / "netlist" / "primitives" / "cascode_n.spice", pattern, replacement, count)


# the bench prints cascode_n O1, cascode_n O2, cascode_p O1, cascode_p O2, in that order

def test_clean_cascode_is_within_one_percent(tmp_path):
    result, logs, values = run_bench(project_copy(tmp_path))
    assert result.returncode == 0, result.stdout + result.stderr
    assert len(logs) == 1
    assert len(values) == 4
    assert max(abs(value) for value in values) < LIMIT_PCT


def test_output_short_of_one_unit_reads_minus_half(tmp_path):
    # unit 4 of O2 removed from both rows: the mirror device and its cascode
    project = project_copy(tmp_path)
    edit_netlist(project, r"^XC?O24_.*\n", "", count=2)
    result, _, values = run_bench(project)
    assert result.returncode == 1, result.stdout + result.stderr
    assert len(values) == 4
    assert values[1] == pytest.approx(-50, abs=2)
    assert max(abs(value) for index, value in enumerate(values) if index != 1) < LIMIT_PCT


@pytest.mark.parametrize("width, sign", [("2.02", 1), ("1.97", -1)])
def test_output_just_past_the_limit_is_missed(tmp_path, width, sign):
    # The clean O1 already reads +0.28 %, so +1 % of width lands past +1 % but -1 % would not
    # reach -1 %. We narrow by 1.5 % instead for the lower limit.
    project = project_copy(tmp_path)
    edit_netlist(project, r"^(XO13_\S+ .*) W=2 ", rf"\1 W={width} ", count=1)
    result, _, values = run_bench(project)
    assert result.returncode == 1, result.stdout + result.stderr
    assert len(values) == 4
    assert LIMIT_PCT < sign * values[0] < 2 * LIMIT_PCT
    assert max(abs(value) for value in values[1:]) < LIMIT_PCT


@pytest.mark.parametrize("change", ["renamed", "deleted"])
def test_missing_cell_fails(tmp_path, change):
    project = project_copy(tmp_path)
    path = project / "netlist" / "primitives" / "cascode_n.spice"
    if change == "renamed":
        path.write_text(path.read_text().replace(".subckt cascode_n", ".subckt cascode_x")
                        .replace(".ends cascode_n", ".ends cascode_x"))
    else:
        path.unlink()
    result, logs, values = run_bench(project)
    assert result.returncode == 2
    assert "SIGNOFF ERROR" in result.stdout + result.stderr
    assert logs == []
    assert values == []
