"""The MOS unit: one device of W/L in fingers and series segments, on the HOHGRID lattice.

A unit is one diffusion strip with vertical gates. Source columns run down on
li1 to the source track (met1, lattice row 0), drain columns meet their drain
track on li1, and every gate finger joins a poly bar above the diffusion that
is contacted over the source columns, where no li1 passes. The tracks of the
row's nets lie over the diffusion first, between the source track and the gate
track, and above the gate track only when they do not fit there. A dummy unit
ties gate, drain and source to the source track, and a capacitor unit has
every diffusion column on the source track and its gate on a track of its own.
"""

from dataclasses import dataclass

import numpy as np

from laygo2.object.physical import Pin, Rect, VirtualInstance
from laygo2.object.template import UserDefinedTemplate

from hohgrid.tech.sky130 import FLAVOURS, PITCH, RULES, TRACK_WIDTH, snap_up

HALF = PITCH // 2
CONTACT = RULES["licon"]
SD_WIDTH = CONTACT + 2 * RULES["licon_gate_space"]
END_WIDTH = RULES["diff_enc_licon"] + CONTACT + RULES["licon_gate_space"]
LICON_PITCH = CONTACT + RULES["licon_space"]
DIFF_BOTTOM = 270
MIN_PAD = 400
# the gate contact's li1 pad must clear the top of the source li1 strips
GATE_CLEARANCE = (
    -RULES["diff_enc_licon_one"] + RULES["li_enc_licon_adjacent"]
    + RULES["li_space"] + RULES["li_enc_licon_adjacent"] + CONTACT // 2
)


def track_y(index):
    return HALF + index * PITCH


@dataclass(frozen=True)
class UnitGeometry:
    width: int
    height: int
    diff: tuple
    gates: tuple
    columns: tuple  # (x centre, "S" or "D")
    gate_track: int
    band: tuple     # lattice rows of the net tracks, in band order
    drain_track_y: int


def _margin(polarity):
    # half the diffusion spacing, or the n-well enclosure of p diffusion
    if polarity == "p":
        return RULES["nwell_enc_pdiff"]
    return RULES["diff_space"] // 2


def band_rows(gate_track, tracks):
    """Lattice rows of a band of tracks: over the diffusion, then above the gate."""
    inside = list(range(1, gate_track))[:tracks]
    above = [gate_track + 1 + k for k in range(tracks - len(inside))]
    return tuple(inside + above)


def plan(flavour, w, l, fingers=1, segments=1, dummy=False, drain_track=0, tracks=1,
         source_rail=True, min_columns=1, gate_track=0, capacitor=False):
    """Return the unit's geometry plan. w and l are the unit's totals in nm, the
    unit is at least min_columns lattice pitches wide, and its gate track is at
    least gate_track, so that units of other widths in one row share it."""
    spec = FLAVOURS[flavour]
    finger_w = w // fingers
    segment_l = l // segments
    margin = _margin(spec["polarity"])

    # x: diffusion columns and gates
    x = 0
    columns = []
    gates = []
    columns.append((x + RULES["diff_enc_licon"] + CONTACT // 2, "S"))
    x += END_WIDTH
    for finger in range(fingers):
        for segment in range(segments):
            gates.append((x, x + segment_l))
            x += segment_l
            if segment < segments - 1:
                x += RULES["poly_space"]
        kind = "D" if finger % 2 == 0 else "S"
        if dummy or capacitor:
            kind = "S"
        if finger < fingers - 1:
            columns.append((x + SD_WIDTH // 2, kind))
            x += SD_WIDTH
        else:
            columns.append((x + RULES["licon_gate_space"] + CONTACT // 2, kind))
            x += END_WIDTH
    diff_width = x
    raw = diff_width + 2 * margin
    width = max(snap_up(raw, PITCH), min_columns * PITCH)
    shift = margin + ((width - raw) // 2) // 5 * 5
    columns = tuple((cx + shift, kind) for cx, kind in columns)
    gates = tuple((x0 + shift, x1 + shift) for x0, x1 in gates)

    # y: source track, diffusion, gate track, drain tracks
    diff_top = DIFF_BOTTOM + finger_w
    gate_track = max(gate_track, -(-(diff_top + GATE_CLEARANCE - HALF) // PITCH))
    band = band_rows(gate_track, tracks)
    height = track_y(max(gate_track, band[-1] if band else 0)) + HALF
    return UnitGeometry(
        width=width,
        height=height,
        diff=(shift, DIFF_BOTTOM, shift + diff_width, diff_top),
        gates=gates,
        columns=columns,
        gate_track=gate_track,
        band=band,
        drain_track_y=track_y(band[drain_track]),
    )


def _licon_rows(bottom, top):
    """y ranges of a licon column inside a diffusion span."""
    room = top - bottom - 2 * RULES["diff_enc_licon_one"]
    count = (room - CONTACT) // LICON_PITCH + 1
    span = (count - 1) * LICON_PITCH + CONTACT
    first = bottom + ((top - bottom - span) // 2) // 5 * 5
    return [(first + i * LICON_PITCH, first + i * LICON_PITCH + CONTACT) for i in range(count)]


def shapes(flavour, w, l, fingers=1, segments=1, dummy=False, drain_track=0, tracks=1,
           source_rail=True, min_columns=1, gate_track=0, capacitor=False):
    """Rectangles of one unit as (layer, purpose, x0, y0, x1, y1), and its pins.
    With source_rail the source track runs across the whole unit, so that units
    in a row share it; without, the sources get a pad of their own."""
    spec = FLAVOURS[flavour]
    geo = plan(flavour, w, l, fingers, segments, dummy, drain_track, tracks, source_rail,
               min_columns, gate_track, capacitor)
    out = []
    pins = {}

    def rect(layer, x0, y0, x1, y1, purpose="drawing"):
        out.append((layer, purpose, int(x0), int(y0), int(x1), int(y1)))

    dx0, dy0, dx1, dy1 = geo.diff
    half_contact = CONTACT // 2
    y_source = track_y(0)
    y_gate = track_y(geo.gate_track)
    y_drain = geo.drain_track_y
    half_track = TRACK_WIDTH // 2

    # diffusion, implants, threshold adjust, well
    rect("diff", dx0, dy0, dx1, dy1)
    implant = "nsdm" if spec["polarity"] == "n" else "psdm"
    rect(implant, 0, 0, geo.width, geo.height)
    rect("lvtn", 0, 0, geo.width, geo.height)
    if spec["polarity"] == "p":
        rect("nwell", 0, 0, geo.width, geo.height)

    # gates and the poly bar
    bar_bottom = y_gate - half_contact - RULES["poly_enc_licon_opposite"]
    bar_top = y_gate + half_contact + RULES["poly_enc_licon_opposite"]
    for gx0, gx1 in geo.gates:
        rect("poly", gx0, dy0 - RULES["poly_endcap"], gx1, bar_top)
    source_x = [cx for cx, kind in geo.columns if kind == "S"]
    bar_left = min(source_x[0] - half_contact - RULES["poly_enc_licon"], geo.gates[0][0])
    bar_right = max(source_x[-1] + half_contact + RULES["poly_enc_licon"], geo.gates[-1][1])
    rect("poly", bar_left, bar_bottom, bar_right, bar_top)
    rect("npc", 0, y_gate - half_contact - RULES["npc_enc_licon"],
         geo.width, y_gate + half_contact + RULES["npc_enc_licon"])

    # source and drain columns
    rows = _licon_rows(dy0, dy1)
    li_low = rows[0][0] - RULES["li_enc_licon_adjacent"]
    li_high = rows[-1][1] + RULES["li_enc_licon_adjacent"]
    pad_half = half_contact + RULES["li_enc_licon_adjacent"]
    for cx, kind in geo.columns:
        for y0, y1 in rows:
            rect("licon1", cx - half_contact, y0, cx + half_contact, y1)
        if kind == "S":
            top = y_gate if dummy else li_high
            rect("li1", cx - half_contact, y_source - half_contact, cx + half_contact, top)
            rect("mcon", cx - half_contact, y_source - half_contact, cx + half_contact,
                 y_source + half_contact)
        else:
            rect("li1", cx - half_contact, li_low, cx + half_contact,
                 max(li_high, y_drain + half_contact))
            rect("mcon", cx - half_contact, y_drain - half_contact, cx + half_contact,
                 y_drain + half_contact)

        # gate contact stacked over each source column
        if kind == "S":
            rect("licon1", cx - half_contact, y_gate - half_contact, cx + half_contact,
                 y_gate + half_contact)
            if not dummy:
                rect("li1", cx - pad_half, y_gate - pad_half, cx + pad_half, y_gate + pad_half)
                rect("mcon", cx - half_contact, y_gate - half_contact, cx + half_contact,
                     y_gate + half_contact)

    # a dummy's gate pads become one li1 bar, since pads on neighbouring
    # columns of a short gate would sit closer than the li1 spacing
    if dummy:
        rect("li1", source_x[0] - pad_half, y_gate - pad_half, source_x[-1] + pad_half,
             y_gate + pad_half)

    # met1 on the tracks
    end = half_contact + RULES["met1_enc_mcon_adjacent"]

    def pad(xs, y):
        # met1 pads keep the minimum met1 area with a single contact
        x0, x1 = xs[0] - end, xs[-1] + end
        grow = max(0, MIN_PAD - (x1 - x0)) // 2
        return (x0 - grow, y - half_track, x1 + grow, y + half_track)

    if source_rail:
        box = (0, y_source - half_track, geo.width, y_source + half_track)
    else:
        box = pad(source_x, y_source)
    rect("met1", *box)
    pins["S"] = box
    if not dummy:
        drain_x = [cx for cx, kind in geo.columns if kind == "D"]
        box = pad(source_x, y_gate)
        rect("met1", *box)
        pins["G"] = box
        if drain_x:
            box = pad(drain_x, y_drain)
            rect("met1", *box)
            pins["D"] = box
    return geo, out, pins


def _generate(name=None, shape=None, pitch=None, transform="R0", params=None):
    params = dict(params)
    nets = params.pop("nets", {})
    geo, rects, pin_boxes = shapes(**params)
    elements = {}
    for index, (layer, purpose, x0, y0, x1, y1) in enumerate(rects):
        elements[f"r{index}"] = Rect(xy=[[x0, y0], [x1, y1]], layer=[layer, purpose])
    pins = {}
    for terminal, (x0, y0, x1, y1) in pin_boxes.items():
        pins[terminal] = Pin(xy=[[x0, y0], [x1, y1]], layer=["met1", "pin"],
                             netname=nets.get(terminal, terminal))
    return VirtualInstance(
        xy=np.array([0, 0]),
        libname="hohgrid",
        cellname=f"mos_{params['flavour']}",
        native_elements=elements,
        shape=shape,
        pitch=pitch,
        transform=transform,
        unit_size=np.array([geo.width, geo.height]),
        pins=pins,
        name=name,
        params=params,
    )


def _bbox(params):
    params = {k: v for k, v in params.items() if k != "nets"}
    geo = plan(**params)
    return np.array([[0, 0], [geo.width, geo.height]])


def _pins(params):
    params = {k: v for k, v in params.items() if k != "nets"}
    return {k: Pin(xy=[[b[0], b[1]], [b[2], b[3]]], layer=["met1", "pin"], netname=k)
            for k, b in shapes(**params)[2].items()}


MOS_UNIT = UserDefinedTemplate(bbox_func=_bbox, pins_func=_pins, generate_func=_generate,
                               name="mos_unit")
