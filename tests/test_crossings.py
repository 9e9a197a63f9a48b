"""Judging of the crossing figures on a small values.csv in the form that signoff sim writes."""

import importlib.util
import subprocess
import sys

import pytest

from conftest import ROOT

SCRIPT = ROOT / "benches" / "study" / "crossings" / "crossings.py"
SPEC = importlib.util.spec_from_file_location("crossings", SCRIPT)
crossings = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(crossings)
CrossingError, Row = crossings.CrossingError, crossings.Row

CASES = ROOT / "tests" / "cases" / "crossings"
CONFIG = "tests/cases/crossings/study.toml"
ROWS = "peak_error,width_ratio,supply,compliance,tail,vds_mi1"
WHERE = [(corner, temp, 1.08) for corner in ("sf_low", "sf_high") for temp in (-40.0, 85.0)]


@pytest.fixture
def rows():
    known = crossings.load_rows(CONFIG, ROOT)
    return [known[name] for name in ROWS.split(",")]


def judged(text, rows, **options):
    return crossings.judge(crossings.read_values_text(text, **options), WHERE, rows)


def base():
    return (CASES / "values.csv").read_text()


def replaced(old, new, count=1):
    text = base()
    assert text.count(old) == count, old
    return text.replace(old, new)


def run(tmp_path, text, *options):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return crossings.main([str(path), "--config", CONFIG, "--corners", "sf_low,sf_high",
                           "--temp=-40,85", "--vdd", "1.08", "--rows", ROWS, *options])


def test_rows_come_from_the_config_and_its_include(rows):
    assert [row.name for row in rows] == ROWS.split(",")
    assert rows[0] == Row("peak_error", -10, 10, "%")
    assert rows[3].stretch and not rows[4].stretch


def test_the_case_holds_everywhere(rows, tmp_path, capsys):
    result = judged(base(), rows)
    assert [each.name for each in result] == ["sf_low -40 C 1.08 V", "sf_low 85 C 1.08 V",
                                              "sf_high -40 C 1.08 V", "sf_high 85 C 1.08 V"]
    assert all(not each.misses and not each.broken for each in result)
    assert result[0].shown == {"peak_error": "-1.5918 to 4.2", "width_ratio": "3.003",
                               "supply": "134.0935", "compliance": "-1.731 to 5.076",
                               "tail": "1.7161", "vds_mi1": "149.82 to 160.05"}
    assert run(tmp_path, base()) == 0
    assert "| sf_high 85 C 1.08 V | -1.5918 to 4.2 | 3.003 |" in capsys.readouterr().out


@pytest.mark.parametrize("old, new, miss", [
    ("4.2,", "10.0001,", "peak_error 10.0001"),
    ("-1.5918,", "-10.0001,", "peak_error -10.0001"),
    ("3.003,", "2.9999,", "width_ratio 2.9999"),
    ("134.0935,", "150.0001,", "supply 150.0001"),
    ("1.7161,", "2.0001,", "tail 2.0001"),
])
def test_just_past_each_limit(rows, tmp_path, old, new, miss):
    text = replaced(f"sf_high temp=85.0 vdd=1.08,{old}", f"sf_high temp=85.0 vdd=1.08,{new}")
    result = judged(text, rows)
    assert result[3].misses == [miss]
    assert all(not each.misses for each in result[:3])
    assert run(tmp_path, text) == 1


@pytest.mark.parametrize("old, new", [
    ("4.2,", "10,"), ("-1.5918,", "-10,"), ("3.003,", "3,"), ("134.0935,", "150,"),
    ("1.7161,", "2,")])
def test_at_each_limit_holds(rows, old, new):
    text = replaced(f"sf_high temp=85.0 vdd=1.08,{old}", f"sf_high temp=85.0 vdd=1.08,{new}")
    assert not judged(text, rows)[3].misses


def test_a_stretch_row_prints_but_never_misses(rows):
    text = replaced("sf_low temp=85.0 vdd=1.08,5.076,", "sf_low temp=85.0 vdd=1.08,25,")
    result = judged(text, rows)[1]
    assert result.shown["compliance"] == "-1.731 to 25"
    assert not result.misses


@pytest.mark.parametrize("first, second", [("2.5", "12.5"), ("12.5", "2.5")])
def test_least_and_greatest_in_either_order(first, second):
    two_sided = Row("peak_error", -10, 10)
    assert two_sided.shown([first, second]) == "2.5 to 12.5"
    assert Row("width_ratio", low=3).shown([first, second]) == "2.5"
    assert Row("supply", high=150).shown([first, second]) == "12.5"
    assert Row("vds_mi1").shown([first, second]) == "2.5 to 12.5"


@pytest.mark.parametrize("first, second", [("3.1", "2.9"), ("2.9", "3.1")])
def test_a_miss_is_found_in_either_order(first, second):
    lines = ["row,where,value,unit,netlist",
             f"width_ratio,sf_low temp=-40.0 vdd=1.08,{first},,layout",
             f"width_ratio,sf_low temp=-40.0 vdd=1.08,{second},,layout"]
    found = crossings.read_values_text("\n".join(lines))
    result = crossings.judge(found, WHERE[:1], [Row("width_ratio", low=3)])
    assert result[0].misses == ["width_ratio 2.9"]


def test_a_crossing_without_figures_stopped_working(rows, tmp_path, capsys):
    text = "".join(line + "\n" for line in base().splitlines()
                   if "sf_low temp=85.0" not in line)
    result = judged(text, rows)
    assert result[1].broken == [f"no {row.name}" for row in rows]
    assert run(tmp_path, text) == 1
    assert "FAILED sf_low 85 C 1.08 V: no peak_error" in capsys.readouterr().out


def test_a_row_missing_at_one_crossing(rows):
    text = "".join(line + "\n" for line in base().splitlines()
                   if not line.startswith("tail,sf_high temp=-40.0"))
    result = judged(text, rows)
    assert result[2].broken == ["no tail"]
    assert all(not each.broken for each in result if each is not result[2])


@pytest.mark.parametrize("old, new, says", [
    ("sf_low temp=-40.0 vdd=1.08,4.2,", "sf_low temp=-40.0 vdd=1.08,4.2x,", "holds no number"),
    ("sf_low temp=-40.0 vdd=1.08,4.2,", "sf_low temp=-40.0 vdd=1.08,nan,", "not finite"),
    ("sf_low temp=-40.0 vdd=1.08,4.2,", "sf_low at -40 C,4.2,", "is not 'CORNER temp"),
    ("peak_error,sf_low temp=-40.0 vdd=1.08,4.2,%,layout",
     "peak_error,sf_low temp=-40.0 vdd=1.08,4.2,%", "4 fields"),
    ("row,where,value", "row,place,value", "expected the header"),
    ("sf_low temp=-40.0 vdd=1.08,4.2,%,layout", "sf_low temp=-40.0 vdd=1.08,4.2,%,schematic",
     "from the schematic netlist"),
    ("peak_error,sf_low temp=-40.0 vdd=1.08,4.2,", "peak_error,tt temp=27.0 vdd=1.2,4.2,",
     "not asked for"),
])
def test_garbled_values_fail(rows, tmp_path, capsys, old, new, says):
    text = replaced(old, new)
    with pytest.raises(CrossingError, match=says):
        judged(text, rows)
    assert run(tmp_path, text) == 1
    assert says in capsys.readouterr().err


def test_schematic_values_pass_when_asked_for(rows):
    text = base().replace(",layout", ",schematic")
    assert not judged(text, rows, layout=False)[0].misses


def test_missing_inputs_fail(tmp_path, capsys):
    assert crossings.main([str(tmp_path / "none.csv"), "--config", CONFIG, "--corners",
                           "sf_low", "--temp=-40", "--vdd", "1.08", "--rows", ROWS]) == 1
    assert "no such file" in capsys.readouterr().err
    assert run(tmp_path, "") == 1
    assert "expected the header" in capsys.readouterr().err
    assert run(tmp_path, base(), "--config", "tests/cases/none.toml") == 1
    assert "no such file" in capsys.readouterr().err


def test_unknown_rows_and_broken_configs_fail(tmp_path, capsys):
    path = tmp_path / "values.csv"
    path.write_text(base())
    assert crossings.main([str(path), "--config", CONFIG, "--corners", "sf_low",
                           "--temp=-40", "--vdd", "1.08", "--rows", "peak_error,slew"]) == 1
    assert "has no row slew" in capsys.readouterr().err

    twice = tmp_path / "twice.toml"
    twice.write_text('include = "tests/cases/crossings/limits.toml"\n'
                     '[[spec]]\nname = "supply"\nfigure = "dc.supply_na"\nmax = 150\n')
    with pytest.raises(CrossingError, match="row supply is written twice"):
        crossings.load_rows(twice, ROOT)
    twice.write_text("[[spec]\n")
    with pytest.raises(CrossingError, match="twice.toml"):
        crossings.load_rows(twice, ROOT)


@pytest.mark.parametrize("text, status, says", [
    (None, 0, "4 crossings, 0 with a miss"),
    ("", 1, "expected the header"),
])
def test_the_script_runs_from_the_project_root(tmp_path, text, status, says):
    path = tmp_path / "values.csv"
    path.write_text(base() if text is None else text)
    run = subprocess.run([sys.executable, str(SCRIPT), str(path), "--config", CONFIG,
                          "--corners", "sf_low,sf_high", "--temp=-40,85", "--vdd", "1.08",
                          "--rows", ROWS], cwd=ROOT, capture_output=True, text=True,
                         timeout=60)
    assert run.returncode == status
    assert says in run.stdout + run.stderr
