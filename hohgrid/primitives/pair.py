"""Common-centroid input pair: two sides interleaved in one row, dummies at both ends."""

from typing import Literal

from laygo2.object.database import Design
from pydantic import field_validator, model_validator

from hohgrid.primitives import block, ring
from hohgrid.primitives.base import DeviceParams, Drawn
from hohgrid.tech.sky130 import FLAVOURS

# each letter is one group of units; a side's units split evenly over its groups
PATTERNS = {"ABBA": "ABBA", "ABBAABBA": "ABBAABBA"}


class PairParams(DeviceParams):
    """Units are given per side and must be even. The pattern orders groups of
    units, so ABBA with four units a side gives AABBBBAA and ABBAABBA gives
    ABBAABBA. Dummies are counted per row end and tie gate, drain and source to
    the common source S, so they conduct nothing. The pair always sits in its own
guard ring, which carries the body."""

    units_a: int = 4
    units_b: int = 4
    dummies: int = 1
    pattern: Literal["ABBA", "ABBAABBA"] = "ABBA"

    @field_validator("units_a", "units_b")
    @classmethod
    def _units(cls, value, info):
        if value < 2 or value % 2:
            raise ValueError(f"{info.field_name} = {value}, a side needs an even number of "
                             "units, at least 2")
        return value

    @field_validator("dummies")
    @classmethod
    def _dummies(cls, value):
        if value < 1:
            raise ValueError(f"dummies = {value}, a pair needs at least 1 dummy at each end")
        return value

    @model_validator(mode="after")
    def _groups(self):
        for side, units in (("A", self.units_a), ("B", self.units_b)):
            groups = PATTERNS[self.pattern].count(side)
            if units % groups:
                raise ValueError(f"units_{side.lower()} = {units} does not split into the "
                                 f"{groups} groups of side {side} in pattern {self.pattern}")
        return self

    @property
    def body(self):
        return "VSS" if FLAVOURS[self.device]["polarity"] == "n" else "VDD"


def arrangement(params):
    pattern = PATTERNS[params.pattern]
    size = {"A": params.units_a // pattern.count("A"), "B": params.units_b // pattern.count("B")}
    order = []
    for letter in pattern:
        order += [letter] * size[letter]
    return order


def generate(params, cellname):
    design = Design(name=cellname, libname="hohgrid")
    nets = {"A": ("DA", "GA"), "B": ("DB", "GB")}
    slots = [block.Slot(name=f"DUM{k}", dummy=True) for k in range(params.dummies)]
    for index, side in enumerate(arrangement(params)):
        drain, gate = nets[side]
        slots.append(block.Slot(name=f"{side}{index}", drain=drain, gate=gate, source="S"))
    slots += [block.Slot(name=f"DUM{params.dummies + k}", dummy=True)
              for k in range(params.dummies)]
    band = ring.MIN_BAND
    row = block.Row(device=params, slots=slots, body=params.body, rail="S")
    drawn = block.compose(design, [row], origin=(band, band))
    for net in ("DA", "DB", "GA", "GB", "S"):
        block.label(design, net, block.port_box(drawn, net))
    boundary = block.enclose(design, drawn, params.device, params.body, ties=[])
    ports = ["DA", "DB", "GA", "GB", "S", params.body]
    return Drawn(cellname=cellname, design=design, boundary=boundary, ports=ports,
                 spice=drawn.spice, gates=drawn.gates)
