"""Offset of the pair bench from its wrdata sweep, on written and on ngspice-made tables."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from hohgrid.measure import MeasureError, main, offset, read_wrdata

ROOT = Path(__file__).resolve().parents[1]
NAMES = ("v-sweep", "i(vda)", "i(vdb)")
STEP = 2e-3
# the grid is shifted by 0.7 mV so that +-5 mV falls off the points and off the step centres
GRID = [-49.3e-3 + STEP * index for index in range(50)]
TOLERANCE_MV = 0.01 * STEP * 1e3
FIGURE = re.compile(r"^offset_mv = (\S+)$")


def square_law(vin, vos, tail=20e-6, k=2e-3):
    x = vin - vos
    split = 0.5 * k * x * math.sqrt(4 * tail / k - x * x)
    return (tail + split) / 2, (tail - split) / 2


def subthreshold(vin, vos, tail=20e-6, n=1.3, vt=0.02585):
    split = tail * math.tanh((vin - vos) / (2 * n * vt))
    return (tail + split) / 2, (tail - split) / 2


def currents(pair, vos, grid=GRID):
    ida, idb = zip(*(pair(vin, vos) for vin in grid))
    return list(ida), list(idb)


def table(columns, names=NAMES, digits=8):
    # the layout ngspice uses: names left-aligned in fields of digits + 7, each value then a space
    width = digits + 7
    lines = ["".join(f" {name:<{width}}" for name in names)]
    for row in zip(*columns):
        lines.append("".join(f"{value: .{digits}e} " for value in row))
    return "\n".join(lines) + "\n"


def write_pair(path, vos, pair=square_law, grid=GRID):
    path.write_text(table([grid, *currents(pair, vos, grid)]))
    return path


def measured(path):
    sweep = read_wrdata(path)
    return offset(*(sweep.column(name) for name in NAMES))


# offset size and sign

@pytest.mark.parametrize("vos", [5e-3, -5e-3])
def test_known_offset_is_measured_with_its_sign(tmp_path, vos):
    value = measured(write_pair(tmp_path / "pair_sweep.txt", vos))
    assert value == pytest.approx(vos * 1e3, abs=TOLERANCE_MV)


def test_swapped_sides_and_falling_sweep_give_the_same_offset(tmp_path):
    ida, idb = currents(square_law, 5e-3)
    path = tmp_path / "pair_sweep.txt"
    path.write_text(table([GRID, idb, ida], names=("v-sweep", "i(vdb)", "i(vda)")))
    assert measured(path) == pytest.approx(5, abs=TOLERANCE_MV)
    path.write_text(table([GRID[::-1], ida[::-1], idb[::-1]]))
    assert measured(path) == pytest.approx(5, abs=TOLERANCE_MV)


def test_tanh_pair_offset_matches_its_vos(tmp_path):
    vos = 3.217e-3
    value = measured(write_pair(tmp_path / "pair_sweep.txt", vos, pair=subthreshold))
    assert value == pytest.approx(vos * 1e3, abs=1e-3)


# sweep ends

@pytest.mark.parametrize("vos", [GRID[0] + 0.05 * STEP, GRID[-1] - 0.05 * STEP])
def test_crossing_just_inside_an_end_step_is_found(tmp_path, vos):
    value = measured(write_pair(tmp_path / "pair_sweep.txt", vos))
    assert value == pytest.approx(vos * 1e3, abs=TOLERANCE_MV)


@pytest.mark.parametrize("vos", [GRID[0] - 0.05 * STEP, GRID[-1] + 0.05 * STEP])
def test_crossing_just_outside_the_sweep_fails(tmp_path, vos):
    with pytest.raises(MeasureError, match="no crossing"):
        measured(write_pair(tmp_path / "pair_sweep.txt", vos))


# exact zeros

@pytest.mark.parametrize("ida, expected", [
    ([1e-6, 2e-6, 3e-6], 0.0),
    ([2e-6, 3e-6, 4e-6], -1.0),
    ([0.0, 1e-6, 2e-6], 1.0),
])
def test_exact_balance_at_a_point_is_the_crossing(ida, expected):
    assert offset([-1e-3, 0.0, 1e-3], ida, [2e-6] * 3) == expected


def test_two_balanced_points_fail():
    with pytest.raises(MeasureError, match="2 crossings"):
        offset([-1e-3, 0.0, 1e-3, 2e-3], [1e-6, 2e-6, 2e-6, 3e-6], [2e-6] * 4)


# no crossing, or too many

@pytest.mark.parametrize("shift", [1e-6, -1e-6])
def test_no_crossing_fails(shift):
    ida = [10e-6 + shift + 1e-9 * index for index in range(len(GRID))]
    with pytest.raises(MeasureError, match="no crossing"):
        offset(GRID, ida, [10e-6] * len(GRID))


def test_two_crossings_fail():
    ida = [10e-6 + 0.1 * (vin + 0.01) * (vin - 0.02) for vin in GRID]
    with pytest.raises(MeasureError, match="2 crossings"):
        offset(GRID, ida, [10e-6] * len(GRID))


def test_dead_bench_with_equal_currents_fails():
    with pytest.raises(MeasureError, match="50 crossings"):
        offset(GRID, [0.0] * len(GRID), [0.0] * len(GRID))


# garbled tables

def edit_line(number, change):
    def edit(lines):
        lines[number - 1] = change(lines[number - 1])
        return lines
    return edit


def replace_field(position, text):
    def change(line):
        fields = line.split()
        fields[position - 1] = text
        return " ".join(fields)
    return change


def swap_lines(first, second):
    def edit(lines):
        lines[first - 1], lines[second - 1] = lines[second - 1], lines[first - 1]
        return lines
    return edit


GARBLED = {
    "word": (edit_line(5, replace_field(2, "abc")), 5),
    "nan": (edit_line(7, replace_field(3, "nan")), 7),
    "hex": (edit_line(8, replace_field(1, "0x10")), 8),
    "short row": (edit_line(10, lambda line: " ".join(line.split()[:2])), 10),
    "long row": (edit_line(10, lambda line: line + " 1.0e-06"), 10),
    "blank line": (lambda lines: lines[:20] + [""] + lines[20:], 21),
    "two names": (edit_line(1, lambda line: " v-sweep i(vda)"), 2),
    "no header": (lambda lines: lines[1:], 1),
    "no single scale": (lambda lines: [" v-sweep i(vda) v-sweep i(vdb)"]
                        + [f"{line.split()[0]} {line}" for line in lines[1:]], 1),
    "blank header": (edit_line(1, lambda line: "   "), 1),
    "second header": (lambda lines: lines[:30] + lines[:1] + lines[30:], 31),
    "swapped rows": (swap_lines(30, 31), 31),
    "repeated row": (lambda lines: lines[:30] + lines[29:30] + lines[30:], 31),
    "one point": (lambda lines: lines[:2], 2),
    "header only": (lambda lines: lines[:1], 1),
    "non-ascii": (edit_line(1, lambda line: line.replace("i(vda)", "i(vd\u00b5)")), 1),
}


@pytest.mark.parametrize("case", GARBLED)
def test_garbled_table_fails_at_its_line(tmp_path, case):
    edit, line = GARBLED[case]
    path = write_pair(tmp_path / "pair_sweep.txt", 5e-3)
    lines = edit(path.read_text().splitlines())
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError) as error:
        read_wrdata(path)
    assert str(error.value).startswith(f"{path}:{line}: ")


def test_cut_short_table_fails(tmp_path):
    path = write_pair(tmp_path / "pair_sweep.txt", 5e-3)
    path.write_text(path.read_text()[:-20])
    with pytest.raises(MeasureError, match=re.escape(f"{path}:51: last line has no line end")):
        read_wrdata(path)


def test_empty_table_fails(tmp_path):
    path = tmp_path / "pair_sweep.txt"
    path.write_text("")
    with pytest.raises(MeasureError, match=re.escape(f"{path}:1: empty file")):
        read_wrdata(path)


def test_missing_table_fails(tmp_path):
    path = tmp_path / "pair_sweep.txt"
    with pytest.raises(MeasureError, match=re.escape(f"{path}: no such file")):
        read_wrdata(path)


def test_unknown_column_fails(tmp_path):
    path = write_pair(tmp_path / "pair_sweep.txt", 5e-3)
    with pytest.raises(MeasureError, match=re.escape(f"{path}:1: no column 'i(vdc)'")):
        read_wrdata(path).column("i(vdc)")


# command line

def run_main(capsys, *argv):
    code = main(["offset", *argv])
    out, err = capsys.readouterr()
    return code, out, err


def figure(out):
    match = FIGURE.fullmatch(out.rstrip("\n"))
    assert match, out
    return float(match.group(1))


def test_main_prints_the_offset(tmp_path, capsys):
    path = write_pair(tmp_path / "pair_sweep.txt", -5e-3)
    code, out, err = run_main(capsys, str(path))
    assert (code, err) == (0, "")
    assert figure(out) == pytest.approx(-5, abs=TOLERANCE_MV)


def test_main_reads_relative_names_in_the_run_folder(tmp_path, capsys, monkeypatch):
    run = tmp_path / "run"
    run.mkdir()
    write_pair(run / "pair_sweep.txt", 5e-3)
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(run))
    code, out, err = run_main(capsys, "pair_sweep.txt")
    assert (code, err) == (0, "")
    assert figure(out) == pytest.approx(5, abs=TOLERANCE_MV)

    monkeypatch.delenv("SIGNOFF_DIR")
    code, out, err = run_main(capsys, "pair_sweep.txt")
    assert code != 0 and out == ""


def test_main_takes_an_absolute_path_as_it_is(tmp_path, capsys, monkeypatch):
    path = write_pair(tmp_path / "pair_sweep.txt", 5e-3)
    empty = tmp_path / "empty"
    empty.mkdir()
    monkeypatch.setenv("SIGNOFF_DIR", str(empty))
    code, out, _ = run_main(capsys, str(path))
    assert code == 0
    assert figure(out) == pytest.approx(5, abs=TOLERANCE_MV)


def test_main_takes_other_column_names(tmp_path, capsys):
    ida, idb = currents(square_law, 5e-3)
    path = tmp_path / "pair_sweep.txt"
    path.write_text(table([GRID, ida, idb], names=("v-sweep", "i(vleft)", "i(vright)")))
    code, out, _ = run_main(capsys, str(path), "--a", "i(vleft)", "--b", "i(vright)")
    assert code == 0
    assert figure(out) == pytest.approx(5, abs=TOLERANCE_MV)


@pytest.mark.parametrize("names", [("v-sweep", "i(vda)", "i(vdc)"), ("i-sweep", "i(vda)", "i(vdb)")])
def test_main_refuses_other_columns(tmp_path, capsys, names):
    ida, idb = currents(square_law, 5e-3)
    path = tmp_path / "pair_sweep.txt"
    path.write_text(table([GRID, ida, idb], names=names))
    code, out, err = run_main(capsys, str(path))
    assert code != 0 and out == ""
    assert err.startswith(f"measure offset: {path}:1: ") and err.count("\n") == 1


@pytest.mark.parametrize("vos", [GRID[-1] + 0.05 * STEP, None])
def test_main_fails_without_a_crossing_or_a_file(tmp_path, capsys, vos):
    path = tmp_path / "pair_sweep.txt"
    if vos is not None:
        write_pair(path, vos)
    code, out, err = run_main(capsys, str(path))
    assert code != 0 and out == ""
    assert str(path) in err and err.count("\n") == 1


@pytest.mark.parametrize("argv", [[], ["offset"], ["offset", "x.txt", "--b", "i(vda)"],
                                  ["offset", "x.txt", "--vi", "v-sweep"]])
def test_main_refuses_bad_arguments(argv, capsys):
    assert main(argv) != 0
    assert capsys.readouterr().out == ""


def test_module_runs_as_a_post_command(tmp_path):
    write_pair(tmp_path / "pair_sweep.txt", 5e-3)
    (tmp_path / "bad.txt").write_text(" v-sweep i(vda) i(vdb)\n")
    env = {**os.environ, "SIGNOFF_DIR": str(tmp_path)}
    command = [sys.executable, "-m", "hohgrid.measure", "offset"]

    good = subprocess.run(command + ["pair_sweep.txt"], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=60)
    assert good.returncode == 0, good.stderr
    assert figure(good.stdout) == pytest.approx(5, abs=TOLERANCE_MV)

    bad = subprocess.run(command + ["bad.txt"], cwd=ROOT, env=env,
                         capture_output=True, text=True, timeout=60)
    assert bad.returncode != 0 and bad.stdout == ""
    assert f"{tmp_path / 'bad.txt'}:1: " in bad.stderr


# real ngspice output

DECK = """\
* resistor stand-in for the pair bench, balanced at vin = +5 mV
vin ga 0 0
ra ga da 1k
vda da 0 0
vref ref 0 5m
rb ref db 1k
vdb db 0 0
.option num_threads=1
.control
set wr_singlescale
set wr_vecnames
dc vin {sweep}
wrdata pair_sweep.txt i(vda) i(vdb)
.endc
.end
"""


@pytest.mark.parametrize("sweep, first, points", [("-20m 20m 3m", -0.020, 14),
                                                  ("21m -21m -3m", 0.021, 15)])
def test_ngspice_table_is_read_by_name(tmp_path, capsys, monkeypatch, sweep, first, points):
    (tmp_path / "deck.sp").write_text(DECK.format(sweep=sweep))
    run = subprocess.run(["ngspice", "-n", "-b", "deck.sp"], cwd=tmp_path,
                         capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr

    written = read_wrdata(tmp_path / "pair_sweep.txt")
    assert written.names == NAMES
    vin, ida, idb = (written.column(name) for name in NAMES)
    assert len(vin) == points and vin[0] == pytest.approx(first)
    assert ida == pytest.approx([value / 1e3 for value in vin], abs=1e-12)
    assert idb == pytest.approx([5e-6] * points, abs=1e-12)

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    code, out, err = run_main(capsys, "pair_sweep.txt")
    assert (code, err) == (0, "")
    assert out == "offset_mv = 5.0000\n"
