"""Figures of `make crossings` at each corner crossing, judged against the rows' limits.

    .venv/bin/python benches/study/crossings/crossings.py build/signoff/crossings/spec/values.csv \
        --config benches/study/crossings/crossings.toml --corners tt_low,tt_high \
        --temp=-40,85 --vdd 1.08,1.32 --rows peak_error,width_ratio
"""

import argparse
import csv
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

WHERE = re.compile(r"^(\S+) temp=(\S+) vdd=(\S+)$")
COLUMNS = ["row", "where", "value", "unit", "netlist"]


class CrossingError(Exception):
    pass


@dataclass(frozen=True)
class Row:
    name: str
    low: float = None
    high: float = None
    unit: str = ""
    stretch: bool = False

    def misses(self, value):
        return ((self.low is not None and value < self.low)
                or (self.high is not None and value > self.high))

    def shown(self, values):
        """The figure that faces the limit: the least against a lone min, the greatest
        against a lone max, else the range."""
        least, greatest = min(values, key=float), max(values, key=float)
        if self.low is not None and self.high is None:
            return least
        if self.high is not None and self.low is None:
            return greatest
        return least if least == greatest else f"{least} to {greatest}"


def load_rows(config, root=Path(".")):
    """Every [[spec]] row of a configuration and of the files it includes, by name."""
    rows, seen = {}, set()

    def read(path):
        if path in seen:
            raise CrossingError(f"{path} is included twice")
        seen.add(path)
        try:
            data = tomllib.loads(path.read_text())
        except FileNotFoundError:
            raise CrossingError(f"{path}: no such file") from None
        except tomllib.TOMLDecodeError as error:
            raise CrossingError(f"{path}: {error}") from None
        included = data.get("include", [])
        for name in [included] if isinstance(included, str) else included:
            read(root / name)
        for spec in data.get("spec", []):
            name = spec.get("name")
            if not name:
                raise CrossingError(f"{path}: a [[spec]] row without a name")
            if name in rows:
                raise CrossingError(f"{path}: row {name} is written twice")
            rows[name] = Row(name, spec.get("min"), spec.get("max"), spec.get("unit", ""),
                             bool(spec.get("stretch", False)))

    read(root / config)
    return rows


def read_values(path, layout=True):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise CrossingError(f"{path}: no such file") from None
    return read_values_text(text, layout, path)


def read_values_text(text, layout=True, path="values.csv"):
    """(corner, temp, vdd): row: [value text]. Each value must come from the extracted
    netlist unless layout is False."""
    lines = text.splitlines()
    if not lines or next(csv.reader(lines[:1])) != COLUMNS:
        raise CrossingError(f"{path}:1: expected the header {','.join(COLUMNS)}")

    found = {}
    for number, fields in enumerate(csv.reader(lines[1:]), start=2):
        if len(fields) != len(COLUMNS):
            raise CrossingError(f"{path}:{number}: {len(fields)} fields, expected "
                                f"{len(COLUMNS)}")
        row, where, value, _, netlist = fields
        match = WHERE.match(where)
        if not match:
            raise CrossingError(f"{path}:{number}: where {where!r} is not "
                                "'CORNER temp=T vdd=V'")
        try:
            crossing = (match.group(1), float(match.group(2)), float(match.group(3)))
            number_value = float(value)
        except ValueError:
            raise CrossingError(f"{path}:{number}: {where!r} or {value!r} holds no "
                                "number") from None
        if not math.isfinite(number_value):
            raise CrossingError(f"{path}:{number}: value {value!r} is not finite")
        if layout and netlist != "layout":
            raise CrossingError(f"{path}:{number}: the value comes from the {netlist} "
                                "netlist, not the extracted one")
        found.setdefault(crossing, {}).setdefault(row, []).append(value)
    return found


@dataclass(frozen=True)
class Judged:
    crossing: tuple
    shown: dict
    misses: list
    broken: list

    @property
    def name(self):
        corner, temp, vdd = self.crossing
        return f"{corner} {temp:g} C {vdd:g} V"


def judge(found, crossings, rows):
    """One Judged for each expected crossing, in order. A row without figures at a
    crossing means that the cell stopped working there. values.csv lists a value that a
    run prints twice only once, so the figures are not counted."""
    stray = sorted(set(found) - set(crossings))
    if stray:
        raise CrossingError(f"figures at a crossing that was not asked for: {stray[0]}")
    judged = []
    for crossing in crossings:
        values = found.get(crossing, {})
        shown, misses, broken = {}, [], []
        for row in rows:
            got = values.get(row.name, [])
            if not got:
                broken.append(f"no {row.name}")
                continue
            shown[row.name] = row.shown(got)
            if not row.stretch:
                misses += [f"{row.name} {value}" for value in got if row.misses(float(value))]
        judged.append(Judged(crossing, shown, misses, broken))
    return judged


def table(judged, rows):
    head = ["crossing"] + [f"{row.name} ({row.unit})" if row.unit else row.name
                           for row in rows] + ["misses"]
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for each in judged:
        cells = [each.name] + [each.shown.get(row.name, "") for row in rows]
        cells.append(", ".join(each.broken + each.misses) or "none")
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines)


def numbers(text, kind):
    try:
        values = [kind(item) for item in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a list of numbers") from None
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/study/crossings/crossings.py")
    parser.add_argument("values", help="values.csv of a signoff sim run")
    parser.add_argument("--config", required=True, help="the study configuration")
    parser.add_argument("--corners", required=True, help="corner names, with commas")
    parser.add_argument("--temp", required=True, type=lambda text: numbers(text, float))
    parser.add_argument("--vdd", required=True, type=lambda text: numbers(text, float))
    parser.add_argument("--rows", required=True, help="rows to print, with commas")
    parser.add_argument("--schematic", action="store_true",
                        help="accept figures of the schematic")
    args = parser.parse_args(argv)

    try:
        known = load_rows(args.config)
        names = args.rows.split(",")
        unknown = [name for name in names if name not in known]
        if unknown:
            raise CrossingError(f"{args.config} has no row {', '.join(unknown)}")
        rows = [known[name] for name in names]
        crossings = [(corner, temp, vdd) for corner in args.corners.split(",")
                     for temp in args.temp for vdd in args.vdd]
        judged = judge(read_values(args.values, layout=not args.schematic), crossings, rows)
    except CrossingError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1

    print(table(judged, rows))
    failed = [each for each in judged if each.misses or each.broken]
    print(f"\n{len(judged)} crossings, {len(failed)} with a miss or missing figures")
    for each in failed:
        print(f"FAILED {each.name}: {', '.join(each.broken + each.misses)}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
