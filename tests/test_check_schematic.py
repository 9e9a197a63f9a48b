"""check_schematic on the committed schematics and on damaged copies of them and of the netlists."""

import os
import re
import subprocess
from pathlib import Path

import pytest

from hohgrid.checks import schematic as check_schematic
from hohgrid.checks.schematic import (PDK_SETUP, PDK_SYMBOLS, RCFILE, SYMBOL, VARIANTS,
                                      CheckError, Comparison, check, expect_units, main,
                                      read_report, read_subckt)

PORTS = ["VDD", "VSS", "INP", "INN", "IB", "IX", "IOUT"]
SCHEMATIC_A, NETLIST_A = VARIANTS["A"]


def copy_with(source, target, old, new, count=1):
    text = source.read_text()
    assert text.count(old) == count, f"{old!r} occurs {text.count(old)} times in {source.name}"
    target.write_text(text.replace(old, new))
    return target


def with_attribute(source, target, name, key, change):
    """Copy source to target with the attribute key of instance name set to change(old value)."""
    text = source.read_text()
    pattern = rf"(\{{name={re.escape(name)}\n(?:[^{{}}]*?\n)?{key}=)([^\s}}]+)"
    match = re.search(pattern, text)
    assert match, f"no {key} on instance {name}"
    target.write_text(text[:match.start(2)] + change(match.group(2)) + text[match.end(2):])
    return match.group(2)


def instance(text, name):
    """Origin of the instance called name in an xschem schematic."""
    match = re.search(rf"^C \{{[^}}]+\}} (\S+) (\S+) 0 0 \{{name={re.escape(name)}\n", text,
                      re.MULTILINE)
    assert match, f"no instance {name}"
    return int(match.group(1)), int(match.group(2))


def label_at(text, point):
    """The one lab_pin label placed at point, as a regex match whose group 1 is its net."""
    pattern = rf"^C \{{devices/lab_pin.sym\}} {point[0]} {point[1]} .*lab=(\w+)\}}$"
    matches = list(re.finditer(pattern, text, re.MULTILINE))
    assert len(matches) == 1, f"{len(matches)} labels at {point}"
    return matches[0]


def swap_labels(source, target, first, second):
    """Exchange the nets of the labels at the points first and second."""
    text = source.read_text()
    one, two = label_at(text, first), label_at(text, second)
    edits = sorted([(one, two.group(1)), (two, one.group(1))], key=lambda edit: -edit[0].start())
    for match, net in edits:
        text = text[:match.start(1)] + net + text[match.end(1):]
    target.write_text(text)
    return target


def fake_tool(folder, name, script):
    folder.mkdir(exist_ok=True)
    path = folder / name
    path.write_text("#!/bin/sh\n" + script)
    path.chmod(0o755)
    return path


# committed views

@pytest.mark.parametrize("variant", sorted(VARIANTS))
def test_committed_schematics_pass(variant, tmp_path):
    schematic, netlist = VARIANTS[variant]
    result = check(schematic, netlist, tmp_path)
    units = read_subckt(netlist).units
    dummies = [unit for unit in units if len(set(unit.nets[:3])) == 1]
    assert (result.units, result.dummies) == (len(units) - len(dummies), len(dummies))
    assert (tmp_path / "pdk.out").is_file() and (tmp_path / "units.out").is_file()


# layout dummies in the cell's netlist

CHOSEN_SCHEMATIC, CHOSEN_NETLIST = VARIANTS["chosen"]


def test_cell_netlist_holds_the_layout_dummies(tmp_path):
    result = check(CHOSEN_SCHEMATIC, CHOSEN_NETLIST, tmp_path)
    assert result.dummies == 16
    assert "XDUM" not in (tmp_path / "netlist.spice").read_text()


def test_dummy_with_its_source_on_another_net_is_a_device(tmp_path):
    # one pair-row dummy with its source moved to VSS conducts, so it must show
    netlist = copy_with(CHOSEN_NETLIST, tmp_path / "similarity.spice",
                        "XDUM15_f0_s0 TAIL TAIL TAIL VSS", "XDUM15_f0_s0 TAIL TAIL VSS VSS")
    with pytest.raises(CheckError):
        check(CHOSEN_SCHEMATIC, netlist, tmp_path / "run")


def test_symbol_serves_every_schematic(tmp_path):
    # a parent that places the shared symbol once for each variant and once for the cell
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    pins = {"VDD": (0, -100), "VSS": (0, 100), "INP": (-100, -45), "INN": (-100, -15),
            "IB": (-100, 15), "IX": (-100, 45), "IOUT": (100, 0)}
    cells = {"similarity_a": "A", "similarity_b": "B", "similarity": "chosen"}
    for index, cell in enumerate(cells):
        x = 400 * index
        lines.append(f"C {{similarity.sym}} {x} 0 0 0 {{name=x{index + 1} "
                     f"schematic={cell}.sch}}")
        for pin, (dx, dy) in pins.items():
            lines.append(f"C {{devices/lab_pin.sym}} {x + dx} {dy} 0 0 "
                         f"{{name=l{index}{pin} lab={pin}}}")
    parent = tmp_path / "parent.sch"
    parent.write_text("\n".join(lines) + "\n")

    subprocess.run(["xschem", "-n", "-s", "-q", "-x", "-r", "--rcfile", str(RCFILE),
                    "--netlist_path", str(tmp_path), "--netlist_filename", "parent.spice",
                    str(parent)], cwd=tmp_path, stdin=subprocess.DEVNULL, capture_output=True,
                   timeout=120)
    netlist = (tmp_path / "parent.spice").read_text()
    subckts = re.findall(r"^\.subckt (\S+) (.*)$", netlist, re.MULTILINE)
    assert {name: ports.split() for name, ports in subckts} == {cell: PORTS for cell in cells}
    for index, cell in enumerate(cells):
        assert re.search(rf"^x{index + 1} VDD VSS INP INN IB IX IOUT {cell}$", netlist,
                         re.MULTILINE)

    # each instance reaches its own schematic, device for device
    for cell, variant in cells.items():
        body = re.search(rf"^\.subckt {cell} .*?^\.ends", netlist,
                         re.MULTILINE | re.DOTALL).group(0)
        # the cell's netlist also holds the layout's dummies, which no schematic draws
        units = [unit for unit in read_subckt(VARIANTS[variant][1]).units
                 if len(set(unit.nets[:3])) > 1]
        assert len(re.findall(r"^X", body, re.MULTILINE)) == len(units)


# sizes

def test_width_change_fails(tmp_path):
    copy = tmp_path / "similarity_a.sch"
    width = with_attribute(SCHEMATIC_A, copy, "MI1[4:1]", "W", lambda w: f"{float(w) + 1:g}")
    message = rf"netgen \(pdk\): property errors.* W circuit1: {float(width) + 1:g} "
    with pytest.raises(CheckError, match=message):
        check(copy, NETLIST_A, tmp_path / "run")


# 5 nm is one grid step, well inside the 1 % the PDK setup allows. The PDK run
# comes first and passes, so the failure must come from the unit-by-unit run.
@pytest.mark.parametrize("name, key, step", [
    ("MI1[4:1]", "W", 0.005), ("MI1[4:1]", "W", -0.005),
    ("MC1[2:1]", "L", 0.005), ("MC1[2:1]", "L", -0.005),
])
def test_size_change_inside_pdk_tolerance_fails(tmp_path, name, key, step):
    copy = tmp_path / "similarity_a.sch"
    with_attribute(SCHEMATIC_A, copy, name, key, lambda value: f"{float(value) + step:.3f}")
    with pytest.raises(CheckError, match=rf"netgen \(units\): property errors.* {key} circuit1"):
        check(copy, NETLIST_A, tmp_path / "run")


def test_units_drawn_as_one_device_fail(tmp_path):
    # the PDK setup merges the four units of MIR and sees the same total width
    copy = tmp_path / "similarity_a.sch"
    with_attribute(SCHEMATIC_A, copy, "MIR[4:1]", "W", lambda w: f"{4 * float(w):g}")
    copy_with(copy, copy, "{name=MIR[4:1]\n", "{name=MIR\n")
    with pytest.raises(CheckError, match=r"netgen \(units\)"):
        check(copy, NETLIST_A, tmp_path / "run")


def test_unit_missing_from_schematic_fails(tmp_path):
    copy = copy_with(SCHEMATIC_A, tmp_path / "similarity_a.sch", "name=MI1[4:1]", "name=MI1[3:1]")
    with pytest.raises(CheckError, match=r"netgen \(pdk\): property errors.* W circuit1"):
        check(copy, NETLIST_A, tmp_path / "run")


@pytest.mark.parametrize("key, message", [("mult", "m=2"), ("nf", "nf=2")])
def test_multiplied_unit_fails(tmp_path, key, message):
    copy = tmp_path / "similarity_a.sch"
    with_attribute(SCHEMATIC_A, copy, "MBH", key, lambda value: "2")
    with pytest.raises(CheckError, match=f"XMBH has {message}"):
        check(copy, NETLIST_A, tmp_path / "run")


# wiring

def test_swapped_nets_fail(tmp_path):
    # the gate (INP) and source (TAIL) labels of the INP input device
    x, y = instance(SCHEMATIC_A.read_text(), "MI1[4:1]")
    gate, source = (x - 40, y), (x + 20, y + 50)
    copy = swap_labels(SCHEMATIC_A, tmp_path / "similarity_a.sch", gate, source)
    assert label_at(copy.read_text(), gate).group(1) == "TAIL"
    assert label_at(copy.read_text(), source).group(1) == "INP"
    with pytest.raises(CheckError, match="Netlists do not match"):
        check(copy, NETLIST_A, tmp_path / "run")


def test_renamed_port_fails(tmp_path):
    copy = copy_with(SCHEMATIC_A, tmp_path / "similarity_a.sch",
                     "{name=p3 lab=INP}", "{name=p3 lab=INQ}")
    with pytest.raises(CheckError, match="xschem failed.*open net: INQ"):
        check(copy, NETLIST_A, tmp_path / "run")


def test_ports_out_of_order_fail(tmp_path):
    copy = copy_with(SCHEMATIC_A, tmp_path / "similarity_a.sch",
                     "{name=p3 lab=INP}", "{name=p3 lab=INN}")
    copy = copy_with(copy, copy, "{name=p4 lab=INN}", "{name=p4 lab=INP}")
    with pytest.raises(CheckError, match="ports VDD VSS INN INP"):
        check(copy, NETLIST_A, tmp_path / "run")


# damaged or missing schematic

def test_missing_schematic_fails(tmp_path):
    with pytest.raises(CheckError, match="no such file"):
        check(tmp_path / "similarity_a.sch", NETLIST_A, tmp_path / "run")


@pytest.mark.parametrize("damage, message", [
    ("text", "xschem failed.*SKIP RECORD"),
    ("truncated", "xschem failed.*missing close brace"),
    ("empty", "has no ports"),
    ("brace", "xschem failed.*syntax error"),
    ("symbol", "xschem failed.*Symbol not found"),
])
def test_garbled_schematic_fails(tmp_path, damage, message):
    target = tmp_path / "similarity_a.sch"
    text = SCHEMATIC_A.read_text()
    if damage == "text":
        target.write_text("this is not a schematic\n{{ nor is this\n")
    elif damage == "truncated":
        target.write_text(text[:len(text) // 2])
    elif damage == "empty":
        target.write_text("")
    elif damage == "brace":
        copy_with(SCHEMATIC_A, target, "{name=MI1[4:1]\n", "{name=MI1[4:1\n")
    else:
        copy_with(SCHEMATIC_A, target, "sky130_fd_pr/pfet_01v8_lvt.sym",
                  "sky130_fd_pr/pfet_01v8_lvx.sym", count=5)
    with pytest.raises(CheckError, match=message):
        check(target, NETLIST_A, tmp_path / "run")


# damaged or missing netlist

def test_netlist_unit_removed_fails(tmp_path):
    text = NETLIST_A.read_text()
    line = next(line for line in text.splitlines() if line.startswith("XMI2_4 "))
    copy = copy_with(NETLIST_A, tmp_path / "similarity_a.spice", line + "\n", "")
    with pytest.raises(CheckError, match=r"netgen \(pdk\): property errors.* W circuit1"):
        check(SCHEMATIC_A, copy, tmp_path / "run")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(CheckError, match="no such file"):
        check(SCHEMATIC_A, tmp_path / "similarity_a.spice", tmp_path / "run")


@pytest.mark.parametrize("pattern, replacement, message", [
    (r"^\.ends .*\n", "", "no .ends"),
    (r"^\.subckt ", ".include x.spice\n.subckt ", "unexpected line"),
    (r" L=\S+$", "", "has no L"),
    (r" W=\S+ ", " W=two ", "W=two is not a number"),
    (r"^(X\S+ \S+ \S+ \S+) \S+ ", r"\1 ", "4 nets and a model"),
    (r" sky130_fd_pr__nfet_01v8_lvt ", " sky130_fd_pr__nfet_01v8 ", "unknown model"),
])
def test_garbled_netlist_fails(tmp_path, pattern, replacement, message):
    text, made = re.subn(pattern, replacement, NETLIST_A.read_text(), count=1, flags=re.MULTILINE)
    assert made == 1
    target = tmp_path / "similarity_a.spice"
    target.write_text(text)
    with pytest.raises(CheckError, match=message):
        check(SCHEMATIC_A, target, tmp_path / "run")


@pytest.mark.parametrize("content, message", [
    (b"", "no .subckt"),
    (b"\xff\xfe\x00garbage\x00", "unreadable"),
])
def test_empty_or_binary_netlist_fails(tmp_path, content, message):
    target = tmp_path / "similarity_a.spice"
    target.write_bytes(content)
    with pytest.raises(CheckError, match=message):
        check(SCHEMATIC_A, target, tmp_path / "run")


# symbol

def test_symbol_pins_out_of_order_fail(tmp_path):
    text = SYMBOL.read_text()
    inp = next(line for line in text.splitlines() if "{name=INP " in line)
    inn = next(line for line in text.splitlines() if "{name=INN " in line)
    target = tmp_path / "similarity.sym"
    target.write_text(text.replace(inp, "@").replace(inn, inp).replace("@", inn))
    with pytest.raises(CheckError, match="pins VDD VSS INN INP"):
        check(SCHEMATIC_A, NETLIST_A, tmp_path / "run", symbol=target)


HEADER = "v {xschem version=3.4.7 file_version=1.2}\n"


@pytest.mark.parametrize("content, message", [
    (None, "no such file"),
    ("", "not an xschem file"),
    ("B 5 0 0 1 1 {name=VDD}\n", "not an xschem file"),
    (HEADER + "K {}\n", "no pins"),
    (HEADER + "B 5 0 0 1 1 {dir=in}\n", "pin without a name"),
    (HEADER + "B 5 0 0 1 {name=VDD}\n", "pin without a name"),
])
def test_missing_or_garbled_symbol_fails(tmp_path, content, message):
    target = tmp_path / "similarity.sym"
    if content is not None:
        target.write_text(content)
    with pytest.raises(CheckError, match=message):
        check(SCHEMATIC_A, NETLIST_A, tmp_path / "run", symbol=target)


# tools and PDK

def test_missing_xschem_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(CheckError, match="xschem is not on the PATH"):
        check(SCHEMATIC_A, NETLIST_A, tmp_path / "run")


def test_missing_netgen_fails(tmp_path, monkeypatch):
    which = check_schematic.shutil.which
    monkeypatch.setattr(check_schematic.shutil, "which",
                        lambda name: None if name == "netgen" else which(name))
    with pytest.raises(CheckError, match="netgen is not on the PATH"):
        check(SCHEMATIC_A, NETLIST_A, tmp_path / "run")


@pytest.mark.parametrize("value, message", [("", "PDK_ROOT is not set"),
                                            ("/nonexistent", "no sky130A")])
def test_missing_pdk_fails(tmp_path, monkeypatch, value, message):
    monkeypatch.setenv("PDK_ROOT", value)
    with pytest.raises(CheckError, match=message):
        check(SCHEMATIC_A, NETLIST_A, tmp_path / "run")


def test_pdk_without_xschemrc_fails(tmp_path, monkeypatch):
    # the files the check looks for are there, but not the PDK's xschemrc
    pdk = tmp_path / "pdk"
    real = Path(os.environ["PDK_ROOT"])
    for needed in (PDK_SETUP, PDK_SYMBOLS / "nfet_01v8_lvt.sym", PDK_SYMBOLS / "pfet_01v8_lvt.sym"):
        (pdk / needed).parent.mkdir(parents=True, exist_ok=True)
        (pdk / needed).symlink_to(real / needed)
    monkeypatch.setenv("PDK_ROOT", str(pdk))
    with pytest.raises(CheckError, match="xschem failed.*can not execute"):
        check(SCHEMATIC_A, NETLIST_A, tmp_path / "run")


@pytest.mark.parametrize("script, message", [
    ("exit 3\n", "exited with 3"),
    ("echo 'LVS Done.'\n", "wrote no report"),
    ("exit 0\n", "did not run cleanly"),
    ("echo 'Error: setup.tcl:3 (ignoring)'\necho 'LVS Done.'\n", "did not run cleanly"),
    ("for last; do :; done\necho 'Final result: Circuits match uniquely.' > \"$last\"\n"
     "echo 'LVS Done.'\n", "no count of devices"),
])
def test_netgen_failures_fail(tmp_path, monkeypatch, script, message):
    tools = tmp_path / "bin"
    fake_tool(tools, "netgen", script)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(CheckError, match=message):
        check(SCHEMATIC_A, NETLIST_A, tmp_path / "run")


def test_netgen_hang_fails(tmp_path, monkeypatch):
    tools = tmp_path / "bin"
    fake_tool(tools, "netgen", "exec sleep 30\n")
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setattr(check_schematic, "TIMEOUT", 2)
    with pytest.raises(CheckError, match="did not finish within 2 s"):
        check(SCHEMATIC_A, NETLIST_A, tmp_path / "run")


# netgen report

SUMMARY = ("Number of devices: 35                      |Number of devices: 35\n"
           "Number of nets: 16                         |Number of nets: 16\n")


@pytest.mark.parametrize("text, message", [
    (SUMMARY + "\nFinal result: Circuits match uniquely.\n.\n", None),
    (SUMMARY + "\nFinal result: \nCircuits match uniquely.\n", None),
    (SUMMARY + "\nFinal result: Circuits match uniquely.\nProperty errors were found.\n",
     "property errors"),
    (SUMMARY + "\nFinal result: Netlists do not match.\n", "Netlists do not match"),
    ("Number of devices: 25 **Mismatch**   |Number of devices: 24 **Mismatch**\n"
     "Number of nets: 18                   |Number of nets: 18\n"
     "Final result: Netlists do not match.\n", "devices 25/24, nets 18/18"),
    (SUMMARY + "\nFinal result: Top level cell failed pin matching.\n", "failed pin matching"),
    (SUMMARY + "\nFinal result: Circuits match with 2 symmetries.\n", "symmetries"),
    (SUMMARY + "\nFinal result: \n", "no verdict"),
    (SUMMARY, "0 final results"),
    (SUMMARY + "Final result: Circuits match uniquely.\nFinal result: Netlists do not match.\n",
     "2 final results"),
    ("Final result: Circuits match uniquely.\n", "no count of devices"),
    ("", "wrote no report"),
])
def test_report(tmp_path, text, message):
    report = tmp_path / "units.out"
    report.write_text(text)
    if message is None:
        assert read_report(report) == Comparison((35, 35), (16, 16))
    else:
        with pytest.raises(CheckError, match=message):
            read_report(report)


def test_missing_report_fails(tmp_path):
    with pytest.raises(CheckError, match="wrote no report"):
        read_report(tmp_path / "units.out")


@pytest.mark.parametrize("devices", [(35, 34), (34, 35), (34, 34), (36, 36)])
def test_unit_count_differs_fails(devices):
    with pytest.raises(CheckError, match="expected 35 each"):
        expect_units(Comparison(devices, (16, 16)), 35)


def test_unit_count_equal_passes():
    expect_units(Comparison((35, 35), (16, 16)), 35)


# command line

def test_command_line_pass(tmp_path, capsys):
    assert main(["--variant", "A", "--out", str(tmp_path)]) == 0
    assert capsys.readouterr().out.startswith("PASS variant A: xschem/similarity_a.sch matches")
    assert (tmp_path / "A" / "schematic.spice").is_file()


def test_command_line_chosen_cell(tmp_path, capsys):
    assert main(["--variant", "chosen", "--out", str(tmp_path)]) == 0
    assert capsys.readouterr().out.startswith(
        "PASS cell similarity (variant B): xschem/similarity.sch matches netlist/similarity.spice")


def test_command_line_fail(tmp_path, capsys):
    argv = ["--schematic", str(tmp_path / "missing.sch"), "--netlist", str(NETLIST_A),
            "--out", str(tmp_path)]
    assert main(argv) == 1
    assert capsys.readouterr().out.startswith("FAIL missing: ")


@pytest.mark.parametrize("argv", [["--schematic", "x.sch"], ["--netlist", "x.spice"],
                                  ["--variant", "A", "--schematic", "x.sch", "--netlist", "y"],
                                  ["--variant", "C"]])
def test_command_line_misuse(argv):
    with pytest.raises(SystemExit) as raised:
        main(argv)
    assert raised.value.code == 2


# The kit's netgen setup treats drain and source as interchangeable, so a device
# drawn the wrong way round passes. Kept as a listed miss.
@pytest.mark.xfail(strict=True, reason="netgen permutes drain and source of the kit MOS models")
def test_drain_and_source_swapped_fails(tmp_path):
    text = NETLIST_A.read_text()
    copy = tmp_path / "similarity_a.spice"
    copy.write_text(re.sub(r"^(XMT_\d+) TAIL IB VSS VSS", r"\1 VSS IB TAIL VSS", text,
                           flags=re.MULTILINE))
    assert copy.read_text() != text
    with pytest.raises(CheckError):
        check(SCHEMATIC_A, copy, tmp_path / "run")


def test_segmented_unit_as_one_long_device_fails(tmp_path):
    # MS3 is two 4/8 segments in series; one 4/16 device in their place must not match
    schematic, netlist = VARIANTS["B"]
    text = netlist.read_text()
    segments = re.findall(r"^XMS3_1_s\d .*\n", text, re.MULTILINE)
    assert len(segments) == 2
    copy = tmp_path / "similarity_b.spice"
    copy.write_text(text.replace(segments[0], "").replace(
        segments[1], "XMS3_1 NS NL VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=16\n"))
    with pytest.raises(CheckError):
        check(schematic, copy, tmp_path / "run")


# the MIM capacitor of variant B

SCHEMATIC_B, NETLIST_B = VARIANTS["B"]


@pytest.mark.parametrize("key, step", [("W", 0.005), ("L", -0.005)])
def test_mim_size_change_inside_pdk_tolerance_fails(tmp_path, key, step):
    copy = tmp_path / "similarity_b.sch"
    with_attribute(SCHEMATIC_B, copy, "CC", key, lambda value: f"{float(value) + step:.3f}")
    with pytest.raises(CheckError, match=rf"netgen \(units\): property errors.* {key} circuit1"):
        check(copy, NETLIST_B, tmp_path / "run")


def test_mim_plates_swapped_fail(tmp_path):
    netlist = copy_with(NETLIST_B, tmp_path / "similarity_b.spice", "XCC_1 NS NC ",
                        "XCC_1 NC NS ")
    with pytest.raises(CheckError, match="Netlists do not match"):
        check(SCHEMATIC_B, netlist, tmp_path / "run")


@pytest.mark.parametrize("old, new, message", [
    ("XCC_1 NS NC ", "XCC_1 NS NC VDD ", "expected 2 nets"),
    ("XCC_1 NS NC ", "XCC_1 NS ", "expected 2 nets"),
    (" W=23 L=23", " W=23 L=23 mf=2", "mf=2"),
])
def test_garbled_mim_line_fails(tmp_path, old, new, message):
    netlist = copy_with(NETLIST_B, tmp_path / "similarity_b.spice", old, new)
    with pytest.raises(CheckError, match=message):
        check(SCHEMATIC_B, netlist, tmp_path / "run")
