"""The similarity cell's layout: every unit placed once, its netlist against the sizing
netlist, and the ports at the cell's edges."""

import re
from collections import Counter
from pathlib import Path

import klayout.db as kdb
import pytest
from laygo2.object.database import Design

from hohgrid.cells import similarity
from hohgrid.cells.similarity import CellError, floorplan, generate, write
from hohgrid.primitives import block
from hohgrid.primitives.block import BlockError
from hohgrid.primitives.mimcap import MimcapParams
from hohgrid.primitives.base import DeviceParams
from hohgrid.sizing.netlist import CHOSEN, VARIANTS, load, subckt
from hohgrid.tech.sky130 import LAYERS, PITCH

ROOT = Path(__file__).resolve().parents[1]
TWO_EIGHT = DeviceParams(device="nfet_01v8_lvt", w=2, l=8)


@pytest.fixture(scope="module")
def cell():
    return load(VARIANTS[CHOSEN])


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    out = tmp_path_factory.mktemp("similarity")
    gds, _, _ = write(out)
    layout = kdb.Layout()
    layout.read(str(gds))
    return layout, out


def with_units(cell, name, units):
    devices = [device.model_copy(update={"units": units}) if device.name == name else device
               for device in cell.devices]
    return cell.model_copy(update={"devices": devices})


# units and netlist

def units_of(text):
    """(model, W, L, d, g, s, b) of every non-dummy device line, series segments joined."""
    found = Counter()
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].startswith("X"):
            continue
        d, g, s, b, model = words[1:6]
        if len({d, g, s}) == 1:
            continue
        found[(model, *words[6:8], d, g, s, b)] += 1
    return found


def test_every_unit_is_placed_once(cell):
    pmos, gap, nmos = floorplan(cell)
    names = Counter(slot.name.rsplit("_", 1)[0] for row in pmos + nmos for slot in row.slots
                    if not slot.dummy)
    assert names == {device.name: device.units for device in cell.devices}
    assert gap.empty and gap.gap == 4


def test_a_unit_left_over_fails(cell):
    with pytest.raises(CellError, match="units not placed: {'MPA': 1}"):
        floorplan(with_units(cell, "MPA", 2))


def test_a_unit_missing_fails(cell):
    with pytest.raises(CellError, match="MCO: more units placed than its 1"):
        floorplan(with_units(cell, "MCO", 1))


def test_layout_netlist_is_the_sizing_netlist_with_dummies(cell):
    drawn = generate(cell)
    layout = units_of(drawn.spice)

    # the sizing netlist names a segment's inner node after its instance; so do we,
    # so compare the segments by their outer nets only
    def outer(counter):
        return Counter({key: count for key, count in counter.items()
                        if not re.search(r"_n\d|_f0_s\d", " ".join(key[3:6]))})

    sizing = units_of(subckt(cell))
    assert outer(layout) == outer(sizing)
    assert sum(layout.values()) == sum(sizing.values())


def test_committed_netlist_is_the_generator(cell, drawn):
    _, out = drawn
    committed = ROOT / "netlist" / "similarity.spice"
    assert committed.read_text() == (out / "cell" / "similarity.spice").read_text()


def test_dummies_of_the_long_rows_are_short(cell):
    pmos, _, nmos = floorplan(cell)
    pair_row = nmos[-1]
    for row in pmos + nmos:
        for slot in (row.slots[0], row.slots[-1]):
            assert slot.dummy
            expected = pair_row.device.l if row is pair_row else similarity.DUMMY_L
            assert slot.device.l == expected and slot.device.w == row.device.w


# ports

def labels(layout):
    top = layout.top_cell()
    found = {}
    for (name, purpose), (number, datatype) in LAYERS.items():
        if purpose != "label":
            continue
        for shape in top.shapes(layout.layer(number, datatype)).each():
            if shape.is_text():
                found.setdefault(shape.text_string, []).append(
                    (name, shape.text.x, shape.text.y))
    return found


def pin_boxes(layout, net):
    top = layout.top_cell()
    boxes = []
    for (name, purpose), (number, datatype) in LAYERS.items():
        if purpose != "pin":
            continue
        for shape in top.shapes(layout.layer(number, datatype)).each():
            box = shape.bbox()
            texts = [t for t in labels(layout).get(net, []) if t[0] == name
                     and box.contains(kdb.Point(t[1], t[2]))]
            if texts:
                boxes.append((name, box))
    return boxes


@pytest.mark.parametrize("net", ["VDD", "VSS", "IB", "IX", "IOUT"])
def test_abutting_ports_reach_both_side_edges(drawn, net):
    layout, _ = drawn
    width = layout.top_cell().bbox().width()
    spans = [(box.left, box.right) for _, box in pin_boxes(layout, net)]
    assert (0, width) in spans


@pytest.mark.parametrize("net", ["INP", "INN"])
def test_inputs_leave_at_the_top_edge(drawn, net):
    layout, _ = drawn
    box = layout.top_cell().bbox()
    (layer, pin), = pin_boxes(layout, net)
    assert layer == "met2" and pin.top == box.top
    assert 0 < pin.left and pin.right < box.width()


def test_buses_keep_the_met3_spacing(drawn):
    layout, _ = drawn
    ys = sorted(box.center().y for net in similarity.BUSES
                for _, box in pin_boxes(layout, net))
    assert all(high - low >= similarity.BUS_WIDTH + 300 for low, high in zip(ys, ys[1:]))


def test_the_well_reaches_both_side_edges(drawn):
    layout, _ = drawn
    top = layout.top_cell()
    well = kdb.Region(top.begin_shapes_rec(layout.layer(*LAYERS[("nwell", "drawing")])))
    box = well.merged().bbox()
    assert (box.left, box.right) == (0, top.bbox().width())


def test_probe_label_ns(drawn):
    layout, _ = drawn
    assert [layer for layer, _, _ in labels(layout)["NS"]] == ["met1"]


def test_cell_fills_whole_pitches(drawn):
    layout, _ = drawn
    box = layout.top_cell().bbox()
    assert box.left == 0 and box.bottom == 0
    assert box.width() % PITCH == 0 and box.height() % PITCH == 0


# composer forms that the cell uses

def compose(rows, **kwargs):
    return block.compose(Design(name="test", libname="test"), rows, **kwargs)


def test_a_slot_of_its_own_size_shares_the_gate_track():
    wide = DeviceParams(device="nfet_01v8_lvt", w=4, l=8)
    slots = [block.Slot(name="A", drain="D", gate="G"),
             block.Slot(name="B", drain="E", gate="G", device=wide)]
    both = compose([block.Row(device=TWO_EIGHT, slots=slots, body="VSS", rail="VSS")])
    alone = compose([block.Row(device=wide, slots=[slots[1]], body="VSS", rail="VSS")])
    assert both.height == alone.height


def test_capacitor_slot_takes_no_drain_track():
    slots = [block.Slot(name="C", drain="VSS", gate="G", source="VSS"),
             block.Slot(name="M", drain="D", gate="G")]
    assert slots[0].capacitor and not slots[1].capacitor
    drawn = compose([block.Row(device=TWO_EIGHT, slots=slots, body="VSS", rail="VSS")])
    assert sorted(drawn.tracks) == ["D", "G"]
    assert "XC_f0_s0 VSS G VSS VSS" in drawn.spice


def test_rail_row_refuses_a_source_off_its_rail():
    # every source of a rail row is drawn onto the rail, so another net would be shorted
    for slot in (block.Slot(name="C", drain="NC", gate="G", source="NC"),
                 block.Slot(name="M", drain="D", gate="G", source="S")):
        row = block.Row(device=TWO_EIGHT, slots=[slot], body="VSS", rail="VSS")
        with pytest.raises(BlockError, match=f"{slot.name}: source off the VSS rail"):
            compose([row])


def test_source_lands_on_the_rail_below():
    lower = block.Row(device=TWO_EIGHT, slots=[block.Slot(name="A", drain="D", gate="G")],
                      body="VSS", rail="VSS")
    upper = block.Row(device=TWO_EIGHT,
                      slots=[block.Slot(name="B", drain="E", gate="G", source="VSS")],
                      body="VSS")
    drawn = compose([lower, upper])
    assert "VSS" not in drawn.tracks


def test_gap_row_adds_its_height():
    def row(name):
        return block.Row(device=TWO_EIGHT, slots=[block.Slot(name=name, drain="D", gate="G")],
                         body="VSS", rail="VSS")

    plain = compose([row("A"), row("B")])
    spaced = compose([row("A"), block.Row(device=None, slots=[], body="", gap=4), row("B")])
    assert spaced.height == plain.height + 4 * PITCH


def two_tracks():
    slots = [block.Slot(name="A", drain="P", gate="G"), block.Slot(name="B", drain="Q", gate="G")]
    return [block.Row(device=TWO_EIGHT, slots=slots, body="VSS", rail="VSS")]


def test_exits_in_place_keep_two_rows_apart():
    drawn = compose(two_tracks(), exits={"P": None, "Q": None})
    (_, first), (_, second) = drawn.exits["P"], drawn.exits["Q"]
    assert abs(first - second) >= 2 * PITCH


def test_exit_to_a_point_past_the_block():
    drawn = compose(two_tracks(), exits={"P": 20 * PITCH})
    assert drawn.exits["P"][1] == 20 * PITCH


def test_exit_of_a_net_without_track_fails():
    with pytest.raises(block.BlockError, match="net X has no track"):
        compose(two_tracks(), exits={"X": None})


def test_columns_take_a_range_in_either_order():
    columns = block.Columns(1)
    assert columns.take([0], 8, 2) == 0
    with pytest.raises(block.BlockError):
        columns.take([0], 5, 3)


# the compensation MIM over the rows

def test_mim_lies_over_the_rows_with_its_netlist_line(cell, drawn):
    layout, out = drawn
    top = layout.top_cell()
    capm2 = kdb.Region(top.begin_shapes_rec(layout.layer(97, 44))).merged()
    plate = cell.capacitor("CC")
    assert capm2.count() == 1
    box = capm2.bbox()
    assert (box.width(), box.height()) == (round(plate.w * 1000), round(plate.l * 1000))
    assert top.bbox().contains(box.p1) and top.bbox().contains(box.p2)
    text = (out / "cell" / "similarity.spice").read_text()
    assert "XCC_1 NS NC sky130_fd_pr__cap_mim_m3_2 W=23 L=23" in text.splitlines()


def test_mim_larger_than_the_cell_is_refused(cell):
    # 30 um of plate takes about 30.5 um with its met4 margins, more than a 30 um cell
    tall = mimcap_params(cell, 23, 30)
    with pytest.raises(CellError, match="does not fit"):
        similarity.place_capacitor(Design(name="t", libname="t"), tall,
                                   {"NS": (10000, 5000), "NC": (20000, 5000)},
                                   (69120, 30000), [])


def mimcap_params(cell, w, l):
    return MimcapParams(w=w, l=l, top="NS", bottom="NC")


def test_exits_farther_apart_than_the_plate_are_refused(cell):
    plate = mimcap_params(cell, 10, 10)
    with pytest.raises(CellError, match="misses its plate's landing"):
        similarity.place_capacitor(Design(name="t", libname="t"), plate,
                                   {"NS": (10000, 1000), "NC": (20000, 30000)},
                                   (69120, 35520), [])


@pytest.mark.parametrize("gap, refused", [(699, True), (700, False)])
def test_a_plate_run_keeps_the_met3_spacing_to_the_buses(cell, gap, refused):
    plate = mimcap_params(cell, 10, 10)
    exits = {"NS": (40000, 10000), "NC": (20000, 12000)}
    place = lambda: similarity.place_capacitor(Design(name="t", libname="t"), plate, exits,
                                               (69120, 35520), [10000 + gap])
    if refused:
        with pytest.raises(CellError, match="too close to a bus"):
            place()
    else:
        place()


def test_committed_lef_is_the_size_of_the_drawn_cell(drawn):
    # the sign-off's lef check lets a SIZE a little under the cell pass, so a row placed
    # at the LEF's pitch would overlap; this holds it to the drawn bounding box
    layout, _ = drawn
    box = layout.top_cell().dbbox()
    text = (ROOT / "lef" / "similarity.lef").read_text()
    size = re.search(r"^\s*SIZE (\S+) BY (\S+) ;", text, flags=re.MULTILINE)
    origin = re.search(r"^\s*ORIGIN (\S+) (\S+) ;", text, flags=re.MULTILINE)
    assert size and origin
    assert (float(size[1]), float(size[2])) == (pytest.approx(box.width(), abs=1e-6),
                                                pytest.approx(box.height(), abs=1e-6))
    assert (float(origin[1]), float(origin[2])) == (pytest.approx(-box.left, abs=1e-6),
                                                    pytest.approx(-box.bottom, abs=1e-6))
