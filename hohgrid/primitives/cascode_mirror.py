"""Cascoded current mirror: the simple mirror's row with a row of cascodes above it."""

from typing import Literal

from laygo2.object.database import Design
from pydantic import ValidationError, model_validator

from hohgrid.primitives import block, ring
from hohgrid.primitives.base import DeviceParams, Drawn, on_manufacturing_grid
from hohgrid.primitives.mirror import MirrorParams, arrangement
from hohgrid.tech.sky130 import FLAVOURS, um_to_nm

# the self-biased form needs X at about 3 VT: VT ln(1 + 16) = 2.8 VT
SELF_BIAS_RATIO = 16


class CascodeMirrorParams(MirrorParams):
    """The simple mirror's parameters plus the cascode's W, L, fingers and
    segments. The cascode gates take their bias from the pin VC
    (cascode_bias = "pin", the wide-swing form), or from the diode stack of the
    reference branch (cascode_bias = "self"), where the cascode diode sits on
    the reference device and every gate is on D. The self-biased form holds
    the mirror devices at VDS = VT ln(1 + S_cascode / S_mirror), so the
    cascode's W/L must be at least 16 times the mirror device's. Dummies tie
    to the rail in both rows."""

    cascode_w: float
    cascode_l: float
    cascode_fingers: int = 1
    cascode_segments: int = 1
    cascode_bias: Literal["self", "pin"] = "self"

    @model_validator(mode="after")
    def _cascode(self):
        on_manufacturing_grid("cascode_w", self.cascode_w)
        on_manufacturing_grid("cascode_l", self.cascode_l)
        try:
            self.cascode_device()
        except ValidationError as error:
            item = error.errors()[0]
            field = item["loc"][0] if item["loc"] else item["msg"].split()[2].rstrip(":")
            message = item["msg"].removeprefix("Value error, ")
            raise ValueError(f"cascode_{field}: {message}") from None
        if self.cascode_bias == "self":
            ratio = (self.cascode_w / self.cascode_l) / (self.w / self.l)
            if ratio < SELF_BIAS_RATIO - 1e-9:
                raise ValueError(
                    f"cascode_w: the cascode's W/L is {ratio:.4g} times the mirror device's, "
                    f"the self-biased form needs at least {SELF_BIAS_RATIO}")
        return self

    def cascode_device(self):
        return DeviceParams(device=self.device, w=self.cascode_w, l=self.cascode_l,
                            fingers=self.cascode_fingers, segments=self.cascode_segments)


def generate(params, cellname):
    design = Design(name=cellname, libname="hohgrid")
    rail = params.rail
    outputs = params.outputs
    inner = {"D": "X", **{out: f"Y{k + 1}" for k, out in enumerate(outputs)}}
    cascode_gate = "D" if params.cascode_bias == "self" else "VC"
    order = arrangement(params)

    def dummies(prefix, start):
        return [block.Slot(name=f"{prefix}{start + k}", drain=rail, dummy=True)
                for k in range(params.dummies)]

    lower = dummies("DUM", 0)
    upper = dummies("CDUM", 0)
    for index, net in enumerate(order, start=params.dummies):
        lower.append(block.Slot(name=f"{net}{index}", drain=inner[net], gate="D", source=rail))
        upper.append(block.Slot(name=f"C{net}{index}", drain=net, gate=cascode_gate,
                                source=inner[net]))
    end = params.dummies + len(order)
    lower += dummies("DUM", end)
    upper += dummies("CDUM", end)

    rows = [block.Row(device=params, slots=lower, body=rail, rail=rail),
            block.Row(device=params.cascode_device(), slots=upper, body=rail)]
    band = ring.MIN_BAND if params.guard_ring else 0
    drawn = block.compose(design, rows, origin=(band, band))
    ports = ["D"] + outputs + ([] if params.cascode_bias == "self" else ["VC"]) + [rail]
    for net in ports[:-1]:
        block.label(design, net, block.port_box(drawn, net))
    if params.guard_ring:
        y = drawn.rails[rail][0]
        boundary = block.enclose(design, drawn, params.device, rail, ties=[y])
    else:
        block.label(design, rail, block.port_box(drawn, rail))
        boundary = (0, 0, drawn.width, drawn.height)
    return Drawn(cellname=cellname, design=design, boundary=boundary, ports=ports,
                 spice=drawn.spice, gates=drawn.gates)
