"""Shared parameter fields and the generator interface of every primitive."""

from dataclasses import dataclass
from typing import Literal

from pydantic import BaseModel, ConfigDict, field_validator, model_validator

from laygo2.object.database import Design

from hohgrid.tech.sky130 import FLAVOURS, MANUFACTURING_GRID, PITCH, um_to_nm

Kit = Literal["sky130"]
Device = Literal["nfet_01v8_lvt", "pfet_01v8_lvt"]


class Params(BaseModel):
    model_config = ConfigDict(extra="forbid", frozen=True)

    kit: Kit = "sky130"


def on_manufacturing_grid(name, value):
    nm = value * 1000
    if abs(nm - round(nm)) > 1e-6 or round(nm) % MANUFACTURING_GRID:
        raise ValueError(f"{name} = {value} um is off the {MANUFACTURING_GRID} nm grid")
    return value


def on_placement_grid(name, value):
    if um_to_nm(value) % PITCH or abs(value * 1000 - um_to_nm(value)) > 1e-6:
        raise ValueError(f"{name} = {value} um is not a whole multiple of {PITCH / 1000} um")
    return value


class DeviceParams(Params):
    """W and L of one unit, drawn as fingers in parallel and segments in series."""

    device: Device
    w: float
    l: float
    fingers: int = 1
    segments: int = 1

    @field_validator("fingers", "segments")
    @classmethod
    def _positive(cls, value, info):
        if value < 1:
            raise ValueError(f"{info.field_name} must be at least 1, got {value}")
        return value

    @field_validator("w")
    @classmethod
    def _width(cls, value, info):
        on_manufacturing_grid("w", value)
        spec = FLAVOURS.get(info.data.get("device"))
        if spec is None:
            return value
        if um_to_nm(value) < spec["w_min"]:
            raise ValueError(f"w = {value} um is below the {spec['w_min'] / 1000} um minimum "
                             f"of {info.data['device']}")
        return value

    @field_validator("l")
    @classmethod
    def _length(cls, value, info):
        on_manufacturing_grid("l", value)
        spec = FLAVOURS.get(info.data.get("device"))
        if spec is None:
            return value
        if um_to_nm(value) < spec["l_min"]:
            raise ValueError(f"l = {value} um is below the {spec['l_min'] / 1000} um minimum "
                             f"of {info.data['device']}")
        return value

    @model_validator(mode="after")
    def _splits(self):
        spec = FLAVOURS[self.device]
        w_nm, l_nm = um_to_nm(self.w), um_to_nm(self.l)
        if w_nm % (self.fingers * MANUFACTURING_GRID):
            raise ValueError(f"w: {self.w} um does not split into {self.fingers} fingers "
                                 f"on the {MANUFACTURING_GRID} nm grid")
        if w_nm // self.fingers < spec["w_min"]:
            raise ValueError(f"w: {self.w} um in {self.fingers} fingers leaves fingers "
                                 f"below {spec['w_min'] / 1000} um")
        if l_nm % (self.segments * MANUFACTURING_GRID):
            raise ValueError(f"l: {self.l} um does not split into {self.segments} segments "
                                 f"on the {MANUFACTURING_GRID} nm grid")
        segment = l_nm // self.segments
        if segment < spec["l_min"] or segment > spec["l_max"]:
            raise ValueError(f"l: segments of {segment / 1000} um lie outside the model "
                                 f"bins {spec['l_min'] / 1000} to {spec['l_max'] / 1000} um "
                                 f"(segments = {self.segments})")
        return self

    def unit(self, **extra):
        return dict(flavour=self.device, w=um_to_nm(self.w), l=um_to_nm(self.l),
                    fingers=self.fingers, segments=self.segments, **extra)


@dataclass
class Drawn:
    """What a generator returns: the layout and the subcircuit of one cell."""

    cellname: str
    design: Design
    boundary: tuple
    ports: list
    spice: str
    gates: int

    def subckt(self, generator):
        return (f"* {self.cellname}, written by {generator}\n"
                f".subckt {self.cellname} {' '.join(self.ports)}\n{self.spice}.ends {self.cellname}\n")


def mos_lines(name, drain, gate, source, body, unit):
    """Device lines of one unit: one per finger and series segment."""
    model = FLAVOURS[unit["flavour"]]["model"]
    w = unit["w"] / unit["fingers"] / 1000
    l = unit["l"] / unit["segments"] / 1000
    lines = []
    for finger in range(unit["fingers"]):
        nodes = [source] + [f"{name}_f{finger}_s{k}" for k in range(1, unit["segments"])] + [drain]
        for segment in range(unit["segments"]):
            lines.append(f"X{name}_f{finger}_s{segment} {nodes[segment + 1]} {gate} "
                         f"{nodes[segment]} {body} {model} W={w:g} L={l:g}\n")
    return "".join(lines)
