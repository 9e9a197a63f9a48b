"""The mirror bench on the schematic, clean and with planted ratio faults in mirror_n."""

import re

from conftest import project_copy, signoff_sim

FIGURE = re.compile(r"^ratio_error_pct = (\S+)$", re.MULTILINE)


def run_bench(project):
    result = signoff_sim(project, "mirror", "--at", "temp=27")
    values = []
    for log in sorted((project / "build").rglob("run.log")):
        values += [float(value) for value in FIGURE.findall(log.read_text())]
    return result, values


def edit_netlist(project, change):
    path = project / "netlist" / "primitives" / "mirror_n.spice"
    path.write_text(change(path.read_text()))


def test_clean_mirror_is_exact(tmp_path):
    result, values = run_bench(project_copy(tmp_path))
    assert result.returncode == 0, result.stdout + result.stderr
    assert len(values) == 12
    assert max(abs(value) for value in values) < 0.01


def test_output_short_of_one_unit_reads_minus_half(tmp_path):
    # O2 drawn with one unit instead of two, so its error is -50 %
    project = project_copy(tmp_path)
    edit_netlist(project, lambda text: re.sub(r"^XO24_.*\n", "", text, flags=re.MULTILINE))
    result, values = run_bench(project)
    assert result.returncode != 0
    assert sorted(round(value) for value in values) == [-50] * 3 + [0] * 9


def test_output_with_an_extra_unit_reads_plus_one(tmp_path):
    # O1 with two units against a drawn ratio of one
    project = project_copy(tmp_path)
    edit_netlist(project, lambda text: re.sub(r"^(XO13_\S+)(.*\n)", r"\1\2\1b\2", text,
                                              flags=re.MULTILINE))
    result, values = run_bench(project)
    assert result.returncode != 0
    assert sorted(round(value) for value in values) == [0] * 9 + [100] * 3


def test_missing_cell_fails(tmp_path):
    project = project_copy(tmp_path)
    edit_netlist(project, lambda text: text.replace(".subckt mirror_n", ".subckt mirror_x")
                 .replace(".ends mirror_n", ".ends mirror_x"))
    result, values = run_bench(project)
    assert result.returncode != 0
    assert values == []
