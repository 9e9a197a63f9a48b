import pytest

from hohgrid.margins import MarginError, Row, least_margin, main, margins, read_rows, read_values

HEADER = "row,where,value,unit,netlist\n"


def write_values(path, lines):
    path.write_text(HEADER + "".join(f"{line}\n" for line in lines))
    return path


def write_config(tmp_path, rows, include_rows=None):
    text = ""
    if include_rows is not None:
        (tmp_path / "limits.toml").write_text(include_rows)
        text += 'include = "limits.toml"\n'
    (tmp_path / "cell.toml").write_text(text + rows)
    return tmp_path / "cell.toml"


AT_MOST = Row("supply", None, 150.0, "nA", False, "limits")
AT_LEAST = Row("width_ratio", 3.0, None, "", False, "limits")
BOTH = Row("peak_error", -10.0, 10.0, "%", False, "limits")


# one bound, just inside, at and just past it

@pytest.mark.parametrize("value, margin, met", [(149.99, 0.01, True), (150.0, 0.0, True),
                                                (150.01, -0.01, False)])
def test_upper_bound_just_past_the_limit_is_missed(value, margin, met):
    found = least_margin(AT_MOST, [(120.0, "a"), (value, "b")])
    assert found.worst == value and found.where == "b"
    assert found.margin == pytest.approx(margin, abs=1e-9)
    assert found.met is met


@pytest.mark.parametrize("value, margin, met", [(3.001, 0.001, True), (2.999, -0.001, False)])
def test_lower_bound_just_past_the_limit_is_missed(value, margin, met):
    found = least_margin(AT_LEAST, [(3.2, "a"), (value, "b")])
    assert found.worst == value and found.where == "b"
    assert found.margin == pytest.approx(margin, abs=1e-12)
    assert found.met is met
    assert found.relative == pytest.approx(100 * margin / 3)


# the worst of unequal values, in both orders

@pytest.mark.parametrize("values", [[(130.0, "low"), (135.5, "high")],
                                    [(135.5, "high"), (130.0, "low")]])
def test_upper_bound_takes_the_largest_in_either_order(values):
    found = least_margin(AT_MOST, values)
    assert (found.worst, found.where) == (135.5, "high")
    assert found.margin == pytest.approx(14.5)


@pytest.mark.parametrize("values", [[(3.2, "wide"), (3.0038, "cold")],
                                    [(3.0038, "cold"), (3.2, "wide")]])
def test_lower_bound_takes_the_smallest_in_either_order(values):
    found = least_margin(AT_LEAST, values)
    assert (found.worst, found.where) == (3.0038, "cold")


# both bounds, either end the worst, in both orders

@pytest.mark.parametrize("values, worst, where, bound", [
    ([(-9.0, "cold"), (5.0, "hot")], -9.0, "cold", -10.0),
    ([(5.0, "hot"), (-9.0, "cold")], -9.0, "cold", -10.0),
    ([(9.0, "hot"), (-5.0, "cold")], 9.0, "hot", 10.0),
    ([(-5.0, "cold"), (9.0, "hot")], 9.0, "hot", 10.0),
])
def test_both_bounds_pick_the_nearer_end(values, worst, where, bound):
    found = least_margin(BOTH, values)
    assert (found.worst, found.where, found.bound) == (worst, where, bound)
    assert found.margin == pytest.approx(1.0)


def test_both_bounds_past_the_upper_end_is_missed():
    found = least_margin(BOTH, [(-2.0, "a"), (10.5, "b")])
    assert found.margin == pytest.approx(-0.5) and not found.met


# the table and the configuration

def test_rows_come_from_the_configuration_and_its_include(tmp_path):
    config = write_config(
        tmp_path,
        '[[spec]]\nname = "tail"\nmax = 2\nunit = "%"\n',
        include_rows='[[spec]]\nname = "width_ratio"\nmin = 3\n'
                     '[[spec]]\nname = "glitch"\nstretch = true\n')
    rows = read_rows(config, root=tmp_path)
    assert list(rows) == ["width_ratio", "glitch", "tail"]
    assert rows["tail"].high == 2 and rows["width_ratio"].low == 3


def test_quoted_where_and_values_are_read(tmp_path):
    values = read_values(write_values(tmp_path / "values.csv", [
        'offset_wide,"tt, 3sigma of 40 samples",-11.47,mV,layout',
        "area,the bounding box of similarity,2455.1424,um2,layout"]))
    assert values["offset_wide"] == [(-11.47, "tt, 3sigma of 40 samples")]
    assert values["area"] == [(2455.1424, "the bounding box of similarity")]


@pytest.mark.parametrize("text, message", [
    ("", "header"),
    ("row,where,value\n", "header"),
    (HEADER, "no values"),
    (HEADER + "width_ratio,sf temp=-40 vdd=1.08,abc,,layout\n", "not a number"),
    (HEADER + "width_ratio,sf temp=-40 vdd=1.08,nan,,layout\n", "not finite"),
    (HEADER + "width_ratio,sf temp=-40 vdd=1.08,3.1\n", "fields"),
])
def test_a_garbled_table_fails(tmp_path, text, message):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(MarginError, match=message):
        read_values(path)


def test_a_missing_table_fails(tmp_path):
    with pytest.raises(MarginError, match="no such file"):
        read_values(tmp_path / "values.csv")


def test_a_binding_row_without_values_fails():
    with pytest.raises(MarginError, match="width_ratio has no values"):
        margins({"width_ratio": AT_LEAST}, {"supply": [(130.0, "a")]})


def test_a_stretch_row_without_values_is_not_measured():
    square = Row("square_error", None, 4.0, "%", True, "limits")
    found, unmeasured = margins({"square_error": square, "supply": AT_MOST},
                                {"supply": [(130.0, "a")]}, stretch=True)
    assert [margin.row.name for margin in found] == ["supply"]
    assert unmeasured == ["square_error"]


def test_stretch_rows_are_left_out_unless_asked():
    square = Row("square_error", None, 4.0, "%", True, "limits")
    found, unmeasured = margins({"square_error": square}, {}, stretch=False)
    assert found == [] and unmeasured == []


# the command

def test_command_prints_the_least_margins(tmp_path, capsys):
    config = write_config(tmp_path, '[[spec]]\nname = "supply"\nmax = 150\nunit = "nA"\n'
                                    '[[spec]]\nname = "width_ratio"\nmin = 3\n')
    values = write_values(tmp_path / "values.csv", [
        "supply,sf temp=85 vdd=1.08,135.4806,nA,layout",
        "supply,fs temp=-40 vdd=1.08,124.4531,nA,layout",
        "width_ratio,fs temp=85 vdd=1.32,3.2332,,layout",
        "width_ratio,sf temp=-40 vdd=1.08,2.9999,,layout"])
    assert main([str(values), str(config)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "| supply | at most 150 nA | 135.48 nA | sf temp=85 vdd=1.08 | 14.519 nA | " \
           "9.68 % | 2 |" in lines
    assert "| width_ratio | at least 3 | 2.9999 | sf temp=-40 vdd=1.08 | -0.0001, missed | " \
           "-0.00333 % | 2 |" in lines


@pytest.mark.parametrize("missing", ["values", "config"])
def test_command_fails_on_a_missing_file(tmp_path, capsys, missing):
    config = write_config(tmp_path, '[[spec]]\nname = "supply"\nmax = 150\n')
    values = write_values(tmp_path / "values.csv", ["supply,tt,130,nA,layout"])
    paths = {"values": values, "config": config}
    paths[missing] = tmp_path / "nothing"
    assert main([str(paths["values"]), str(paths["config"])]) == 1
    assert "no such file" in capsys.readouterr().err


def test_command_fails_on_a_garbled_configuration(tmp_path, capsys):
    (tmp_path / "cell.toml").write_text("[[spec]\nname = supply\n")
    values = write_values(tmp_path / "values.csv", ["supply,tt,130,nA,layout"])
    assert main([str(values), str(tmp_path / "cell.toml")]) == 1
    assert "margins:" in capsys.readouterr().err
