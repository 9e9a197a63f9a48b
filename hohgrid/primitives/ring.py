"""Guard ring: a closed tap ring with contacts at a fixed pitch around a box."""

from typing import Literal

from laygo2.object.database import Design
from laygo2.object.physical import Pin, Rect
from pydantic import field_validator

from hohgrid.primitives.base import Drawn, Params, on_placement_grid
from hohgrid.tech.sky130 import PITCH, RULES, um_to_nm

TAP_WIDTH = RULES["licon"] + 2 * 60
MIN_BAND = 2 * PITCH
MIN_CONTACT_PITCH = RULES["mcon"] + RULES["mcon_space"]
CORNER = 310


class RingParams(Params):
    """An n-well ring with n+ tap, or a p-substrate ring with p+ tap, closed
    around an enclosed box of width by height (um, whole lattice pitches)."""

    kind: Literal["nwell", "psub"]
    width: float
    height: float
    band: float = MIN_BAND / 1000
    contact_pitch: float = PITCH / 1000
    net: str = ""

    @field_validator("width", "height", "band")
    @classmethod
    def _lattice(cls, value, info):
        on_placement_grid(info.field_name, value)
        if value <= 0:
            raise ValueError(f"{info.field_name} must be positive, got {value}")
        if info.field_name == "band" and um_to_nm(value) < MIN_BAND:
            raise ValueError(f"band = {value} um is narrower than {MIN_BAND / 1000} um")
        return value

    @field_validator("contact_pitch")
    @classmethod
    def _pitch(cls, value):
        if um_to_nm(value) < MIN_CONTACT_PITCH or um_to_nm(value) % 5:
            raise ValueError(f"contact_pitch = {value} um is below {MIN_CONTACT_PITCH / 1000} um "
                             "or off the 5 nm grid")
        return value

    @property
    def port(self):
        return self.net or ("VDD" if self.kind == "nwell" else "VSS")


def _frame(x0, y0, x1, y1, thickness):
    """Four rectangles that close a frame of the given outer box."""
    t = thickness
    return [(x0, y0, x1, y0 + t), (x0, y1 - t, x1, y1),
            (x0, y0, x0 + t, y1), (x1 - t, y0, x1, y1)]


def shapes(params, origin=(0, 0)):
    """Rectangles (layer, x0, y0, x1, y1) of the ring, with the enclosed box's
    lower left corner at origin + band."""
    band = um_to_nm(params.band)
    width = um_to_nm(params.width) + 2 * band
    height = um_to_nm(params.height) + 2 * band
    pitch = um_to_nm(params.contact_pitch)
    ox, oy = origin
    out = []
    middle = band // 2

    def frame(layer, inset, thickness):
        for box in _frame(ox + inset, oy + inset, ox + width - inset, oy + height - inset,
                          thickness):
            out.append((layer, *box))

    tap_inset = middle - TAP_WIDTH // 2
    implant_inset = tap_inset - RULES["implant_enc_diff"]
    frame("tap", tap_inset, TAP_WIDTH)
    frame("li1", tap_inset, TAP_WIDTH)
    frame("met1", tap_inset, TAP_WIDTH)
    if params.kind == "psub":
        frame("psdm", implant_inset, TAP_WIDTH + 2 * RULES["implant_enc_diff"])
    else:
        frame("nsdm", implant_inset, TAP_WIDTH + 2 * RULES["implant_enc_diff"])
        well = tap_inset - RULES["nwell_enc_ntap"]
        out.append(("nwell", ox + well, oy + well, ox + width - well, oy + height - well))

    # contacts along the centre line of each side, none at the corners: a corner
    # contact would have 60 nm of tap on two sides, short of 120 nm in one
    # direction, and CORNER keeps the two sides' contacts 190 nm apart
    half = RULES["licon"] // 2
    centres = []
    for length, place in ((width, lambda a, b: [(a, b), (a, height - b)]),
                          (height, lambda a, b: [(b, a), (width - b, a)])):
        run = length - 2 * middle - 2 * CORNER
        count = run // pitch + 1
        start = middle + CORNER + (run - (count - 1) * pitch) // 2 // 5 * 5
        for k in range(count):
            centres += place(start + k * pitch, middle)
    for cx, cy in centres:
        for layer in ("licon1", "mcon"):
            out.append((layer, ox + cx - half, oy + cy - half, ox + cx + half, oy + cy + half))
    return out, (ox, oy, ox + width, oy + height)


def pin_box(params, origin=(0, 0)):
    band = um_to_nm(params.band)
    tap_inset = band // 2 - TAP_WIDTH // 2
    ox, oy = origin
    width = um_to_nm(params.width) + 2 * band
    return (ox + tap_inset, oy + tap_inset, ox + width - tap_inset, oy + tap_inset + TAP_WIDTH)


def add_to(design, params, origin=(0, 0)):
    rects, boundary = shapes(params, origin)
    for layer, x0, y0, x1, y1 in rects:
        design.append(Rect(xy=[[x0, y0], [x1, y1]], layer=[layer, "drawing"]))
    return boundary


def generate(params, cellname):
    design = Design(name=cellname, libname="hohgrid")
    boundary = add_to(design, params)
    x0, y0, x1, y1 = pin_box(params)
    design.append(Pin(xy=[[x0, y0], [x1, y1]], layer=["met1", "pin"], netname=params.port,
                      name=params.port))
    return Drawn(cellname=cellname, design=design, boundary=boundary, ports=[params.port],
                 spice="", gates=0)
