"""Cascoded current mirror: the simple mirror's row with a row of cascodes above it."""

from typing import List, Literal, Optional

from laygo2.object.database import Design
from pydantic import ValidationError, field_validator, model_validator

from hohgrid.primitives import block, ring
from hohgrid.primitives.base import DeviceParams, Drawn, on_manufacturing_grid
from hohgrid.primitives.mirror import MirrorParams, arrangement
from hohgrid.tech.sky130 import FLAVOURS, MANUFACTURING_GRID, um_to_nm

# the self-biased form needs X at about 3 VT: VT ln(1 + 16) = 2.8 VT
SELF_BIAS_RATIO = 16


class CascodeMirrorParams(MirrorParams):
    """The simple mirror's parameters plus the cascode's W, L, fingers and
    segments. The cascode gates take their bias in one of three ways:

    - "self": the cascode diode sits on the reference device and every gate is
      on D. The mirror devices then run at VDS = VT ln(1 + S_cascode / S_mirror),
      so the cascode's W/L must be at least 16 times the mirror device's.
    - "pin": every cascode gate is on the pin VC (the wide-swing form).
    - "stacked": the reference is two diodes in series. The lower one has gate
      and drain on the middle node X, the cascode diode above it has gate and
      drain on D. Every lower output gate is on X and every cascode gate on D.
      X sits one VGS below D, so the mirror devices see the VDS of the lower
      diode and no W/L rule applies.

    An output may have a W of its own (output_widths, default W) and may go
    without its cascode (cascoded), in which case its port is the lower
    device's drain and a dummy holds its place in the cascode row. The cascode
    of an output is cascode_w scaled by the output's W over W, so that every
    cascode runs at the reference cascode's current density. With cascode_w
    equal to W it simply has the output's width. Dummies tie to the rail in
    both rows and take the size of the unit next to them."""

    cascode_w: float
    cascode_l: float
    cascode_fingers: int = 1
    cascode_segments: int = 1
    cascode_bias: Literal["self", "pin", "stacked"] = "self"
    output_widths: Optional[List[float]] = None
    cascoded: Optional[List[bool]] = None

    @field_validator("output_widths")
    @classmethod
    def _widths(cls, value, info):
        if value is None:
            return value
        spec = FLAVOURS.get(info.data.get("device"))
        for width in value:
            try:
                on_manufacturing_grid("output_widths", width)
            except ValueError as error:
                raise ValueError(f"output_widths holds {width} um, off the "
                                 f"{MANUFACTURING_GRID} nm grid") from error
            if spec is not None and um_to_nm(width) < spec["w_min"]:
                raise ValueError(f"output_widths holds {width} um, below the "
                                 f"{spec['w_min'] / 1000} um minimum of {info.data['device']}")
        return value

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

    @model_validator(mode="after")
    def _per_output(self):
        count = len(self.output_units)
        for field in ("output_widths", "cascoded"):
            value = getattr(self, field)
            if value is not None and len(value) != count:
                raise ValueError(f"{field}: {len(value)} given for {count} outputs")

        # every output's device and cascode must be drawable as well
        for index, out in enumerate(self.outputs):
            for part, build in ((out, self.output_device),
                                (f"the cascode of {out}", self.output_cascode)):
                try:
                    build(index)
                except ValidationError as error:
                    message = error.errors()[0]["msg"].removeprefix("Value error, ")
                    raise ValueError(f"output_widths: {part} cannot be drawn, {message}") from None
                except ValueError as error:
                    raise ValueError(f"output_widths: {part} cannot be drawn, {error}") from None
        return self

    @property
    def ports(self):
        middle = ["X"] if self.cascode_bias == "stacked" else []
        pin = ["VC"] if self.cascode_bias == "pin" else []
        return ["D"] + middle + self.outputs + pin + [self.rail]

    def mirror_device(self):
        return DeviceParams(device=self.device, w=self.w, l=self.l, fingers=self.fingers,
                            segments=self.segments)

    def cascode_device(self):
        return DeviceParams(device=self.device, w=self.cascode_w, l=self.cascode_l,
                            fingers=self.cascode_fingers, segments=self.cascode_segments)

    def output_width(self, index):
        return self.w if self.output_widths is None else self.output_widths[index]

    def output_cascoded(self, index):
        return True if self.cascoded is None else self.cascoded[index]

    def output_device(self, index):
        return DeviceParams(device=self.device, w=self.output_width(index), l=self.l,
                            fingers=self.fingers, segments=self.segments)

    def output_cascode(self, index):
        # scaled in nm, so that a width that misses the grid is refused, not rounded
        scaled = um_to_nm(self.cascode_w) * um_to_nm(self.output_width(index))
        if scaled % um_to_nm(self.w):
            raise ValueError(f"it would be {scaled / um_to_nm(self.w) / 1000:.6g} um wide, "
                             f"off the {MANUFACTURING_GRID} nm grid")
        width = scaled // um_to_nm(self.w)
        if width % MANUFACTURING_GRID:
            raise ValueError(f"it would be {width / 1000} um wide, off the "
                             f"{MANUFACTURING_GRID} nm grid")
        return DeviceParams(device=self.device, w=width / 1000, l=self.cascode_l,
                            fingers=self.cascode_fingers, segments=self.cascode_segments)


def rows(params, nets=None, prefix=""):
    """The mirror's two rows, lower first, for block.compose.

    nets renames the mirror's nets (ports, the rail, or the inner nodes X and
    Yk) to the caller's, for example {"D": "IX", "X": "NXD", "O1": "PX",
    "Y1": "NXH"}. An inner node that is not renamed, and every slot name, gets
    prefix, so that two mirrors can go into one design."""
    outputs = params.outputs
    rail = params.rail
    stacked = params.cascode_bias == "stacked"
    inner = {out: f"Y{k + 1}" for k, out in enumerate(outputs)
             if params.output_cascoded(k)}
    known = set(params.ports) | {"X"} | set(inner.values())
    nets = dict(nets or {})
    unknown = sorted(set(nets) - known)
    if unknown:
        raise ValueError(f"nets: {unknown} are not nets of this mirror, "
                         f"which has {sorted(known)}")

    def net(name):
        if name in params.ports:
            return nets.get(name, name)
        return nets.get(name, prefix + name)

    # per-net devices and connections, by port name
    lower_device = {"D": params.mirror_device()}
    upper_device = {"D": params.cascode_device()}
    lower_drain = {"D": "X"}
    lower_gate = {"D": "X" if stacked else "D"}
    for index, out in enumerate(outputs):
        lower_device[out] = params.output_device(index)
        upper_device[out] = params.output_cascode(index)
        lower_drain[out] = inner.get(out, out)
        lower_gate[out] = "X" if stacked else "D"
    cascode_gate = "VC" if params.cascode_bias == "pin" else "D"

    order = arrangement(params)
    lower, upper = [], []
    for index, role in enumerate(order, start=params.dummies):
        lower.append(block.Slot(name=f"{prefix}{role}{index}", drain=net(lower_drain[role]),
                                gate=net(lower_gate[role]), source=net(rail),
                                device=lower_device[role]))
        if role == "D" or role in inner:
            upper.append(block.Slot(name=f"{prefix}C{role}{index}", drain=net(role),
                                    gate=net(cascode_gate), source=net(lower_drain[role]),
                                    device=upper_device[role]))
        else:
            upper.append(block.Slot(name=f"{prefix}CDUM{index}", drain=net(rail), dummy=True,
                                    device=upper_device[role]))

    def dummies(name, start, like):
        return [block.Slot(name=f"{prefix}{name}{start + k}", drain=net(rail), dummy=True,
                           device=like) for k in range(params.dummies)]

    end = params.dummies + len(order)
    first, last = order[0], order[-1]
    lower = (dummies("DUM", 0, lower_device[first]) + lower
             + dummies("DUM", end, lower_device[last]))
    upper = (dummies("CDUM", 0, upper_device[first]) + upper
             + dummies("CDUM", end, upper_device[last]))
    return [block.Row(device=params.mirror_device(), slots=lower, body=net(rail), rail=net(rail)),
            block.Row(device=params.cascode_device(), slots=upper, body=net(rail))]


def generate(params, cellname):
    design = Design(name=cellname, libname="hohgrid")
    rail = params.rail
    band = ring.MIN_BAND if params.guard_ring else 0
    drawn = block.compose(design, rows(params), origin=(band, band))
    ports = params.ports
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
