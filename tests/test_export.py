"""GDS export of a hand-built laygo2 design."""

import klayout.db as kdb
import pytest
from laygo2.object.database import Design
from laygo2.object.physical import Instance, Path, Rect

from hohgrid import export
from hohgrid.tech import sky130
from hohgrid.tech.mos import MOS_UNIT, plan
from hohgrid.tech.sky130 import LAYERS, PITCH

CELL = "export_check"
UNIT = dict(flavour="nfet_01v8_lvt", w=1000, l=500, fingers=2)
# placement grid coordinates, far enough apart that no two units touch
PLACED = {"R0": (0, 0), "MY": (40, 0), "MX": (40, 20)}
ROUTE = [[0, 30], [0, 31]]


def build_design():
    design = Design(name=CELL, libname="hohgrid")
    grid = sky130.placement_grid(UNIT["flavour"])
    for transform, mn in PLACED.items():
        unit = MOS_UNIT.generate(name=f"U_{transform}", params=UNIT, transform=transform)
        design.place(unit, grid, list(mn))
    design.route(grid=sky130.routing_grid_m1m2(), mn=ROUTE, via_tag=[True, True])
    return design


def boxes(layout, cell, name, purpose="drawing"):
    index = layout.find_layer(*LAYERS[(name, purpose)])
    if index is None:
        return []
    return sorted((box.left, box.bottom, box.right, box.top)
                  for box in (shape.bbox() for shape in cell.shapes(index).each()))


def placed(box, point, transform):
    x0, y0, x1, y1 = box
    px, py = point
    if transform == "R0":
        return (px + x0, py + y0, px + x1, py + y1)
    if transform == "MY":
        return (px - x1, py + y0, px - x0, py + y1)
    if transform == "MX":
        return (px + x0, py - y1, px + x1, py - y0)
    raise ValueError(transform)


@pytest.fixture(scope="module")
def exported(tmp_path_factory):
    path = tmp_path_factory.mktemp("export") / f"{CELL}.gds"
    export.write(build_design(), path)
    layout = kdb.Layout()
    layout.read(str(path))
    return layout


def test_one_flat_top_cell(exported):
    assert [cell.name for cell in exported.top_cells()] == [CELL]
    assert exported.cells() == 1
    assert not any(cell.is_ghost_cell() for cell in exported.each_cell())


def test_diffusion_follows_each_transform(exported):
    top = exported.top_cell()
    local = plan(**UNIT).diff
    points = {transform: (m * PITCH, n * PITCH) for transform, (m, n) in PLACED.items()}
    expected = sorted(placed(local, points[transform], transform) for transform in PLACED)

    assert boxes(exported, top, "diff") == expected


def test_mirrored_diffusion_reflects_about_placement_point(exported):
    top = exported.top_cell()
    local = plan(**UNIT).diff
    px, py = PLACED["MY"][0] * PITCH, PLACED["MY"][1] * PITCH
    x0, y0, x1, y1 = placed(local, (px, py), "R0")
    reflected = (2 * px - x1, y0, 2 * px - x0, y1)

    assert reflected in boxes(exported, top, "diff")
    assert reflected[2] <= px


def test_vias_sit_on_route_ends(exported):
    top = exported.top_cell()
    half = 150 // 2  # via1 cut
    ends = [(PITCH // 2 + m * PITCH, PITCH // 2 + n * PITCH) for m, n in ROUTE]
    expected = sorted((x - half, y - half, x + half, y + half) for x, y in ends)

    assert boxes(exported, top, "via") == expected


# refused objects

class MarkedRect(Rect):
    pass


def design_with(item):
    design = Design(name="refused", libname="hohgrid")
    design.append(Rect(xy=[[0, 0], [480, 480]], layer=["met1", "drawing"]))
    design.append(item)
    return design


REFUSED = [
    pytest.param(Path(xy=[[0, 0], [960, 0]], layer=["met1", "drawing"], width=140), id="path"),
    pytest.param(MarkedRect(xy=[[0, 0], [480, 480]], layer=["met1", "drawing"]),
                 id="rect-subclass"),
    pytest.param(Instance(xy=[0, 0], libname="nolib", cellname="via1_m1m2", name="V0"),
                 id="unknown-cell"),
    pytest.param(Rect(xy=[[0, 0], [480, 480]], layer=["met9", "drawing"]), id="unknown-layer"),
]


@pytest.mark.parametrize("item", REFUSED)
def test_unknown_object_is_refused(tmp_path, item):
    path = tmp_path / "refused.gds"
    with pytest.raises(export.ExportError):
        export.write(design_with(item), path)
    assert not path.exists()
