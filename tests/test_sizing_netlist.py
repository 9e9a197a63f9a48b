"""Parameter sets of the similarity cell and the netlists written from them."""

import re
from pathlib import Path

import pytest

from hohgrid.sizing.netlist import CELL, VARIANTS, SizingError, load, main, subckt

ROOT = Path(__file__).resolve().parents[1]
DEVICE = re.compile(r"^X(\w+?)_(\d+)(_s\d+)? (\S+) (\S+) (\S+) (\S+) (\S+) W=(\S+) L=(\S+)$")
PLATE = re.compile(r"^X(\w+?)_1 (\S+) (\S+) sky130_fd_pr__cap_mim_m3_2 W=(\S+) L=(\S+)$")


@pytest.mark.parametrize("variant", ["A", "B"])
def test_committed_netlist_equals_the_writer(variant):
    cell = load(VARIANTS[variant])
    committed = ROOT / "netlist" / f"{cell.cell}.spice"
    assert committed.read_text() == subckt(cell)


def test_cell_netlist_comes_from_the_layout():
    # the cell's own netlist is written with its layout (tests/test_similarity_layout.py)
    committed = ROOT / "netlist" / f"{CELL}.spice"
    assert committed.read_text().startswith(
        f"* {CELL}, written by hohgrid.cells.similarity from hohgrid/sizing/variant_b.toml")


@pytest.mark.parametrize("variant", ["A", "B"])
def test_units_are_repeated_instances(variant):
    cell = load(VARIANTS[variant])
    text = subckt(cell)
    assert " m=" not in text.lower()
    lines = [line for line in text.splitlines() if line.startswith("X")]
    assert len(lines) == (sum(device.units * device.segments for device in cell.devices)
                          + len(cell.capacitors))
    for line in lines:
        assert DEVICE.match(line) or PLATE.match(line), line


def test_mir_is_a_full_copy_of_one_input_device():
    cell = load(VARIANTS["A"])
    mir, mi2 = cell.device("MIR"), cell.device("MI2")
    assert (mir.model, mir.w, mir.l, mir.units) == (mi2.model, mi2.w, mi2.l, mi2.units)
    assert mir.nets["g"] == mi2.nets["g"] == "INN"


def test_variant_b_replaces_the_ix_replica_with_the_loop():
    a, b = load(VARIANTS["A"]), load(VARIANTS["B"])
    assert a.device("MXHC").nets["d"] == "PREF"
    assert b.device("MXHC").nets["d"] == "PX"
    assert b.device("ML").nets["d"] == "PREF"
    limit = b.device("ML").nets["s"]
    assert [b.device(name).nets["d"] for name in ("MLX", "MLB")] == [limit, limit]
    assert {d.name for d in a.devices} < {d.name for d in b.devices}


def test_long_device_is_split_into_segments(tmp_path):
    path = tmp_path / "long.toml"
    path.write_text(TEMPLATE.format(extra='w = 1\nl = 30\nsegments = 2'))
    text = subckt(load(path))
    assert "XMP_1_s0 XMP_1_n1 G VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=15" in text
    assert "XMP_1_s1 D G XMP_1_n1 VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=15" in text


TEMPLATE = """cell = "test"
variant = "A"
ports = ["D", "G", "VDD"]
a = 2
[[device]]
name = "MP"
role = "test device"
model = "pfet_01v8_lvt"
units = 1
nets = {{d = "D", g = "G", s = "VDD", b = "VDD"}}
{extra}
"""


@pytest.mark.parametrize("extra, word", [
    ("w = 1\nl = 30", "l"),
    ("w = 0.41\nl = 1", "w"),
    ("w = 1\nl = 0.34", "l"),
    ("w = 1\nl = 1\nunits = 0", "units"),
    ("w = 1\nl = 1\nmodel = \"nfet_03v3_nvt\"", "model"),
])
def test_bad_device_is_refused(tmp_path, extra, word):
    text = TEMPLATE.format(extra=extra)
    # a repeated key replaces the template's own
    for key in ("units", "model"):
        if extra.startswith(f"w = 1\nl = 1\n{key}"):
            text = re.sub(rf"^{key} = .*\n", "", text, count=1, flags=re.MULTILINE)
    path = tmp_path / "bad.toml"
    path.write_text(text)
    with pytest.raises(SizingError, match=word):
        load(path)


def test_missing_terminal_is_refused(tmp_path):
    path = tmp_path / "bad.toml"
    path.write_text(TEMPLATE.format(extra="w = 1\nl = 1").replace(', b = "VDD"', ""))
    with pytest.raises(SizingError, match="nets"):
        load(path)


def test_garbled_and_missing_files_are_refused(tmp_path):
    path = tmp_path / "garbled.toml"
    path.write_text("cell = [unclosed\n")
    with pytest.raises(SizingError):
        load(path)
    with pytest.raises(SizingError):
        load(tmp_path / "missing.toml")


def test_drop_of_an_unknown_device_is_refused(tmp_path):
    base = tmp_path / "base.toml"
    base.write_text(TEMPLATE.format(extra="w = 1\nl = 1"))
    child = tmp_path / "child.toml"
    child.write_text('cell = "child"\nvariant = "B"\nbase = "base.toml"\ndrop = ["MX"]\n')
    with pytest.raises(SizingError, match="MX"):
        load(child)


def test_device_named_twice_is_refused(tmp_path):
    base = tmp_path / "base.toml"
    base.write_text(TEMPLATE.format(extra="w = 1\nl = 1"))
    child = tmp_path / "child.toml"
    child.write_text('cell = "child"\nvariant = "B"\nbase = "base.toml"\n' +
                     TEMPLATE.format(extra="w = 2\nl = 1").split("a = 2\n", 1)[1])
    with pytest.raises(SizingError, match="twice"):
        load(child)


def test_main_writes_both_variants(tmp_path):
    assert main(["--out", str(tmp_path)]) == 0
    assert sorted(path.name for path in tmp_path.iterdir()) == [
        "similarity_a.spice", "similarity_b.spice"]


def test_main_writes_one_variant_under_another_name(tmp_path):
    assert main(["--out", str(tmp_path), "--variant", "A", "--name", "trial"]) == 0
    assert [path.name for path in tmp_path.iterdir()] == ["trial.spice"]
    assert (tmp_path / "trial.spice").read_text() == subckt(load(VARIANTS["A"]), "trial")


def test_name_needs_exactly_one_variant(tmp_path):
    with pytest.raises(SystemExit) as raised:
        main(["--out", str(tmp_path), "--name", "trial"])
    assert raised.value.code == 2


# the MIM capacitor of the parameter set

CAPACITOR = TEMPLATE.replace("{extra}", """w = 1
l = 1
[[capacitor]]
name = "CC"
role = "test capacitor"
model = "cap_mim_m3_2"
{extra}""")


def test_capacitor_line_puts_the_top_plate_first(tmp_path):
    path = tmp_path / "cap.toml"
    path.write_text(CAPACITOR.format(extra='w = 23\nl = 20\nnets = {top = "G", bottom = "D"}'))
    cell = load(path)
    assert "XCC_1 G D sky130_fd_pr__cap_mim_m3_2 W=23 L=20" in subckt(cell).splitlines()


@pytest.mark.parametrize("extra, word", [
    ('w = 0.99\nl = 20\nnets = {top = "G", bottom = "D"}', "w"),
    ('w = 20\nl = 0.99\nnets = {top = "G", bottom = "D"}', "l"),
    ('w = 1.19\nl = 20\nnets = {top = "G", bottom = "D"}', "w"),
    ('w = 20\nl = 30.01\nnets = {top = "G", bottom = "D"}', "l"),
    ('w = 1.2\nl = 25\nnets = {top = "G", bottom = "D"}', "l"),
    ('w = 20\nl = 20\nnets = {top = "G", bottom = "G"}', "top plate's net"),
    ('w = 20\nl = 20\nnets = {top = "G"}', "nets"),
    ('w = 20\nl = 20\nnets = {top = "G", bottom = "D", side = "VDD"}', "nets"),
    ('w = 20\nl = 20\nmodel = "cap_mim_m3_1"\nnets = {top = "G", bottom = "D"}', "model"),
])
def test_bad_capacitor_is_refused_by_field(tmp_path, extra, word):
    text = CAPACITOR.format(extra=extra)
    if "\nmodel = " in extra:
        text = text.replace('model = "cap_mim_m3_2"\n', "", 1)
    path = tmp_path / "cap.toml"
    path.write_text(text)
    with pytest.raises(SizingError, match=rf"capacitor(?:s\.\d+)?\.{word}|{word}"):
        load(path)


def test_the_smallest_plate_loads(tmp_path):
    path = tmp_path / "cap.toml"
    path.write_text(CAPACITOR.format(extra='w = 1.2\nl = 1.2\nnets = {top = "G", bottom = "D"}'))
    assert load(path).capacitor("CC").w == 1.2


def test_variant_b_compensates_with_the_mim_at_ns():
    cell = load(VARIANTS["B"])
    capacitor = cell.capacitor("CC")
    assert capacitor.nets == {"top": "NS", "bottom": "NC"}
    assert "MCC" not in {device.name for device in cell.devices}
    # the tail's gates sit behind MR, the replica and the limit on the diode
    assert cell.device("MT").nets["g"] == "MTG"
    assert cell.device("MR").nets == {"d": "MTG", "g": "IB", "s": "NB", "b": "VSS"}
    assert cell.device("MBH").nets["g"] == cell.device("MLB").nets["g"] == "NB"
    assert cell.device("MBD").nets["d"] == "NB" and cell.device("MBC").nets["s"] == "NB"


def test_a_capacitor_can_be_dropped_from_the_base(tmp_path):
    (tmp_path / "variant_b.toml").write_text(VARIANTS["B"].read_text())
    (tmp_path / "variant_a.toml").write_text(VARIANTS["A"].read_text())
    path = tmp_path / "edited.toml"
    path.write_text('cell = "edited"\nvariant = "B"\nbase = "variant_b.toml"\ndrop = ["CC"]\n')
    assert load(path).capacitors == []
    path.write_text('cell = "edited"\nvariant = "B"\nbase = "variant_b.toml"\ndrop = ["CX"]\n')
    with pytest.raises(SizingError, match="lacks"):
        load(path)
