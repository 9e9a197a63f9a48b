"""The model bench's figures, from tables written here."""

import re

import pytest

from hohgrid.measure import main

IX = 10e-9
FIGURE = re.compile(r"^(\w+) = (-?\d+\.\d{4})$")
VIN = [-0.02 + 1e-3 * index for index in range(41)]


def bump(height=1.0, width=0.01):
    return [max(height * IX * (1 - (vin / width) ** 2), 0.0) for vin in VIN]


def write(folder, name, io, fixed, moving, columns=("vin", "io", "fixed", "moving")):
    values = {"vin": VIN, "io": io, "fixed": fixed, "moving": moving}
    lines = ["".join(f" {column:<15}" for column in ("v-sweep", *columns))]
    for index in range(len(VIN)):
        row = [index] + [values[column][index] for column in columns]
        lines.append("".join(f"{value: .8e} " for value in row))
    (folder / name).write_text("\n".join(lines) + "\n")


@pytest.fixture
def bench(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path


def run(capsys):
    code = main(["model", "wide.txt", "narrow.txt"])
    out, err = capsys.readouterr()
    found = {}
    for line in out.splitlines():
        match = FIGURE.fullmatch(line)
        assert match, line
        found.setdefault(match[1], []).append(float(match[2]))
    return code, found, err


@pytest.mark.parametrize("wide, narrow", [(1.05, 1.2), (1.2, 1.05)])
def test_errors_by_hand_in_either_order(bench, capsys, wide, narrow):
    # a model taller by x puts its peak x of Ix above the cell's
    write(bench, "wide.txt", bump(), bump(wide), bump())
    write(bench, "narrow.txt", bump(), bump(narrow), bump(0.9))
    code, found, err = run(capsys)
    assert code == 0, err
    assert found["model_error_pct"] == pytest.approx([100 * (wide - 1), 100 * (narrow - 1)])
    assert found["model_error_kappa_pct"] == pytest.approx([0, 10])


def test_a_dead_model_fails(bench, capsys):
    write(bench, "wide.txt", bump(), [0.0] * len(VIN), bump())
    write(bench, "narrow.txt", bump(), bump(), bump())
    code, found, err = run(capsys)
    assert code == 1
    assert "never rises above zero" in err


def test_missing_column_fails(bench, capsys):
    write(bench, "wide.txt", bump(), bump(), bump(), columns=("vin", "io", "fixed"))
    write(bench, "narrow.txt", bump(), bump(), bump())
    code, found, err = run(capsys)
    assert (code, found) == (1, {})
    assert "no column 'moving'" in err


def test_missing_table_fails(bench, capsys):
    write(bench, "wide.txt", bump(), bump(), bump())
    code, found, err = run(capsys)
    assert (code, found) == (1, {})
    assert "narrow.txt: no such file" in err
