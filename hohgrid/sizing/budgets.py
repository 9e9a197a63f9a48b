"""Hand budgets of the similarity cell (supply, centre offset, device area) and its drawn area."""

import math
from dataclasses import dataclass

from laygo2.object.database import Design

from hohgrid.cells import similarity
from hohgrid.primitives import block
from hohgrid.sizing.netlist import CHOSEN, SizingError
from hohgrid.sizing.relation import checked_kappa
from hohgrid.tech.mos import plan
from hohgrid.tech.sky130 import PITCH

# bench conditions
IX_NA = 10.0
IB_NA = {1.25: 12.5, 2: 20.0, 4: 40.0}
VDD = 1.2

# kit matching, sigma of Vth times sqrt(W L) of one device, mV um
AVT_N = 5.5
AVT_P = 10.9

# a finger takes (L + 0.28) um by (W + 0.78) um at the rule pitches
LENGTH_EXTRA_UM = 0.28
WIDTH_EXTRA_UM = 0.78


@dataclass(frozen=True)
class Supply:
    branches: dict
    total_na: float


@dataclass(frozen=True)
class Offset:
    m: float
    midpoint_factor: float
    groups: dict
    sigma_mv: float
    mean_mv: float
    mean_3sigma_mv: float


@dataclass(frozen=True)
class DeviceArea:
    devices: dict
    total_um2: float


@dataclass(frozen=True)
class RowArea:
    devices: tuple      # sized devices in the row, left to right
    units: int          # dummies included
    width_um: float     # sum of the unit widths
    height_um: float
    box_um2: float      # width_um x height_um
    empty_um2: float    # block width past the row's last unit
    gate_um2: float     # W x L of the sized units

    @property
    def area_um2(self):
        return self.box_um2 + self.empty_um2


@dataclass(frozen=True)
class DrawnArea:
    width_um: float
    height_um: float
    total_um2: float
    rows: tuple         # RowArea, bottom up
    rings_um2: float    # outer bands of the two guard rings
    gap_um2: float      # the two ring bands between PMOS and NMOS

    @property
    def parts_um2(self):
        return sum(row.area_um2 for row in self.rows) + self.rings_um2 + self.gap_um2


class NoLayout(SizingError):
    pass


def _positive(value, name):
    if isinstance(value, bool):
        raise ValueError(f"{name} = {value!r} is not a number")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} = {value!r} is not a number") from None
    if not math.isfinite(number) or number <= 0:
        raise ValueError(f"{name} = {value!r} must be a positive number")
    return number


def _needed(cell, name, purpose):
    for device in cell.devices:
        if device.name == name:
            return device
    raise SizingError(f"{cell.source}: no device {name}, which the {purpose} needs")


def supply_na(cell, ib, ix):
    """Current delivered by the bench's VDD source in nA, with the IB and IX
    references fed from it. Each branch is counted at its intended current, so a
    size change shows here only when it adds or removes a branch."""
    ib = _positive(ib, "ib")
    ix = _positive(ix, "ix")

    branches = {}
    _needed(cell, "MBD", "IB reference")
    branches["IB reference"] = ib
    _needed(cell, "MXD", "IX reference")
    branches["IX reference"] = ix
    _needed(cell, "MPD", "PREF branch")
    branches["PREF branch"] = (ib + ix) / 2
    for name in ("MPA", "MPB"):
        _needed(cell, name, "top sources")
    branches["top sources"] = ib + ix

    # loop branches, MPX and MPS each carrying Ix/2
    names = {device.name for device in cell.devices}
    loop = [name for name in ("MPX", "MPS") if name in names]
    if cell.variant == "B" or loop:
        for name in ("MPX", "MPS"):
            _needed(cell, name, "loop branches of variant B")
        branches["loop branches"] = ix

    return Supply(branches, sum(branches.values()))


def midpoint_factor(m):
    """How much farther the midpoint of the half-maximum crossings moves than the
    peak when the folded currents are unbalanced, 1/(1 - 1/(2 m^2))."""
    m = _positive(m, "m")
    if m <= 1 / math.sqrt(2):
        raise ValueError(f"m = {m:g} is at or below 1/sqrt(2), where the half-maximum "
                         "crossings no longer exist")
    return 1 / (1 - 1 / (2 * m * m))


def _sigma_vth(device, avt):
    return avt[device.polarity] / math.sqrt(device.w * device.l * device.units)


def _sigma_pair(first, second, avt):
    return math.hypot(_sigma_vth(first, avt), _sigma_vth(second, avt))


def offset_budget_mv(cell, m, avt_n=AVT_N, avt_p=AVT_P, kappa_n=0.7, kappa_p=0.7):
    """Sigma of the centre in mV from the input pair, the top sources and the
    correlator, and the mean + 3 sigma figure with a mean of zero.

    We take kappa = 0.7 for both flavours, a round weak-inversion figure for the lvt
    devices of this kit, until the sizing code reads kappa from simulation. Only the
    ratio kappa_p/kappa_n enters, because VT cancels between the top source's gm/I
    and the input-referred VT/kappa.
    """
    factor = midpoint_factor(m)
    m = float(m)
    avt = {"n": _positive(avt_n, "avt_n"), "p": _positive(avt_p, "avt_p")}
    kappa = {"n": checked_kappa(kappa_n, "kappa_n"), "p": checked_kappa(kappa_p, "kappa_p")}
    first, second = (_needed(cell, name, "input pair group") for name in ("MI1", "MI2"))
    top_a, top_b = (_needed(cell, name, "top source group") for name in ("MPA", "MPB"))
    left, right = (_needed(cell, name, "correlator group") for name in ("M3", "M4"))

    # gm/I of the top source over that of the input device, both kappa/VT
    gain = kappa[top_a.polarity] / kappa[first.polarity]
    groups = {
        "input pair": _sigma_pair(first, second, avt),
        "top sources": _sigma_pair(top_a, top_b, avt) * gain * (1 + 1 / m) * factor,
        "correlator": _sigma_pair(left, right, avt) / m * factor,
    }
    sigma = math.sqrt(sum(value ** 2 for value in groups.values()))
    return Offset(m, factor, groups, sigma, 0.0, 3 * sigma)


def device_area_um2(cell):
    """Device area budget at the rule pitches, per device and summed, in um2. Each unit
    counts every series segment. Guard rings, taps, dummies and routing come on top."""
    devices = {}
    for device in cell.devices:
        finger = ((device.l / device.segments + LENGTH_EXTRA_UM)
                  * (device.w + WIDTH_EXTRA_UM))
        devices[device.name] = device.units * device.segments * finger
    return DeviceArea(devices, sum(devices.values()))


def _unit_plans(row):
    # Same unit options as block.compose. If compose changes them, the rows stop
    # adding up to the drawn boundary, which tests/test_budgets.py catches.
    common = dict(tracks=len(row.band), source_rail=row.rail is not None,
                  min_columns=2 if row.rail is not None else 3)
    devices = [slot.device or row.device for slot in row.slots]
    shared = max(plan(**device.unit(**common)).gate_track for device in devices)
    return [plan(**device.unit(**common, gate_track=shared)) for device in devices]


def drawn_area_um2(cell):
    """Area of the drawn cell in um2, from the boundary of hohgrid.cells.similarity,
    with each row's share from the unit plans, the ring bands and the gap."""
    if cell.variant != CHOSEN:
        raise NoLayout(f"{cell.source}: variant {cell.variant} has no layout, only variant "
                       f"{CHOSEN} is drawn")
    try:
        x0, y0, x1, y1 = similarity.generate(cell).boundary
    except (similarity.CellError, block.BlockError) as error:
        raise SizingError(f"{cell.source}: the cell does not draw: {error}") from error

    # a scratch compose sets each row's track band, which sets its unit height
    pmos, gap, nmos = similarity.floorplan(cell)
    rows = pmos + [gap] + nmos
    band = similarity.BAND
    block.compose(Design(name="scratch", libname="hohgrid"), rows, origin=(band, band))

    # row boxes in nm
    boxes = []
    for row in rows:
        if row.empty:
            continue
        geos = _unit_plans(row)
        names = []
        for slot in row.slots:
            name = slot.name.rsplit("_", 1)[0]
            if not slot.dummy and name not in names:
                names.append(name)
        gate = sum(slot.device.w * slot.device.l for slot in row.slots if not slot.dummy)
        boxes.append((tuple(names), len(row.slots), sum(geo.width for geo in geos),
                      max(geo.height for geo in geos), gate))
    width = max(box[2] for box in boxes)
    gap_height = gap.gap * PITCH
    height = sum(box[3] for box in boxes) + gap_height

    nm2 = 1e-6
    parts = tuple(RowArea(devices=names, units=units, width_um=row_width / 1000,
                          height_um=row_height / 1000, box_um2=row_width * row_height * nm2,
                          empty_um2=(width - row_width) * row_height * nm2, gate_um2=gate)
                  for names, units, row_width, row_height, gate in boxes)
    rings = ((width + 2 * band) * (height + 2 * band) - width * height) * nm2
    return DrawnArea(width_um=(x1 - x0) / 1000, height_um=(y1 - y0) / 1000,
                     total_um2=(x1 - x0) * (y1 - y0) * nm2, rows=parts, rings_um2=rings,
                     gap_um2=width * gap_height * nm2)
