"""Bus exits of the block composer: an exit in place that finds no track two rows from
the others is moved on met2 to a free row, and the cell puts a via2 pad at its end."""

import json
import shutil
import subprocess
from pathlib import Path

import klayout.db as kdb
import pytest
from laygo2.object.database import Design
from laygo2.object.physical import Rect

from hohgrid import export
from hohgrid.primitives import block, ring
from hohgrid.primitives.base import DeviceParams
from hohgrid.tech.sky130 import LAYERS, RULES

CASES = Path(__file__).resolve().parent / "cases" / "bus_exits"
UNIT = DeviceParams(device="nfet_01v8_lvt", w=2, l=1)
VIA2 = RULES["via2"]
BUS_WIDTH = 400


def row(rail, *slots):
    return block.Row(device=UNIT, body="VSS", rail=rail,
                     slots=[block.Slot(name=name, drain=drain, gate=gate, source=source)
                            for name, drain, gate, source in slots])


# In each floorplan the second bus finds its only track one row from the first bus's
# exit, so it is moved a row further, next to another met2 run in the nearest column.
# "up" moves R above its track, "down" moves R below it.
def floorplans():
    return {
        "up": ([row("VSS", ("A", "Q", "R", ""), ("B", "P", "S", ""), ("C", "S", "R", ""))],
               ("Q", "R")),
        "down": ([row("VSS", ("A", "G", "S", ""), ("B", "S", "Q", "")),
                  row(None, ("C", "Q", "R", "VSS"), ("D", "P", "S", "VSS"),
                      ("E", "P", "Q", "VSS"))],
                 ("P", "R")),
    }


def draw(name, path):
    """The floorplan in a p-substrate ring, with a met3 bus on a via2 over each exit
    drawn as the similarity cell draws them."""
    rows, buses = floorplans()[name]
    design = Design(name=f"bus_exit_{name}", libname="test")
    band = ring.MIN_BAND
    drawn = block.compose(design, rows, origin=(band, band),
                          exits={net: None for net in buses})
    width = drawn.width + 2 * band
    for net in buses:
        x, y = drawn.exits[net]
        side = VIA2 // 2 + RULES["met2_enc_via2"]
        pad = VIA2 // 2 + RULES["met2_enc_via2_adjacent"]
        for layer, (x0, y0, x1, y1) in (
                ("met2", (x - side, y - pad, x + side, y + pad)),
                ("via2", (x - VIA2 // 2, y - VIA2 // 2, x + VIA2 // 2, y + VIA2 // 2)),
                ("met3", (0, y - BUS_WIDTH // 2, width, y + BUS_WIDTH // 2))):
            design.append(Rect(xy=[[x0, y0], [x1, y1]], layer=[layer, "drawing"]))
    boundary = block.enclose(design, drawn, UNIT.device, "VSS", ties=[])
    export.write(design, path, boundary=boundary)
    return drawn


def track_ys(drawn, net):
    return [y for y, _, _ in drawn.tracks.get(net, []) + drawn.rail_rows.get(net, [])]


@pytest.mark.parametrize("name", ["up", "down"])
def test_the_second_bus_is_moved_off_its_track(tmp_path, name):
    drawn = draw(name, tmp_path / "cell.gds")
    first, second = floorplans()[name][1]
    assert drawn.exits[first][1] in track_ys(drawn, first)
    (track,) = track_ys(drawn, second)
    moved = drawn.exits[second][1]
    assert moved not in track_ys(drawn, second)
    assert (moved > track) == (name == "up")


@pytest.mark.parametrize("name", ["up", "down"])
def test_moved_exit_keeps_the_met2_spacing(tmp_path, name):
    path = tmp_path / "cell.gds"
    draw(name, path)
    layout = kdb.Layout()
    layout.read(str(path))
    met2 = kdb.Region(layout.top_cell().begin_shapes_rec(
        layout.layer(*LAYERS[("met2", "drawing")])))
    too_close = met2.merged().space_check(RULES["met2_space"])
    assert too_close.count() == 0, [str(edges) for edges in too_close.each()]


def test_sign_off_drc_passes_on_moved_exits(tmp_path):
    (tmp_path / "signoff").mkdir()
    shutil.copy(CASES / "bus_exits.toml", tmp_path / "signoff" / "bus_exits.toml")
    gds = tmp_path / "build" / "gds"
    gds.mkdir(parents=True)
    for name in floorplans():
        draw(name, gds / f"bus_exit_{name}.gds")
    run = subprocess.run(["signoff", "run", "signoff/bus_exits.toml", "--only", "drc"],
                         cwd=tmp_path, capture_output=True, text=True, timeout=600)
    assert run.returncode == 0, run.stdout + run.stderr
    report = json.loads((tmp_path / "build" / "signoff" / "bus_exits" / "report.json").read_text())
    drc = report["checks"]["drc"]
    assert {item["name"]: item["status"] for item in drc["items"]} == {
        f"bus_exit_{name}": "pass" for name in floorplans()}, drc
    assert drc["status"] == "pass"


def test_exit_without_a_free_column_names_its_net():
    rows = [row("VSS", ("A", "P", "Q", "")), row("VSS", ("B", "R", "Q", ""))]
    with pytest.raises(block.BlockError, match="exit of Q: no free met2 column"):
        block.compose(Design(name="test", libname="test"), rows,
                      exits={"P": None, "Q": None, "R": None})
