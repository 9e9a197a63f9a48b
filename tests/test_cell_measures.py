"""dc and mc figures of the similarity cell, from wrdata tables that the tests write from known curves."""

import math
import re

import pytest

from hohgrid.measure import main, read_curve

IX = 10e-9
KAPPA = 0.75
VT = 1.380649e-23 * (273.15 + 27) / 1.602176634e-19
VC = 7e-3
FIGURE = re.compile(r"^(\w+) = (-?\d+\.\d{4})$")


def grid(start, step, count):
    return [start + step * index for index in range(count)]


# 1 mV over the core and 10 mV outside, with no point on Vc
BENCH_GRID = grid(-0.4, 0.01, 30) + grid(-0.09963, 1e-3, 201) + grid(0.11, 0.01, 30)

# 0.5 mV from -300 mV to +300 mV, again off the centres
FINE_GRID = grid(-0.30013, 0.5e-3, 1201)


def cell(m, centre=VC):
    """Io of the cell in weak inversion, clipped at zero where m tanh passes 1."""
    def io(vin):
        split = m * math.tanh(KAPPA * (vin - centre) / (2 * VT))
        return max(IX * (1 - split * split), 0.0)
    return io


def half_max_width(m):
    return 4 * VT / KAPPA * math.atanh(1 / (m * math.sqrt(2)))


RATIO = half_max_width(1.25) / half_max_width(4)


def bell(height=1.0, sigma=0.02, centre=0.0, floor=0.0):
    """A Gaussian of the given peak over Ix, sitting on a floor (also over Ix)."""
    def io(vin):
        return IX * ((height - floor) * math.exp(-0.5 * ((vin - centre) / sigma) ** 2) + floor)
    return io


def table(columns, names, digits=8):
    # the layout of ngspice's wrdata with wr_singlescale and wr_vecnames
    width = digits + 7
    lines = ["".join(f" {name:<{width}}" for name in names)]
    for row in zip(*columns):
        lines.append("".join(f"{value: .{digits}e} " for value in row))
    return "\n".join(lines) + "\n"


def write(path, curve, vin=FINE_GRID, supply=None, scale=None):
    columns = [scale or vin, vin, [curve(value) for value in vin]]
    names = ["v-sweep", "vin", "io"]
    if supply is not None:
        columns.append(supply if isinstance(supply, list) else [supply] * len(vin))
        names.append("supply")
    path.write_text(table(columns, names))
    return path


def write_group(folder, wide, middle, narrow, vin=FINE_GRID, supply=80e-9, group="tt"):
    write(folder / f"{group}_wide.txt", wide, vin)
    write(folder / f"{group}_middle.txt", middle, vin)
    write(folder / f"{group}_narrow.txt", narrow, vin, supply)


@pytest.fixture
def bench(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path


def run(capsys, *argv):
    code = main(list(argv))
    out, err = capsys.readouterr()
    return code, out, err


def figures(out):
    found = {}
    for line in out.splitlines():
        match = FIGURE.fullmatch(line)
        assert match, f"not a figure line: {line!r}"
        found.setdefault(match[1], []).append(float(match[2]))
    return found


# hand calculation

def test_dc_matches_the_hand_calculation(bench, capsys):
    write_group(bench, cell(1.25), cell(2), cell(4), vin=BENCH_GRID)
    code, out, err = run(capsys, "dc", "tt")
    assert (code, err) == (0, "")
    printed = figures(out)

    assert printed["peak_error_pct"] == pytest.approx([0, 0, 0], abs=0.5)
    assert printed["peak_change_pct"] == pytest.approx([0, 0], abs=0.5)
    assert printed["width_ratio"] == pytest.approx([RATIO], rel=5e-3)
    assert printed["tail_pct"] == [0, 0, 0]
    assert printed["supply_na"] == [80]

    for setting, m in (("wide", 1.25), ("middle", 2), ("narrow", 4)):
        curve = read_curve(bench / f"tt_{setting}.txt")
        assert curve.peak() == pytest.approx(IX, rel=5e-3)
        assert curve.fwhm() == pytest.approx(half_max_width(m), rel=5e-3)
        assert curve.centre() == pytest.approx(VC, abs=0.05e-3)


def test_mc_matches_the_hand_calculation(bench, capsys):
    # a mismatch sample moves the two settings apart
    write_group(bench, cell(1.25), cell(2), cell(4, centre=-4e-3), vin=BENCH_GRID)
    code, out, err = run(capsys, "mc", "tt")
    assert (code, err) == (0, "")
    printed = figures(out)
    assert list(printed) == ["centre_offset_wide_mv", "centre_offset_narrow_mv",
                             "peak_error_pct", "peak_change_pct", "width_ratio"]
    assert printed["centre_offset_wide_mv"] == pytest.approx([VC * 1e3], abs=0.05)
    assert printed["centre_offset_narrow_mv"] == pytest.approx([-4], abs=0.05)
    assert printed["peak_error_pct"] == pytest.approx([0], abs=0.5)
    assert printed["peak_change_pct"] == pytest.approx([0], abs=0.5)
    assert printed["width_ratio"] == pytest.approx([RATIO], rel=5e-3)


# order of the two settings

@pytest.mark.parametrize("command", ["dc", "mc"])
@pytest.mark.parametrize("wide, narrow", [(0.045, 0.0125), (0.0125, 0.045)])
def test_width_ratio_is_above_one_in_either_order(bench, capsys, command, wide, narrow):
    write_group(bench, bell(sigma=wide), bell(sigma=0.03), bell(sigma=narrow))
    code, out, _ = run(capsys, command, "tt")
    assert code == 0
    assert figures(out)["width_ratio"] == pytest.approx([3.6], abs=1e-3)


@pytest.mark.parametrize("command", ["dc", "mc"])
@pytest.mark.parametrize("wide, narrow", [(1.0, 1.03), (1.03, 1.0)])
def test_peak_change_is_against_the_wide_peak(bench, capsys, command, wide, narrow):
    write_group(bench, bell(wide, 0.045), bell(narrow, 0.03), bell(narrow, 0.0125))
    code, out, _ = run(capsys, command, "tt")
    assert code == 0
    printed = figures(out)
    expected = 100 * (narrow / wide - 1)
    count = 2 if command == "dc" else 1
    assert printed["peak_change_pct"] == pytest.approx([expected] * count, abs=1e-3)
    if command == "mc":
        assert printed["peak_error_pct"] == pytest.approx([100 * (narrow - 1)], abs=1e-3)


# either side of each limit

def lands(values, expected, inside, low=-math.inf, high=math.inf):
    assert values == pytest.approx([expected] * len(values), abs=2e-3)
    assert [low <= value <= high for value in values] == [inside] * len(values)


@pytest.mark.parametrize("command", ["dc", "mc"])
@pytest.mark.parametrize("height, inside", [(1.0999, True), (1.1001, False),
                                            (0.9001, True), (0.8999, False)])
def test_peak_error_either_side_of_ten_percent(bench, capsys, command, height, inside):
    write_group(bench, bell(height, 0.045), bell(height, 0.03), bell(height, 0.0125))
    code, out, _ = run(capsys, command, "tt")
    assert code == 0
    lands(figures(out)["peak_error_pct"], 100 * (height - 1), inside, -10, 10)


@pytest.mark.parametrize("command", ["dc", "mc"])
@pytest.mark.parametrize("height, inside", [(1.0499, True), (1.0501, False),
                                            (0.9501, True), (0.9499, False)])
def test_peak_change_either_side_of_five_percent(bench, capsys, command, height, inside):
    write_group(bench, bell(1.0, 0.045), bell(height, 0.03), bell(height, 0.0125))
    code, out, _ = run(capsys, command, "tt")
    assert code == 0
    lands(figures(out)["peak_change_pct"], 100 * (height - 1), inside, -5, 5)


@pytest.mark.parametrize("command", ["dc", "mc"])
@pytest.mark.parametrize("ratio, inside", [(2.999, False), (3.001, True)])
def test_width_ratio_either_side_of_three(bench, capsys, command, ratio, inside):
    write_group(bench, bell(sigma=0.06), bell(sigma=0.04), bell(sigma=0.06 / ratio))
    code, out, _ = run(capsys, command, "tt")
    assert code == 0
    lands(figures(out)["width_ratio"], ratio, inside, low=3)


@pytest.mark.parametrize("largest, inside", [(149.99e-9, True), (150.01e-9, False)])
def test_supply_either_side_of_150_na(bench, capsys, largest, inside):
    count = len(FINE_GRID)
    ramp = [largest * (0.8 + 0.2 * index / (count - 1)) for index in range(count)]
    write_group(bench, bell(sigma=0.045), bell(sigma=0.03), bell(sigma=0.0125), supply=ramp)
    code, out, _ = run(capsys, "dc", "tt")
    assert code == 0
    lands(figures(out)["supply_na"], largest * 1e9, inside, high=150)


@pytest.mark.parametrize("floor, inside", [(0.01999, True), (0.02001, False)])
def test_tail_either_side_of_two_percent(bench, capsys, floor, inside):
    write_group(bench, *(bell(sigma=sigma, floor=floor) for sigma in (0.04, 0.03, 0.0125)))
    code, out, _ = run(capsys, "dc", "tt")
    assert code == 0
    lands(figures(out)["tail_pct"], 100 * floor, inside, high=2)


@pytest.mark.parametrize("side", [-1, 1])
def test_tail_takes_the_higher_side(bench, capsys, side):
    def shelf(sigma):
        gauss = bell(sigma=sigma)
        return lambda vin: gauss(vin) + (0.015 * IX if side * vin > 0.15 else 0.0)

    write_group(bench, shelf(0.04), shelf(0.03), shelf(0.0125))
    code, out, _ = run(capsys, "dc", "tt")
    assert code == 0
    assert figures(out)["tail_pct"] == pytest.approx([1.5] * 3, abs=1e-3)


@pytest.mark.parametrize("height, inside", [(1.0999, True), (1.1001, False),
                                            (0.9001, True), (0.8999, False)])
def test_compliance_either_side_of_ten_percent(bench, capsys, height, inside):
    write_group(bench, bell(sigma=0.045), bell(sigma=0.03), bell(sigma=0.0125))
    write(bench / "held_035.txt", bell(height, 0.0125))
    write(bench / "held_vdd.txt", bell(height, 0.0125))
    code, out, _ = run(capsys, "dc", "tt", "--compliance", "held_035.txt", "held_vdd.txt")
    assert code == 0
    lands(figures(out)["compliance_error_pct"], 100 * (height - 1), inside, -10, 10)


@pytest.mark.parametrize("offset, inside", [(14.99e-3, True), (15.01e-3, False),
                                            (-14.99e-3, True), (-15.01e-3, False)])
def test_centre_offsets_either_side_of_15_mv(bench, capsys, offset, inside):
    write_group(bench, *(bell(sigma=sigma, centre=offset) for sigma in (0.045, 0.03, 0.0125)))
    code, out, _ = run(capsys, "mc", "tt")
    assert code == 0
    printed = figures(out)
    for name in ("centre_offset_wide_mv", "centre_offset_narrow_mv"):
        lands(printed[name], offset * 1e3, inside, -15, 15)


def test_scale_may_fall_while_vin_rises(bench, capsys):
    write_group(bench, bell(sigma=0.045), bell(sigma=0.03), bell(sigma=0.0125))
    falling = [-value for value in FINE_GRID]
    write(bench / "tt_wide.txt", bell(sigma=0.045, centre=VC), scale=falling)
    code, out, _ = run(capsys, "mc", "tt")
    assert code == 0
    assert figures(out)["centre_offset_wide_mv"] == pytest.approx([VC * 1e3], abs=2e-3)


# bad tables

def drop_file(path):
    path.unlink()


def empty(path):
    path.write_text("")


def edit_row(change, number=40):
    def edit(path):
        lines = path.read_text().split("\n")
        lines[number - 1] = change(lines[number - 1].split())
        path.write_text("\n".join(lines))
    return edit


def vin_falls(path):
    lines = path.read_text().split("\n")
    first, second = lines[39].split(), lines[40].split()
    first[1], second[1] = second[1], first[1]
    lines[39], lines[40] = " ".join(first), " ".join(second)
    path.write_text("\n".join(lines))


def cut_line_end(path):
    path.write_text(path.read_text().rstrip("\n"))


LAST = len(FINE_GRID) + 1
BAD = {
    "missing": (drop_file, ": no such file"),
    "empty": (empty, ":1: empty file"),
    "word": (edit_row(lambda fields: " ".join(fields[:2] + ["abc"] + fields[3:])),
             ":40: column 3 ('abc') is not a number"),
    "short row": (edit_row(lambda fields: " ".join(fields[:-1])), ":40: "),
    "long row": (edit_row(lambda fields: " ".join(fields + ["1e-9"])), ":40: "),
    "no line end": (cut_line_end, f":{LAST}: last line has no line end"),
    "vin falls": (vin_falls, ":41: vin goes from"),
}
COMMANDS = {
    "dc": (["dc", "tt"], "tt_middle.txt"),
    "mc": (["mc", "tt"], "tt_narrow.txt"),
    "compliance": (["dc", "tt", "--compliance", "held.txt"], "held.txt"),
}


@pytest.mark.parametrize("bad", BAD)
@pytest.mark.parametrize("command", COMMANDS)
def test_bad_table_fails_naming_file_and_line(bench, capsys, command, bad):
    write_group(bench, bell(sigma=0.045), bell(sigma=0.03), bell(sigma=0.0125))
    write(bench / "held.txt", bell(sigma=0.0125))
    argv, name = COMMANDS[command]
    spoil, message = BAD[bad]
    spoil(bench / name)

    code, out, err = run(capsys, *argv)
    assert code == 1 and out == ""
    assert f"{bench / name}{message}" in err
    assert err.count("\n") == 1


def test_narrow_table_without_supply_fails(bench, capsys):
    write_group(bench, bell(sigma=0.045), bell(sigma=0.03), bell(sigma=0.0125))
    write(bench / "tt_narrow.txt", bell(sigma=0.0125))
    code, out, err = run(capsys, "dc", "tt")
    assert code == 1 and out == ""
    assert f"{bench / 'tt_narrow.txt'}:1: no column 'supply'" in err


# figures left out, which print the rest and fail the run

def test_dc_leaves_out_what_needs_a_missing_crossing(bench, capsys):
    # the narrow curve stays above half up to the right end of the sweep
    write_group(bench, bell(sigma=0.04, floor=0.01), bell(sigma=0.03, floor=0.01),
                bell(sigma=0.06, centre=0.25))
    code, out, err = run(capsys, "dc", "tt")
    assert code == 1 and "measure dc: 2 figures left out" in err
    printed = figures(out)
    assert "width_ratio" not in printed
    assert printed["tail_pct"] == pytest.approx([1, 1], abs=1e-3)
    assert len(printed["peak_error_pct"]) == 3 and len(printed["peak_change_pct"]) == 2
    assert "width_ratio left out" in err and "tail_pct left out" in err
    assert "no half-maximum crossing on the right" in err


def test_mc_leaves_out_what_needs_a_missing_crossing(bench, capsys):
    write_group(bench, bell(sigma=0.045), bell(sigma=0.03), bell(sigma=0.06, centre=-0.25))
    code, out, err = run(capsys, "mc", "tt")
    assert code == 1 and "measure mc: 2 figures left out" in err
    printed = figures(out)
    assert list(printed) == ["centre_offset_wide_mv", "peak_error_pct", "peak_change_pct"]
    assert "centre_offset_narrow_mv left out" in err and "width_ratio left out" in err
    assert "no half-maximum crossing on the left" in err


def test_negative_supply_is_never_printed(bench, capsys):
    write_group(bench, bell(sigma=0.045), bell(sigma=0.03), bell(sigma=0.0125), supply=-80e-9)
    code, out, err = run(capsys, "dc", "tt")
    assert "supply_na" not in figures(out)
    assert code == 1 or "sign of the probe" in err


def test_tail_outside_the_sweep_is_left_out(bench, capsys):
    narrow = grid(-0.15013, 0.5e-3, 601)
    write_group(bench, bell(sigma=0.03), bell(sigma=0.02), bell(sigma=0.008), vin=narrow)
    code, out, err = run(capsys, "dc", "tt")
    assert code == 1 and "measure dc: 3 figures left out" in err
    printed = figures(out)
    assert "tail_pct" not in printed
    assert set(printed) == {"peak_error_pct", "width_ratio", "peak_change_pct", "supply_na"}
    assert err.count("tail_pct left out") == 3 and "outside the sweep" in err


# groups run without the middle setting

def test_group_without_middle_gives_the_two_settings(bench, capsys):
    write_group(bench, cell(1.25), cell(2), cell(4), vin=BENCH_GRID)
    (bench / "tt_middle.txt").unlink()
    code, out, err = run(capsys, "dc", "tt", "--without-middle", "tt")
    assert (code, err) == (0, "")
    printed = figures(out)
    assert list(printed) == ["peak_error_pct", "width_ratio", "peak_change_pct", "tail_pct",
                             "supply_na"]
    assert printed["peak_error_pct"] == pytest.approx([0, 0], abs=0.5)
    assert printed["peak_change_pct"] == pytest.approx([0], abs=0.5)
    assert printed["width_ratio"] == pytest.approx([RATIO], rel=5e-3)
    assert len(printed["tail_pct"]) == 2


def test_group_with_middle_still_needs_its_table(bench, capsys):
    write_group(bench, cell(1.25), cell(2), cell(4), vin=BENCH_GRID)
    write_group(bench, cell(1.25), cell(2), cell(4), vin=BENCH_GRID, group="low")
    (bench / "tt_middle.txt").unlink()
    code, out, err = run(capsys, "dc", "tt", "low", "--without-middle", "low")
    assert code == 1 and out == ""
    assert "tt_middle.txt" in err


def test_without_middle_of_a_group_not_measured_fails(bench, capsys):
    write_group(bench, cell(1.25), cell(2), cell(4), vin=BENCH_GRID)
    code, out, err = run(capsys, "dc", "tt", "--without-middle", "high")
    assert code == 1 and out == ""
    assert "not measured: ['high']" in err
