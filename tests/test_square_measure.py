"""Inversion coefficient and parabola error of the square bench, from tables written here."""

import math

import pytest

from conftest import printed as figures, wrdata_text
from hohgrid.measure import MeasureError, inversion_coefficient, main
from hohgrid.sizing.relation import io

IX = 25e-9
IB = 100e-9
UNIT_ID = IB / 8
N_VT = 0.032
GATE = 0.65

# 0.5 mV over +-100 mV, off the centre
GRID = [-0.10013 + 0.5e-3 * index for index in range(401)]




def write_curve(folder, current, name="square.txt"):
    values = [current(vin) for vin in GRID]
    (folder / name).write_text(wrdata_text([list(range(len(GRID))), GRID, values],
                                     ["v-sweep", "vin", "io"]))


def weak(vin):
    return io(vin, IX, IB, 0.7, 27)


def parabola(vin, width=0.03, centre=2e-3):
    return max(IX * (1 - ((vin - centre) / width) ** 2), 0.0)


def acm_unit(ic_at_gate, gate=GATE, unit_id=UNIT_ID, n_vt=N_VT):
    """Gate sweep of a unit that follows the interpolation exactly: Id = Is i and
    VG - VT0 = n VT (sqrt(1 + 4 i) - 2 + ln(sqrt(1 + 4 i) - 1)), with the scale set so that
    the unit carries unit_id at gate, where its coefficient is ic_at_gate."""
    def overdrive(ic):
        root = math.sqrt(1 + 4 * ic)
        return n_vt * (root - 2 + math.log(root - 1))

    specific = unit_id / ic_at_gate
    offset = gate - overdrive(ic_at_gate)
    levels = [ic_at_gate * 10 ** (step / 20) for step in range(-160, 11)]
    vg = [offset + overdrive(ic) for ic in levels]
    ids = [specific * ic for ic in levels]
    gms = [current * 2 / (1 + math.sqrt(1 + 4 * ic)) / n_vt for current, ic in zip(ids, levels)]
    return vg, ids, gms


def write_unit(folder, ic_at_gate, **changes):
    vg, ids, gms = acm_unit(ic_at_gate, **changes)
    (folder / "unit.txt").write_text(wrdata_text([list(range(len(vg))), vg, ids, gms],
                                           ["v-sweep", "vg", "id", "gm"]))


@pytest.fixture
def bench(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path


def run(capsys, *extra):
    code = main(["square", "square.txt", "--unit", "unit.txt", "--ix", f"{IX:g}",
                 "--unit-id", f"{UNIT_ID:g}", *extra])
    out, err = capsys.readouterr()
    return code, out, err




# hand calculation

@pytest.mark.parametrize("ic", [0.05, 0.18, 2.0, 30.0])
def test_coefficient_of_the_interpolation(ic):
    q = 2 / (1 + math.sqrt(1 + 4 * ic))
    assert inversion_coefficient(q) == pytest.approx(ic, rel=1e-12)


def test_coefficient_edges():
    assert inversion_coefficient(1.0) == 0
    for q in (0.0, -0.1, 1.0001, math.nan):
        with pytest.raises(MeasureError):
            inversion_coefficient(q)


@pytest.mark.parametrize("ic", [0.18, 12.0])
def test_unit_gives_its_coefficient(bench, capsys, ic):
    write_curve(bench, weak)
    write_unit(bench, ic)
    code, out, err = run(capsys)
    assert code == 0, err
    printed = figures(out)
    # n VT is read off the lowest point of the sweep, 1e-8 of the gate's coefficient
    assert printed["inversion_coefficient"] == pytest.approx(ic, rel=1e-3)
    assert printed["n_vt_mv"] == pytest.approx(1e3 * N_VT, rel=1e-4)
    assert printed["gm_over_id"] == pytest.approx(
        2 / (1 + math.sqrt(1 + 4 * ic)) / N_VT, rel=1e-3)


# the coefficient of 10

@pytest.mark.parametrize("ic, printed_as", [(9.9, "weak_fit_error_pct"),
                                            (10.1, "fit_error_pct")])
def test_fit_error_only_from_a_coefficient_of_ten(bench, capsys, ic, printed_as):
    write_curve(bench, weak)
    write_unit(bench, ic)
    code, out, err = run(capsys)
    assert code == 0, err
    printed = figures(out)
    other = {"weak_fit_error_pct", "fit_error_pct"} - {printed_as}
    assert printed_as in printed
    assert not other & set(printed)
    # the weak-inversion relation at m = 4 lies about 0.52 % from its parabola
    assert printed[printed_as] == pytest.approx(0.518, abs=0.01)
    assert ("not printed" in err) == (ic < 10)


def test_weak_inversion_curve_prints_no_fit_error(bench, capsys):
    write_curve(bench, weak)
    write_unit(bench, 0.18)
    code, out, err = run(capsys)
    assert code == 0
    assert "fit_error_pct" not in figures(out)
    assert "inversion coefficient is 0.18, below 10" in err


def test_true_parabola_gives_no_error(bench, capsys):
    write_curve(bench, parabola)
    write_unit(bench, 20)
    code, out, err = run(capsys)
    assert code == 0, err
    printed = figures(out)
    assert printed["fit_error_pct"] == 0
    assert printed["peak_error_pct"] == pytest.approx(0, abs=0.01)


@pytest.mark.parametrize("height, error", [(1.05, 5), (0.95, -5)])
def test_peak_error_against_ix(bench, capsys, height, error):
    write_curve(bench, lambda vin: height * parabola(vin))
    write_unit(bench, 20)
    code, out, err = run(capsys)
    assert code == 0
    assert figures(out)["peak_error_pct"] == pytest.approx(error, abs=0.01)


# what must fail

@pytest.mark.parametrize("side", ["left", "right"])
def test_curve_with_no_zero_crossing_fails(bench, capsys, side):
    def half_open(vin):
        flat = (vin < 0) if side == "left" else (vin > 0)
        return IX if flat else parabola(vin, centre=0)
    write_curve(bench, half_open)
    write_unit(bench, 20)
    code, out, err = run(capsys)
    assert (code, out) == (1, "")
    assert f"no zero crossing on the {side}" in err


def test_unit_at_another_current_fails(bench, capsys):
    write_curve(bench, weak)
    write_unit(bench, 20, unit_id=UNIT_ID * 1.03)
    code, out, err = run(capsys)
    assert (code, out) == (1, "")
    assert "not the pair unit's" in err


def test_unit_within_its_current_tolerance_passes(bench, capsys):
    write_curve(bench, weak)
    write_unit(bench, 20, unit_id=UNIT_ID * 1.019)
    assert run(capsys)[0] == 0


def test_unit_sweep_that_never_reaches_weak_inversion_fails(bench, capsys):
    write_curve(bench, weak)
    vg, ids, gms = acm_unit(20)
    # keep only the points at and above the gate, so Id/gm is least at the gate itself
    start = min(range(len(vg)), key=lambda index: abs(vg[index] - GATE))
    (bench / "unit.txt").write_text(wrdata_text(
        [list(range(len(vg) - start)), vg[start:], ids[start:], gms[start:]],
        ["v-sweep", "vg", "id", "gm"]))
    code, out, err = run(capsys)
    assert (code, out) == (1, "")
    assert "never reached weak inversion" in err


def write_edited(folder, edit, ic=20):
    vg, ids, gms = acm_unit(ic)
    edit(vg, ids, gms)
    (folder / "unit.txt").write_text(wrdata_text([list(range(len(vg))), vg, ids, gms],
                                           ["v-sweep", "vg", "id", "gm"]))


def test_leakage_floor_at_the_bottom_is_left_below_the_walk(bench, capsys):
    # a floored Id gives a gm of zero or a little below at the bottom of the sweep
    def floor(vg, ids, gms):
        for index in range(4):
            gms[index] = -1e-15 if index == 3 else 0.0
    write_curve(bench, weak)
    write_edited(bench, floor)
    code, out, err = run(capsys)
    assert code == 0, err
    assert figures(out)["inversion_coefficient"] == pytest.approx(20, rel=1e-3)


def test_gm_not_positive_at_the_gate_fails(bench, capsys):
    def flat(vg, ids, gms):
        top = min(range(len(vg)), key=lambda index: abs(vg[index] - GATE))
        gms[top + 1] = 0.0
    write_curve(bench, weak)
    write_edited(bench, flat)
    code, out, err = run(capsys)
    assert (code, out) == (1, "")
    assert "gm is not positive at the gate" in err


def test_floor_just_below_the_gate_leaves_no_weak_inversion(bench, capsys):
    def floor(vg, ids, gms):
        top = min(range(len(vg)), key=lambda index: abs(vg[index] - GATE))
        gms[top - 2] = -1e-15
    write_curve(bench, weak)
    write_edited(bench, floor)
    code, out, err = run(capsys)
    assert (code, out) == (1, "")
    assert "never reached weak inversion" in err


@pytest.mark.parametrize("depth, passes", [(29.0, False), (31.0, True)])
def test_weak_inversion_depth_either_side_of_30(bench, capsys, depth, passes):
    # Id/gm falls all the way down here, so the lowest point is the least
    def cut(vg, ids, gms):
        keep = [index for index, current in enumerate(ids) if current >= UNIT_ID / depth]
        lowest = keep[0]
        vg[:], ids[:], gms[:] = vg[lowest:], ids[lowest:], gms[lowest:]
        # place the lowest point exactly at the depth
        ids[0] = UNIT_ID / depth
    write_curve(bench, weak)
    write_edited(bench, cut, ic=0.2)
    code, out, err = run(capsys)
    assert (code == 0) == passes, err
    if not passes:
        assert "never reached weak inversion" in err


def test_gate_below_the_least_id_over_gm_fails(bench, capsys):
    # a gm at the gate larger than any weak-inversion gm can give is a garbled sweep
    vg, ids, _ = acm_unit(20)
    top = min(range(len(vg)), key=lambda index: abs(vg[index] - GATE))
    # the gate between two points, and the upper one, which no walk reaches, garbled
    gate = (vg[top] + vg[top + 1]) / 2

    def steep(vg, ids, gms):
        gms[top + 1] = 4 * ids[top + 1] / N_VT
    write_curve(bench, weak)
    write_edited(bench, steep)
    code, out, err = run(capsys, "--gate", f"{gate:.12g}", "--unit-id",
                         f"{(ids[top] + ids[top + 1]) / 2:.12g}")
    assert (code, out) == (1, "")
    assert "the sweep is garbled" in err


def test_negative_id_fails(bench, capsys):
    def negative(vg, ids, gms):
        ids[5] = -ids[5]
    write_curve(bench, weak)
    write_edited(bench, negative)
    code, out, err = run(capsys)
    assert (code, out) == (1, "")
    assert "not positive" in err


@pytest.mark.parametrize("missing", ["square.txt", "unit.txt"])
def test_missing_table_fails(bench, capsys, missing):
    write_curve(bench, weak)
    write_unit(bench, 20)
    (bench / missing).unlink()
    code, out, err = run(capsys)
    assert (code, out) == (1, "")
    assert f"{missing}: no such file" in err


def test_garbled_unit_table_fails(bench, capsys):
    write_curve(bench, weak)
    write_unit(bench, 20)
    path = bench / "unit.txt"
    lines = path.read_text().splitlines()
    lines[7] = lines[7][:20]
    path.write_text("\n".join(lines) + "\n")
    code, out, err = run(capsys)
    assert (code, out) == (1, "")
    assert "unit.txt:8" in err


def test_unit_table_without_gm_fails(bench, capsys):
    write_curve(bench, weak)
    vg, ids, _ = acm_unit(20)
    (bench / "unit.txt").write_text(wrdata_text([list(range(len(vg))), vg, ids],
                                          ["v-sweep", "vg", "id"]))
    code, out, err = run(capsys)
    assert (code, out) == (1, "")
    assert "no column 'gm'" in err


def test_gate_outside_the_sweep_fails(bench, capsys):
    write_curve(bench, weak)
    write_unit(bench, 20)
    code, out, err = run(capsys, "--gate", "0.9")
    assert (code, out) == (1, "")
    assert "outside the sweep" in err
