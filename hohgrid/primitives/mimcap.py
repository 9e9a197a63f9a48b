"""MIM capacitor: the kit's second MIM, with its bottom plate on met4 and its top plate on met5."""

import re
from dataclasses import dataclass

from laygo2.object.database import Design
from laygo2.object.physical import Pin, Rect
from pydantic import field_validator, model_validator

from hohgrid.primitives.base import Drawn, Params, on_manufacturing_grid
from hohgrid.tech.sky130 import MANUFACTURING_GRID, PITCH, RULES, snap_up, um_to_nm

MODEL = "sky130_fd_pr__cap_mim_m3_2"

# the plate must hold one via4 with its enclosure, which is more than cap2m.1 asks
MIN_SIDE = RULES["via4"] + 2 * RULES["capm2_enc_via4"]

# Neither DRC deck limits the plate. The kit's own MIM generator in Magic stops at
# 30 um a side, and we keep to it.
MAX_SIDE = 30000

# met4 west of the plate, wide enough for a via3 clear of the capm2
STRIP = 600

# met5 east of the plate, where a cell drops its via4 onto a met4 pad of its own
TAB = RULES["met5_width"]

NET = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


class MimcapParams(Params):
    """A top plate of w (along x) by l (along y) um."""

    w: float
    l: float
    top: str = "TOP"
    bottom: str = "BOT"

    @field_validator("w", "l")
    @classmethod
    def _side(cls, value, info):
        on_manufacturing_grid(info.field_name, value)
        if um_to_nm(value) < MIN_SIDE:
            raise ValueError(f"{info.field_name} = {value} um is below {MIN_SIDE / 1000} um, the "
                             "narrowest capm2 that holds a via4 with its enclosure")
        if um_to_nm(value) > MAX_SIDE:
            raise ValueError(f"{info.field_name} = {value} um is above {MAX_SIDE / 1000} um, the "
                             "largest plate of the kit's MIM generator")
        return value

    @field_validator("top", "bottom")
    @classmethod
    def _net(cls, value, info):
        if not NET.fullmatch(value):
            raise ValueError(f"{info.field_name} = {value!r} is not a net name (letters, digits "
                             "and _, not starting with a digit)")
        return value

    @model_validator(mode="after")
    def _plates(self):
        if self.top.lower() == self.bottom.lower():
            raise ValueError(f"bottom: {self.bottom!r} is the top plate's net too")
        w, l = um_to_nm(self.w), um_to_nm(self.l)
        if max(w, l) > RULES["capm2_aspect"] * min(w, l):
            longer = "w" if w > l else "l"
            raise ValueError(f"{longer}: a plate of {self.w} by {self.l} um is longer than "
                             f"{RULES['capm2_aspect']} times its width (cap2m.6)")
        return self


@dataclass(frozen=True)
class Plates:
    """Boxes in nm: where a cell may land a via4 on the top plate's met5 (top) and a
    via3 under the bottom plate's met4 (bottom), the capm2 itself, and the extent in
    whole lattice pitches."""

    top: tuple
    bottom: tuple
    capm2: tuple
    boundary: tuple


def _grow(side):
    """How far met5 must pass a side of the plate to reach its minimum width."""
    short = max(0, RULES["met5_width"] - side)
    return -(-short // (2 * MANUFACTURING_GRID)) * MANUFACTURING_GRID


def _cuts(plate, metal):
    """Lower edges of the via4 cuts along one axis, inside both the capm2 and the met5 span."""
    size, space = RULES["via4"], RULES["via4_space"]
    low = max(plate[0] + RULES["capm2_enc_via4"], metal[0] + RULES["met5_enc_via4"])
    high = min(plate[1] - RULES["capm2_enc_via4"], metal[1] - RULES["met5_enc_via4"])
    room = high - low
    count = (room - size) // (size + space) + 1
    span = (count - 1) * (size + space) + size
    first = low + (room - span) // 2 // MANUFACTURING_GRID * MANUFACTURING_GRID
    return [first + k * (size + space) for k in range(count)]


def shapes(params, origin=(0, 0)):
    """Rectangles (layer, x0, y0, x1, y1) of the capacitor and its Plates, with the
    lower left corner of its extent at origin (nm)."""
    ox, oy = origin
    if ox % MANUFACTURING_GRID or oy % MANUFACTURING_GRID:
        raise ValueError(f"origin {origin} is off the {MANUFACTURING_GRID} nm grid")
    w, l = um_to_nm(params.w), um_to_nm(params.l)
    enclosure = RULES["met4_enc_capm2"]
    grow_x, grow_y = _grow(w), _grow(l)
    margin = max(enclosure, grow_y)

    px0, py0 = ox + STRIP, oy + margin
    px1, py1 = px0 + w, py0 + l
    met4 = (ox, py0 - enclosure, px1 + enclosure, py1 + enclosure)
    tab_x0 = px1 + RULES["capm2_met4_space"]
    met5 = (px0 - grow_x, py0 - grow_y, tab_x0 + TAB, py1 + grow_y)

    out = [("capm2", px0, py0, px1, py1), ("met4", *met4), ("met5", *met5)]
    size = RULES["via4"]
    for x in _cuts((px0, px1), (met5[0], met5[2])):
        for y in _cuts((py0, py1), (met5[1], met5[3])):
            out.append(("via4", x, y, x + size, y + size))

    width = snap_up(met5[2] - ox, PITCH)
    height = snap_up(py1 + margin - oy, PITCH)
    plates = Plates(
        top=(tab_x0, met5[1], met5[2], met5[3]),
        bottom=(ox, met4[1], px0 - RULES["capm2_via3_space"], met4[3]),
        capm2=(px0, py0, px1, py1),
        boundary=(ox, oy, ox + width, oy + height),
    )
    return out, plates


def add_to(design, params, origin=(0, 0)):
    """Draw the capacitor into a design; returns its Plates."""
    rects, plates = shapes(params, origin)
    for layer, x0, y0, x1, y1 in rects:
        design.append(Rect(xy=[[x0, y0], [x1, y1]], layer=[layer, "drawing"]))
    return plates


def spice_line(params, name="XC0"):
    return f"{name} {params.top} {params.bottom} {MODEL} W={params.w:g} L={params.l:g}\n"


def generate(params, cellname):
    design = Design(name=cellname, libname="hohgrid")
    plates = add_to(design, params)
    for layer, net, (x0, y0, x1, y1) in (("met5", params.top, plates.top),
                                          ("met4", params.bottom, plates.bottom)):
        design.append(Pin(xy=[[x0, y0], [x1, y1]], layer=[layer, "pin"], netname=net, name=net))
    return Drawn(cellname=cellname, design=design, boundary=plates.boundary,
                 ports=[params.top, params.bottom], spice=spice_line(params), gates=0)
