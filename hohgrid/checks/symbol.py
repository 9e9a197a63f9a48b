"""The cell's xschem symbol against its subcircuit and the port table of its design note.

    python -m hohgrid.checks.symbol xschem/similarity.sym netlist/similarity.spice doc/similarity.md
"""

import argparse
import re
import sys
from pathlib import Path

PIN = re.compile(r"^B 5 (?:\S+ ){4}\{(.*)\}\s*$")
ATTRIBUTE = re.compile(r"(\w+)=(\S+)")
# the kind column of the port table, as a pin direction
DIRECTIONS = {"supply": "inout", "ground": "inout", "voltage input": "in",
              "current input": "in", "current output": "out"}


class SymbolError(Exception):
    pass


def _text(path):
    path = Path(path)
    if not path.is_file():
        raise SymbolError(f"{path}: no such file")
    return path, path.read_text()


def read_symbol(path):
    """(name, direction) of every pin box, in the order xschem lists them."""
    path, text = _text(path)
    pins = []
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.startswith("B 5 "):
            continue
        match = PIN.match(line)
        if not match:
            raise SymbolError(f"{path}:{number}: a pin box without its attributes")
        attributes = dict(ATTRIBUTE.findall(match[1]))
        for key in ("name", "dir"):
            if key not in attributes:
                raise SymbolError(f"{path}:{number}: pin box without {key}=")
        if attributes["dir"] not in ("in", "out", "inout"):
            raise SymbolError(f"{path}:{number}: direction {attributes['dir']!r} is none of "
                              "in, out and inout")
        if any(name == attributes["name"] for name, _ in pins):
            raise SymbolError(f"{path}:{number}: pin {attributes['name']} appears twice")
        pins.append((attributes["name"], attributes["dir"]))
    if not pins:
        raise SymbolError(f"{path}: no pin")
    return pins


def read_ports(path, cell):
    """Port names of the subcircuit, in order."""
    path, text = _text(path)
    for line in text.splitlines():
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt" and fields[1] == cell:
            return [field for field in fields[2:] if "=" not in field]
    raise SymbolError(f"{path}: no subcircuit {cell}")


def read_port_table(path):
    """{port: direction} from the table under the heading Ports."""
    path, text = _text(path)
    lines = text.splitlines()
    try:
        start = lines.index("## Ports")
    except ValueError:
        raise SymbolError(f"{path}: no section Ports") from None
    table = {}
    for number, line in enumerate(lines[start + 1:], start=start + 2):
        if line.startswith("#"):
            break
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if not line.startswith("|") or cells[0] in ("port", "") or set(cells[0]) <= {"-"}:
            continue
        kind = next((name for name in sorted(DIRECTIONS, key=len, reverse=True)
                     if cells[1].startswith(name)), None)
        if kind is None:
            raise SymbolError(f"{path}:{number}: port {cells[0]} is of kind {cells[1]!r}, "
                              f"none of {', '.join(DIRECTIONS)}")
        table[cells[0]] = DIRECTIONS[kind]
    if not table:
        raise SymbolError(f"{path}: the section Ports holds no port table")
    return table


def compare(pins, ports, table):
    """Every difference between symbol, subcircuit and port table, as sentences."""
    problems = []
    names = [name for name, _ in pins]
    for port in ports:
        if port not in names:
            problems.append(f"port {port} of the subcircuit has no pin on the symbol")
        if port not in table:
            problems.append(f"port {port} of the subcircuit is not in the port table")
    for name, direction in pins:
        if name not in ports:
            problems.append(f"pin {name} of the symbol is no port of the subcircuit")
        if name in table and table[name] != direction:
            problems.append(f"pin {name} is {direction} on the symbol and {table[name]} in "
                            "the port table")
    for name in table:
        if name not in ports:
            problems.append(f"port {name} of the port table is not in the subcircuit")
    # xschem netlists the pins in this order, so another order wires the cell wrongly
    if not problems and names != list(ports):
        problems.append(f"the symbol lists its pins as {' '.join(names)}, the subcircuit "
                        f"as {' '.join(ports)}")
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m hohgrid.checks.symbol")
    parser.add_argument("symbol")
    parser.add_argument("netlist")
    parser.add_argument("note", help="design note with a section Ports")
    parser.add_argument("--cell", default="similarity")
    args = parser.parse_args(argv)
    try:
        problems = compare(read_symbol(args.symbol), read_ports(args.netlist, args.cell),
                           read_port_table(args.note))
    except SymbolError as error:
        print(f"symbol: {error}", file=sys.stderr)
        return 1
    for problem in problems:
        print(f"symbol: {problem}", file=sys.stderr)
    if problems:
        return 1
    print(f"symbol: {len(read_symbol(args.symbol))} pins agree with {args.cell} and its "
          "port table")
    return 0


if __name__ == "__main__":
    sys.exit(main())
