"""Well tap: a p+ tap to the substrate or an n+ tap in its own n-well."""

from typing import Literal

from laygo2.object.database import Design
from laygo2.object.physical import Pin, Rect
from pydantic import field_validator

from hohgrid.primitives.base import Drawn, Params
from hohgrid.tech.sky130 import PITCH, RULES

# a p tap keeps 150 nm from the boundary, so that it clears the diffusion of a
# unit beside it; an n tap keeps the n-well enclosure, its well fills the cell
INSET = {"p": 150, "n": RULES["nwell_enc_ntap"]}


class TapParams(Params):
    """A tap of nx by ny lattice pitches."""

    kind: Literal["n", "p"]
    nx: int = 2
    ny: int = 2
    net: str = ""

    @field_validator("nx", "ny")
    @classmethod
    def _size(cls, value, info):
        if value < 2:
            raise ValueError(f"{info.field_name} must be at least 2 lattice pitches, got {value}")
        return value

    @property
    def port(self):
        return self.net or ("VDD" if self.kind == "n" else "VSS")


def _grid(low, high, size, space, enclosure):
    room = high - low - 2 * enclosure
    count = max(1, (room - size) // (size + space) + 1)
    span = (count - 1) * (size + space) + size
    first = low + ((high - low - span) // 2) // 5 * 5
    return [first + k * (size + space) for k in range(count)]


def generate(params, cellname):
    width, height = params.nx * PITCH, params.ny * PITCH
    inset = INSET[params.kind]
    design = Design(name=cellname, libname="hohgrid")

    def rect(layer, x0, y0, x1, y1):
        design.append(Rect(xy=[[x0, y0], [x1, y1]], layer=[layer, "drawing"]))

    tx0, ty0, tx1, ty1 = inset, inset, width - inset, height - inset
    rect("tap", tx0, ty0, tx1, ty1)
    rect("li1", tx0, ty0, tx1, ty1)
    implant = "psdm" if params.kind == "p" else "nsdm"
    grow = RULES["implant_enc_diff"]
    rect(implant, tx0 - grow, ty0 - grow, tx1 + grow, ty1 + grow)
    if params.kind == "n":
        rect("nwell", 0, 0, width, height)

    contact = RULES["licon"]
    # the tap must pass each licon by 120 nm in one direction
    for x in _grid(tx0, tx1, contact, RULES["licon_space"], 120):
        for y in _grid(ty0, ty1, contact, RULES["licon_space"], 60):
            rect("licon1", x, y, x + contact, y + contact)
    for x in _grid(tx0, tx1, contact, RULES["mcon_space"], 60):
        for y in _grid(ty0, ty1, contact, RULES["mcon_space"], 60):
            rect("mcon", x, y, x + contact, y + contact)
    design.append(Pin(xy=[[tx0, ty0], [tx1, ty1]], layer=["met1", "pin"], netname=params.port,
                      name=params.port))
    return Drawn(cellname=cellname, design=design, boundary=(0, 0, width, height),
                 ports=[params.port], spice="", gates=0)
