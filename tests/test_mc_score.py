"""Monte Carlo score study on three hand-written samples, and the ways a run can be broken."""

import importlib.util
import shutil
import subprocess
import sys

import pytest

from conftest import ROOT

SCRIPT = ROOT / "benches" / "study" / "mc_score.py"
SPEC = importlib.util.spec_from_file_location("mc_score", SCRIPT)
score = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(score)

GOOD = ROOT / "tests" / "cases" / "mc_score" / "good.spec"


def run(spec, *options):
    return subprocess.run([sys.executable, str(SCRIPT), str(spec), *options],
                          capture_output=True, text=True, timeout=60)


def edit(path, old, new):
    text = path.read_text()
    assert old in text, f"{old!r} not in {path}"
    path.write_text(text.replace(old, new))


@pytest.fixture
def spec(tmp_path):
    return shutil.copytree(GOOD, tmp_path / "run.spec")


def test_spread_by_hand():
    figures, _ = score.collect(GOOD, 1, 3)

    # 1, 3, 5 and 10, -2, 4 and 0.5, -1, 2 give sigma 2, 6 and 1.5 over n - 1
    assert score.spread(figures["centre_offset_wide_mv"]) == pytest.approx((3, 2, -3, 9))
    assert score.spread(figures["peak_error_pct"]) == pytest.approx((4, 6, -14, 22))
    assert score.spread(figures["centre_offset_narrow_mv"]) == pytest.approx((0.5, 1.5, -4, 5))


def test_extremes_in_both_orders():
    figures, loop = score.collect(GOOD, 1, 3)

    assert score.extremes(figures["centre_offset_wide_mv"]) == (1, 3)
    assert score.extremes(figures["peak_error_pct"]) == (2, 1)
    assert score.extremes(loop["loop_wide_v"]) == (2, 1)
    assert score.extremes(loop["loop_narrow_v"]) == (1, 3)


def test_report_of_a_good_run():
    result = run(GOOD, "--first", "1", "--last", "3")
    assert result.returncode == 0, result.stderr
    assert "sigma over n - 1" in result.stdout.splitlines()[0]
    assert "0.3 (2)" in result.stdout and "0.38 (3)" in result.stdout


def test_run_without_loop_lines(spec):
    for sample in (1, 2, 3):
        (spec / "mc" / f"tt_sample_{sample}" / "run.log").write_text("Circuit: mc testbench\n")

    result = run(spec, "--last", "3")
    assert result.returncode == 0, result.stderr
    assert "loop_wide_v" not in result.stdout


BROKEN = {
    "missing sample": (lambda mc: shutil.rmtree(mc / "tt_sample_2"),
                       "tt_sample_2: missing sample folder"),
    "missing post.log": (lambda mc: (mc / "tt_sample_3" / "post.log").unlink(),
                         "tt_sample_3/post.log: missing"),
    "garbled line": (lambda mc: edit(mc / "tt_sample_2" / "post.log", "= -1.0", "= -1.0e"),
                     "tt_sample_2/post.log:2: unparsed line"),
    "figure missing": (lambda mc: edit(mc / "tt_sample_3" / "post.log", "peak_error_pct = 4\n", ""),
                       "tt_sample_3/post.log: peak_error_pct missing"),
    "loop lines in some samples": (
        lambda mc: (mc / "tt_sample_1" / "run.log").write_text("Circuit: mc testbench\n"),
        "tt_sample_1/run.log: loop_wide_v missing"),
    "garbled loop line": (lambda mc: edit(mc / "tt_sample_3" / "run.log", "= 0.38", "= nan"),
                          "tt_sample_3/run.log:5: unparsed line"),
}


@pytest.mark.parametrize("case", BROKEN)
def test_broken_run_fails(spec, case):
    change, message = BROKEN[case]
    change(spec / "mc")

    result = run(spec, "--last", "3")
    assert result.returncode != 0
    assert message in result.stderr
    assert result.stdout == ""


def test_sample_past_the_run_fails():
    result = run(GOOD, "--first", "2", "--last", "4")
    assert result.returncode != 0
    assert "tt_sample_4: missing sample folder" in result.stderr
