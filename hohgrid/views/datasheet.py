"""Datasheet of the similarity cell, written from the tables that a sign-off run leaves."""

import argparse
import csv
import inspect
import json
import math
import os
import re
import statistics
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass, field
from datetime import datetime, timezone
from pathlib import Path

from hohgrid import margins, measure

DEFAULT_RUN = "build/signoff/similarity"
DEFAULT_CONFIG = "signoff/similarity.toml"
DEFAULT_OUT = "doc/datasheet"
PENDING = "signoff/pending"
COMMAND = "python -m hohgrid.views.datasheet"

TABLE_COLUMNS = ("Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status")
ROW_HEADER = ("row", "what it is", "limit", "least", "greatest", "worst", "at",
              "least margin", "margin over the limit", "status")
PORT_HEADER = ("port", "direction", "kind", "range", "from")
TYPICAL_HEADER = ("setting", "Ib", "m", "peak", "half-maximum width", "centre", "tail")
CHECKED = {"row": ROW_HEADER, "port": PORT_HEADER, "setting": TYPICAL_HEADER}

# table.md prints five significant digits
PRINTED_DIGITS = 5
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6,
            "g": 1e9}
PREFIXES = {"f": "f", "p": "p", "n": "n", "u": "u", "m": "m", "k": "k", "meg": "M", "g": "G"}
SETTING_ORDER = ("wide", "middle", "narrow")
SAMPLE = re.compile(r"^(?P<corner>.+)_sample_(?P<sample>\d+)$")
FOLDER = re.compile(r"^(?P<corner>.+?)(?:_temp_(?P<temp>-?\d+(?:\.\d*)?))?"
                    r"(?:_vdd_(?P<vdd>\d+(?:\.\d*)?))?$")


class DatasheetError(Exception):
    pass


# progress

class Progress:
    def __init__(self, total):
        self.total, self.done = total, 0
        self.start = time.monotonic()

    def step(self, part):
        self.done += 1
        elapsed = time.monotonic() - self.start
        print(f"datasheet: {self.done} of {self.total} parts, {elapsed:.1f} s ({part})",
              flush=True)


# configuration

@dataclass
class Config:
    path: Path
    include: Path | None
    cell: str
    parasitics: str
    corners: list
    specs: dict
    rows: dict


def _toml(path):
    if not path.exists():
        raise DatasheetError(f"{path}: no such file")
    try:
        with path.open("rb") as handle:
            return tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None


def read_config(path, root):
    """Cell, corners and rows of a sign-off configuration and of the file it includes."""
    path = Path(path)
    top = _toml(root / path)
    include = root / top["include"] if "include" in top else None
    tables = ([_toml(include)] if include else []) + [top]
    corners = [corner for table in tables for corner in table.get("corner", [])]
    if not corners:
        raise DatasheetError(f"{path}: no [[corner]], neither there nor in its include")
    for corner in corners:
        for key in ("name", "vdd", "temp"):
            if key not in corner:
                raise DatasheetError(f"{path}: a [[corner]] without {key}")
    specs = {spec["name"]: spec for table in tables for spec in table.get("spec", [])
             if "name" in spec}
    try:
        rows = margins.read_rows(root / path, root)
    except margins.MarginError as error:
        raise DatasheetError(str(error)) from None
    for name, spec in specs.items():
        if "." not in spec.get("figure", ""):
            raise DatasheetError(f"{path}: row {name} has no figure BENCH.NAME")
    cells = [cell for cell in top.get("cell", []) if "name" in cell]
    if not cells:
        raise DatasheetError(f"{path}: no [[cell]] with a name")
    return Config(path, include, cells[0]["name"], cells[0].get("parasitics", ""), corners,
                  specs, rows)


def row_source(config, row):
    """Whether a row is the specification's, from the included file, or the project's own."""
    if config.include is not None and Path(row.source) == config.include:
        return "specification"
    return "project"


# the run's tables

def cells_of(line):
    """The cells of a Markdown table line, with escaped pipes kept in their cell."""
    inner = line.strip()
    inner = inner[1:] if inner.startswith("|") else inner
    inner = inner[:-1] if inner.endswith("|") and not inner.endswith("\\|") else inner
    return tuple(cell.strip().replace("\\|", "|") for cell in re.split(r"(?<!\\)\|", inner))


def read_table(path):
    """spec/table.md by its Row column, which holds each row's about text."""
    if not path.exists():
        raise DatasheetError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise DatasheetError(f"{path}: no table")
    header = cells_of(lines[0])
    if header != TABLE_COLUMNS:
        raise DatasheetError(f"{path}:1: header {'|'.join(header)!r}, expected "
                             f"{'|'.join(TABLE_COLUMNS)!r}")
    found = {}
    for number, line in enumerate(lines[2:], start=3):
        cells = cells_of(line)
        if len(cells) != len(TABLE_COLUMNS):
            raise DatasheetError(f"{path}:{number}: {len(cells)} cells, expected "
                                 f"{len(TABLE_COLUMNS)}")
        found[cells[0]] = dict(zip(TABLE_COLUMNS, cells))
    return found


def read_values(path):
    """Values of each row, and refused unless every value is the extracted cell's."""
    try:
        values = margins.read_values(path)
    except margins.MarginError as error:
        raise DatasheetError(str(error)) from None
    with Path(path).open(newline="") as handle:
        for number, fields in enumerate(csv.reader(handle), start=1):
            if number > 1 and fields[4] != "layout":
                raise DatasheetError(f"{path}:{number}: row {fields[0]} was run on the "
                                     f"{fields[4]} netlist, not the extracted layout")
    return values


def number(text):
    """A SPICE number with its scale suffix (12.5n, 0.70, 1meg)."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?",
                         text.strip().lower())
    if not match:
        raise DatasheetError(f"{text!r} is not a number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def spelled(text, unit):
    """A deck's number as the deck spells it, with its suffix as a unit prefix."""
    match = re.fullmatch(r"([-+]?[\d.]+(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?", text.strip(),
                         re.IGNORECASE)
    if not match:
        raise DatasheetError(f"{text!r} is not a number")
    prefix = PREFIXES.get((match.group(2) or "").lower(), "")
    return f"{match.group(1)} {prefix}{unit}"


def significant(value, digits=PRINTED_DIGITS):
    """value to so many significant digits, without an exponent above 1."""
    text = f"{value + 0.0:.{digits}g}"
    if "e" in text and abs(value) >= 1:
        text = f"{float(text):.0f}"
    return text


def with_unit(text, unit):
    return f"{text} {unit}" if unit else text


def where_text(where):
    """A values.csv place in words: 'fs temp=85 vdd=1.32' as 'fs, 85 C, 1.32 V'."""
    where = where.replace("3sigma", "3 sigma")
    parts = where.split()
    if not parts or "=" not in where:
        return where
    words = [parts[0]]
    for part in parts[1:]:
        key, _, value = part.partition("=")
        try:
            amount = f"{float(value):g}"
        except ValueError:
            return where
        if key == "temp":
            words.append(f"{amount} C")
        elif key == "vdd":
            words.append(f"{amount} V")
        else:
            words.append(f"{key} {amount}")
    return ", ".join(words)


def parse_where(where):
    """(corner, temp, vdd) of a place 'sf temp=-40 vdd=1.08'; a missing one is None."""
    parts = where.split()
    if not parts or "," in parts[0]:
        return None
    found = {"temp": None, "vdd": None}
    for part in parts[1:]:
        key, _, value = part.partition("=")
        if key not in found:
            return None
        try:
            found[key] = float(value)
        except ValueError:
            return None
    return parts[0], found["temp"], found["vdd"]


# rows

@dataclass
class Summary:
    name: str
    about: str
    source: str
    row: margins.Row
    figure: str
    values: list
    least: float | None = None
    greatest: float | None = None
    worst: float | None = None
    where: str = ""
    margin: float | None = None
    relative: float | None = None
    status: str = ""

    @property
    def bounded(self):
        return self.row.low is not None or self.row.high is not None

    @property
    def bench(self):
        return self.figure.split(".")[0]


def largest_size(values):
    """The (value, where) furthest from zero, the first of equal ones."""
    return max(values, key=lambda pair: abs(pair[0]))


def summarise(config, name, values):
    row = config.rows[name]
    spec = config.specs[name]
    summary = Summary(name, spec.get("about", ""), row_source(config, row), row,
                      spec["figure"], values)
    if not values:
        if not row.stretch:
            raise DatasheetError(f"row {name} has no values in the table")
        summary.status = "not measured"
        return summary
    summary.least = min(value for value, _ in values)
    summary.greatest = max(value for value, _ in values)
    if summary.bounded:
        found = margins.least_margin(row, values)
        summary.worst, summary.where = found.worst, found.where
        summary.margin, summary.relative = found.margin, found.relative
        summary.status = "met" if found.met else "missed"
    else:
        summary.worst, summary.where = largest_size(values)
        summary.status = "no limit"
    if row.stretch:
        summary.status = f"stretch, {summary.status}"
    return summary


# what table.md calls each state
TABLE_STATUS = {"met": "met", "missed": "missed", "stretch, met": "met (stretch)",
                "stretch, missed": "missed (stretch)", "no limit": "measured",
                "stretch, no limit": "measured (stretch)",
                "not measured": "not measured (stretch)"}


def agree(summary, table, path):
    """The row's least, greatest and state in table.md against those from values.csv."""
    line = table.get(summary.about)
    if line is None:
        raise DatasheetError(f"{path}: no line for row {summary.name} "
                             f"({summary.about!r})")
    if line["Status"] != TABLE_STATUS[summary.status]:
        raise DatasheetError(f"{path}: row {summary.name} is {line['Status']!r} there, "
                             f"{TABLE_STATUS[summary.status]!r} by values.csv")
    for column, value in (("Least", summary.least), ("Greatest", summary.greatest)):
        text = line[column]
        if value is None:
            if text:
                raise DatasheetError(f"{path}: row {summary.name} has {column} {text!r}, "
                                     "values.csv has no value")
            continue
        try:
            printed = float(text)
        except ValueError:
            raise DatasheetError(f"{path}: row {summary.name} has {column} {text!r}, "
                                 "not a number") from None
        if not math.isclose(printed, float(f"{value:.{PRINTED_DIGITS}g}"), rel_tol=2e-5,
                            abs_tol=1e-12):
            raise DatasheetError(f"{path}: row {summary.name} has {column} {text}, "
                                 f"values.csv gives {value:.6g}")


def read_rows(config, values, table, table_path):
    stray = sorted(set(values) - set(config.rows))
    if stray:
        raise DatasheetError(f"values.csv holds rows that {config.path} does not: "
                             f"{', '.join(stray)}")
    found = []
    for name in config.rows:
        summary = summarise(config, name, values.get(name, []))
        agree(summary, table, table_path)
        found.append(summary)
    return found


def tightest(summaries, bench):
    """The bounded binding row of a bench with the least margin over its limit."""
    candidates = [summary for summary in summaries
                  if summary.bench == bench and summary.bounded and not summary.row.stretch
                  and summary.relative is not None]
    if not candidates:
        raise DatasheetError(f"no bounded row of the {bench} bench has values")
    return min(candidates, key=lambda summary: summary.relative)


def limit_text(row):
    unit = row.unit
    low = None if row.low is None else with_unit(significant(row.low), unit)
    high = None if row.high is None else with_unit(significant(row.high), unit)
    if low and high:
        return f"{low} to {high}"
    if low:
        return f"at least {low}"
    if high:
        return f"at most {high}"
    return "none"


def row_cells(summary):
    unit = summary.row.unit
    name = summary.name
    if summary.least is None:
        return (name, summary.about, limit_text(summary.row), "", "", "", "", "", "",
                summary.status)
    value = lambda number: with_unit(significant(number), unit)
    margin = relative = ""
    if summary.margin is not None:
        margin = with_unit(significant(summary.margin, 4), unit)
        relative = "" if summary.relative is None else f"{significant(summary.relative, 2)} %"
    return (name, summary.about, limit_text(summary.row), value(summary.least),
            value(summary.greatest), value(summary.worst), where_text(summary.where), margin,
            relative, summary.status)


# runs of a bench

def run_key(folder, corners):
    """(corner, temp, vdd) of a run folder; a missing part is the corner's own."""
    match = FOLDER.match(folder.name)
    if not match or match.group("corner") not in corners:
        return None
    corner = corners[match.group("corner")]
    temp = float(match.group("temp")) if match.group("temp") else float(corner["temp"])
    vdd = float(match.group("vdd")) if match.group("vdd") else float(corner["vdd"])
    return corner["name"], temp, vdd


def listed(value):
    return value if isinstance(value, list) else [value]


def expected_runs(config, bench):
    """The (corner, temp, vdd) that the rows of a bench ask for."""
    keys = set()
    for spec in config.specs.values():
        if spec["figure"].split(".")[0] != bench or spec.get("samples"):
            continue
        at = spec.get("at", {})
        for corner in config.corners:
            for temp in listed(at.get("temp", corner["temp"])):
                for vdd in listed(at.get("vdd", corner["vdd"])):
                    keys.add((corner["name"], float(temp), float(vdd)))
    if not keys:
        raise DatasheetError(f"{config.path}: no row reads the {bench} bench")
    return keys


def header_value(text, pattern, path):
    match = re.search(pattern, text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise DatasheetError(f"{path}: no line {pattern!r}")
    return float(match.group(1))


def bench_runs(spec_dir, config, bench):
    """Run folder of each (corner, temp, vdd) that the bench's rows ask for, each checked
    against the temperature and supply its deck ran at."""
    folder = spec_dir / bench
    if not folder.is_dir():
        raise DatasheetError(f"{folder}: no such folder")
    corners = {corner["name"]: corner for corner in config.corners}
    found = {}
    for path in sorted(folder.iterdir()):
        key = run_key(path, corners) if path.is_dir() else None
        if key is not None:
            found[key] = path
    wanted = expected_runs(config, bench)
    missing = sorted(wanted - set(found))
    if missing:
        corner, temp, vdd = missing[0]
        raise DatasheetError(f"{folder}: no run at {corner}, {temp:g} C, {vdd:g} V "
                             f"({len(missing)} of {len(wanted)} runs missing)")
    runs = {}
    for key in sorted(wanted):
        path = found[key]
        deck = path / "run.sp"
        if not deck.exists():
            raise DatasheetError(f"{deck}: no such file")
        text = deck.read_text()
        temp = header_value(text, r"^\.temp\s+(\S+)", deck)
        vdd = header_value(text, r"^\.param\s+vdd\s*=\s*(\S+)", deck)
        if (temp, vdd) != key[1:]:
            raise DatasheetError(f"{deck}: ran at {temp:g} C and {vdd:g} V, its folder "
                                 f"names {key[1]:g} C and {key[2]:g} V")
        runs[key] = path
    return runs


def sample_runs(spec_dir, bench, samples):
    """Folders tt_sample_1 to tt_sample_N of a mismatch bench, exactly N of them."""
    folder = spec_dir / bench
    if not folder.is_dir():
        raise DatasheetError(f"{folder}: no such folder")
    found = {}
    for path in folder.iterdir():
        match = SAMPLE.match(path.name)
        if match and path.is_dir():
            found[int(match.group("sample"))] = path
    if sorted(found) != list(range(1, samples + 1)):
        raise DatasheetError(f"{folder}: samples {compact(sorted(found))}, the rows ask for "
                             f"1 to {samples}")
    return [found[sample] for sample in range(1, samples + 1)]


def compact(numbers):
    if not numbers:
        return "none"
    return f"{numbers[0]} to {numbers[-1]} ({len(numbers)})"


def curve(path):
    try:
        return measure.read_curve(path)
    except measure.MeasureError as error:
        raise DatasheetError(str(error)) from None


def sweep(path):
    try:
        return measure.read_wrdata(path)
    except measure.MeasureError as error:
        raise DatasheetError(str(error)) from None


def measured(function, *args):
    try:
        return function(*args)
    except measure.MeasureError as error:
        raise DatasheetError(str(error)) from None


# the dc deck as it ran

@dataclass
class Deck:
    path: Path
    elements: dict
    params: dict
    control: list
    pins: dict = field(default_factory=dict)


def read_deck(path, cell):
    """Elements, parameters and control lines of a run's deck, and the cell's pins from its
    cells.spice."""
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    elements, params, control = {}, {}, []
    inside = False
    for line in lines:
        lower = line.lower()
        if lower.startswith(".control"):
            inside = True
        elif lower.startswith(".endc"):
            inside = False
        elif inside:
            control.append(line)
        elif lower.startswith(".param"):
            for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line[len(".param"):]):
                params[name.lower()] = value
        elif not line.startswith("."):
            tokens = line.split()
            elements[tokens[0].lower()] = tokens
    deck = Deck(path, elements, params, control)

    # the cell's pins, in the order of its subcircuit
    cells = path.parent / "cells.spice"
    if not cells.exists():
        raise DatasheetError(f"{cells}: no such file")
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.+)$", cells.read_text(),
                      re.MULTILINE | re.IGNORECASE)
    if not match:
        raise DatasheetError(f"{cells}: no .subckt {cell}")
    pins = match.group(1).split()
    instances = [tokens for name, tokens in elements.items()
                 if name.startswith("x") and tokens[-1].lower() == cell.lower()]
    if len(instances) != 1:
        raise DatasheetError(f"{path}: {len(instances)} instances of {cell}, expected one")
    nodes = instances[0][1:-1]
    if len(nodes) != len(pins):
        raise DatasheetError(f"{path}: {instances[0][0]} has {len(nodes)} nodes, {cell} "
                             f"has {len(pins)} pins")
    deck.pins = {pin.upper(): node.lower() for pin, node in zip(pins, nodes)}
    return deck


def scan(deck):
    """Walk the control lines in order: the value of each altered source when each table
    is written, and which name (set name = ...) each alter belongs to."""
    state, written, named = {}, {}, []
    name = None
    for line in deck.control:
        match = re.match(r"set\s+name\s*=\s*(\S+)", line, re.IGNORECASE)
        if match:
            name = match.group(1)
            continue
        match = re.match(r"alter\s+(\S+)\s+dc\s*=\s*(\S+)", line, re.IGNORECASE)
        if match:
            source, value = match.group(1).lower(), match.group(2)
            state[source] = value
            if name is not None:
                named.append((name, source, value))
                name = None
            continue
        match = re.match(r"wrdata\s+(\S+?)\.txt", line, re.IGNORECASE)
        if match:
            written.setdefault(match.group(1), []).append(dict(state))
    return written, named


def resolve(deck, value):
    """A value of an alter: a number, or $NAME set from a vector that is V(node)."""
    if not value.startswith("$"):
        return value
    variable = value[1:]
    for line in deck.control:
        match = re.match(rf"set\s+{re.escape(variable)}\s*=\s*\$&(\w+)", line, re.IGNORECASE)
        if match:
            vector = match.group(1)
            for other in deck.control:
                found = re.match(rf"let\s+{re.escape(vector)}\s*=\s*v\((\w+)\)", other,
                                 re.IGNORECASE)
                if found:
                    return f"node:{found.group(1).lower()}"
    raise DatasheetError(f"{deck.path}: cannot tell what {value} holds")


def source_on(deck, node, kinds, other=None):
    """The sources of a kind (v, i, b) with node as a terminal, and other as the second one
    when given."""
    found = []
    for name, tokens in deck.elements.items():
        if name[0] not in kinds or len(tokens) < 3:
            continue
        ends = [tokens[1].lower(), tokens[2].lower()]
        if node in ends and (other is None or other in ends):
            found.append(name)
    return found


def element_value(deck, name):
    tokens = deck.elements[name]
    rest = [token for token in tokens[3:] if token.lower() != "dc"]
    if not rest:
        raise DatasheetError(f"{deck.path}: {tokens[0]} has no value")
    return rest[0]


# ports

# The benches feed IB and IX from ideal sources, so what a real driver must do is stated
# here rather than read from a run. The design note's section Ports gives the runs behind it.
DRIVEN = ("current input, from a source that keeps {current} with its output less than 0.1 V "
          "below VDD")
DRIVERS = ("IB and IX must be fed by current sources that keep their current with their output "
           "less than 0.1 V below VDD when cold at 1.08 V (V(IB) is highest at fs and 40 nA). "
           "Every row is judged with ideal sources. A simple PMOS mirror on the cell's own VDD "
           "does not keep Ib there, and the width ratio then misses 3:1, so feed the inputs from "
           "a source on a higher supply. The design note, section Ports, gives the operating "
           "points and the mirror runs behind these figures.")


@dataclass
class Port:
    name: str
    direction: str
    kind: str
    range: str
    source: str


def read_symbol(path):
    """Lines, pins (name, direction, box) and texts of an xschem symbol."""
    if not path.exists():
        raise DatasheetError(f"{path}: no such file")
    lines, pins, texts = [], [], []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if line.startswith("L "):
            lines.append([float(value) for value in line.split()[2:6]])
        elif line.startswith("B "):
            box = [float(value) for value in line.split()[2:6]]
            name = re.search(r"name=(\S+?)[\s}]", line)
            direction = re.search(r"dir=(\w+)", line)
            if not name or not direction:
                raise DatasheetError(f"{path}:{number}: a pin without name or dir")
            pins.append((name.group(1), direction.group(1), box))
        elif line.startswith("T "):
            match = re.match(r"T \{(.*?)\}\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", line)
            if match:
                texts.append((match.group(1), float(match.group(2)), float(match.group(3)),
                              int(match.group(5)), float(match.group(6))))
    if not pins:
        raise DatasheetError(f"{path}: no pins")
    return lines, pins, texts


def amps(value):
    return f"{value * 1e9:g} nA"


@dataclass
class DcRun:
    key: tuple
    path: Path
    deck: Deck
    curves: dict
    compliance: list


@dataclass
class Bench:
    """What the dc deck ran: its INN groups, Ib settings, Ix and held IOUT."""
    inn: dict
    ib: dict
    ix: str
    groups: dict
    held: dict


def dc_bench(deck):
    """INN of each group, Ib of each setting and IOUT of each compliance table."""
    pins = deck.pins
    inn = source_on(deck, pins["INN"], "v", "0")
    iout = source_on(deck, pins["IOUT"], "v", "0")
    ib = [name for name in source_on(deck, pins["IB"], "i") if deck.elements[name][2].lower()
          == pins["IB"]]
    ix = [name for name in source_on(deck, pins["IX"], "i") if deck.elements[name][2].lower()
          == pins["IX"]]
    for port, found in (("INN", inn), ("IOUT", iout), ("IB", ib), ("IX", ix)):
        if len(found) != 1:
            raise DatasheetError(f"{deck.path}: {len(found)} sources drive {port}, "
                                 "expected one")
    inn, iout, ib, ix = inn[0], iout[0], ib[0], ix[0]
    written, named = scan(deck)
    groups = {name: value for name, source, value in named if source == inn}
    held = {name: resolve(deck, value) for name, source, value in named if source == iout}
    if not groups:
        raise DatasheetError(f"{deck.path}: no group sets {inn}")
    settings = {}
    for table, states in written.items():
        setting = table.rsplit("_", 1)[-1]
        if table.startswith("{$name}_") and setting in SETTING_ORDER:
            values = {state.get(ib, element_value(deck, ib)) for state in states}
            if len(values) != 1:
                raise DatasheetError(f"{deck.path}: {table}.txt is written at more than one "
                                     f"Ib ({', '.join(sorted(values))})")
            settings[setting] = values.pop()
    if "wide" not in settings or "narrow" not in settings:
        raise DatasheetError(f"{deck.path}: no wide and narrow tables")
    if any(source == ix for _, source, _ in named) or any(ix in state for states in
                                                          written.values() for state in states):
        raise DatasheetError(f"{deck.path}: {ix} is altered, the datasheet reads one Ix")
    return Bench({"base": element_value(deck, inn), **groups},
                 {setting: settings[setting] for setting in SETTING_ORDER if setting in
                  settings},
                 element_value(deck, ix), groups,
                 {"base": element_value(deck, iout), **held})


def deck_body(path):
    """A deck without its header of models, corner, seed, temperature and supply."""
    text = path.read_text()
    return [line.strip() for line in text.splitlines()
            if line.strip() and not line.startswith(("*", ".include", ".param", ".option",
                                                    ".temp", ".lib"))]


def read_dc(spec_dir, config):
    """Every dc run's deck and tables. Every run must carry the same deck."""
    runs = bench_runs(spec_dir, config, "dc")
    first = None
    found = {}
    for key, path in runs.items():
        deck = read_deck(path / "run.sp", config.cell)
        bench = dc_bench(deck)
        if first is None:
            first, body, first_path = bench, deck_body(path / "run.sp"), path
        elif deck_body(path / "run.sp") != body:
            raise DatasheetError(f"{path / 'run.sp'}: another deck than {first_path / 'run.sp'}")
        # the first group runs every setting, the ends of the INN range may leave out the
        # middle one
        curves = {}
        for index, group in enumerate(bench.groups):
            for setting in bench.ib:
                table = path / f"{group}_{setting}.txt"
                if index and setting not in ("wide", "narrow") and not table.exists():
                    continue
                curves[group, setting] = curve(table)
        compliance = [curve(path / f"compliance_{name}_{setting}.txt")
                      for name in bench.held if name != "base" for setting in ("wide", "narrow")]
        found[key] = DcRun(key, path, deck, curves, compliance)
    return first, found


def typical_corner(config):
    corner = config.corners[0]
    return corner["name"], float(corner["temp"]), float(corner["vdd"])


def key_text(key):
    corner, temp, vdd = key
    return f"{corner}, {temp:g} C, {vdd:g} V"


def range_text(values, unit):
    low, high = min(values, key=lambda pair: pair[0]), max(values, key=lambda pair: pair[0])
    if low[0] == high[0]:
        return spelled(low[1], unit)
    return f"{spelled(low[1], unit)} to {spelled(high[1], unit)}"


def spread(values, unit):
    values = sorted(values)
    if values[0] == values[-1]:
        return f"{values[0]:g} {unit}"
    return f"{values[0]:g} {unit} to {values[-1]:g} {unit}"


def supply_node(deck):
    """The node that a voltage source at the deck's supply parameter holds."""
    for name, tokens in deck.elements.items():
        if name.startswith("v") and len(tokens) > 3 and "0" in (tokens[1], tokens[2]):
            value = element_value(deck, name)
            if value.startswith("{") and value.strip("{}").lower() in deck.params:
                return tokens[1].lower() if tokens[2] == "0" else tokens[2].lower()
    raise DatasheetError(f"{deck.path}: no voltage source at a supply parameter")


def port_table(config, bench, dc_runs, step_runs, symbol):
    """Every pin of the symbol with the range that the benches ran it over."""
    _, pins, _ = read_symbol(symbol)
    deck = next(iter(dc_runs.values())).deck
    if sorted(name for name, _, _ in pins) != sorted(deck.pins):
        raise DatasheetError(f"{symbol}: pins {', '.join(name for name, _, _ in pins)}, "
                             f"{config.cell} in {deck.path.parent / 'cells.spice'} has "
                             f"{', '.join(deck.pins)}")
    supply = supply_node(deck)
    count = len(dc_runs)
    keys = list(dc_runs) + list(step_runs)
    ix = number(bench.ix)
    span = inspect.signature(measure.tail_pct).parameters["span"].default
    ports = []
    for name, direction, _ in pins:
        node = deck.pins[name]
        if node == "0":
            ports.append(Port(name, direction, "ground", "0 V",
                              f"the decks tie {name} to ground"))
        elif node == supply:
            ports.append(Port(name, direction, "supply", spread([key[2] for key in keys], "V"),
                              f"the supplies of the {count} dc runs and the "
                              f"{len(step_runs)} step runs"))
        elif name == "INN":
            source = deck.elements[source_on(deck, node, "v", "0")[0]][0]
            values = [(number(value), value) for value in bench.inn.values()]
            groups = ", ".join(f"{group} at {spelled(value, 'V')}"
                               for group, value in bench.groups.items())
            ports.append(Port(name, direction, "voltage input, sets the centre",
                              range_text(values, "V"),
                              f"the dc deck as run, {source} at "
                              f"{spelled(bench.inn['base'], 'V')} with the groups {groups}, "
                              f"in every one of the {count} dc runs"))
        elif name == "IOUT":
            ports.append(Port(name, direction, "current output, sinks Io",
                              *held_range(bench, supply, deck)))
        elif name == "IB":
            values = [(number(value), value) for value in bench.ib.values()]
            ms = sorted(value / ix for value, _ in values)
            settings = ", ".join(f"{setting} at {spelled(value, 'A')}"
                                 for setting, value in bench.ib.items())
            ports.append(Port(name, direction, DRIVEN.format(current="Ib"),
                              f"{range_text(values, 'A')} (m = {ms[0]:g} to {ms[-1]:g}) at "
                              f"Ix {spelled(bench.ix, 'A')}",
                              f"the dc deck as run, the settings {settings}"))
        elif name == "IX":
            low, high = step_ix(step_runs)
            ports.append(Port(name, direction, DRIVEN.format(current="Ix"),
                              spelled(bench.ix, "A"),
                              f"the dc deck as run, and the step bench steps it from "
                              f"{amps(low)} to {amps(high)} and back"))
        elif name == "INP":
            tables = [table for run in dc_runs.values() for table in run.curves.values()]
            low = max(min(table.x) for table in tables)
            high = min(max(table.x) for table in tables)
            ports.append(Port(name, direction, "voltage input, against INN",
                              f"INN - {1e3 * span:g} mV to INN + {1e3 * span:g} mV",
                              f"the dc tables sweep Vin = INP - INN from {1e3 * low:g} mV to "
                              f"+{1e3 * high:g} mV, and the tail row judges Io at "
                              f"{1e3 * span:g} mV either side of the centre"))
        else:
            raise DatasheetError(f"{symbol}: no bench gives a range for pin {name}")
    ports.append(Port("temperature", "", "operating condition",
                      spread([key[1] for key in keys], "C"),
                      f"the temperatures of the {count} dc runs and the {len(step_runs)} "
                      "step runs"))
    return ports


def held_range(bench, supply, deck):
    """Range and source of IOUT, which the dc deck holds at voltages, one of them VDD."""
    numeric = [(number(value), value) for value in bench.held.values()
               if not value.startswith("node:")]
    tops = [value for value in bench.held.values() if value.startswith("node:")]
    if any(value != f"node:{supply}" for value in tops):
        raise DatasheetError(f"{deck.path}: IOUT is held at a node other than the supply")
    low = min(numeric, key=lambda pair: pair[0])
    text = f"{spelled(low[1], 'V')} to VDD" if tops else range_text(numeric, "V")
    others = " and ".join("VDD" if value.startswith("node:") else spelled(value, "V")
                          for group, value in bench.held.items() if group != "base")
    return text, (f"the dc deck as run, held at {spelled(bench.held['base'], 'V')}, and at "
                  f"{others} for the compliance tables")


def step_ix(step_runs):
    lows, highs = [], []
    for run in step_runs.values():
        values = run.column("ix")
        lows.append(min(values))
        highs.append(max(values))
    return min(lows), max(highs)


def read_steps(spec_dir, config):
    runs = bench_runs(spec_dir, config, "step")
    return {key: sweep(path / "step.txt") for key, path in runs.items()}


# typical curves

def typical_rows(bench, run):
    rows = []
    ix = number(bench.ix)
    first = next(iter(bench.groups))
    for setting, value in bench.ib.items():
        table = run.curves[first, setting]
        ib = number(value)
        rows.append((setting, spelled(value, "A"), f"{ib / ix:g}",
                     f"{significant(1e9 * measured(table.peak), 4)} nA",
                     f"{significant(1e3 * measured(table.fwhm), 4)} mV",
                     f"{1e3 * measured(table.centre):.2f} mV",
                     f"{significant(100 * measured(table.tail), 4)} %"))
    return rows


# the data behind every part

@dataclass
class Data:
    config: Config
    run: Path
    spec: Path
    summaries: list
    ports: list
    typical: list
    bench: Bench
    dc: dict
    steps: dict
    values_path: Path


def gather(run, config_path, root, progress):
    spec = Path(run) / "spec"
    config = read_config(config_path, root)
    table_path, values_path = spec / "table.md", spec / "values.csv"
    summaries = read_rows(config, read_values(values_path), read_table(table_path), table_path)
    progress.step("configuration, table.md and values.csv")
    bench, dc = read_dc(spec, config)
    steps = read_steps(spec, config)
    symbol = root / "xschem" / f"{config.cell}.sym"
    ports = port_table(config, bench, dc, steps, symbol)
    progress.step("ports, from the dc and step runs")
    typical_key = typical_corner(config)
    if typical_key not in dc:
        raise DatasheetError(f"no dc run at {key_text(typical_key)}")
    typical = typical_rows(bench, dc[typical_key])
    progress.step("typical curves")
    return Data(config, Path(run), spec, summaries, ports, typical, bench, dc, steps,
                values_path)


# the Markdown

def table_lines(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    for row in rows:
        lines.append("| " + " | ".join(cell.replace("|", "\\|") for cell in row) + " |")
    return lines


def pending_rows(root):
    path = root / PENDING
    if not path.exists():
        raise DatasheetError(f"{path}: no such file")
    rows = []
    for line in path.read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        item, _, reason = line.partition(" ")
        rows.append((f"`{item}`", reason.strip()))
    return rows


def git_state(root, out):
    try:
        commit = subprocess.run(["git", "rev-parse", "HEAD"], cwd=root, capture_output=True,
                                text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                                 cwd=root, capture_output=True, text=True,
                                 check=True).stdout.splitlines()
    except (OSError, subprocess.CalledProcessError) as error:
        raise DatasheetError(f"git cannot name the commit of {root} ({error})") from None
    skip = os.path.relpath(out, root)
    changed = [line[3:] for line in changed if not line[3:].startswith(skip)]
    return commit, changed


def stamp(path):
    moment = datetime.fromtimestamp(path.stat().st_mtime, tz=timezone.utc)
    return moment.strftime("%Y-%m-%d %H:%M UTC")


def report_text(path):
    """When the run's report.json was written and the verdict it gives."""
    if not path.exists():
        return " The run left no report.json, so it was a `signoff sim` run."
    try:
        report = json.loads(path.read_text())
        verdict, version = report["verdict"], report["version"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise DatasheetError(f"{path}: no verdict and version ({error})") from None
    return (f" Its report (signoff {version}) was written at {stamp(path)} and gives the "
            f"verdict {verdict}.")


def markdown(data, args, pictures, root, out):
    config = data.config
    typical = typical_corner(config)
    inn = spelled(data.bench.inn["base"], "V")
    span = inspect.signature(measure.tail_pct).parameters["span"].default
    area = next((summary for summary in data.summaries
                 if summary.figure.endswith(".area_um2") and summary.least is not None), None)
    floorplan = os.path.relpath(root / "doc" / "pictures" / f"{config.cell}_floorplan.png", out)
    lines = [f"Generated by `{COMMAND} {args.run} --config {args.config} --out {args.out}` "
             "from the tables of a sign-off run. Do not edit it, run the command again.",
             "", f"# Datasheet of the {config.cell} cell", ""]

    # the cell
    extraction = {"rc": " with R and C", "c": " with C"}.get(config.parasitics, "")
    about = (f"The {config.cell} cell computes a tunable Gaussian bump of its differential "
             "input Vin = INP - INN, Io = Ix (1 - m^2 tanh^2(kappa Vin / 2VT)) with m = Ib/Ix. "
             "Ix sets the height of the peak and Ib its width, which narrows as m grows. Io "
             "peaks where INP equals INN, so INN holds the value that INP is compared with. "
             "Io is sunk at IOUT, so the outputs of several cells can be tied together to sum "
             "their currents. The cell is drawn on SKY130, and every figure below was measured "
             f"on its extracted netlist{extraction}")
    if area is not None:
        about += f". Its bounding box covers {significant(area.least)} {area.row.unit}"
    lines += [about + ".", "",
              f"![Symbol of the {config.cell} cell]({pictures['symbol']})", "",
              f"The symbol is drawn from `xschem/{config.cell}.sym`, and the floorplan is the "
              "picture of the design note, made from the built GDS.", "",
              f"![Floorplan of the {config.cell} cell]({floorplan})", ""]

    # ports
    lines += ["## Ports", "",
              "Every range is one that the benches ran, and the last column says where it is "
              "read. The benches drive the inputs from ideal sources, so no range includes the "
              "headroom of an external driver.", ""]
    lines += table_lines(PORT_HEADER, [(port.name, port.direction, port.kind, port.range,
                                        port.source) for port in data.ports])
    lines += ["", DRIVERS, ""]

    # rows
    for source, title in (("specification", "Rows of the specification"),
                          ("project", "Rows of the project")):
        rows = [summary for summary in data.summaries if summary.source == source]
        if not rows:
            continue
        lines += [f"## {title}", ""]
        if source == "specification":
            lines += ["Each row is judged at every run of its bench, and its least and "
                      "greatest value span them all. The least margin is taken at the end of "
                      "the limit nearest a value, and a negative one lies past the limit. For a "
                      "row without a limit the worst is the value furthest from zero. A "
                      "stretch row gates nothing.", ""]
        else:
            lines += ["The project holds the cell to these rows as well, at the corners of "
                      "the specification.", ""]
        lines += table_lines(ROW_HEADER, [row_cells(summary) for summary in rows])
        lines.append("")

    # curves
    lines += ["## Typical curves", "",
              f"At {key_text(typical)} with INN at {inn}, from the dc tables of that run. The "
              f"tail is Io at {1e3 * span:g} mV either side of the centre over the peak.", ""]
    lines += table_lines(TYPICAL_HEADER, data.typical)
    lines += ["", f"![Io against Vin at {key_text(typical)}]({pictures['typical']})", "",
              f"![Io against Vin at the worst corner of {pictures['worst_row']}]"
              f"({pictures['worst']})", "",
              f"The second plot is at {pictures['worst_at']}, where {pictures['worst_row']} "
              "lies nearest its limit, the binding row of the dc bench with the least margin. "
              f"The solid lines hold INN at {inn}, the dashed and dotted ones at the ends of "
              "its range.", "",
              f"![Half-maximum width against Ib]({pictures['width']})", "",
              f"![Peak against temperature]({pictures['peak']})", ""]

    # stability and mismatch
    lines += ["## Stability", "",
              f"![Io after steps of Ib and Ix]({pictures['step']})", "",
              f"The run at {key_text(typical)} is shown whole, and beside it the step with the "
              f"largest overshoot, {pictures['step_worst']}.", "",
              "## Mismatch", "",
              f"![Centre offset and peak over the mismatch samples]({pictures['mc']})", "",
              f"The histograms hold the {pictures['samples']} samples of the mc bench at "
              f"{pictures['sample_corner']}, and the dashed lines the mean plus and minus three "
              "sigma that the rows judge.", ""]

    # the run
    commit, changed = git_state(root, out)
    tree = "" if not changed else (f", with uncommitted changes to "
                                   f"{', '.join(f'`{path}`' for path in changed)}")
    lines += ["## Run", "",
              f"The figures come from the sign-off run in `{args.run}` of the configuration "
              f"`{args.config}`, whose tables (`spec/table.md` and `spec/values.csv`) were "
              f"written at {stamp(data.values_path)}.{report_text(data.run / 'report.json')} "
              f"The datasheet was written from the work tree at commit `{commit}`{tree}.", "",
              "## Open items", "",
              "The open items of the project, as `signoff/pending` lists them when the "
              "datasheet was written:", ""]
    lines += table_lines(("item", "reason"), pending_rows(root))
    return "\n".join(lines) + "\n"


# plots

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


COLOURS = {"wide": "tab:blue", "middle": "tab:green", "narrow": "tab:red"}
GROUP_STYLES = ("-", "--", ":", "-.")


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=130)
    pyplot().close(figure)


def plot_symbol(symbol, cell, path):
    plt = pyplot()
    lines, pins, texts = read_symbol(symbol)
    figure, axes = plt.subplots(figsize=(3.4, 3.0))
    for x1, y1, x2, y2 in lines:
        axes.plot([x1, x2], [y1, y2], color="black", linewidth=1.2)
    for name, _, (x1, y1, x2, y2) in pins:
        axes.add_patch(plt.Rectangle((min(x1, x2), min(y1, y2)), abs(x2 - x1), abs(y2 - y1),
                                     color="tab:red"))
    for text, x, y, mirror, size in texts:
        if text.startswith("@") and text != "@symname":
            continue
        text = cell if text == "@symname" else text
        axes.text(x, y, text, fontsize=50 * size, ha="right" if mirror else "left", va="top")
    axes.set_aspect("equal")
    axes.invert_yaxis()
    axes.axis("off")
    save(figure, path)


def plot_curves(data, key, path, title, groups):
    plt = pyplot()
    run = data.dc[key]
    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    for index, group in enumerate(groups):
        inn = spelled(data.bench.groups[group], "V")
        for setting, value in data.bench.ib.items():
            table = run.curves.get((group, setting))
            if table is None:
                continue
            label = f"Ib {spelled(value, 'A')}, INN {inn}"
            axes.plot([1e3 * x for x in table.x], [1e9 * y for y in table.y],
                      GROUP_STYLES[index % len(GROUP_STYLES)], color=COLOURS[setting],
                      marker="." if index == 0 else None, markersize=3, label=label)
    axes.set_xlabel("Vin = INP - INN (mV)")
    axes.set_ylabel("Io (nA)")
    axes.set_title(title)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7)
    save(figure, path)


def plot_width(data, path, worst, row):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    first = next(iter(data.bench.groups))
    typical = typical_corner(data.config)
    marked = {typical: (dict(color="tab:blue", linewidth=2, marker="o"), key_text(typical)),
              worst: (dict(color="black", linewidth=2, marker="s"),
                      f"{key_text(worst)}, the worst corner of {row}")}
    for key, run in sorted(data.dc.items(), key=lambda item: item[0] in marked):
        points = [(number(value), measured(run.curves[first, setting].fwhm))
                  for setting, value in data.bench.ib.items() if (first, setting) in run.curves]
        style, label = marked.get(key, (dict(color="grey", alpha=0.35, linewidth=0.8), None))
        axes.plot([1e9 * ib for ib, _ in points], [1e3 * width for _, width in points],
                  label=label, **style)
    others = len(set(data.dc) - set(marked))
    axes.plot([], [], color="grey", alpha=0.6, label=f"the other {others} dc runs")
    axes.set_xlabel("Ib (nA)")
    axes.set_ylabel("half-maximum width (mV)")
    axes.set_title(f"Half-maximum width against Ib, Ix {spelled(data.bench.ix, 'A')}, "
                   f"INN {spelled(data.bench.groups[first], 'V')}")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    save(figure, path)


def plot_peak(data, path):
    plt = pyplot()
    _, _, vdd = typical_corner(data.config)
    first = next(iter(data.bench.groups))
    ix = number(data.bench.ix)
    row = next((summary.row for summary in data.summaries
                if summary.figure == "dc.peak_error_pct"), None)
    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    colours = plt.rcParams["axes.prop_cycle"].by_key()["color"]
    for index, corner in enumerate(corner["name"] for corner in data.config.corners):
        for style, setting in zip(("-", "--"), ("wide", "narrow")):
            keys = sorted(key for key in data.dc if key[0] == corner and key[2] == vdd)
            if not keys:
                continue
            peaks = [1e9 * measured(data.dc[key].curves[first, setting].peak) for key in keys]
            axes.plot([key[1] for key in keys], peaks, style, marker="o", markersize=4,
                      color=colours[index % len(colours)],
                      label=f"{corner}, Ib {spelled(data.bench.ib[setting], 'A')}")
    axes.axhline(1e9 * ix, color="black", linewidth=0.8, label="Ix")
    if row is not None:
        label = f"limits of {row.name}"
        for bound in (row.low, row.high):
            if bound is not None:
                axes.axhline(1e9 * ix * (1 + bound / 100), color="tab:red", linestyle=":",
                             linewidth=1, label=label)
                label = None
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("peak of Io (nA)")
    axes.set_title(f"Peak against temperature at {vdd:g} V, INN "
                   f"{spelled(data.bench.groups[first], 'V')}")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7, ncol=3, loc="lower center")
    save(figure, path)


def largest_overshoot(table):
    """(edge, overshoot in %, settling in ms) of the step with the largest overshoot."""
    edges = measured(measure.drive_edges, table)
    figures = measured(measure.step_figures, table)
    steps = [edge for edge in edges if edge.drive != "vin"]
    moving = [edge for edge in steps if not edge.hold]
    overshoots = figures.get("overshoot_pct", [])
    settling = figures.get("settling_ms", [])
    if len(overshoots) != len(moving) or len(settling) != len(steps) or not moving:
        raise DatasheetError(f"{table.path}: the step figures do not match its steps")
    best = max(range(len(moving)), key=lambda index: overshoots[index])
    return moving[best], overshoots[best], settling[steps.index(moving[best])]


def plot_step(data, path, worst_key):
    plt = pyplot()
    typical = data.steps[typical_corner(data.config)]
    worst = data.steps[worst_key]
    edge, overshoot, settling = largest_overshoot(worst)
    figure, ((top, zoom), (bottom, drives)) = plt.subplots(
        2, 2, figsize=(10, 5.2), sharex="col", gridspec_kw={"height_ratios": [2, 1]})
    for axes_io, axes_drive, table, span in ((top, bottom, typical, None),
                                             (zoom, drives, worst, edge)):
        time_ms = [1e3 * value for value in table.column("time")]
        io = [1e9 * value for value in table.column("io")]
        start, end = 0, len(time_ms)
        if span is not None:
            begin = time_ms[span.start]
            window = max(4 * settling, 0.05)
            start = max(span.start - 5, 0)
            end = next((index for index, value in enumerate(time_ms) if value > begin + window),
                       len(time_ms))
        axes_io.plot(time_ms[start:end], io[start:end], color="black", linewidth=1)
        for name, colour in (("ib", "tab:blue"), ("ix", "tab:red")):
            axes_drive.plot(time_ms[start:end],
                            [1e9 * value for value in table.column(name)[start:end]],
                            color=colour, label=name.replace("i", "I", 1))
        axes_io.set_ylabel("Io (nA)")
        axes_io.grid(True, alpha=0.3)
        axes_drive.set_ylabel("drive (nA)")
        axes_drive.set_xlabel("time (ms)")
        axes_drive.grid(True, alpha=0.3)
        axes_drive.legend(fontsize=7)
    top.set_title(f"{key_text(typical_corner(data.config))}, the whole sequence", fontsize=9)
    zoom.set_title(f"{key_text(worst_key)}, {edge.drive.replace('i', 'I', 1)} step at "
                   f"{1e3 * worst.column('time')[edge.start]:.1f} ms, overshoot "
                   f"{overshoot:.2f} %", fontsize=9)
    save(figure, path)
    return f"the {edge.drive.replace('i', 'I', 1)} step at " \
           f"{1e3 * worst.column('time')[edge.start]:.1f} ms at {key_text(worst_key)}, the " \
           "worst corner of the overshoot row"


def sample_figures(paths):
    """The mc figures of each sample, rounded as the post script prints them."""
    found = []
    for path in paths:
        wide, narrow = curve(path / "mc_wide.txt"), curve(path / "mc_narrow.txt")
        figures = measure.mc_figures(wide, narrow)
        notes = figures.notes()
        if notes:
            raise DatasheetError(notes[0])
        found.append({name: round(values[0], 4) for name, values in figures.items()})
    return found


def three_sigma(values):
    if len(values) < 2:
        raise DatasheetError(f"{len(values)} sample(s), a sigma needs two")
    mean, sigma = statistics.mean(values), statistics.stdev(values)
    return mean - 3 * sigma, mean + 3 * sigma


def mc_rows(data):
    """The 3 sigma rows of the mc bench that the histograms show, with their samples."""
    rows = [summary for summary in data.summaries
            if summary.bench == "mc" and data.config.specs[summary.name].get("samples")]
    if not rows:
        raise DatasheetError(f"{data.config.path}: no mismatch row")
    counts = {data.config.specs[summary.name]["samples"] for summary in rows}
    if len(counts) != 1:
        raise DatasheetError(f"{data.config.path}: the mismatch rows ask for {sorted(counts)} "
                             "samples")
    return rows, counts.pop()


def plot_mc(data, path):
    plt = pyplot()
    rows, samples = mc_rows(data)
    paths = sample_runs(data.spec, "mc", samples)
    corner = SAMPLE.match(paths[0].name).group("corner")
    figures = sample_figures(paths)
    shown = [summary for summary in rows if summary.figure.split(".")[1] in
             ("centre_offset_wide_mv", "centre_offset_narrow_mv", "peak_error_pct")]
    if not shown:
        raise DatasheetError(f"{data.config.path}: no mismatch row of the centre offset or "
                             "the peak")
    figure, panels = plt.subplots(1, len(shown), figsize=(4 * len(shown), 3.4), squeeze=False)
    for axes, summary in zip(panels[0], shown):
        name = summary.figure.split(".")[1]
        values = [sample[name] for sample in figures]

        # the samples must give the row's figures, or they are other samples
        band = three_sigma(values)
        judged = sorted(value for value, _ in summary.values)
        if len(judged) != 2 or any(not math.isclose(a, b, rel_tol=1e-9, abs_tol=1e-9)
                                   for a, b in zip(band, judged)):
            raise DatasheetError(f"the {samples} samples in {data.spec / 'mc'} give "
                                 f"{summary.name} {band[0]:.6g} to {band[1]:.6g}, values.csv "
                                 f"{', '.join(f'{value:.6g}' for value in judged)}")
        counts, _, _ = axes.hist(values, bins=12, color="tab:blue", alpha=0.75)
        axes.set_ylim(0, 1.4 * max(counts))
        label = "limit"
        for bound in (summary.row.low, summary.row.high):
            if bound is not None:
                axes.axvline(bound, color="tab:red", linewidth=1.2, label=label)
                label = None
        label = "mean +- 3 sigma"
        for edge in band:
            axes.axvline(edge, color="black", linestyle="--", linewidth=1, label=label)
            label = None
        axes.set_title(f"{summary.name}, {samples} samples at {corner}", fontsize=9)
        axes.set_xlabel(name)
        axes.set_ylabel("samples")
        axes.grid(True, alpha=0.3)
        axes.legend(fontsize=7, loc="upper left")
    save(figure, path)
    return samples, corner


PICTURES = {"symbol": "symbol.png", "typical": "io_vin_typical.png", "worst": "io_vin_worst.png",
            "width": "width_ib.png", "peak": "peak_temperature.png", "step": "step.png",
            "mc": "mismatch.png"}


def worst_key(summary, dc):
    place = parse_where(summary.where)
    if place is None:
        raise DatasheetError(f"row {summary.name}: its worst place {summary.where!r} is not "
                             "a corner, temperature and supply")
    corner, temp, vdd = place
    for key in dc:
        if key[0] == corner and (temp is None or key[1] == temp) and \
                (vdd is None or key[2] == vdd):
            return key
    raise DatasheetError(f"row {summary.name}: no run at {where_text(summary.where)}")


def write(data, args, root, out, progress):
    out.mkdir(parents=True, exist_ok=True)
    pictures = dict(PICTURES)
    config = data.config

    plot_symbol(root / "xschem" / f"{config.cell}.sym", config.cell, out / PICTURES["symbol"])
    progress.step("symbol")

    typical = typical_corner(config)
    first = next(iter(data.bench.groups))
    plot_curves(data, typical, out / PICTURES["typical"],
                f"Io against Vin at {key_text(typical)}", [first])
    progress.step("curves at the typical corner")

    row = tightest(data.summaries, "dc")
    key = worst_key(row, data.dc)
    plot_curves(data, key, out / PICTURES["worst"],
                f"Io against Vin at {key_text(key)}, worst corner of {row.name}",
                list(data.bench.groups))
    pictures.update(worst_row=row.name, worst_at=key_text(key))
    progress.step(f"curves at the worst corner of {row.name}")

    plot_width(data, out / PICTURES["width"], key, row.name)
    progress.step("width against Ib")

    plot_peak(data, out / PICTURES["peak"])
    progress.step("peak against temperature")

    overshoot = next((summary for summary in data.summaries
                      if summary.figure == "step.overshoot_pct" and summary.where), None)
    if overshoot is None:
        raise DatasheetError("no overshoot row with values, the step plot needs its worst")
    pictures["step_worst"] = plot_step(data, out / PICTURES["step"],
                                       worst_key(overshoot, data.steps))
    progress.step("step response")

    samples, corner = plot_mc(data, out / PICTURES["mc"])
    pictures.update(samples=samples, sample_corner=corner)
    progress.step("mismatch histograms")

    text = markdown(data, args, pictures, root, out)
    (out / f"{config.cell}.md").write_text(text)
    progress.step(f"{Path(args.out) / (config.cell + '.md')}")
    return text


# the check

def tables_of(text):
    """The checked tables of a datasheet, as lists of rows under their header."""
    found = []
    current = None
    for line in text.splitlines():
        if not line.startswith("|"):
            current = None
            continue
        cells = cells_of(line)
        if current is None:
            current = {"header": cells, "rows": []}
            found.append(current)
        elif set("".join(cells)) <= set("-: "):
            continue
        else:
            current["rows"].append(cells)
    return [table for table in found if table["header"] in CHECKED.values()]


def compare(committed, generated):
    """The first figure of the row, port and typical tables that differs, or None."""
    kept, fresh = tables_of(committed), tables_of(generated)
    if not kept:
        return "the datasheet holds none of the row, port and typical tables"
    for index, table in enumerate(fresh):
        kind = table["header"][0]
        if index >= len(kept) or kept[index]["header"] != table["header"]:
            return f"the datasheet lacks the {kind} table number {index + 1}, or its " \
                   "columns differ"
        rows = {row[0]: row for row in kept[index]["rows"]}
        for row in table["rows"]:
            old = rows.get(row[0])
            if old is None:
                return f"{kind} {row[0]}: not in the datasheet"
            if len(old) != len(row):
                return f"{kind} {row[0]}: {len(old)} cells in the datasheet, {len(row)} run"
            for column, new_cell, old_cell in zip(table["header"], row, old):
                if new_cell != old_cell:
                    return f"{kind} {row[0]}, {column}: the datasheet gives {old_cell!r}, " \
                           f"the run {new_cell!r}"
        extra = sorted(set(rows) - {row[0] for row in table["rows"]})
        if extra:
            return f"{kind} {extra[0]}: in the datasheet, not in the run"
    if len(kept) > len(fresh):
        return f"the datasheet holds {len(kept) - len(fresh)} tables more than the run gives"
    return None


def check(data, args, root, out):
    path = out / f"{data.config.cell}.md"
    if not path.exists():
        raise DatasheetError(f"{path}: no such file")
    pictures = {name: "" for name in PICTURES} | {"worst_row": "", "worst_at": "",
                                                  "step_worst": "", "samples": "",
                                                  "sample_corner": ""}
    generated = markdown(data, args, pictures, root, out)
    difference = compare(path.read_text(), generated)
    if difference:
        raise DatasheetError(f"{path} differs from {args.run}: {difference}")
    count = sum(len(table["rows"]) * len(table["header"]) for table in tables_of(generated))
    return path, count


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, allow_abbrev=False,
                                     description="datasheet of the similarity cell from a "
                                                 "sign-off run")
    parser.add_argument("run", nargs="?", default=DEFAULT_RUN,
                        help=f"folder of the sign-off run (default {DEFAULT_RUN})")
    parser.add_argument("--config", default=DEFAULT_CONFIG,
                        help=f"its configuration (default {DEFAULT_CONFIG})")
    parser.add_argument("--out", default=DEFAULT_OUT,
                        help=f"folder of the datasheet and its plots (default {DEFAULT_OUT})")
    parser.add_argument("--check", action="store_true",
                        help="compare the datasheet in --out with the run, write nothing")
    try:
        args = parser.parse_args(argv)
    except SystemExit as stop:
        return stop.code

    root = Path.cwd()
    out = root / args.out
    progress = Progress(4 if args.check else 11)
    try:
        data = gather(root / args.run, args.config, root, progress)
        if args.check:
            path, count = check(data, args, root, out)
            progress.step("compared")
            print(f"datasheet: the {count} cells of the row, port and typical tables of "
                  f"{Path(args.out) / path.name} agree with {args.run}")
        else:
            write(data, args, root, out, progress)
    except (DatasheetError, margins.MarginError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
