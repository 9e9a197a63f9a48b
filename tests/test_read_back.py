"""read_back accepts every test instance and refuses damaged copies."""

import klayout.db as kdb
import pytest

from hohgrid.build import PRIMITIVES, ReadBackError, draw, read_back
from hohgrid.instances import INSTANCES
from hohgrid.tech.sky130 import LAYERS

from conftest import edited


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("read_back")
    cells = {}
    for name, (primitive, params) in INSTANCES.items():
        draw(primitive, name, params, out)
        cells[name] = (out / "gds" / f"{name}.gds", PRIMITIVES[primitive].generate(params, name))
    return cells


@pytest.mark.parametrize("name", list(INSTANCES))
def test_instance_reads_back(built, name):
    path, drawn = built[name]
    assert read_back(path, drawn) == drawn.gates


def test_extra_top_cell_is_refused(built, tmp_path):
    path, drawn = built["tap_p"]

    def add_top(layout, top):
        extra = layout.create_cell("extra")
        extra.shapes(layout.layer(*LAYERS[("met1", "drawing")])).insert(kdb.Box(0, 0, 480, 480))

    with pytest.raises(ReadBackError, match="top cells"):
        read_back(edited(path, tmp_path / "extra.gds", add_top), drawn)


def test_ghost_cell_is_refused(built, tmp_path):
    path, drawn = built["tap_p"]

    # a ghost cell is referenced but never written, so the reader finds no structure for it
    def add_ghost(layout, top):
        ghost = layout.create_cell("missing")
        ghost.ghost_cell = True
        top.insert(kdb.CellInstArray(ghost.cell_index(), kdb.Trans()))

    target = edited(path, tmp_path / "ghost.gds", add_ghost)
    with pytest.raises(ReadBackError, match="unresolved cell missing"):
        read_back(target, drawn)


def test_missing_gate_is_refused(built, tmp_path):
    path, drawn = built["mirror_n"]

    def drop_poly(layout, top):
        shapes = top.shapes(layout.find_layer(*LAYERS[("poly", "drawing")]))
        shapes.erase(next(iter(shapes.each())))

    with pytest.raises(ReadBackError, match="gates drawn"):
        read_back(edited(path, tmp_path / "gates.gds", drop_poly), drawn)


def test_port_without_label_is_refused(built, tmp_path):
    path, drawn = built["mirror_n"]

    def drop_label(layout, top):
        shapes = top.shapes(layout.find_layer(*LAYERS[("met1", "label")]))
        labels = [shape for shape in shapes.each() if shape.is_text() and shape.text_string == "O1"]
        assert len(labels) == 1
        shapes.erase(labels[0])

    with pytest.raises(ReadBackError, match="O1"):
        read_back(edited(path, tmp_path / "label.gds", drop_label), drawn)


def test_truncated_file_is_refused(built, tmp_path):
    path, drawn = built["mirror_n"]
    data = path.read_bytes()
    target = tmp_path / "truncated.gds"
    target.write_bytes(data[: len(data) // 2])

    with pytest.raises(Exception):
        read_back(target, drawn)


def test_reference_to_a_written_cell_is_refused(built, tmp_path):
    # the exporter writes one flat cell, so even a resolved second cell is a stray
    path, drawn = built["tap_p"]

    def add_child(layout, top):
        child = layout.create_cell("child")
        child.shapes(layout.layer(*LAYERS[("met1", "drawing")])).insert(kdb.Box(0, 0, 480, 480))
        top.insert(kdb.CellInstArray(child.cell_index(), kdb.Trans()))

    with pytest.raises(ReadBackError, match="one flat cell"):
        read_back(edited(path, tmp_path / "child.gds", add_child), drawn)


def test_missing_file_is_refused(built, tmp_path):
    _, drawn = built["tap_p"]
    with pytest.raises(Exception):
        read_back(tmp_path / "absent.gds", drawn)
