"""Least margin of each bounded row, from the values table that a sign-off run leaves."""

import argparse
import csv
import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

COLUMNS = ("row", "where", "value", "unit", "netlist")


class MarginError(Exception):
    pass


@dataclass(frozen=True)
class Row:
    name: str
    low: float | None
    high: float | None
    unit: str
    stretch: bool
    source: str


@dataclass(frozen=True)
class Margin:
    row: Row
    worst: float
    where: str
    bound: float
    margin: float
    count: int

    @property
    def relative(self):
        """Margin over the size of the bound it is taken to, in percent."""
        if self.bound == 0:
            return None
        return 100 * self.margin / abs(self.bound)

    @property
    def met(self):
        return self.margin >= 0


def _load(path):
    path = Path(path)
    if not path.exists():
        raise MarginError(f"{path}: no such file")
    try:
        with path.open("rb") as handle:
            return tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise MarginError(f"{path}: {error}") from None


def read_rows(config, root=Path(".")):
    """The [[spec]] rows of a sign-off configuration and of the file it includes, the
    included ones first, each with the file it came from."""
    config = Path(config)
    rows = {}
    sources = []
    top = _load(config)
    if "include" in top:
        sources.append((root / top["include"], _load(root / top["include"])))
    sources.append((config, top))
    for source, table in sources:
        for spec in table.get("spec", []):
            name = spec.get("name")
            if not name:
                raise MarginError(f"{source}: a [[spec]] without a name")
            low, high = spec.get("min"), spec.get("max")
            for bound in (low, high):
                if bound is not None and not isinstance(bound, (int, float)):
                    raise MarginError(f"{source}: row {name} has a bound {bound!r}, "
                                      "not a number")
            rows[name] = Row(name, None if low is None else float(low),
                             None if high is None else float(high), spec.get("unit", ""),
                             bool(spec.get("stretch", False)), str(source))
    return rows


def read_values(path):
    """Values of each row as (value, where) pairs, from a sign-off values.csv."""
    path = Path(path)
    if not path.exists():
        raise MarginError(f"{path}: no such file")
    values = {}
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header is None or tuple(header) != COLUMNS:
            raise MarginError(f"{path}:1: header {header!r}, expected {','.join(COLUMNS)}")
        for number, fields in enumerate(reader, start=2):
            if len(fields) != len(COLUMNS):
                raise MarginError(f"{path}:{number}: {len(fields)} fields, expected "
                                  f"{len(COLUMNS)}")
            row, where, text = fields[0], fields[1], fields[2]
            try:
                value = float(text)
            except ValueError:
                raise MarginError(f"{path}:{number}: value {text!r} of row {row} is not "
                                  "a number") from None
            if not math.isfinite(value):
                raise MarginError(f"{path}:{number}: value {text!r} of row {row} is not "
                                  "finite")
            values.setdefault(row, []).append((value, where))
    if not values:
        raise MarginError(f"{path}: no values")
    return values


def least_margin(row, values):
    """The value nearest to a bound, or furthest past it, with its margin. On a row with
    both bounds the end with the smaller margin is the worst."""
    candidates = []
    if row.high is not None:
        value, where = max(values, key=lambda pair: pair[0])
        candidates.append(Margin(row, value, where, row.high, row.high - value, len(values)))
    if row.low is not None:
        value, where = min(values, key=lambda pair: pair[0])
        candidates.append(Margin(row, value, where, row.low, value - row.low, len(values)))
    if not candidates:
        raise MarginError(f"row {row.name} has no bound")
    return min(candidates, key=lambda margin: margin.margin)


def margins(rows, values, stretch=False):
    """Least margins of the bounded rows. A bounded row without values fails, apart from a
    stretch row, which is returned by name as not measured."""
    found, unmeasured = [], []
    for row in rows.values():
        if row.low is None and row.high is None:
            continue
        if row.stretch and not stretch:
            continue
        if row.name not in values:
            if row.stretch:
                unmeasured.append(row.name)
                continue
            raise MarginError(f"row {row.name} has no values in the table")
        found.append(least_margin(row, values[row.name]))
    return found, unmeasured


def _number(value):
    return f"{value:.5g}"


def _limit(row):
    unit = f" {row.unit}" if row.unit else ""
    if row.low is not None and row.high is not None:
        return f"{_number(row.low)}{unit} to {_number(row.high)}{unit}"
    if row.low is not None:
        return f"at least {_number(row.low)}{unit}"
    return f"at most {_number(row.high)}{unit}"


def table(found, unmeasured=()):
    unit = lambda row: f" {row.unit}" if row.unit else ""
    lines = ["| row | limit | worst | at | margin | margin over the limit | values |",
             "|---|---|---|---|---|---|---|"]
    for margin in found:
        row = margin.row
        name = row.name + (" (stretch)" if row.stretch else "")
        relative = "" if margin.relative is None else f"{margin.relative:.3g} %"
        state = "" if margin.met else ", missed"
        lines.append(f"| {name} | {_limit(row)} | {_number(margin.worst)}{unit(row)} | "
                     f"{margin.where} | {_number(margin.margin)}{unit(row)}{state} | "
                     f"{relative} | {margin.count} |")
    for name in unmeasured:
        lines.append(f"| {name} (stretch) | | not measured | | | | 0 |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m hohgrid.margins", allow_abbrev=False)
    parser.add_argument("values", help="spec/values.csv of a sign-off run")
    parser.add_argument("config", help="the sign-off configuration whose rows it holds")
    parser.add_argument("--stretch", action="store_true", help="add the stretch rows")
    try:
        args = parser.parse_args(argv)
    except SystemExit as stop:
        return stop.code

    try:
        found, unmeasured = margins(read_rows(args.config), read_values(args.values),
                                    stretch=args.stretch)
    except MarginError as error:
        print(f"margins: {error}", file=sys.stderr)
        return 1
    print(table(found, unmeasured))
    return 0


if __name__ == "__main__":
    sys.exit(main())
