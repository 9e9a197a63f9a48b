"""Square mode of the similarity cell on the schematic: fit error against the best-fit
parabola with the input pair at an inversion coefficient of 10 or more, for scaled
parameter sets of variant B, at tt and at the square row's corners.

    .venv/bin/python benches/study/square_mode/square_mode.py [--jobs 2] [--only NAME ...]
"""

import argparse
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from hohgrid.measure import MeasureError
from hohgrid.parabola import fit_parabola
from hohgrid.sizing.budgets import device_area_um2
from hohgrid.sizing.netlist import VARIANTS, load, subckt
from hohgrid.sizing.simulate import ROOT, SimulationError, header, run

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))
from square_currents import devices  # noqa: E402

OUT = ROOT / "build" / "study" / "square_mode"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
TEMPS = (-40, 27, 85)
VDD = 1.2
IC_LEAST = 10
FIT_LIMIT_PCT = 4

# drawn area of the cell `similarity`, whose device area is 1386 um2
DRAWN_AREA_UM2 = 2455.1

# Vin sweep, wide enough for the widest curve of the list at m = 2
SWEEP_V = 0.3
STEP_V = 0.001

# The reference unit for n VT is swept from VGS = 0 up, where every set's pair unit is
# below 1 nA at every corner, so its largest gm/ID is the weak-inversion plateau.
REFERENCE_VGS = (0.0, 0.3, 0.005)
MODEL = {"nfet_01v8_lvt": "msky130_fd_pr__nfet_01v8_lvt",
         "pfet_01v8_lvt": "msky130_fd_pr__pfet_01v8_lvt"}


class StudyError(Exception):
    pass


@dataclass(frozen=True)
class Candidate:
    name: str
    parameters: str     # a parameter set in this folder, or "drawn" for netlist/similarity.spice
    ib: float
    m: float
    inn: float
    corners: bool = False
    vdd: float = VDD

    @property
    def ix(self):
        return self.ib / self.m


# The drawn cell at its largest Ib with every device saturated at m = 4 (square_currents.py).
# Every scaled set has one 0.42/8 pair unit a side. The last one runs at 1.4 V, outside the
# row, to show what more supply buys.
CANDIDATES = (
    Candidate("drawn", "drawn", 100e-9, 4, 0.65),
    Candidate("square_m4", "square.toml", 800e-9, 4, 0.9, corners=True),
    Candidate("square_m2", "square.toml", 800e-9, 2, 0.9, corners=True),
    Candidate("wide_m4", "square_wide.toml", 800e-9, 4, 0.85, corners=True),
    Candidate("wide_m2", "square_wide.toml", 800e-9, 2, 0.85),
    Candidate("wide_long_m4_1v4", "square_wide_long.toml", 800e-9, 4, 0.85, corners=True,
              vdd=1.4),
)


# measurement

def inversion_coefficient(gm_over_id, nvt):
    """IC from the EKV interpolation, q = n VT gm/ID and IC = ((2/q - 1)^2 - 1)/4."""
    for name, value in (("gm/ID", gm_over_id), ("n VT", nvt)):
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise StudyError(f"{name} = {value!r} is not a number")
        if not math.isfinite(value) or value <= 0:
            raise StudyError(f"{name} = {value!r} must be a positive number")
    q = nvt * gm_over_id
    if q > 1:
        raise StudyError(f"n VT gm/ID = {q:.4f} lies above 1, the weak-inversion limit, "
                         "so n VT does not belong to this unit")
    return ((2 / q - 1) ** 2 - 1) / 4


def least(values):
    """The name and value of the smallest entry."""
    if not values:
        raise StudyError("no values to pick the least from")
    name = min(values, key=values.get)
    return name, values[name]


def fit_error_pct(vin, io):
    try:
        return fit_parabola(vin, io).error_pct
    except MeasureError as error:
        raise StudyError(f"no parabola: {error}") from error


def read_sweep(path):
    """Vin and Io from a wrdata file of one vector (two columns)."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise StudyError(f"{path}: {error}") from error
    if table.shape[1] != 2 or len(table) < 2:
        raise StudyError(f"{path}: expected two columns of Vin and Io, got {table.shape}")
    if not np.all(np.isfinite(table)):
        raise StudyError(f"{path}: not every sample is finite")
    return table[:, 0], table[:, 1]


# netlists and decks

def netlist(candidate, write=False):
    """The parameter set and its netlist, under OUT for a scaled set."""
    if candidate.parameters == "drawn":
        cell = load(VARIANTS["B"])
        return cell, ROOT / "netlist" / f"{cell.cell}.spice"
    cell = load(HERE / candidate.parameters)
    path = OUT / f"{Path(candidate.parameters).stem}.spice"
    if write:
        OUT.mkdir(parents=True, exist_ok=True)
        path.write_text(subckt(cell).replace("from hohgrid/sizing/",
                                             "from benches/study/square_mode/", 1))
    return cell, path


def first_unit(text, device):
    """Instance name, W and L of the first unit of a device in a netlist."""
    found = re.search(rf"^(X{device}_1\S*) (?:\S+ ){{4}}sky130_fd_pr__(\w+) W=(\S+) L=(\S+)$",
                      text, re.MULTILINE)
    if not found:
        raise StudyError(f"no unit of {device} in the netlist")
    name, model, w, l = found.groups()
    return name.lower(), MODEL[model], float(w), float(l)


def deck(cell, path, candidate, process, temp_c):
    text = path.read_text()
    units = devices(text)
    unit, model, w, l = first_unit(text, "MI1")
    pair = f"@m.xdut.{unit}.{model}"
    reference = f"@m.xref.{model}"
    low, high, step = REFERENCE_VGS
    lines = [
        "* pair unit alone, for n VT at the pair's VSB and VDS",
        "Vrs rs 0 0",
        "Vrd rd rs 0.3",
        "Vrg rg rs 0",
        f"Xref rd rg rs 0 sky130_fd_pr__nfet_01v8_lvt W={w:g} L={l:g}",
        ".control",
        f"save all {reference}[gm] {reference}[id]",
        "op",
    ]
    for name, device_model in units:
        probe = f"@m.xdut.{name}.{device_model}"
        lines += [f"let margin = abs({probe}[vds]) - abs({probe}[vdsat])",
                  f'echo "margin_{name} = $&margin"']
    lines += [f"let gm = {pair}[gm]", f"let id = {pair}[id]", f"let vds = {pair}[vds]",
              "let vsb = v(xdut.tail)", "let supply = -i(vdd)", "let io = -i(vout)",
              'echo "gm = $&gm"', 'echo "id = $&id"', 'echo "vds = $&vds"',
              'echo "vsb = $&vsb"', 'echo "supply = $&supply"', 'echo "io_centre = $&io"',
              "alter vrs dc = $&vsb", "alter vrd dc = $&vds",
              f"dc vrg {low} {high} {step}",
              f"let ratio = {reference}[gm] / {reference}[id]",
              "let nvt = 1 / vecmax(ratio)", 'echo "nvt = $&nvt"',
              f"dc vin {-SWEEP_V} {SWEEP_V} {STEP_V}",
              "let io = -i(vout)", "wrdata io.txt io",
              ".endc", ".end", ""]
    return (header(cell, path, process, temp_c, candidate.vdd, candidate.ib, candidate.ix,
                   inn=candidate.inn) + "\n".join(lines))


@dataclass(frozen=True)
class Point:
    candidate: Candidate
    process: str
    temp_c: int
    ic: float
    gm_over_id: float
    fit_pct: float      # None where the sweep has no parabola, see failure
    peak_pct: float
    supply: float
    margin_device: str
    margin: float
    failure: str = ""

    @property
    def counts(self):
        return self.ic >= IC_LEAST

    @property
    def meets(self):
        return (self.counts and self.fit_pct is not None and self.fit_pct < FIT_LIMIT_PCT
                and self.margin > 0)


def point(candidate, process, temp_c):
    cell, path = netlist(candidate)
    folder = OUT / candidate.name / f"{process}_{temp_c}"
    figures = run(deck(cell, path, candidate, process, temp_c), folder)
    margins = {name[len("margin_"):]: value for name, value in figures.items()
               if name.startswith("margin_")}
    device, margin = least(margins)
    gm_over_id = figures["gm"] / figures["id"]
    vin, io = read_sweep(folder / "io.txt")

    # a sweep without a parabola is a miss of that point, reported with its reason
    failure = ""
    try:
        fit = fit_error_pct(vin, io)
    except StudyError as error:
        fit, failure = None, str(error)
    return Point(candidate, process, temp_c,
                 ic=inversion_coefficient(gm_over_id, figures["nvt"]),
                 gm_over_id=gm_over_id, fit_pct=fit,
                 peak_pct=100 * (max(io) / candidate.ix - 1), supply=figures["supply"],
                 margin_device=device[1:].split("_")[0].upper(), margin=margin,
                 failure=failure)


def area_um2(candidate):
    cell, _ = netlist(candidate)
    return device_area_um2(cell).total_um2


# report

@dataclass(frozen=True)
class Summary:
    worst: Point        # largest fit error, a point without a fit first
    low_ic: Point
    tight: Point        # least saturation margin
    meets: bool


def fit_key(point):
    return math.inf if point.fit_pct is None else point.fit_pct


def summary(points):
    if not points:
        raise StudyError("no points to sum up")
    return Summary(worst=max(points, key=fit_key), low_ic=min(points, key=lambda p: p.ic),
                   tight=min(points, key=lambda p: p.margin),
                   meets=all(p.meets for p in points))


def fit_text(point):
    return "none" if point.fit_pct is None else f"{point.fit_pct:.2f}"


def drawn_estimate_um2(area):
    """The drawn area at the drawn cell's ratio of drawn to device area."""
    return area * DRAWN_AREA_UM2 / device_area_um2(load(VARIANTS["B"])).total_um2


def row(centre, corners):
    c = centre.candidate
    area = area_um2(c)
    if corners:
        s = summary(corners)
        spread = (f"{fit_text(s.worst)} ({s.worst.process} {s.worst.temp_c}) | "
                  f"{s.low_ic.ic:.1f} | {1e3 * s.tight.margin:.0f} {s.tight.margin_device} "
                  f"({s.tight.process} {s.tight.temp_c}) | {'yes' if s.meets else 'no'}")
    else:
        spread = (f"not run | | {1e3 * centre.margin:.0f} {centre.margin_device} (tt 27) | "
                  f"{'tt only' if centre.meets else 'no'}")
    return (f"| {c.name} | {c.ib * 1e9:g} | {c.m:g} | {c.inn:g} | {c.vdd:g} | {centre.ic:.1f} | "
            f"{centre.gm_over_id:.1f} | {fit_text(centre)} | {centre.peak_pct:+.1f} | "
            f"{centre.supply * 1e6:.2f} | {area:.0f} ({drawn_estimate_um2(area):.0f}) | "
            f"{spread} |")


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2))
    parser.add_argument("--only", nargs="+", metavar="NAME",
                        help="run only these candidates")
    args = parser.parse_args(argv)

    chosen = [c for c in CANDIDATES if not args.only or c.name in args.only]
    unknown = set(args.only or ()) - {c.name for c in CANDIDATES}
    if unknown:
        parser.error(f"no candidate {', '.join(sorted(unknown))}")
    jobs = [(c, p, t) for c in chosen for p in PROCESSES for t in TEMPS
            if c.corners or (p, t) == ("tt", 27)]
    try:
        # written before the runs start, since candidates share a set
        for candidate in {c.parameters: c for c in chosen}.values():
            netlist(candidate, write=True)
        with ThreadPoolExecutor(args.jobs) as pool:
            points = list(pool.map(lambda job: point(*job), jobs))
    except (SimulationError, StudyError) as error:
        print(f"square_mode.py: {error}", file=sys.stderr)
        return 1

    print("IC, gm/ID, fit error, peak and supply at tt, 27 C. IC, gm/ID and the margins at "
          "Vin = 0, of one pair unit for IC and gm/ID. Area is the device area in um2, with "
          "the drawn estimate at the drawn cell's ratio in parentheses. The corner columns "
          "cover tt, ss, ff, sf and fs at -40, 27 and 85 C.")
    print("| candidate | Ib (nA) | m | INN (V) | VDD (V) | IC | gm/ID (1/V) | fit error (%) | "
          "peak vs Ix (%) | supply (uA) | area | worst fit at the corners (%) | least IC | "
          "least margin (mV) | meets |")
    print("|---" * 15 + "|")
    for candidate in chosen:
        mine = [p for p in points if p.candidate is candidate]
        centre = next(p for p in mine if (p.process, p.temp_c) == ("tt", 27))
        print(row(centre, mine if candidate.corners else None))

    for candidate in chosen:
        if not candidate.corners:
            continue
        mine = [p for p in points if p.candidate is candidate]
        print(f"\n{candidate.name}, each point")
        print("| point | IC | gm/ID | fit error (%) | peak vs Ix (%) | supply (uA) | "
              "least margin (mV) |")
        print("|---" * 7 + "|")
        for p in mine:
            print(f"| {p.process} {p.temp_c} | {p.ic:.1f} | {p.gm_over_id:.1f} | "
                  f"{fit_text(p)} | {p.peak_pct:+.1f} | {p.supply * 1e6:.2f} | "
                  f"{1e3 * p.margin:.0f} {p.margin_device} |")
        for p in mine:
            if p.failure:
                print(f"{p.process} {p.temp_c}: {p.failure}")
        passed = sum(p.meets for p in mine)
        print(f"{passed} of {len(mine)} points meet the row (IC at least {IC_LEAST}, fit "
              f"error under {FIT_LIMIT_PCT} %, every device saturated at Vin = 0)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
