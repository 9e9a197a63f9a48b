"""The pair bench and its offset post script on the schematic of pair_n."""

import math
import re
import statistics

import pytest

from conftest import edit, project_copy, signoff_sim

FIGURE = re.compile(r"^offset_mv = (\S+)$", re.MULTILINE)
VT_MV = 1e3 * 1.380649e-23 * 300.15 / 1.602176634e-19

# one side 10 % wider, weak inversion with n from 1.2 to 1.5: 2.96 mV to 3.70 mV
SHIFT_MV = (1.2 * VT_MV * math.log(1.1), 1.5 * VT_MV * math.log(1.1))


def run_bench(project, samples=0):
    # Without --samples, signoff sim runs the 40 mismatch samples of the pair_offset row.
    # --samples 0 gives one nominal run.
    options = ["--at", "temp=27"]
    if samples is not None:
        options += ["--samples", str(samples)]
    result = signoff_sim(project, "pair", *options)
    logs = sorted((project / "build").rglob("post.log"))
    values = [float(value) for log in logs for value in FIGURE.findall(log.read_text())]
    return result, logs, values


def test_clean_pair_has_no_offset(tmp_path):
    # Without mismatch both sides are the same four devices at the same drain voltage, so only
    # solver noise is left. 0.05 mV is a tenth of the sweep step and far below the 1.9 mV sigma.
    result, logs, values = run_bench(project_copy(tmp_path))
    assert result.returncode == 0, result.stdout + result.stderr
    assert len(logs) == 1
    assert len(values) == 1
    assert abs(values[0]) < 0.05


@pytest.mark.parametrize("side, sign", [("A", -1), ("B", 1)])
def test_wider_side_shifts_offset_by_n_vt_ln_1_1(tmp_path, side, sign):
    # The stronger side needs less gate drive, so a wider A balances at a negative V(GA) - V(GB).
    project = project_copy(tmp_path)
    edit(project / "netlist" / "primitives" / "pair_n.spice",
         rf"^(X{side}\d+_\S+ .*) W=2 ", r"\1 W=2.2 ", count=4)
    result, _, values = run_bench(project)
    assert result.returncode == 0, result.stdout + result.stderr
    assert len(values) == 1
    assert SHIFT_MV[0] <= sign * values[0] <= SHIFT_MV[1], values


def test_default_run_is_forty_mismatch_samples(tmp_path):
    # The seeds are fixed, and the 40 samples read a sigma of 1.87 mV about a mean of 0.45 mV.
    # A sigma off by a factor of 2 either way falls outside, as does a mean more than about
    # three standard errors (0.3 mV each) from zero.
    result, logs, values = run_bench(project_copy(tmp_path), samples=None)
    assert result.returncode == 0, result.stdout + result.stderr
    assert len(logs) == 40
    assert len(values) == 40
    assert 1.0 < statistics.stdev(values) < 3.0
    assert abs(statistics.mean(values)) < 1.0


@pytest.mark.parametrize("line, message", [
    ("wrdata", "pair_sweep.txt: no such file"),
    ("set wr_vecnames", "the first line holds numbers, not vector names"),
])
def test_broken_sweep_fails_the_post(tmp_path, line, message):
    project = project_copy(tmp_path)
    edit(project / "benches" / "pair.sp", rf"^{line}\b.*\n", "", count=1)
    result, logs, values = run_bench(project)
    assert result.returncode == 1
    assert "the post of bench pair exited with 1" in result.stdout
    assert message in result.stdout
    assert len(logs) == 1
    assert values == []


def test_missing_python_fails_the_post(tmp_path):
    project = project_copy(tmp_path)
    (project / ".venv").unlink()
    result, _, values = run_bench(project)
    assert result.returncode == 1
    assert "the post of bench pair exited with 127" in result.stdout
    assert values == []
