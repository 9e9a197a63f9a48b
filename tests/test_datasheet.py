"""Datasheet generator and its check, on the small hand-made run in tests/cases/datasheet."""

import contextlib
import filecmp
import importlib.util
import io
import re
import shutil

import pytest

from conftest import ROOT
from hohgrid import margins, measure
from hohgrid.views import datasheet
from hohgrid.views.datasheet import (DatasheetError, compare, largest_overshoot, largest_size,
                                     parse_where, summarise, tables_of, tightest, where_text)

CASE = ROOT / "tests" / "cases" / "datasheet"
CONFIG = "tests/cases/datasheet/similarity.toml"
PICTURES = ["symbol.png", "io_vin_typical.png", "io_vin_worst.png", "width_ib.png",
            "peak_temperature.png", "step.png", "mismatch.png"]

SPEC = importlib.util.spec_from_file_location("make_case", CASE / "make_case.py")
make_case = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(make_case)


@pytest.fixture
def run(tmp_path):
    return shutil.copytree(CASE / "run", tmp_path / "run")


def generate(run, out, *options):
    return datasheet.main([str(run), "--config", CONFIG, "--out", str(out), *options])


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    """The datasheet of the case, written once, and what the generator printed."""
    out = tmp_path_factory.mktemp("datasheet") / "sheet"
    printed = io.StringIO()
    with pytest.MonkeyPatch.context() as patch, contextlib.redirect_stdout(printed):
        patch.chdir(ROOT)
        assert generate(CASE / "run", out) == 0
    return out, (out / "similarity.md").read_text(), printed.getvalue()


@pytest.fixture
def sheet(written, tmp_path, monkeypatch):
    """A copy of the written datasheet, for the tests that change it."""
    monkeypatch.chdir(ROOT)
    out = shutil.copytree(written[0], tmp_path / "sheet")
    return out, written[1], written[2]


def fails(run, tmp_path, capsys, *options):
    code = generate(run, tmp_path / "sheet", *options)
    error = capsys.readouterr().err
    assert code == 1, error
    return error


def rows_of(text, kind):
    """Cells by column of every row of the tables whose first column is kind."""
    found = {}
    for table in tables_of(text):
        if table["header"][0] == kind:
            for row in table["rows"]:
                found[row[0]] = dict(zip(table["header"], row))
    return found


def section(text, title):
    return text.split(f"## {title}\n")[1].split("\n## ")[0]


def edit(path, old, new):
    text = path.read_text()
    assert old in text, f"{old!r} not in {path.name}"
    path.write_text(text.replace(old, new, 1))


# the rows, by hand from values.csv

@pytest.mark.parametrize("name, least, greatest, worst, at, margin, relative, status", [
    ("peak_error", "-3 %", "4.5 %", "4.5 %", "sf", "5.5 %", "55 %", "met"),
    ("width_ratio", "3.01", "3.2", "3.01", "sf", "0.01", "0.33 %", "met"),
    ("supply", "130 nA", "141 nA", "141 nA", "sf", "9 nA", "6 %", "met"),
    ("offset_wide", "-5.4772 mV", "5.4772 mV", "5.4772 mV", "tt, 3 sigma of 4 samples",
     "9.523 mV", "63 %", "met"),
    ("area", "2455.1 um2", "2455.1 um2", "2455.1 um2", "the bounding box of similarity",
     "44.86 um2", "1.8 %", "met"),
    ("peak_error_mc", "-27.386 %", "27.386 %", "27.386 %", "tt, 3 sigma of 4 samples",
     "-17.39 %", "-170 %", "stretch, missed"),
    ("square_error", "", "", "", "", "", "", "not measured"),
    ("tail", "0.5 %", "2.2 %", "2.2 %", "sf", "-0.2 %", "-10 %", "missed"),
    ("width_drift", "-7.5 %", "6 %", "-7.5 %", "tt", "", "", "stretch, no limit"),
    ("overshoot", "2 %", "6.5 %", "6.5 %", "sf", "3.5 %", "35 %", "met"),
    ("settling", "0.05 ms", "0.2 ms", "0.2 ms", "sf", "0.8 ms", "80 %", "met"),
    ("glitch", "12 %", "20 %", "20 %", "sf", "", "", "stretch, no limit")])
def test_each_row_by_hand(written, name, least, greatest, worst, at, margin, relative, status):
    row = rows_of(written[1], "row")[name]
    assert (row["least"], row["greatest"], row["worst"], row["at"], row["least margin"],
            row["margin over the limit"], row["status"]) == (
        least, greatest, worst, at, margin, relative, status)


def test_rows_land_in_the_table_of_their_file(written):
    text = written[1]
    specification = rows_of(section(text, "Rows of the specification"), "row")
    project = rows_of(section(text, "Rows of the project"), "row")
    assert list(specification) == ["peak_error", "width_ratio", "supply", "offset_wide",
                                   "offset_narrow", "area", "square_error", "peak_error_mc"]
    assert list(project) == ["tail", "width_drift", "overshoot", "settling", "glitch"]
    assert specification["width_ratio"]["limit"] == "at least 3"
    assert specification["peak_error"]["limit"] == "-10 % to 10 %"
    assert project["glitch"]["limit"] == "none"


def test_ports_by_hand(written):
    ports = rows_of(written[1], "port")
    assert {name: port["range"] for name, port in ports.items()} == {
        "VDD": "1.08 V to 1.2 V", "VSS": "0 V", "INP": "INN - 200 mV to INN + 200 mV",
        "INN": "0.46 V to 0.70 V", "IB": "12.5 nA to 40 nA (m = 1.25 to 4) at Ix 10 nA",
        "IX": "10 nA", "IOUT": "0.35 V to VDD", "temperature": "-40 C to 27 C"}
    assert "from -230 mV to +230 mV" in ports["INP"]["from"]
    assert "from 10 nA to 12 nA" in ports["IX"]["from"]
    assert "low at 0.46 V, high at 0.70 V" in ports["INN"]["from"]
    assert "and at 0.35 V and VDD" in ports["IOUT"]["from"]
    assert "keeps Ib with its output less than 0.1 V below VDD" in ports["IB"]["kind"]
    assert "keeps Ix with its output less than 0.1 V below VDD" in ports["IX"]["kind"]
    assert "the width ratio then misses 3:1" in section(written[1], "Ports")
    assert [port["direction"] for port in ports.values()] == [
        "inout", "inout", "in", "in", "in", "in", "out", ""]


def test_typical_curves_against_the_relation(written):
    typical = rows_of(written[1], "setting")
    assert list(typical) == ["wide", "middle", "narrow"]
    assert [row["m"] for row in typical.values()] == ["1.25", "2", "4"]
    assert {row["peak"] for row in typical.values()} == {"10 nA"}
    assert {row["centre"] for row in typical.values()} == {"0.00 mV"}

    # the tables are the relation with kappa 0.7, sampled every 5 mV over the crossings
    width = float(typical["wide"]["half-maximum width"].split()[0])
    relation = 1e3 * 4 * make_case.VT / 0.7 * make_case.math.atanh(1 / (1.25 * 2 ** 0.5))
    assert width == pytest.approx(relation, rel=1e-3)


def test_worst_corner_and_step_of_the_plots(written):
    text = written[1]
    # tail is missed, so it is the dc row with the least margin
    assert "The second plot is at sf, -40 C, 1.08 V, where tail lies nearest its limit" in text
    assert "the Ix step at 1.8 ms at sf, -40 C, 1.08 V, the worst corner of the overshoot" in text
    assert "The histograms hold the 4 samples of the mc bench at tt" in text


def test_first_line_plots_and_run(written):
    out, text, _ = written
    first = text.splitlines()[0]
    assert first.startswith(f"Generated by `python -m hohgrid.views.datasheet ")
    assert "Do not edit it" in first
    for name in PICTURES:
        assert (out / name).read_bytes()[:8] == b"\x89PNG\r\n\x1a\n", name
        assert f"({name})" in text
    assert "similarity_floorplan.png" in text
    assert re.search(r"at commit `[0-9a-f]{40}`", text)
    assert "left no report.json" in text
    pending = [line.split()[0] for line in (ROOT / "signoff" / "pending").read_text().splitlines()
               if line.strip() and not line.startswith("#")]
    items = [line.split("|")[1].strip().strip("`") for line in
             section(text, "Open items").splitlines()[4:] if line.startswith("| `")]
    assert items == pending


def test_a_progress_line_per_part(written):
    lines = written[2].splitlines()
    assert len(lines) == 11
    for done, line in enumerate(lines, start=1):
        assert re.match(rf"datasheet: {done} of 11 parts, \d+\.\d s \(", line), line


# the check

def test_check_passes_on_its_own_output(sheet, run, capsys):
    out = sheet[0]
    assert generate(run, out, "--check") == 0
    printed = capsys.readouterr().out.splitlines()
    assert printed[-1].startswith("datasheet: the ")
    assert "agree with" in printed[-1]
    assert [line.split(",")[0] for line in printed[:-1]] == [
        f"datasheet: {done} of 4 parts" for done in range(1, 5)]


def test_check_ignores_commit_and_date(sheet, run, capsys):
    out = sheet[0]
    path = out / "similarity.md"
    text = re.sub(r"commit `[0-9a-f]{40}`", "commit `" + "0" * 40 + "`", path.read_text())
    path.write_text(re.sub(r"\d{4}-\d\d-\d\d \d\d:\d\d UTC", "2000-01-01 00:00 UTC", text))
    assert generate(run, out, "--check") == 0


@pytest.mark.parametrize("old, new, named", [
    ("| 3.01 | 3.2 | 3.01 |", "| 3.02 | 3.2 | 3.01 |", "row width_ratio, least"),
    ("| 0.46 V to 0.70 V |", "| 0.45 V to 0.70 V |", "port INN, range"),
    ("| 54.43 mV |", "| 54.44 mV |", "setting middle, half-maximum width"),
    ("| -0.2 % | -10 % | missed |", "| -0.2 % | -10 % | met |", "row tail, status")])
def test_check_names_the_figure_that_differs(sheet, run, tmp_path, capsys, old, new, named):
    edit(sheet[0] / "similarity.md", old, new)
    error = fails(run, tmp_path, capsys, "--check")
    assert named in error


def test_check_fails_on_a_row_missing_from_the_datasheet(sheet, run, tmp_path, capsys):
    path = sheet[0] / "similarity.md"
    path.write_text("".join(line for line in path.read_text().splitlines(keepends=True)
                            if not line.startswith("| supply |")))
    assert "row supply: not in the datasheet" in fails(run, tmp_path, capsys, "--check")


def test_check_fails_on_a_row_the_run_does_not_give(sheet, run, tmp_path, capsys):
    path = sheet[0] / "similarity.md"
    [area] = [line for line in path.read_text().splitlines() if line.startswith("| area |")]
    edit(path, area, area + "\n" + area.replace("| area |", "| extra |"))
    assert "row extra: in the datasheet, not in the run" in fails(run, tmp_path, capsys,
                                                                   "--check")


def test_check_without_a_datasheet_fails(run, tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    assert "similarity.md: no such file" in fails(run, tmp_path, capsys, "--check")


def test_check_fails_on_a_changed_run(sheet, run, tmp_path, capsys):
    edit(run / "spec" / "values.csv", "width_ratio,sf,3.01", "width_ratio,sf,3.02")
    edit(run / "spec" / "table.md", "| 3.01 |  | sf | 3.01 |", "| 3.02 |  | sf | 3.02 |")
    error = fails(run, tmp_path, capsys, "--check")
    assert "row width_ratio, least: the datasheet gives '3.01', the run '3.02'" in error


# missing and garbled inputs, which fail in both modes

@pytest.mark.parametrize("check", [False, True])
@pytest.mark.parametrize("path, named", [
    ("spec/values.csv", "values.csv: no such file"),
    ("spec/table.md", "table.md: no such file"),
    ("spec/dc/sf/high_narrow.txt", "high_narrow.txt: no such file"),
    ("spec/dc/sf/nominal_middle.txt", "nominal_middle.txt: no such file"),
    ("spec/dc/tt/run.sp", "run.sp: no such file"),
    ("spec/dc/sf/cells.spice", "cells.spice: no such file"),
    ("spec/step/tt/step.txt", "step.txt: no such file"),
    ("spec/dc/sf", "no run at sf, -40 C, 1.08 V")])
def test_a_missing_table_fails(sheet, run, tmp_path, capsys, check, path, named):
    target = run / path
    shutil.rmtree(target) if target.is_dir() else target.unlink()
    error = fails(run, tmp_path, capsys, *(["--check"] if check else []))
    assert named in error


def test_a_missing_mismatch_sample_fails(run, tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    shutil.rmtree(run / "spec" / "mc" / "tt_sample_4")
    assert "samples 1 to 3 (3), the rows ask for 1 to 4" in fails(run, tmp_path, capsys)


def test_samples_that_do_not_give_the_row_fail(run, tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    edit(run / "spec" / "values.csv", "offset_wide,\"tt, 3sigma of 4 samples\",5.4772255",
         "offset_wide,\"tt, 3sigma of 4 samples\",5.4872255")
    edit(run / "spec" / "table.md", "| -5.4772 | 5.4772 | met |", "| -5.4772 | 5.4872 | met |")
    assert "give offset_wide -5.47723 to 5.47723, values.csv -5.47723, 5.48723" in fails(
        run, tmp_path, capsys)


@pytest.mark.parametrize("row, about", [
    ("width_ratio", "half-maximum width at the widest over the narrowest Ib setting"),
    ("square_error", "strong-inversion output against the best-fit parabola")])
def test_a_row_missing_from_table_md_fails(run, tmp_path, monkeypatch, capsys, row, about):
    monkeypatch.chdir(ROOT)
    path = run / "spec" / "table.md"
    path.write_text("".join(line for line in path.read_text().splitlines(keepends=True)
                            if about not in line))
    assert f"no line for row {row}" in fails(run, tmp_path, capsys, "--check")


def test_a_binding_row_without_values_fails(run, tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    path = run / "spec" / "values.csv"
    path.write_text("".join(line for line in path.read_text().splitlines(keepends=True)
                            if not line.startswith("supply,")))
    assert "row supply has no values in the table" in fails(run, tmp_path, capsys, "--check")


@pytest.mark.parametrize("old, new, named", [
    ("width_ratio,sf,3.01,,layout", "width_ratio,sf,3.0x1,,layout", "is not a number"),
    ("width_ratio,sf,3.01,,layout", "width_ratio,sf,3.01,layout", "4 fields, expected 5"),
    ("row,where,value,unit,netlist", "row,where,value", "header"),
    ("width_ratio,sf,3.01,,layout", "width_ratio,sf,3.01,,schematic",
     "run on the schematic netlist"),
    ("width_ratio,sf,3.01,,layout", "width_ratio,sf,3.01,,layout\nnoise,sf,1,,layout",
     "rows that tests/cases/datasheet/similarity.toml does not: noise")])
def test_a_garbled_values_csv_fails(run, tmp_path, monkeypatch, capsys, old, new, named):
    monkeypatch.chdir(ROOT)
    edit(run / "spec" / "values.csv", old, new)
    assert named in fails(run, tmp_path, capsys, "--check")


@pytest.mark.parametrize("old, new, named", [
    ("| 3.01 |  | sf | 3.01 | 3.2 | met |", "| 3.01 |  | sf | 3.01 | 3.2 |",
     "7 cells, expected 8"),
    ("| 3.01 |  | sf | 3.01 | 3.2 | met |", "| 3.01 |  | sf | 3.01 | 3.3 | met |",
     "row width_ratio has Greatest 3.3, values.csv gives 3.2"),
    ("| 3.01 |  | sf | 3.01 | 3.2 | met |", "| 3.01 |  | sf | 3.01 | 3.2 | missed |",
     "row width_ratio is 'missed' there, 'met' by values.csv"),
    ("| Row | Limit |", "| Name | Limit |", "header")])
def test_a_garbled_table_md_fails(run, tmp_path, monkeypatch, capsys, old, new, named):
    monkeypatch.chdir(ROOT)
    edit(run / "spec" / "table.md", old, new)
    assert named in fails(run, tmp_path, capsys, "--check")


@pytest.mark.parametrize("paths, old, new, named", [
    (["dc/tt/nominal_middle.txt"], " 1.0000000000e+00", " 1.0000000000x+00", "not a number"),
    (["mc/tt_sample_2/mc_wide.txt"], "vin", "vim", "no column 'vin'"),
    (["dc/sf/run.sp", "dc/tt/run.sp"], "alter vinn dc = 0.46", "alter vinn dc = low",
     "'low' is not a number"),
    (["dc/tt/run.sp"], ".temp 27", ".temp 85", "ran at 85 C and 1.2 V, its folder names 27 C"),
    (["dc/tt/run.sp"], "alter vout dc = 0.35", "alter vout dc = 0.36", "another deck than"),
    (["dc/sf/run.sp", "dc/tt/run.sp"], "Vout iout 0 0.6\n", "",
     "0 sources drive IOUT, expected one")])
def test_a_garbled_run_fails(run, tmp_path, monkeypatch, capsys, paths, old, new, named):
    monkeypatch.chdir(ROOT)
    for path in paths:
        edit(run / "spec" / path, old, new)
    assert named in fails(run, tmp_path, capsys)


def test_the_report_gives_its_verdict(run, tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    (run / "report.json").write_text('{"version": "1.6c", "verdict": "OPEN"}')
    assert generate(run, tmp_path / "sheet") == 0
    text = (tmp_path / "sheet" / "similarity.md").read_text()
    assert "Its report (signoff 1.6c) was written at" in text
    assert "gives the verdict OPEN." in text


def test_a_garbled_report_fails(run, tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    (run / "report.json").write_text('{"version": "1.6c", "verdi')
    assert "report.json: no verdict and version" in fails(run, tmp_path, capsys)


def test_a_missing_configuration_fails(run, tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    code = datasheet.main([str(run), "--config", "tests/cases/datasheet/nokit.toml", "--out",
                           str(tmp_path / "sheet")])
    assert code == 1
    assert "nokit.toml: no such file" in capsys.readouterr().err


# worst, least and greatest of unequal values, in both orders

BOTH = margins.Row("peak_error", -10.0, 10.0, "%", False, "limits")
NONE = margins.Row("drift", None, None, "%", True, "limits")


class Rows:
    """A configuration with the two rows above."""
    include = None
    path = "limits.toml"
    rows = {"peak_error": BOTH, "drift": NONE}
    specs = {"peak_error": {"figure": "dc.peak_error_pct", "about": "peak"},
             "drift": {"figure": "dc.drift_pct", "about": "drift"}}


@pytest.mark.parametrize("value, status", [(10.0, "met"), (10.001, "missed"), (-10.0, "met"),
                                           (-10.001, "missed")])
def test_a_value_just_past_the_limit_is_missed(value, status):
    summary = summarise(Rows, "peak_error", [(0.0, "tt"), (value, "sf")])
    assert (summary.status, summary.where) == (status, "sf")
    assert summary.margin == pytest.approx(10 - abs(value))


@pytest.mark.parametrize("values", [[(-3.0, "cold"), (4.5, "hot")],
                                    [(4.5, "hot"), (-3.0, "cold")]])
def test_two_sided_row_in_either_order(values):
    summary = summarise(Rows, "peak_error", values)
    assert (summary.least, summary.greatest) == (-3.0, 4.5)
    assert (summary.worst, summary.where) == (4.5, "hot")
    assert summary.margin == pytest.approx(5.5)


@pytest.mark.parametrize("values", [[(-4.5, "cold"), (3.0, "hot")],
                                    [(3.0, "hot"), (-4.5, "cold")]])
def test_two_sided_row_nearer_its_lower_bound_in_either_order(values):
    summary = summarise(Rows, "peak_error", values)
    assert (summary.worst, summary.where) == (-4.5, "cold")
    assert summary.margin == pytest.approx(5.5)


@pytest.mark.parametrize("values", [[(-7.5, "tt"), (6.0, "sf")], [(6.0, "sf"), (-7.5, "tt")],
                                    [(7.5, "tt"), (-6.0, "sf")], [(-6.0, "sf"), (7.5, "tt")]])
def test_row_without_limit_takes_the_largest_size_in_either_order(values):
    value, where = largest_size(values)
    assert (abs(value), where) == (7.5, "tt")
    summary = summarise(Rows, "drift", values)
    assert (summary.worst, summary.margin, summary.status) == (value, None,
                                                               "stretch, no limit")


def make_summary(name, relative, bench="dc", stretch=False):
    row = margins.Row(name, 0.0 if relative is None else 1.0, None, "", stretch, "limits")
    summary = datasheet.Summary(name, "", "specification", row, f"{bench}.{name}", [])
    summary.relative = relative
    return summary


@pytest.mark.parametrize("order", [1, -1])
def test_tightest_row_in_either_order(order):
    summaries = [make_summary("width_ratio", 0.13), make_summary("supply", 9.7),
                 make_summary("settling", 0.01, bench="step"),
                 make_summary("compliance", 0.001, stretch=True)][::order]
    assert tightest(summaries, "dc").name == "width_ratio"


def test_tightest_without_a_bounded_row_fails():
    with pytest.raises(DatasheetError, match="no bounded row of the dc bench"):
        tightest([make_summary("settling", 0.01, bench="step")], "dc")


@pytest.mark.parametrize("up, down, start", [(0.6, 0.3, 1.8e-3), (0.3, 0.6, 3.4e-3)])
def test_largest_overshoot_in_either_order(tmp_path, up, down, start):
    path = tmp_path / "step.txt"
    make_case.table(path, ("time", "io", "ib", "ix", "vin"), make_case.step_rows(up, down))
    table = measure.read_wrdata(path)
    edge, found, _ = largest_overshoot(table)

    # the step that rings at 0.6 is picked, the first or the second, and its edge is the
    # last sample before Ix moves
    assert edge.drive == "ix"
    assert table.column("time")[edge.start] == pytest.approx(start, abs=25e-6)
    assert found == pytest.approx(5.78, abs=0.01)
    assert found == max(measure.step_figures(table)["overshoot_pct"])


# places and the table parser

@pytest.mark.parametrize("where, words, place", [
    ("fs temp=85 vdd=1.32", "fs, 85 C, 1.32 V", ("fs", 85.0, 1.32)),
    ("sf_low temp=-40.0 vdd=1.08", "sf_low, -40 C, 1.08 V", ("sf_low", -40.0, 1.08)),
    ("tt vdd=1.08", "tt, 1.08 V", ("tt", None, 1.08)),
    ("sf", "sf", ("sf", None, None)),
    ("tt, 3sigma of 40 samples", "tt, 3 sigma of 40 samples", None),
    ("the bounding box of similarity", "the bounding box of similarity", None)])
def test_places_in_words(where, words, place):
    assert where_text(where) == words
    assert parse_where(where) == place


def test_escaped_pipes_stay_in_their_cell():
    text = ("| row | what it is | limit | least | greatest | worst | at | least margin | "
            "margin over the limit | status |\n|---|---|---|---|---|---|---|---|---|---|\n"
            r"| model_error | largest \|Io\| over Ix | none | 1 % | 2 % | 2 % | tt |  |  | met |")
    [table] = tables_of(text)
    assert table["rows"][0][1] == "largest |Io| over Ix"
    assert compare(text, text) is None


def test_committed_case_is_what_its_generator_writes(tmp_path):
    make_case.main([str(tmp_path / "spec")])
    comparison = filecmp.dircmp(tmp_path / "spec", CASE / "run" / "spec",
                                ignore=["table.md", "values.csv"])
    stack = [comparison]
    while stack:
        found = stack.pop()
        assert not found.left_only and not found.right_only, found.report()
        _, mismatch, errors = filecmp.cmpfiles(found.left, found.right, found.common_files,
                                               shallow=False)
        assert not mismatch and not errors, (found.left, mismatch, errors)
        stack.extend(found.subdirs.values())
