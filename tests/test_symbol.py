"""The cell's symbol against its subcircuit and the port table of its design note."""

import pytest

from conftest import ROOT
from hohgrid.checks.symbol import (SymbolError, compare, main, read_port_table, read_ports,
                                   read_symbol)

SYMBOL = ROOT / "xschem" / "similarity.sym"
NETLIST = ROOT / "netlist" / "similarity.spice"
NOTE = ROOT / "doc" / "similarity.md"
CASES = ROOT / "tests" / "cases" / "symbol"


def problems(symbol, netlist=NETLIST, note=NOTE):
    return compare(read_symbol(symbol), read_ports(netlist, "similarity"), read_port_table(note))


def test_committed_symbol_agrees():
    assert problems(SYMBOL) == []
    assert main([str(SYMBOL), str(NETLIST), str(NOTE)]) == 0


def test_port_table_directions():
    assert read_port_table(NOTE) == {"VDD": "inout", "VSS": "inout", "INP": "in", "INN": "in",
                                     "IB": "in", "IX": "in", "IOUT": "out"}


@pytest.mark.parametrize("case, says", [
    ("pin_removed", "port IX of the subcircuit has no pin"),
    ("pin_renamed", "pin IBIAS of the symbol is no port"),
    ("pin_direction", "pin IOUT is in on the symbol and out in the port table"),
    ("pin_extra", "pin NS of the symbol is no port"),
    ("pin_order", "lists its pins as VDD VSS INN INP"),
])
def test_changed_symbol_fails(case, says, capsys):
    found = problems(CASES / f"{case}.sym")
    assert any(says in problem for problem in found), found
    assert main([str(CASES / f"{case}.sym"), str(NETLIST), str(NOTE)]) == 1
    assert says in capsys.readouterr().err


def test_port_missing_from_the_table_fails(tmp_path):
    note = tmp_path / "note.md"
    note.write_text(NOTE.read_text().replace("| IX | current input", "| IXX | current input"))
    found = problems(SYMBOL, note=note)
    assert "port IX of the subcircuit is not in the port table" in found
    assert "port IXX of the port table is not in the subcircuit" in found


@pytest.mark.parametrize("text, says", [
    ("B 5 0 0 1 1 {name=A}\n", "without dir="),
    ("B 5 0 0 1 1 {dir=in}\n", "without name="),
    ("B 5 0 0 1 1 {name=A dir=sideways}\n", "none of in, out and inout"),
    ("B 5 0 0 1 1 {name=A dir=in}\nB 5 0 0 1 1 {name=A dir=in}\n", "appears twice"),
    ("B 5 0 0 1 1\n", "without its attributes"),
    ("L 4 0 0 1 1 {}\n", "no pin"),
])
def test_garbled_symbol_fails(tmp_path, text, says):
    path = tmp_path / "cell.sym"
    path.write_text(text)
    with pytest.raises(SymbolError, match=says):
        read_symbol(path)


def test_missing_files_fail(tmp_path, capsys):
    assert main([str(tmp_path / "none.sym"), str(NETLIST), str(NOTE)]) == 1
    assert "no such file" in capsys.readouterr().err
    with pytest.raises(SymbolError, match="no subcircuit similarity"):
        read_ports(ROOT / "netlist" / "similarity_b.spice", "similarity")


def test_port_table_of_unknown_kind_fails(tmp_path):
    note = tmp_path / "note.md"
    note.write_text(NOTE.read_text().replace("| IOUT | current output", "| IOUT | output"))
    with pytest.raises(SymbolError, match="port IOUT is of kind"):
        read_port_table(note)


def test_note_without_ports_fails(tmp_path):
    note = tmp_path / "note.md"
    note.write_text("# Cell\n\nNo table here.\n")
    with pytest.raises(SymbolError, match="no section Ports"):
        read_port_table(note)
