"""Rows of MOS units stacked into one block, with every net on its own met1 track.

Each row has a band of met1 tracks, one per net that the row needs, laid over
the diffusion below the gate track and above the gate track only when the row
is too narrow to hold them. A drain pad lands on its net's track directly. Gates, and sources
that are not on a shared rail, reach their track on a met2 column with a via1
at each end, and a net that has tracks in two places is strapped the same way.
Columns are handed out so that no two met2 runs share a track of one column.
"""

from dataclasses import dataclass, field
from typing import List, Optional

from laygo2.object.physical import Pin, Rect

from hohgrid.primitives.base import mos_lines
from hohgrid.tech import sky130
from hohgrid.tech.mos import MOS_UNIT, plan, track_y
from hohgrid.tech.sky130 import PITCH, TRACK_WIDTH, VIA_PAD

HALF_TRACK = TRACK_WIDTH // 2
HALF_PAD = VIA_PAD // 2


class BlockError(Exception):
    pass


@dataclass
class Slot:
    """One unit of a row. A dummy ties gate, drain and source to one net. A slot
    may carry a device of its own size; the row then takes the tallest unit's
    gate track for all of them."""

    name: str
    drain: str = ""
    gate: str = ""
    source: str = ""
    dummy: bool = False
    device: object = None

    @property
    def capacitor(self):
        """A MOS capacitor: drain and source on one net, no drain track."""
        return not self.dummy and bool(self.drain) and self.drain == self.source


@dataclass
class Row:
    device: object            # DeviceParams of every unit in the row
    slots: List[Slot]
    body: str
    rail: Optional[str] = None  # the net of a source track shared by the whole row
    band: List[str] = field(default_factory=list)
    gap: int = 0              # lattice rows of empty space, for a row without slots

    @property
    def empty(self):
        return not self.slots


@dataclass
class Block:
    width: int
    height: int
    spice: str
    gates: int
    rails: dict                 # net: (y, x0, x1) of its lowest rail
    tracks: dict                # net: [(y, x0, x1)] of every track that carries it
    exits: dict = field(default_factory=dict)  # net: (x, y) where it leaves on met2
    rail_rows: dict = field(default_factory=dict)  # net: [(y, x0, x1)] of every rail
    row_spans: list = field(default_factory=list)  # (y0, y1) of each row, bottom up


class Columns:
    """met2 columns and the tracks each one already uses."""

    def __init__(self, count):
        self.used = [[] for _ in range(count)]

    def free(self, column, low, high):
        return all(high < a or low > b for a, b in self.used[column])

    def take(self, candidates, low, high):
        low, high = min(low, high), max(low, high)
        for column in candidates:
            if 0 <= column < len(self.used) and self.free(column, low, high):
                self.used[column].append((low, high))
                return column
        raise BlockError(f"no free met2 column for tracks {low} to {high}")


def _bands(rows):
    """The nets of each row's track band, in first-use order."""
    for index, row in enumerate(rows):
        nets = []
        if row.rail is not None:
            stray = [slot.name for slot in row.slots
                     if not slot.dummy and slot.source not in ("", row.rail)]
            if stray:
                raise BlockError(f"{', '.join(stray)}: source off the {row.rail} rail of "
                                 "its row, which every unit's source lands on")

        def need(net):
            if net and net not in nets:
                nets.append(net)

        for slot in row.slots:
            if slot.dummy:
                continue
            if not slot.capacitor:
                need(slot.drain)
            need(slot.gate)
        row.band = nets
    # a source off the rail, and a dummy's net, join a track of the band below
    for index, row in enumerate(rows):
        under = rows[index - 1] if index and not rows[index - 1].empty else row
        for slot in row.slots:
            net = slot.drain if slot.dummy else slot.source
            if row.rail is None and net and net not in under.band and net != under.rail:
                under.band.append(net)
    for row in rows:
        if not row.band and not row.empty:
            row.band.append(row.body)


@dataclass
class RowPlan:
    units: list               # unit parameters of each slot
    geos: list                # UnitGeometry of each slot
    height: int


@dataclass
class RowTracks:
    base: int                 # absolute lattice row of the row's source track
    band: dict                # net: absolute track row
    below: dict               # net: track row that a source or dummy of this row lands on
    gate_track: int = 0


def _plan_rows(rows):
    """Unit parameters and geometry of every slot, and each row's height."""
    plans = []
    for row in rows:
        if row.empty:
            plans.append(RowPlan(units=[], geos=[], height=row.gap * PITCH))
            continue
        need = 2 if row.rail is not None else 3
        common = dict(tracks=len(row.band), source_rail=row.rail is not None,
                      min_columns=need)
        devices = [slot.device or row.device for slot in row.slots]
        shared = max(plan(**device.unit(**common)).gate_track for device in devices)
        units = [device.unit(**common, gate_track=shared) for device in devices]
        geos = [plan(**unit) for unit in units]
        plans.append(RowPlan(units=units, geos=geos, height=max(geo.height for geo in geos)))
    return plans


def _pad(inst, name):
    (x0, y0), (x1, y1) = inst.pins[name].bbox
    return (int(x0), int(y0), int(x1), int(y1))


class _Composer:
    """The state that the steps of compose share: the met2 columns, the x span of
    pads and vias on each track row, the track rows and rails of every net, and the
    met2 runs and met1 extensions that the last step draws."""

    def __init__(self, design, origin, width):
        ox, oy = origin
        if ox % PITCH or oy % PITCH:
            raise BlockError(f"origin {origin} is off the {PITCH} nm lattice")
        self.design = design
        self.grid = sky130.placement_grid()
        self.routing = sky130.routing_grid_m1m2()
        self.ox = ox
        self.width = width
        self.base_col, self.base_row = ox // PITCH, oy // PITCH
        self.columns = Columns(width // PITCH)
        self.spice = []
        self.gates = 0
        self.track_rows = {}      # net: [absolute track row]
        self.rails = {}           # net: [absolute row of each rail]
        self.verticals = []       # (column, low row, high row)
        self.extensions = []      # met1 boxes that carry a pad out to its via
        self.items = {}           # absolute track row: [x0, x1] of pads and vias on it
        self.exit_vias = []       # column and track row of each exit's via1
        self.stubs = []           # (x, y0, y1) of exit runs, with no via1 at y1
        self.exits = {}           # net: (x, y) where it leaves

    def column_x(self, column):
        return (self.base_col + column) * PITCH + PITCH // 2

    def nearest(self, columns, x):
        return sorted(columns, key=lambda column: abs(self.column_x(column) - x))

    def mark(self, track, x0, x1):
        span = self.items.setdefault(track, [x0, x1])
        span[0], span[1] = min(span[0], x0), max(span[1], x1)

    def land(self, pad, columns, start, target):
        """Carry a pad along its track to the nearest free column of the unit and run
        met2 from there to the target track."""
        x0, y0, x1, y1 = pad
        column = self.columns.take(self.nearest(columns, (x0 + x1) // 2), start, target)
        x = self.column_x(column)
        self.extensions.append((min(x0, x - HALF_PAD), y0, max(x1, x + HALF_PAD), y1))
        self.verticals.append((column, min(start, target), max(start, target)))
        self.mark(target, x - HALF_PAD, x + HALF_PAD)

    # rows and their tracks

    def lay_tracks(self, rows, plans):
        """The base, track band and landing tracks of every row, bottom up."""
        placed = []
        row_base = self.base_row
        for index, (row, row_plan) in enumerate(zip(rows, plans)):
            if row.empty:
                placed.append(RowTracks(base=row_base, band={}, below={}))
                row_base += row_plan.height // PITCH
                continue
            geo = row_plan.geos[0]
            band = {net: row_base + track for net, track in zip(row.band, geo.band)}
            previous = placed[index - 1] if index else None
            if previous and previous.band:
                below = dict(previous.band)
                if rows[index - 1].rail is not None:
                    below[rows[index - 1].rail] = previous.base
            else:
                below = dict(band)
            for net, track in band.items():
                self.track_rows.setdefault(net, []).append(track)
            if row.rail is not None:
                self.rails.setdefault(row.rail, []).append(row_base)
                self.track_rows.setdefault(row.rail, []).append(row_base)
            placed.append(RowTracks(base=row_base, band=band, below=below,
                                    gate_track=row_base + geo.gate_track))
            row_base += row_plan.height // PITCH
        return placed

    # units with their pads and met2 landings

    def place(self, rows, plans, placed):
        for row, row_plan, tracks in zip(rows, plans, placed):
            x_next = self.ox
            for slot, unit, geo in zip(row.slots, row_plan.units, row_plan.geos):
                x_unit, x_next = x_next, x_next + geo.width
                first = (x_unit - self.ox) // PITCH
                columns = range(first, first + geo.width // PITCH)
                self.place_unit(row, slot, unit, x_unit, columns, tracks)

    def place_unit(self, row, slot, unit, x_unit, columns, tracks):
        drain_track = 0 if slot.dummy or slot.capacitor else row.band.index(slot.drain)
        params = dict(unit, dummy=slot.dummy, drain_track=drain_track,
                      capacitor=slot.capacitor)
        inst = MOS_UNIT.generate(name=slot.name, params=params)
        self.design.place(inst, self.grid, [x_unit // PITCH, tracks.base])
        self.gates += unit["fingers"] * unit["segments"]

        if slot.dummy:
            net = row.rail if row.rail is not None else slot.drain
            self.spice.append(mos_lines(slot.name, net, net, net, row.body, unit))
            if row.rail is None:
                self.land(_pad(inst, "S"), columns, tracks.base, tracks.below[net])
            return

        self.spice.append(mos_lines(slot.name, slot.drain, slot.gate,
                                    slot.source or row.rail, row.body, unit))
        if not slot.capacitor:
            pad = _pad(inst, "D")
            self.mark(tracks.band[slot.drain], pad[0], pad[2])
        self.land(_pad(inst, "G"), columns, tracks.gate_track, tracks.band[slot.gate])
        if row.rail is None:
            self.land(_pad(inst, "S"), columns, tracks.base, tracks.below[slot.source])

    # straps between the tracks of one net, nearest first

    def strap(self):
        for net, tracks in self.track_rows.items():
            tracks = sorted(set(tracks))
            for low, high in zip(tracks, tracks[1:]):
                spans = [self.items.get(t) for t in (low, high) if self.items.get(t)]
                centre = (sum((a + b) // 2 for a, b in spans) // len(spans) if spans
                          else self.ox)
                column = self.columns.take(
                    self.nearest(range(len(self.columns.used)), centre), low, high)
                x = self.column_x(column)
                self.verticals.append((column, low, high))
                for track in (low, high):
                    if track not in self.rails.get(net, []):
                        self.mark(track, x - HALF_PAD, x + HALF_PAD)

    # exits: a via1 in place, or a met2 run to a y that may lie past the block

    def leave(self, exits, last_row):
        in_place = []
        # nets with the fewest tracks choose first
        for net, target in sorted(exits.items(),
                                  key=lambda item: len(set(self.track_rows.get(item[0], [])))):
            if net not in self.track_rows:
                raise BlockError(f"net {net} has no track to leave the block from")
            tracks = sorted(set(self.track_rows[net]))
            if target is not None:
                goal = (target - PITCH // 2) / PITCH
                track = min(tracks, key=lambda t: abs(t - goal))
                reach = min(max(round(goal), self.base_row), last_row)
                self.leave_on(net, track, min(track, reach), max(track, reach), target)
                continue

            track, end = self.exit_row(net, tracks, in_place, last_row)
            in_place.append(end)
            # the via2 over an exit takes a longer met2 pad, so the column stays clear a
            # row either side of it, and a row past the end of a moved one
            if end == track:
                self.leave_on(net, track, track - 1, track + 1)
            elif end > track:
                self.leave_on(net, track, track, end + 1, track_y(end))
            else:
                self.leave_on(net, track, end - 1, track, track_y(end))

    def exit_row(self, net, tracks, in_place, last_row):
        """The track a net leaves from in place and the row where it ends. Exits in
        place keep two rows apart, so that buses over them keep their spacing, and a net
        with no such track is moved on met2 to the nearest row that has it."""
        spaced = [t for t in tracks if all(abs(t - r) >= 2 for r in in_place)]
        if spaced:
            return spaced[0], spaced[0]
        rows_free = [r for r in range(self.base_row, last_row + 1)
                     if all(abs(r - q) >= 2 for q in in_place)]
        if not rows_free:
            raise BlockError(f"net {net} has no row two rows from the other exits")
        return tracks[0], min(rows_free, key=lambda r: abs(r - tracks[0]))

    def leave_on(self, net, track, low, high, y=None):
        """A via1 on the track in the nearest column that is free from low to high, and
        a met2 run on to y when given."""
        span = self.items.get(track, [self.ox, self.ox + self.width])
        order = self.nearest(range(len(self.columns.used)), (span[0] + span[1]) // 2)
        try:
            column = self.columns.take(order, low, high)
        except BlockError as error:
            raise BlockError(f"exit of {net}: {error}") from None
        x = self.column_x(column)
        if track not in self.rails.get(net, []):
            self.mark(track, x - HALF_PAD, x + HALF_PAD)
        self.exit_vias.append((column, track))
        if y is None:
            y = track_y(track)
        else:
            self.stubs.append((x, track_y(track), y))
        self.exits[net] = (x, y)

    # drawing: met2 runs with their vias, then the met1 of pads, tracks and rails

    def draw_met2(self):
        for column, track in self.exit_vias:
            self.design.via(grid=self.routing, mn=[self.base_col + column, track])
        for x, y0, y1 in self.stubs:
            low, high = (y0 - HALF_PAD, y1) if y1 >= y0 else (y1, y0 + HALF_PAD)
            self.design.append(Rect(xy=[[x - HALF_TRACK, low], [x + HALF_TRACK, high]],
                                    layer=["met2", "drawing"]))
        for column, low, high in self.verticals:
            x = self.base_col + column
            self.design.route(grid=self.routing, mn=[[x, low], [x, high]],
                              via_tag=[True, True])

    def draw_met1(self):
        """Returns the met1 spans of the tracks of each net, and of its rails."""
        for x0, y0, x1, y1 in self.extensions:
            self.design.append(Rect(xy=[[x0, y0], [x1, y1]], layer=["met1", "drawing"]))
        spans = {}
        for net, tracks in self.track_rows.items():
            for track in sorted(set(tracks)):
                if track in self.rails.get(net, []):
                    continue
                if track not in self.items:
                    raise BlockError(f"track of {net} at row {track} has nothing on it")
                x0, x1 = self.items[track]
                y = track_y(track)
                self.design.append(Rect(xy=[[x0, y - HALF_TRACK], [x1, y + HALF_TRACK]],
                                        layer=["met1", "drawing"]))
                spans.setdefault(net, []).append((y, x0, x1))
        # rails run the whole block width, so that a strap may land anywhere on them
        rail_rows = {}
        x0, x1 = self.ox, self.ox + self.width
        for net, tracks in self.rails.items():
            for track in tracks:
                y = track_y(track)
                self.design.append(Rect(xy=[[x0, y - HALF_TRACK], [x1, y + HALF_TRACK]],
                                        layer=["met1", "drawing"]))
                rail_rows.setdefault(net, []).append((y, x0, x1))
        return spans, rail_rows


def compose(design, rows, origin=(0, 0), exits=None):
    """Place rows bottom up from origin (nm, on the lattice). Returns the Block.

    exits maps a net to None, for a via1 on one of its tracks where a met2 pad
    is free (or a met2 run to the nearest row two rows from the other such exits),
    or to a y (nm) that a met2 run from its nearest track must reach, inside or
    past the block. Block.exits gives where each one ends."""
    _bands(rows)
    plans = _plan_rows(rows)
    width = max(sum(geo.width for geo in row_plan.geos) for row_plan in plans if row_plan.geos)
    composer = _Composer(design, origin, width)

    placed = composer.lay_tracks(rows, plans)
    composer.place(rows, plans, placed)
    composer.strap()
    top = placed[-1].base + plans[-1].height // PITCH
    composer.leave(exits or {}, last_row=top - 1)

    composer.draw_met2()
    spans, rail_rows = composer.draw_met1()
    rail_spans = {net: rows_of_net[0] for net, rows_of_net in rail_rows.items()}
    row_spans = [(tracks.base * PITCH, tracks.base * PITCH + row_plan.height)
                 for tracks, row_plan in zip(placed, plans)]
    return Block(width=width, height=(top - composer.base_row) * PITCH,
                 spice="".join(composer.spice), gates=composer.gates, rails=rail_spans,
                 tracks=spans, exits=composer.exits, rail_rows=rail_rows,
                 row_spans=row_spans)


def label(design, net, box):
    x0, y0, x1, y1 = box
    design.append(Pin(xy=[[x0, y0], [x1, y1]], layer=["met1", "pin"], netname=net, name=net))


def port_box(block, net):
    """A met1 box of the net to carry its label: a track, else its rail."""
    if net in block.tracks:
        y, x0, x1 = block.tracks[net][0]
    elif net in block.rails:
        y, x0, x1 = block.rails[net]
    else:
        raise BlockError(f"net {net} has no track or rail to carry its label")
    return (x0, y - HALF_TRACK, x1, y + HALF_TRACK)


def enclose(design, block, device, net, ties, band=None):
    """Close a guard ring of the device's kind around the block, placed at
    (band, band), and run each met1 row at a y of ties out to it."""
    from hohgrid.primitives import ring
    from hohgrid.tech.sky130 import FLAVOURS

    band = ring.MIN_BAND if band is None else band
    kind = "psub" if FLAVOURS[device]["polarity"] == "n" else "nwell"
    params = ring.RingParams(kind=kind, width=block.width / 1000, height=block.height / 1000,
                             net=net)
    boundary = ring.add_to(design, params)
    for y in ties:
        design.append(Rect(xy=[[band // 2, y - HALF_TRACK],
                               [band + block.width + band // 2, y + HALF_TRACK]],
                           layer=["met1", "drawing"]))
    label(design, net, ring.pin_box(params))
    return boundary
