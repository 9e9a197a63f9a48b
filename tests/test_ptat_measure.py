"""Width drift of the ptat bench, from tables written from the weak-inversion relation."""

import math

import pytest

from conftest import printed as figures, wrdata_text
from hohgrid.measure import main
from hohgrid.sizing.relation import fwhm, io

IX = 10e-9
IB = 20e-9
KAPPA = 0.7
TEMPS = (-40, -10, 27, 55, 85)

# 0.5 mV over +-100 mV, off the centre
GRID = [-0.10013 + 0.5e-3 * index for index in range(401)]


def ptat_ib(temp_c):
    return IB * (temp_c + 273.15) / 300.15




def write(folder, source, temp_c, ib, kappa=KAPPA, written_ib=None):
    current = io(GRID, IX, ib, kappa, temp_c)
    column = [written_ib if written_ib is not None else ib] * len(GRID)
    name = folder / f"{source}_{temp_c:g}.txt"
    name.write_text(wrdata_text([list(range(len(GRID))), GRID, list(current), column],
                          ["v-sweep", "vin", "io", "ib"]))
    return name


def write_all(folder, kappas=None, ptat=ptat_ib, stuck=None):
    for temp in TEMPS:
        kappa = (kappas or {}).get(temp, KAPPA)
        write(folder, "ptat", temp, ptat(temp), kappa,
              written_ib=stuck if stuck is not None else None)
        write(folder, "const", temp, IB, kappa)


@pytest.fixture
def bench(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path


def run(capsys, *argv):
    code = main(["ptat", *argv])
    out, err = capsys.readouterr()
    return code, out, err




def drift(widths):
    reference = widths[TEMPS.index(27)]
    changes = [100 * (width / reference - 1) for width in widths]
    return max(changes, key=abs)


# hand calculation

def test_drift_matches_the_relation(bench, capsys):
    write_all(bench)
    code, out, err = run(capsys)
    assert (code, err) == (0, "")
    printed = figures(out)

    ptat = [fwhm(ptat_ib(temp) / IX, KAPPA, temp) for temp in TEMPS]
    const = [fwhm(IB / IX, KAPPA, temp) for temp in TEMPS]
    assert printed["ib_ratio"] == pytest.approx(358.15 / 233.15, abs=1e-4)
    assert printed["width_drift_pct"] == pytest.approx(drift(ptat), abs=0.05)
    assert printed["width_drift_const_pct"] == pytest.approx(drift(const), abs=0.05)
    assert printed["width_ptat_m40_mv"] == pytest.approx(1e3 * ptat[0], rel=2e-3)
    assert printed["width_const_85_mv"] == pytest.approx(1e3 * const[-1], rel=2e-3)

    # with a constant Ib the width follows VT, which moves furthest at -40 C
    assert printed["width_drift_const_pct"] == pytest.approx(
        100 * (233.15 / 300.15 - 1), abs=0.1)


# the largest change, on either side of 27 C

@pytest.mark.parametrize("kappas, sign", [
    ({-40: 0.55, 85: 0.6}, 1),
    ({-40: 0.6, 85: 0.55}, 1),
    ({-40: 0.95, 85: 0.9}, -1),
    ({-40: 0.9, 85: 0.95}, -1),
])
def test_largest_change_on_either_side(bench, capsys, kappas, sign):
    # kappa scales the width, so a kappa far from the others makes the largest change
    write_all(bench, kappas=kappas)
    code, out, err = run(capsys)
    assert code == 0
    printed = figures(out)
    ptat = [fwhm(ptat_ib(temp) / IX, kappas.get(temp, KAPPA), temp) for temp in TEMPS]
    assert printed["width_drift_pct"] == pytest.approx(drift(ptat), abs=0.05)
    assert math.copysign(1, printed["width_drift_pct"]) == sign


# the PTAT source itself

def test_a_stuck_source_fails(bench, capsys):
    write_all(bench, stuck=IB)
    code, out, err = run(capsys)
    assert code == 1
    assert out == ""
    assert "ptat source gives" in err


@pytest.mark.parametrize("error, passes", [(0.9e-3, True), (1.1e-3, False)])
def test_ratio_either_side_of_its_tolerance(bench, capsys, error, passes):
    # only the hottest Ib is off, so the ratio is off by the same fraction
    write_all(bench, ptat=lambda temp: ptat_ib(temp) * (1 + error if temp == 85 else 1))
    code, out, err = run(capsys)
    assert (code == 0) == passes, err
    if not passes:
        assert "Ib is" in err


def test_const_source_that_moves_fails(bench, capsys):
    write_all(bench)
    write(bench, "const", 55, IB * 1.01)
    code, out, err = run(capsys)
    assert code == 1
    assert "const source gives" in err


# missing and garbled input

def test_missing_table_fails(bench, capsys):
    write_all(bench)
    (bench / "const_-10.txt").unlink()
    code, out, err = run(capsys)
    assert (code, out) == (1, "")
    assert "const_-10.txt: no such file" in err


def test_garbled_table_fails(bench, capsys):
    write_all(bench)
    path = bench / "ptat_27.txt"
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    code, out, err = run(capsys)
    assert (code, out) == (1, "")
    assert "ptat_27.txt:41" in err


def test_table_without_ib_fails(bench, capsys):
    write_all(bench)
    path = bench / "ptat_55.txt"
    current = io(GRID, IX, ptat_ib(55), KAPPA, 55)
    path.write_text(wrdata_text([list(range(len(GRID))), GRID, list(current)],
                          ["v-sweep", "vin", "io"]))
    code, out, err = run(capsys)
    assert (code, out) == (1, "")
    assert "no column 'ib'" in err


@pytest.mark.parametrize("temps, says", [
    (["-40", "27", "55", "85"], "at least 5"),
    (["-40", "-10", "20", "55", "85"], "reference temperature"),
    (["-40", "27", "-10", "55", "85"], "do not rise"),
])
def test_temperature_list_is_refused(bench, capsys, temps, says):
    write_all(bench)
    write(bench, "ptat", 20, ptat_ib(20))
    write(bench, "const", 20, IB)
    code, out, err = run(capsys, "--temps", *temps)
    assert (code, out) == (1, "")
    assert says in err


def test_curve_without_a_crossing_fails(bench, capsys):
    write_all(bench)
    # Io flat at Ix, so it has no half maximum
    path = bench / "ptat_-10.txt"
    path.write_text(wrdata_text([list(range(len(GRID))), GRID, [IX] * len(GRID),
                           [ptat_ib(-10)] * len(GRID)], ["v-sweep", "vin", "io", "ib"]))
    code, out, err = run(capsys)
    assert (code, out) == (1, "")
    assert "no half-maximum crossing" in err
