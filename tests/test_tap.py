"""Tap contacts keep the tap enclosure."""

import klayout.db as kdb
import pytest

from hohgrid.build import draw
from hohgrid.tech.sky130 import LAYERS, RULES

SIZES = [
    pytest.param("p", 2, 2, id="p-2x2"),
    pytest.param("p", 3, 2, id="p-3x2"),
    pytest.param("n", 3, 2, id="n-3x2"),
    pytest.param("n", 2, 3, id="n-2x3"),
    pytest.param("n", 2, 2, id="n-2x2"),
]


def rectangles(layout, cell, name):
    index = layout.find_layer(*LAYERS[(name, "drawing")])
    return [shape.bbox() for shape in cell.shapes(index).each()]


@pytest.mark.parametrize("kind, nx, ny", SIZES)
def test_licon_enclosed_by_tap(tmp_path, kind, nx, ny):
    draw("tap", "tap", {"kind": kind, "nx": nx, "ny": ny}, tmp_path)
    layout = kdb.Layout()
    layout.read(str(tmp_path / "gds" / "tap.gds"))
    top = layout.top_cell()
    (tap,) = rectangles(layout, top, "tap")
    contacts = rectangles(layout, top, "licon1")

    assert contacts
    for contact in contacts:
        across = min(contact.left - tap.left, tap.right - contact.right)
        along = min(contact.bottom - tap.bottom, tap.top - contact.top)
        assert min(across, along) >= 0
        assert max(across, along) >= RULES["tap_enc_licon"]
