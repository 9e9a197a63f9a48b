"""Simple current mirror: one diode reference and any number of outputs in one row."""

from typing import List

from laygo2.object.database import Design
from laygo2.object.physical import Pin
from pydantic import field_validator

from hohgrid.primitives import ring
from hohgrid.primitives.base import DeviceParams, Drawn, mos_lines
from hohgrid.tech import sky130
from hohgrid.tech.mos import MOS_UNIT, plan, track_y
from hohgrid.tech.sky130 import FLAVOURS, PITCH


class MirrorParams(DeviceParams):
    """Units of the reference and of each output give the ratios. Dummies are
    counted per row end. The rail is VSS for an nfet mirror and VDD for a pfet
    one. Without its guard ring the mirror has no tap, and the cell that holds
    it must enclose it in a ring of its own."""

    reference_units: int = 1
    output_units: List[int]
    dummies: int = 1
    guard_ring: bool = True

    @field_validator("reference_units", "dummies")
    @classmethod
    def _count(cls, value, info):
        least = 0 if info.field_name == "dummies" else 1
        if value < least:
            raise ValueError(f"{info.field_name} must be at least {least}, got {value}")
        return value

    @field_validator("output_units")
    @classmethod
    def _outputs(cls, value):
        if not value:
            raise ValueError("output_units is empty, a mirror needs at least one output")
        for units in value:
            if units < 1:
                raise ValueError(f"output_units holds {units}, every output needs at least 1 unit")
        return value

    @property
    def rail(self):
        return "VSS" if FLAVOURS[self.device]["polarity"] == "n" else "VDD"

    @property
    def outputs(self):
        return [f"O{k + 1}" for k in range(len(self.output_units))]


def arrangement(params):
    """Row order of the units: each net split evenly about the row centre."""
    counts = [("D", params.reference_units)] + list(zip(params.outputs, params.output_units))
    side, centre = [], []
    for net, count in counts:
        side += [net] * (count // 2)
        if count % 2:
            centre.append(net)
    return side + centre + side[::-1]


def generate(params, cellname):
    nets = ["D"] + params.outputs
    tracks = len(nets)
    order = ["dummy"] * params.dummies + arrangement(params) + ["dummy"] * params.dummies
    rail = params.rail
    design = Design(name=cellname, libname="hohgrid")
    grid = sky130.placement_grid(params.device)
    routing = sky130.routing_grid_m1m2()

    geo = plan(**params.unit(tracks=tracks))
    band = sky130.um_to_nm(ring.MIN_BAND / 1000) if params.guard_ring else 0
    step = geo.width // PITCH
    origin = band // PITCH
    spice = []
    pads = {net: [] for net in nets}
    gate_columns = []
    for index, role in enumerate(order):
        dummy = role == "dummy"
        unit = params.unit(dummy=dummy, tracks=tracks,
                           drain_track=0 if dummy else nets.index(role))
        inst = MOS_UNIT.generate(name=f"U{index}", params=unit)
        design.place(inst, grid, [origin + index * step, origin])
        if dummy:
            spice.append(mos_lines(f"DUM{index}", rail, rail, rail, rail, unit))
        else:
            gate = "D"
            spice.append(mos_lines(f"{role}{index}", role, gate, rail, rail, unit))
            pads[role].append(inst.pins["D"])
            gate_columns.append(inst.pins["G"])

    # join drains and gates along their tracks
    def columns_of(pins):
        left = min(pin.bbox[0][0] for pin in pins)
        right = max(pin.bbox[1][0] for pin in pins)
        return left // PITCH, (right - 1) // PITCH

    def join(pins, row):
        first, last = columns_of(pins)
        if last > first:
            design.route(grid=routing, mn=[[first, row], [last, row]])
        return first, last

    gate_row = origin + geo.gate_track
    join(gate_columns, gate_row)
    for net in nets:
        join(pads[net], origin + geo.band[nets.index(net)])
        x0 = min(pin.bbox[0][0] for pin in pads[net])
        x1 = max(pin.bbox[1][0] for pin in pads[net])
        (_, y0), (_, y1) = pads[net][0].bbox
        design.append(Pin(xy=[[x0, y0], [x1, y1]], layer=["met1", "pin"], netname=net, name=net))

    # diode: the reference drain track down to the gate track on met2
    first, last = columns_of(pads["D"])
    column = (first + last) // 2
    drain_row = origin + geo.band[0]
    design.route(grid=routing, mn=[[column, min(gate_row, drain_row)],
                                   [column, max(gate_row, drain_row)]], via_tag=[True, True])

    # rail across the row, out to the ring
    row_width = len(order) * geo.width
    x0 = band
    x1 = band + row_width
    if params.guard_ring:
        x0, x1 = band // 2, band + row_width + band // 2
    rail_y = band + track_y(0)
    half = sky130.TRACK_WIDTH // 2
    design.append(Pin(xy=[[x0, rail_y - half], [x1, rail_y + half]], layer=["met1", "pin"],
                      netname=rail, name=rail))

    boundary = (0, 0, row_width + 2 * band, geo.height + 2 * band)
    if params.guard_ring:
        kind = "psub" if rail == "VSS" else "nwell"
        ring_params = ring.RingParams(kind=kind, width=row_width / 1000,
                                      height=geo.height / 1000, net=rail)
        boundary = ring.add_to(design, ring_params)
    ports = ["D"] + params.outputs + [rail]
    gates = sum(1 for _ in order) * params.fingers * params.segments
    return Drawn(cellname=cellname, design=design, boundary=boundary, ports=ports,
                 spice="".join(spice), gates=gates)
