"""Summary of the long mc run on four hand-written samples, each row's values set just past,
at and inside its limits, and the ways a run can be broken."""

import importlib.util
import re
import shutil
import subprocess
import sys

import pytest

from conftest import ROOT

SCRIPT = ROOT / "benches" / "study" / "mc500.py"
SPEC = importlib.util.spec_from_file_location("mc500", SCRIPT)
mc500 = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(mc500)

GOOD = ROOT / "tests" / "cases" / "mc500" / "good.spec"
FIGURES = ["centre_offset_wide_mv", "centre_offset_narrow_mv", "peak_error_pct",
           "peak_change_pct", "width_ratio"]
ROWS = """
[[spec]]
name = "offset_wide"
figure = "mc.centre_offset_wide_mv"
min = -15
max = 15
samples = 40
statistic = "3sigma"
"""


def run(spec, *options, cwd=ROOT):
    return subprocess.run([sys.executable, str(SCRIPT), str(spec), *options],
                          capture_output=True, text=True, timeout=60, cwd=cwd)


def edit(path, old, new):
    text = path.read_text()
    assert old in text, f"{old!r} not in {path}"
    path.write_text(text.replace(old, new))


def sections(out):
    """The report's four parts: the rows, the counts, the worst samples and the loop."""
    rows, rest = out.split("samples past each limit")
    past, rest = rest.split("worst samples")
    worst, loop = rest.split("loop control voltage")
    return rows, past, worst, loop


def line_of(text, start):
    found = [line for line in (re.sub(r"\s+", " ", line) for line in text.splitlines())
             if line.startswith(start)]
    assert len(found) == 1, f"{len(found)} lines start with {start!r}"
    return found[0]


@pytest.fixture
def spec(tmp_path):
    return shutil.copytree(GOOD, tmp_path / "run.spec")


def test_rows_of_the_cell():
    rows = mc500.mc_rows(ROOT / "signoff" / "similarity.toml")
    assert [(row.name, row.figure, row.low, row.high) for row in rows] == [
        ("offset_wide", "centre_offset_wide_mv", -15, 15),
        ("offset_narrow", "centre_offset_narrow_mv", -15, 15),
        ("peak_error_mc", "peak_error_pct", -10, 10),
        ("peak_change_mc", "peak_change_pct", -5, 5),
        ("width_ratio_mc", "width_ratio", 3, None)]


def test_spread_by_hand():
    # 1, 3, 5 gives sigma 2 over n - 1
    assert mc500.spread({1: 1, 2: 3, 3: 5}) == pytest.approx((3, 2, -3, 9))
    # 0.5, -1, 2 gives 0.5 and 1.5
    assert mc500.spread({7: 0.5, 8: -1, 9: 2}) == pytest.approx((0.5, 1.5, -4, 5))


def test_worst_in_both_orders():
    figures = mc500.collect(GOOD, 4, FIGURES)

    assert mc500.lowest(figures["centre_offset_wide_mv"], 1) == [(2, -15.0001)]
    assert mc500.highest(figures["centre_offset_wide_mv"], 1) == [(1, 15.0001)]
    assert mc500.lowest(figures["centre_offset_narrow_mv"], 1) == [(1, -15.0001)]
    assert mc500.highest(figures["centre_offset_narrow_mv"], 1) == [(2, 15.0001)]
    assert mc500.lowest(figures["loop_wide_v"], 2) == [(2, 0.35), (1, 0.36)]
    assert mc500.highest(figures["loop_narrow_v"], 2) == [(4, 0.35), (2, 0.34)]


def test_ties_keep_the_lower_sample_first():
    assert mc500.lowest({1: 2.0, 3: 1.0, 2: 1.0}, 2) == [(2, 1.0), (3, 1.0)]
    assert mc500.highest({3: 3.0, 2: 3.0, 1: 1.0}, 2) == [(2, 3.0), (3, 3.0)]


def test_counts_just_past_each_limit():
    rows = {row.name: row for row in mc500.mc_rows(ROOT / "signoff" / "similarity.toml")}
    figures = mc500.collect(GOOD, 4, FIGURES)

    # every sample at exactly a limit holds it
    assert mc500.past(rows["offset_wide"], figures["centre_offset_wide_mv"]) == ([2], [1])
    assert mc500.past(rows["offset_narrow"], figures["centre_offset_narrow_mv"]) == ([1], [2])
    assert mc500.past(rows["peak_error_mc"], figures["peak_error_pct"]) == ([2], [1])
    assert mc500.past(rows["peak_change_mc"], figures["peak_change_pct"]) == ([1], [2])
    assert mc500.past(rows["width_ratio_mc"], figures["width_ratio"]) == ([1], None)


def test_verdict_at_and_past_the_limit():
    row = mc500.Row("width_ratio_mc", "width_ratio", 3, None, "")
    assert mc500.verdict(row, 3.0, 9.0) == "met"
    assert mc500.verdict(row, 2.9999, 3.2) == "missed"
    row = mc500.Row("offset_wide", "centre_offset_wide_mv", -15, 15, "mV")
    assert mc500.verdict(row, -15.0, 15.0) == "met"
    assert mc500.verdict(row, -15.0001, 1.0) == "missed"
    assert mc500.verdict(row, -1.0, 15.0001) == "missed"


def test_far_loop_sample():
    values = {sample: 0.36 + 0.001 * (sample % 3) for sample in range(1, 10)}
    values[10] = 0.9
    far, _ = mc500.far_samples(values)
    assert far == [10]


def test_report_of_the_good_run():
    result = run(GOOD, "--samples", "4")
    assert result.returncode == 0, result.stderr
    assert "sigma over n - 1" in result.stdout.splitlines()[0]
    rows, past, worst, loop = sections(result.stdout)

    # 15.0001, -15.0001, 15 and 0 have mean 3.75 and sigma 14.361
    assert line_of(rows, "offset_wide ") == "offset_wide -15 to 15 3.75 14.361 -39.334 46.834 missed"
    # 2.9999, 3, 3.0001 and 3.2 have mean 3.05 and sigma 0.1
    assert line_of(rows, "width_ratio_mc ") == "width_ratio_mc at least 3 3.05 0.1 2.75 3.35 missed"

    assert line_of(past, "offset_wide") == "offset_wide 1 1 below 2; above 1"
    assert line_of(past, "offset_narrow") == "offset_narrow 1 1 below 1; above 2"
    assert line_of(past, "peak_error_mc") == "peak_error_mc 1 1 below 2; above 1"
    assert line_of(past, "peak_change_mc") == "peak_change_mc 1 1 below 1; above 2"
    assert line_of(past, "width_ratio_mc") == "width_ratio_mc 1 - below 1"

    assert line_of(worst, "offset_wide lowest") == \
        "offset_wide lowest -15.0001 (2), 0 (4), 15 (3)"
    assert line_of(worst, "offset_wide highest") == \
        "offset_wide highest 15.0001 (1), 15 (3), 0 (4)"
    assert line_of(worst, "width_ratio_mc lowest") == \
        "width_ratio_mc lowest 2.9999 (1), 3 (2), 3.0001 (3)"
    assert "width_ratio_mc  highest" not in worst

    assert line_of(loop, "loop_wide_v ").endswith("0.35 (2), 0.38 (3)")
    assert line_of(loop, "loop_narrow_v ").endswith("0.32 (3), 0.35 (4)")


def test_worst_count():
    result = run(GOOD, "--samples", "4", "--worst", "1")
    assert result.returncode == 0, result.stderr
    assert "offset_wide     lowest   -15.0001 (2)\n" in result.stdout


BROKEN = {
    "missing sample": (lambda mc: shutil.rmtree(mc / "tt_sample_2"),
                       "sample 2: ", "tt_sample_2: missing sample folder"),
    "missing post.log": (lambda mc: (mc / "tt_sample_3" / "post.log").unlink(),
                         "sample 3: ", "tt_sample_3/post.log: missing"),
    "garbled line": (lambda mc: edit(mc / "tt_sample_2" / "post.log", "= 15.0001", "= 15.0001e"),
                     "sample 2: ", "tt_sample_2/post.log:2: unparsed line"),
    "failed run": (lambda mc: (mc / "tt_sample_4" / "post.log").write_text(
                       "measure mc: mc_wide.txt: no such file\n"),
                   "sample 4: ", "tt_sample_4/post.log:1: unparsed line"),
    "empty post.log": (lambda mc: (mc / "tt_sample_1" / "post.log").write_text(""),
                       "sample 1: ", "no centre_offset_wide_mv, centre_offset_narrow_mv"),
    "figure missing": (lambda mc: edit(mc / "tt_sample_3" / "post.log",
                                       "peak_error_pct = 10.0000\n", ""),
                       "sample 3: ", "tt_sample_3: no peak_error_pct"),
    "figure twice": (lambda mc: edit(mc / "tt_sample_3" / "post.log", "width_ratio",
                                     "peak_error_pct = 1\nwidth_ratio"),
                     "sample 3: ", "peak_error_pct given a second time"),
    "no loop lines": (lambda mc: (mc / "tt_sample_1" / "run.log").write_text("Circuit: mc\n"),
                      "sample 1: ", "tt_sample_1: no loop_wide_v, loop_narrow_v"),
    "garbled loop line": (lambda mc: edit(mc / "tt_sample_3" / "run.log", "= 0.32", "= nan"),
                          "sample 3: ", "tt_sample_3/run.log:7: unparsed line"),
    "stray folder": (lambda mc: (mc / "ss_sample_1").mkdir(),
                     "", "ss_sample_1: not a tt sample folder"),
    "no mc folder": (lambda mc: shutil.rmtree(mc), "", "mc: missing"),
}


@pytest.mark.parametrize("case", BROKEN)
def test_broken_run_fails(spec, case):
    change, sample, message = BROKEN[case]
    change(spec / "mc")

    result = run(spec, "--samples", "4")
    assert result.returncode != 0
    assert message in result.stderr
    assert sample in result.stderr
    assert result.stdout == ""


def test_every_broken_sample_is_named(spec):
    (spec / "mc" / "tt_sample_1" / "post.log").unlink()
    edit(spec / "mc" / "tt_sample_4" / "post.log", "= 3.2000", "= ")

    result = run(spec, "--samples", "4")
    assert result.returncode != 0
    assert "2 of 4 samples unusable" in result.stderr
    assert "sample 1: " in result.stderr and "sample 4: " in result.stderr


def test_samples_past_the_count_fail():
    result = run(GOOD, "--samples", "3")
    assert result.returncode != 0
    assert "sample 4: " in result.stderr and "past the 3 samples asked for" in result.stderr


def test_samples_short_of_the_count_fail():
    result = run(GOOD, "--samples", "5")
    assert result.returncode != 0
    assert "sample 5: " in result.stderr and "missing sample folder" in result.stderr


def test_one_sample_is_refused():
    result = run(GOOD, "--samples", "1")
    assert result.returncode != 0
    assert "--samples must be 2 or more" in result.stderr


CONFIGS = {
    "missing": (None, "nokit.toml: No such file"),
    "garbled": ("[[spec]\nname = 1\n", "nokit.toml: "),
    "no mc rows": ('[[spec]]\nname = "supply"\nfigure = "dc.supply_na"\nmax = 150\n',
                   "no row on the mc bench"),
    "other statistic": (ROWS.replace('"3sigma"', '"sigma"'),
                        "row offset_wide has statistic 'sigma', only '3sigma' is summarised"),
    "no bound": (ROWS.replace("min = -15\nmax = 15\n", ""), "row offset_wide has no min or max"),
    "missing include": ('include = "signoff/nokit.limits.toml"\n' + ROWS,
                        "nokit.limits.toml: No such file"),
}


@pytest.mark.parametrize("case", CONFIGS)
def test_bad_config_fails(tmp_path, case):
    text, message = CONFIGS[case]
    config = tmp_path / "nokit.toml"
    if text is not None:
        config.write_text(text)

    result = run(GOOD, "--samples", "4", "--config", str(config))
    assert result.returncode != 0
    assert message in result.stderr
    assert result.stdout == ""


def test_config_of_one_row(tmp_path):
    config = tmp_path / "nokit.toml"
    config.write_text(ROWS)

    result = run(GOOD, "--samples", "4", "--config", str(config))
    assert result.returncode == 0, result.stderr
    assert "offset_wide " in result.stdout and "peak_error_mc" not in result.stdout
