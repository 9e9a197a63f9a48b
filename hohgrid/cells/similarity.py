"""The similarity cell, drawn from the sizing parameter set with the primitives' rows.

Every unit of the chosen variant's parameter set goes into one of the rows below,
and the subcircuit that LVS compares is written from the same slots, dummies
included. The PMOS rows sit in one n-well ring at the bottom and the NMOS rows in
one p-substrate ring above it, both in one composed block, so that met2 straps
cross the two rings between them.
"""

import argparse
import sys
import time
from pathlib import Path

from laygo2.object.database import Design
from laygo2.object.physical import Pin, Rect

from hohgrid import export
from hohgrid.primitives import block, cascode_mirror, mimcap, mirror, pair, quad, ring
from hohgrid.primitives.base import DeviceParams, Drawn
from hohgrid.sizing.netlist import CELL, CHOSEN, VARIANTS, load
from hohgrid.tech.sky130 import PITCH, RULES

GENERATOR = "hohgrid.cells.similarity"
BAND = ring.MIN_BAND

# Dummies at the ends of the long-channel rows have the row's W and a short L.
# Every unit is a diffusion island of its own, so a dummy only has to repeat the
# poly and diffusion edges that the end unit sees; an 8 um dummy would add 15 %
# to the cell for nothing. The input pair keeps dummies of its own size.
DUMMY_L = 0.5

# The rings carry nanoamperes, so a contact every 2.4 um ties them well enough. Fewer
# contacts take about a quarter of the resistors out of the extracted netlist, most of
# which sit in VDD and VSS, and that sets how long the extracted cell simulates.
RING_CONTACT_PITCH = 2.4

# met3 buses across the whole cell, so that cells side by side tie these by abutment
BUS_WIDTH = 400
VIA2 = RULES["via2"]
BUSES = ("IB", "IX", "IOUT")
# ports led out on met2 to the top edge
TOP = ("INP", "INN")
# inner nets labelled for the benches' probes
PROBES = ("NS",)
VIA3 = RULES["via3"]


class CellError(Exception):
    pass


class Units:
    """Hands out the units of each device of the parameter set, once each."""

    def __init__(self, cell):
        self.cell = cell
        self.left = {device.name: device.units for device in cell.devices}
        self.dummies = 0

    def take(self, name):
        device = self.cell.device(name)
        if self.left[name] < 1:
            raise CellError(f"{name}: more units placed than its {device.units}")
        index = device.units - self.left[name] + 1
        self.left[name] -= 1
        nets = device.nets
        params = DeviceParams(device=device.model, w=device.w, l=device.l,
                              segments=device.segments)
        return block.Slot(name=f"{name}_{index}", drain=nets["d"], gate=nets["g"],
                          source=nets["s"], device=params)

    def dummy(self, net, like, length=None):
        """A dummy with the W of like and its L, or a short one."""
        self.dummies += 1
        params = like if length is None else DeviceParams(device=like.device, w=like.w,
                                                          l=length)
        return block.Slot(name=f"DUM{self.dummies}", drain=net, dummy=True, device=params)

    def claim(self, name, slot):
        """Name a slot that a primitive drew as the next unit of a device, after
        checking that the primitive drew it at the device's size and nets."""
        device = self.cell.device(name)
        drawn = slot.device
        nets = device.nets
        if ((drawn.w, drawn.l, drawn.segments) != (device.w, device.l, device.segments)
                or (slot.drain, slot.gate, slot.source) != (nets["d"], nets["g"], nets["s"])):
            raise CellError(f"{name}: the primitive drew {drawn.w}/{drawn.l} from "
                            f"{slot.source} to {slot.drain} with its gate on {slot.gate}")
        taken = self.take(name)
        slot.name = taken.name
        return slot

    def check(self):
        missing = {name: left for name, left in self.left.items() if left}
        if missing:
            raise CellError(f"units not placed: {missing}")


def floorplan(cell):
    """Rows bottom up: PMOS, a gap for the two rings, then NMOS."""
    units = Units(cell)

    def params(name):
        device = cell.device(name)
        return DeviceParams(device=device.model, w=device.w, l=device.l,
                            segments=device.segments)

    def row(names, body, rail=None, dummy_net=None, like=None, length=DUMMY_L):
        like = like or params(names[0])
        net = rail or dummy_net
        slots = ([units.dummy(net, like, length)] + [units.take(name) for name in names]
                 + [units.dummy(net, like, length)])
        return block.Row(device=like, slots=slots, body=body, rail=rail)

    # PMOS: the top sources about their diode on the VDD rail, then one row whose
    # sources land on the row below, VDD on its rail and the folding devices on DA
    # and DB: the Ix/2 diode and source, the folding devices and the zero device
    pmos = [
        row(["MPA", "MPD", "MPB"], "VDD", rail="VDD"),
        row(["MPX", "MPS", "MFA", "MFB", "MRZ"], "VDD", dummy_net="VDD", like=params("MPX")),
    ]

    # correlator quad with the sense copies at the row ends
    bottom, top = quad.arrangement(quad.QuadParams(
        device="nfet_01v8_lvt", w=cell.device("M3").w, l=cell.device("M3").l, a=cell.a))
    nmos = [
        row(["MS3"] + bottom, "VSS", dummy_net="VSS", like=params("M3")),
        row(top + ["MS4"], "VSS", dummy_net="VSS", like=params("M3")),
    ]

    # Ix mirror: the stacked-diode cascoded mirror, whose uncascoded output MLX
    # carries the loop device ML above it, with the output cascodes at the ends
    ix = cascode_mirror.CascodeMirrorParams(
        device="nfet_01v8_lvt", w=cell.device("MXD").w, l=cell.device("MXD").l,
        reference_units=cell.device("MXD").units,
        output_units=[cell.device("MXH").units, cell.device("MLX").units],
        output_widths=[cell.device("MXH").w, cell.device("MLX").w],
        cascoded=[True, False], cascode_w=cell.device("MXC").w, cascode_l=cell.device("MXC").l,
        cascode_bias="stacked", guard_ring=False)
    lower, upper = cascode_mirror.rows(ix, {"D": "IX", "X": "NXD", "O1": "PX", "Y1": "NXH",
                                            "O2": "NLL"}, prefix="IX_")
    by_drain = {"NXD": "MXD", "NXH": "MXH", "NLL": "MLX", "IX": "MXC", "PX": "MXHC"}
    for ix_row in (lower, upper):
        inner = ix_row.slots[1:-1]
        for index, slot in enumerate(inner):
            if slot.dummy:
                # the place over MLX, which has no cascode
                inner[index] = units.take("ML")
            else:
                units.claim(by_drain[slot.drain], slot)
        like = params("MXD")
        ends = [units.dummy(ix_row.rail or "VSS", like, DUMMY_L) for _ in range(2)]
        if ix_row is upper:
            # the upper diode of the IB input and the tail's delay device take the
            # room at the right end
            inner = ([units.take("MCO")] + inner + [units.take("MCO")]
                     + [units.take("MBC"), units.take("MR")])
        ix_row.slots = [ends[0]] + inner + [ends[1]]
    nmos += [lower, upper]

    # Ib mirror: diode, tail and the Ib/2 replica
    names = {"D": "MBD", "O1": "MT", "O2": "MBH"}
    ib = mirror.MirrorParams(device="nfet_01v8_lvt", w=2, l=8,
                             reference_units=cell.device("MBD").units,
                             output_units=[cell.device("MT").units, cell.device("MBH").units])
    nmos.append(row([names[net] for net in mirror.arrangement(ib)] + ["MLB"], "VSS",
                    rail="VSS", like=params("MBD")))

    # input pair in ABBA with the replica leg split over its ends; full-size dummies
    side_a, side_b = cell.device("MI1"), cell.device("MI2")
    order = pair.arrangement(pair.PairParams(device="nfet_01v8_lvt", w=side_a.w, l=side_a.l,
                                             units_a=side_a.units, units_b=side_b.units))
    replica = cell.device("MIR").units
    names = (["MIR"] * (replica // 2) + ["MI1" if side == "A" else "MI2" for side in order]
             + ["MIR"] * (replica - replica // 2))
    nmos.append(row(names, "VSS", dummy_net="TAIL", length=None))

    units.check()
    gap = block.Row(device=None, slots=[], body="", gap=2 * BAND // PITCH)
    return pmos, gap, nmos


def _rect(design, layer, x0, y0, x1, y1):
    design.append(Rect(xy=[[x0, y0], [x1, y1]], layer=[layer, "drawing"]))


def _pin(design, layer, net, box):
    x0, y0, x1, y1 = box
    design.append(Pin(xy=[[x0, y0], [x1, y1]], layer=[layer, "pin"], netname=net, name=net))


def _via2(design, x, y):
    """A via2 on an exit's via1, with the met2 and met3 pads around it."""
    side = VIA2 // 2 + RULES["met2_enc_via2"]
    pad = VIA2 // 2 + RULES["met2_enc_via2_adjacent"]
    _rect(design, "met2", x - side, y - pad, x + side, y + pad)
    _rect(design, "via2", x - VIA2 // 2, y - VIA2 // 2, x + VIA2 // 2, y + VIA2 // 2)


def place_capacitor(design, plate, exits, size, buses):
    """A MIM over the rows, centred across the cell and over its two exits. Each plate
    is reached by a met3 run at its exit's height, which ends in a via3 on the bottom
    plate's strip or on a met4 pad under the top plate's met5 tab, with a via4 above."""
    width, height = size
    (x_top, y_top), (x_bottom, y_bottom) = exits[plate.top], exits[plate.bottom]
    _, probe = mimcap.shapes(plate)
    extent_x, extent_y = probe.boundary[2], probe.boundary[3]
    if extent_x > width or extent_y > height:
        raise CellError(f"a {plate.w} x {plate.l} um MIM does not fit the cell")

    # across: the middle of the cell; up: centred on the two exits, inside the cell
    x0 = (width - extent_x) // 2 // PITCH * PITCH
    middle = (y_top + y_bottom) // 2
    y0 = min(max(middle - extent_y // 2, 0), height - extent_y) // PITCH * PITCH
    plates = mimcap.add_to(design, plate, origin=(x0, y0))

    margin = VIA3 // 2 + RULES["met4_enc_via3"]
    for net, (x, y), landing in ((plate.bottom, (x_bottom, y_bottom), plates.bottom),
                                 (plate.top, (x_top, y_top), plates.top)):
        lx0, ly0, lx1, ly1 = landing
        if not ly0 + margin <= y <= ly1 - margin:
            raise CellError(f"the exit of {net} at y = {y} misses its plate's landing "
                            f"({ly0} to {ly1})")
        if any(abs(y - bus) < BUS_WIDTH + RULES["met3_space"] for bus in buses):
            raise CellError(f"the met3 run of {net} at y = {y} comes too close to a bus")
        _via2(design, x, y)

        # met3 run to the landing, as wide as a bus, a via3 at its end
        via_x = (lx0 + lx1) // 2
        half = BUS_WIDTH // 2
        reach = VIA3 // 2 + RULES["met3_enc_via3_adjacent"]
        _rect(design, "met3", min(x, via_x) - reach, y - half, max(x, via_x) + reach, y + half)
        _rect(design, "via3", via_x - VIA3 // 2, y - VIA3 // 2, via_x + VIA3 // 2, y + VIA3 // 2)
        if net == plate.top:
            # a met4 pad under the met5 tab, and a via4 up to it
            via4 = RULES["via4"]
            pad = via4 // 2 + RULES["met4_enc_via4"]
            _rect(design, "met4", via_x - pad, y - pad, via_x + pad, y + pad)
            _rect(design, "via4", via_x - via4 // 2, y - via4 // 2, via_x + via4 // 2,
                  y + via4 // 2)
    return plates


def generate(cell, cellname=CELL):
    design = Design(name=cellname, libname="hohgrid")
    pmos, gap, nmos = floorplan(cell)
    rows = pmos + [gap] + nmos

    # a first pass on a scratch design gives the row heights and the top edge
    probe = block.compose(Design(name="probe", libname="hohgrid"), rows, origin=(BAND, BAND))
    pmos_height = probe.row_spans[len(pmos) - 1][1] - BAND
    top_edge = BAND + probe.height + BAND

    plates = [mimcap.MimcapParams(w=part.w, l=part.l, top=part.nets["top"],
                                  bottom=part.nets["bottom"]) for part in cell.capacitors]
    exits = {net: None for net in BUSES}
    exits.update({net: None for plate in plates for net in (plate.top, plate.bottom)})
    exits.update({net: top_edge for net in TOP})
    drawn = block.compose(design, rows, origin=(BAND, BAND), exits=exits)
    width = drawn.width + 2 * BAND

    # the two rings and the rails tied to them
    nwell = ring.RingParams(kind="nwell", width=drawn.width / 1000, height=pmos_height / 1000,
                            net="VDD", contact_pitch=RING_CONTACT_PITCH)
    ring.add_to(design, nwell, origin=(0, 0))
    nmos_base = pmos_height + 2 * BAND
    psub = ring.RingParams(kind="psub", width=drawn.width / 1000,
                           height=(drawn.height - pmos_height - 2 * BAND) / 1000, net="VSS",
                           contact_pitch=RING_CONTACT_PITCH)
    ring.add_to(design, psub, origin=(0, nmos_base))
    for net, (y_low, y_high) in (("VDD", (0, pmos_height + 2 * BAND)),
                                 ("VSS", (nmos_base, top_edge))):
        for y, _, _ in drawn.rail_rows.get(net, []):
            if not y_low < y < y_high:
                raise CellError(f"a {net} rail at y = {y} lies outside its ring")
            _rect(design, "met1", BAND // 2, y - block.HALF_TRACK, width - BAND // 2,
                  y + block.HALF_TRACK)

    # supplies: ring sides carried to both side edges for abutment
    tap_low = BAND // 2 - ring.TAP_WIDTH // 2
    vdd = (0, tap_low, width, tap_low + ring.TAP_WIDTH)
    vss = (0, top_edge - tap_low - ring.TAP_WIDTH, width, top_edge - tap_low)
    _pin(design, "met1", "VDD", vdd)
    _pin(design, "met1", "VSS", vss)
    # the n-well reaches both side edges, so that neighbours' wells merge
    well = tap_low - RULES["nwell_enc_ntap"]
    _rect(design, "nwell", 0, well, width, pmos_height + 2 * BAND - well)

    # buses on met3 through a via2 over each exit's via1
    for net in BUSES:
        x, y = drawn.exits[net]
        _via2(design, x, y)
        _pin(design, "met3", net, (0, y - BUS_WIDTH // 2, width, y + BUS_WIDTH // 2))
    buses = sorted(drawn.exits[net][1] for net in BUSES)
    for low, high in zip(buses, buses[1:]):
        if high - low < BUS_WIDTH + RULES["met3_space"]:
            raise CellError(f"met3 buses at y = {low} and {high} are closer than the spacing")

    # capacitors over the rows
    spice = drawn.spice
    for index, plate in enumerate(plates):
        spice += mimcap.spice_line(plate, name=f"X{cell.capacitors[index].name}_1")
        place_capacitor(design, plate, drawn.exits, (width, top_edge), buses)

    # inputs on met2 at the top edge
    for net in TOP:
        x, y = drawn.exits[net]
        _pin(design, "met2", net, (x - block.HALF_TRACK, y - 2 * PITCH, x + block.HALF_TRACK, y))
    for net in PROBES:
        _pin(design, "met1", net, block.port_box(drawn, net))

    ports = list(cell.ports)
    return Drawn(cellname=cellname, design=design, boundary=(0, 0, width, top_edge),
                 ports=ports, spice=spice, gates=drawn.gates)


def write(out):
    """Draw the chosen variant: out/gds/CELL.gds and out/cell/CELL.spice."""
    from hohgrid.build import read_back

    cell = load(VARIANTS[CHOSEN])
    drawn = generate(cell)
    gds_dir, netlist_dir = Path(out) / "gds", Path(out) / "cell"
    gds_dir.mkdir(parents=True, exist_ok=True)
    netlist_dir.mkdir(parents=True, exist_ok=True)
    gds = gds_dir / f"{drawn.cellname}.gds"
    export.write(drawn.design, gds, boundary=drawn.boundary)
    read_back(gds, drawn)
    header = (f"* {drawn.cellname}, written by {GENERATOR} from hohgrid/sizing/{cell.source}"
              " with the layout's dummies\n")
    body = drawn.subckt(GENERATOR).split("\n", 1)[1]
    (netlist_dir / f"{drawn.cellname}.spice").write_text(header + body)
    x0, y0, x1, y1 = drawn.boundary
    return gds, (x1 - x0) / 1000, (y1 - y0) / 1000


def main(argv=None):
    parser = argparse.ArgumentParser(prog=f"python -m {GENERATOR}")
    parser.add_argument("--out", default="build", type=Path)
    args = parser.parse_args(argv)
    start = time.monotonic()
    gds, width, height = write(args.out)
    print(f"drew {gds}: {width:.2f} x {height:.2f} um = {width * height:.0f} um2 "
          f"in {time.monotonic() - start:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
