"""Hand budgets of the similarity cell (supply, centre offset, device area) from its parameter set."""

import math
from dataclasses import dataclass

from hohgrid.sizing.netlist import SizingError
from hohgrid.sizing.relation import checked_kappa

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
class Area:
    devices: dict
    total_um2: float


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


def area_um2(cell):
    """Device area at the rule pitches, per device and summed, in um2. Each unit counts
    every series segment. Guard rings, taps, dummies and routing come on top."""
    devices = {}
    for device in cell.devices:
        finger = ((device.l / device.segments + LENGTH_EXTRA_UM)
                  * (device.w + WIDTH_EXTRA_UM))
        devices[device.name] = device.units * device.segments * finger
    return Area(devices, sum(devices.values()))
