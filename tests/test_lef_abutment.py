"""The abutment study of a LEF macro on hand-written slices: one that ties, one a step short, and
broken files."""

import importlib.util
import subprocess
import sys
from decimal import Decimal

import pytest

from conftest import ROOT

SCRIPT = ROOT / "benches" / "study" / "lef_abutment.py"
SPEC = importlib.util.spec_from_file_location("lef_abutment", SCRIPT)
lef_abutment = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(lef_abutment)

CASES = ROOT / "tests" / "cases" / "lef_abutment"
TIES = CASES / "ties.lef"


def run(path):
    return subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True,
                          text=True, timeout=60)


def edited(tmp_path, old, new):
    text = TIES.read_text()
    assert text.count(old) == 1, f"{old!r} is not once in {TIES.name}"
    path = tmp_path / "slice.lef"
    path.write_text(text.replace(old, new))
    return path


def shape(x0, y0, x1, y1, layer="met1"):
    return lef_abutment.Shape(layer, *(Decimal(str(value)) for value in (x0, y0, x1, y1)))


def test_slice_ties():
    result = run(TIES)
    assert result.returncode == 0, result.stderr
    rows = {line.split()[0]: line.split()[1:] for line in result.stdout.splitlines()[2:-1]}
    for pin in ("VDD", "VSS", "IB", "IX", "IOUT"):
        assert rows[pin][:4] == ["tied", "3", "of", "3"], pin
    for pin in ("INP", "INN"):
        assert rows[pin] == ["apart", "0", "of", "3", "-"], pin
    assert result.stdout.splitlines()[-1] == "PASS"


def test_pin_in_two_pieces():
    macro = lef_abutment.read(TIES)
    assert macro.width == Decimal("10") and macro.height == Decimal("8")
    assert [(item.x0, item.x1) for item in macro.pins["VDD"]] == [(0, 1), (9, 10)]


def test_touch_along_an_edge_but_not_at_a_corner():
    assert shape(0, 0, 1, 1).touches(shape(1, 0.5, 2, 2))
    assert not shape(0, 0, 1, 1).touches(shape(1, 1, 2, 2))
    assert not shape(0, 0, 1, 1).touches(shape(1.001, 0, 2, 1))
    assert not shape(0, 0, 1, 1).touches(shape(1, 0, 2, 1, layer="met2"))


def test_pin_a_step_short_fails():
    result = run(CASES / "moved.lef")
    assert result.returncode == 1
    assert "IX does not tie: 0 of 3 junctions touch" in result.stderr
    assert result.stdout.splitlines()[-1] == "FAIL"


def test_input_that_ties_fails(tmp_path):
    path = edited(tmp_path, "RECT 4.000 7.200 4.260 8.000", "RECT 0.000 7.200 10.000 7.400")
    result = run(path)
    assert result.returncode == 1
    assert "INP ties to its neighbour on met2" in result.stderr


def test_short_to_another_net_fails(tmp_path):
    # INP at the right edge meets the INN of the next cell at its left edge
    path = edited(tmp_path, "RECT 4.000 7.200 4.260 8.000", "RECT 9.740 7.200 10.000 8.000")
    path.write_text(path.read_text().replace("RECT 5.000 7.200 5.260 8.000",
                                             "RECT 0.000 7.200 0.260 8.000"))
    result = run(path)
    assert result.returncode == 1
    assert "INP touches the INN of the cell to its right on met2" in result.stderr


def test_pin_past_size_fails(tmp_path):
    path = edited(tmp_path, "SIZE 10.000 BY 8.000", "SIZE 9.995 BY 8.000")
    result = run(path)
    assert result.returncode == 1
    assert "PIN VSS on met1 reaches past SIZE 9.995 BY 8.000" in result.stderr


def test_missing_pin_fails(tmp_path):
    text = TIES.read_text()
    start, end = text.index("  PIN IOUT"), text.index("  END IOUT\n") + len("  END IOUT\n")
    path = tmp_path / "slice.lef"
    path.write_text(text[:start] + text[end:])
    result = run(path)
    assert result.returncode == 1
    assert "no PIN IOUT in MACRO slice" in result.stderr


@pytest.mark.parametrize("case, message", [
    ("garbled.lef", "';' is not a number in PORT of PIN IX"),
    ("absent.lef", "absent.lef: no such file"),
])
def test_unreadable_file_fails(case, message):
    result = run(CASES / case)
    assert result.returncode == 1
    assert message in result.stderr
    assert result.stdout == ""


def test_cut_file_fails(tmp_path):
    path = tmp_path / "slice.lef"
    path.write_text(TIES.read_text().split("  PIN IX")[0])
    result = run(path)
    assert result.returncode == 1
    assert "the file ends where" in result.stderr
