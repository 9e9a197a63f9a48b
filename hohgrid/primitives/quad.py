"""Current-correlator quad with its two diodes, drawn on one common centroid."""

from laygo2.object.database import Design
from pydantic import field_validator

from hohgrid.primitives import block, ring
from hohgrid.primitives.base import DeviceParams, Drawn
from hohgrid.tech.sky130 import FLAVOURS

# stack 1 is MC1 over MC2, stack 2 is MC3 over MC4, with crossed gates
DEVICES = {
    "MC1": ("OUT", "IL", "N1"),
    "MC2": ("N1", "IR", "VSS"),
    "MC3": ("OUT", "IR", "N2"),
    "MC4": ("N2", "IL", "VSS"),
    "M3": ("IL", "IL", "VSS"),
    "M4": ("IR", "IR", "VSS"),
}


class QuadParams(DeviceParams):
    """W and L are those of one diode unit. Each of the four stack devices is a
    units of the same size, so a is the width ratio of a stack device to a
    diode, and a must be even because every device puts half its units in each
    of the two rows. Dummies are counted per row end and tie to VSS."""

    a: int = 2
    dummies: int = 1

    @field_validator("a")
    @classmethod
    def _ratio(cls, value):
        if value < 2 or value % 2:
            raise ValueError(f"a = {value}, the width ratio must be even and at least 2, so "
                             "that each device splits evenly between the rows")
        return value

    @field_validator("dummies")
    @classmethod
    def _dummies(cls, value):
        if value < 1:
            raise ValueError(f"dummies = {value}, each row end needs at least 1 dummy")
        return value


def arrangement(params):
    """Rows bottom up. The top row is the bottom row turned about the centre,
    so each stack device has its centroid at the middle of the block."""
    half = params.a // 2
    bottom = ["MC4"] * half + ["MC2"] * half + ["M4"] + ["MC3"] * half + ["MC1"] * half
    top = ["M3" if name == "M4" else name for name in reversed(bottom)]
    return [bottom, top]


def generate(params, cellname):
    if FLAVOURS[params.device]["polarity"] != "n":
        raise ValueError("device: the correlator quad is drawn in nfet only")
    design = Design(name=cellname, libname="hohgrid")
    rows = []
    for level, names in enumerate(arrangement(params)):
        slots = [block.Slot(name=f"DUM{level}_{k}", drain="VSS", dummy=True)
                 for k in range(params.dummies)]
        for index, name in enumerate(names):
            drain, gate, source = DEVICES[name]
            slots.append(block.Slot(name=f"{name}_{level}_{index}", drain=drain, gate=gate,
                                    source=source))
        slots += [block.Slot(name=f"DUM{level}_{params.dummies + k}", drain="VSS", dummy=True)
                  for k in range(params.dummies)]
        rows.append(block.Row(device=params, slots=slots, body="VSS"))
    band = ring.MIN_BAND
    drawn = block.compose(design, rows, origin=(band, band))
    for net in ("IL", "IR", "OUT"):
        block.label(design, net, block.port_box(drawn, net))
    ties = [y for y, _, _ in drawn.tracks["VSS"]]
    boundary = block.enclose(design, drawn, params.device, "VSS", ties=ties)
    return Drawn(cellname=cellname, design=design, boundary=boundary,
                 ports=["IL", "IR", "OUT", "VSS"], spice=drawn.spice, gates=drawn.gates)
