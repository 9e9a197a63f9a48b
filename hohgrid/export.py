"""GDS writer for laygo2 designs, in klayout.db.

laygo2's own GDS path (gdspy) drops instance transforms, writes references to
cells it never writes and skips text, so we walk the object model ourselves and
write one flat cell. Anything we cannot resolve raises ExportError.
"""

import numpy as np
import klayout.db as kdb

from laygo2.object.database import Design
from laygo2.object.physical import Instance, Pin, Rect, Text, VirtualInstance
from laygo2.util import transform as laygo_transform

from hohgrid.tech.sky130 import DBU_UM, LAYERS, RULES, TRACK_WIDTH, VIA_LIBRARY, VIA_PAD


class ExportError(Exception):
    pass


def _via1_shapes():
    half = RULES["via"] // 2
    pad = VIA_PAD // 2
    track = TRACK_WIDTH // 2
    return [
        ("via", "drawing", -half, -half, half, half),
        ("met1", "drawing", -pad, -track, pad, track),
        ("met2", "drawing", -track, -pad, track, pad),
    ]


# cells that a laygo2 Instance may name, drawn here and flattened on export
VIA_CELLS = {
    (VIA_LIBRARY, "via1_m1m2"): _via1_shapes(),
}


class _Placement:
    """An affine placement: p -> offset + matrix @ p."""

    def __init__(self, offset=(0, 0), matrix=None):
        self.offset = np.asarray(offset, dtype=np.int64)
        self.matrix = np.eye(2, dtype=np.int64) if matrix is None else np.asarray(matrix)

    def then(self, offset, transform):
        # child coordinates are placed by (offset, transform) inside this placement
        try:
            child = laygo_transform.Mt(transform)
        except KeyError as error:
            raise ExportError(f"unknown transform {transform!r}") from error
        return _Placement(self.offset + self.matrix @ np.asarray(offset, dtype=np.int64),
                          self.matrix @ child)

    def box(self, x0, y0, x1, y1):
        corners = np.array([[x0, y0], [x1, y1]], dtype=np.int64)
        placed = (self.matrix @ corners.T).T + self.offset
        lo = placed.min(axis=0)
        hi = placed.max(axis=0)
        return int(lo[0]), int(lo[1]), int(hi[0]), int(hi[1])

    def point(self, x, y):
        placed = self.matrix @ np.array([x, y], dtype=np.int64) + self.offset
        return int(placed[0]), int(placed[1])


class Writer:
    def __init__(self, cellname):
        self.layout = kdb.Layout()
        self.layout.dbu = DBU_UM
        self.cell = self.layout.create_cell(cellname)
        self._indices = {}
        self.counts = {"rect": 0, "pin": 0, "text": 0, "virtual": 0, "via": 0}

    def _layer(self, layer, purpose):
        key = (str(layer), str(purpose))
        if key not in LAYERS:
            raise ExportError(f"layer {key} has no GDS number")
        if key not in self._indices:
            number, datatype = LAYERS[key]
            self._indices[key] = self.layout.layer(number, datatype)
        return self._indices[key]

    def box(self, layer, purpose, placement, x0, y0, x1, y1):
        bx0, by0, bx1, by1 = placement.box(x0, y0, x1, y1)
        if bx1 <= bx0 or by1 <= by0:
            raise ExportError(f"empty {layer} rectangle at ({bx0}, {by0})")
        self.cell.shapes(self._layer(layer, purpose)).insert(kdb.Box(bx0, by0, bx1, by1))

    def label(self, layer, text, placement, x, y):
        px, py = placement.point(x, y)
        self.cell.shapes(self._layer(layer, "label")).insert(kdb.Text(str(text), px, py))

    # object walk

    def add(self, item, placement):
        if type(item) is Rect:
            self._rect(item, placement)
        elif type(item) is Pin:
            self._pin(item, placement)
        elif type(item) is Text:
            layer, purpose = item.layer[0], item.layer[1]
            self._layer(layer, purpose)
            px, py = placement.point(*item.xy)
            self.cell.shapes(self._layer(layer, purpose)).insert(kdb.Text(str(item.text), px, py))
            self.counts["text"] += 1
        elif type(item) is VirtualInstance:
            self._virtual(item, placement)
        elif type(item) is Instance:
            self._instance(item, placement)
        else:
            raise ExportError(f"cannot export {type(item).__name__} {getattr(item, 'name', '')!r}")

    def _rect(self, rect, placement):
        (x0, y0), (x1, y1) = np.sort(np.asarray(rect.xy), axis=0)
        x0 -= rect.hextension
        x1 += rect.hextension
        y0 -= rect.vextension
        y1 += rect.vextension
        self.box(rect.layer[0], rect.layer[1], placement, x0, y0, x1, y1)
        self.counts["rect"] += 1

    def _pin(self, pin, placement):
        if pin.netname is None:
            raise ExportError(f"pin {pin.name!r} has no net name")
        (x0, y0), (x1, y1) = np.sort(np.asarray(pin.xy), axis=0)
        layer = pin.layer[0]
        self.box(layer, "drawing", placement, x0, y0, x1, y1)
        self.box(layer, "pin", placement, x0, y0, x1, y1)
        self.label(layer, pin.netname, placement, (x0 + x1) // 2, (y0 + y1) // 2)
        self.counts["pin"] += 1

    def _elements(self, inst):
        if inst.shape is None:
            return [inst]
        return [element for _, element in np.ndenumerate(inst.elements)]

    def _virtual(self, inst, placement):
        for element in self._elements(inst):
            inner = placement.then(element.xy, element.transform)
            for child in element.native_elements.values():
                if type(child) is Pin:
                    # a unit's pins mark where the primitive may connect, they are no ports
                    continue
                self.add(child, inner)
            self.counts["virtual"] += 1

    def _instance(self, inst, placement):
        key = (inst.libname, inst.cellname)
        if key not in VIA_CELLS:
            raise ExportError(f"instance of unknown cell {key[0]}/{key[1]}")
        for element in self._elements(inst):
            inner = placement.then(element.xy, element.transform)
            for layer, purpose, x0, y0, x1, y1 in VIA_CELLS[key]:
                self.box(layer, purpose, inner, x0, y0, x1, y1)
            self.counts["via"] += 1

    def merge(self):
        """Merge every layer into polygons, so that abutting pieces read as one."""
        for key, index in self._indices.items():
            if key[1] == "label":
                continue
            region = kdb.Region(self.cell.shapes(index))
            region.merge()
            self.cell.shapes(index).clear()
            self.cell.shapes(index).insert(region)


def write(design, path, boundary=None):
    """Write a laygo2 Design as one flat GDS cell named after the design."""
    if not isinstance(design, Design):
        raise ExportError(f"expected a laygo2 Design, got {type(design).__name__}")
    writer = Writer(design.cellname or design.name)
    root = _Placement()
    for name, item in design.items():
        writer.add(item, root)
    if boundary is not None:
        writer.box("prBoundary", "drawing", root, *boundary)
    writer.merge()
    writer.layout.write(str(path))
    return writer.counts
