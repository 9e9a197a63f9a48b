"""PTAT sources for IB drawn from kit devices, on the schematic over corners and temperature.

    .venv/bin/python benches/study/ptat_source/ptat_source.py
    .venv/bin/python benches/study/ptat_source/ptat_source.py mos --no-start
"""

import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field

from hohgrid.sizing.corners import PROCESSES, SUPPLIES
from hohgrid.sizing.relation import fwhm
from hohgrid.sizing.simulate import ROOT, SimulationError, library, run

OUT = ROOT / "build" / "study" / "ptat_source"
TEMPS = (-40, -10, 27, 55, 85)
REFERENCE_C = 27
NOMINAL_VDD = 1.2
# tt devices with the resistors at their low and high sheet resistance
RESISTOR_CORNERS = ("ll", "hh")
IX = 10e-9
TARGET = 20e-9
KAPPA = 0.7
ZERO_CELSIUS = 273.15
MOST_WORKERS = 2

# the cell's own area and supply current against its rows, the supply current at the
# cell's worst point of that row
CELL_AREA_UM2 = 2455.1
AREA_ROW_UM2 = 2500.0
CELL_SUPPLY_NA = 135.5
SUPPLY_ROW_NA = 150.0
CELL_WORST = ("sf", 85, 1.08)

# ngspice leaves tc1 and tc2 of the res_xhigh_po body out, because the body's value is an
# equation (skywater-pdk issue "ngspice does not apply tc1, tc2 to resistors with equation
# for r"), so the deck puts them back with a VCVS under each chain. The values are those of
# the kit's model card, which main() checks is unchanged.
XHIGH_CARD = (".model resbody r tc1 = {-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs} "
              "tc2 = 2.7e-6 tnom = 25")
XHIGH_TC1 = (-1.47e-3, -5e-7)
XHIGH_TC2 = 2.7e-6
XHIGH_TNOM = 25.0
XHIGH_SHEET = {"ll": 1700.0, "hh": 2300.0}
XHIGH_SHEET_NOMINAL = 2000.0

# drawn poly resistors: strip width, strip to strip space and the length of both heads,
# from the kit's device generator for the 0.35 um strips (res_spacing, res_to_endcont)
STRIP_W = 0.35
STRIP_SPACE = 0.48
STRIP_HEADS = 2 * 1.985
# diffusion ends and wells over the bare gate area
MOS_ALLOWANCE = 1.5

MODEL = {"n": "nfet_01v8_lvt", "p": "pfet_01v8_lvt"}
# the longest bin of both lvt devices ends at 20.2 um
LONGEST = 20.0


@dataclass
class Circuit:
    lines: list = field(default_factory=list)
    # (W, L, count) of every transistor, and (strip length, strips) of every resistor
    mos: list = field(default_factory=list)
    strips: list = field(default_factory=list)
    xhigh: list = field(default_factory=list)

    def units(self, name, drain, gate, source, kind, width, length, count=1, series=1):
        """count parallel units, each of series devices on one gate"""
        bulk = "vdd" if kind == "p" else "0"
        for index in range(1, count + 1):
            nodes = [drain] + [f"{name.lower()}_{index}_{step}" for step in range(1, series)]
            nodes.append(source)
            for step in range(series):
                part = f"_{step + 1}" if series > 1 else ""
                self.lines.append(f"X{name}_{index}{part} {nodes[step]} {gate} {nodes[step + 1]} "
                                  f"{bulk} sky130_fd_pr__{MODEL[kind]} W={width} L={length}")
        self.mos.append((width, length, count * series))

    def stack(self, name, drain, gate, source, kind, width, length):
        """One long device on one gate, as devices of at most LONGEST um in series"""
        bulk = "vdd" if kind == "p" else "0"
        lengths = [LONGEST] * int(length // LONGEST)
        if length - sum(lengths) > 1e-9:
            lengths.append(round(length - sum(lengths), 3))
        nodes = [drain] + [f"{name.lower()}_{index}" for index in range(1, len(lengths))] + [source]
        for index, piece in enumerate(lengths, start=1):
            self.lines.append(f"X{name}_{index} {nodes[index - 1]} {gate} {nodes[index]} {bulk} "
                              f"sky130_fd_pr__{MODEL[kind]} W={width} L={piece:g}")
            self.mos.append((width, piece, 1))

    def resistor(self, name, top, bottom, model, length, count):
        nodes = [top] + [f"{name.lower()}_{index}" for index in range(1, count)] + [bottom]
        for index in range(1, count + 1):
            self.lines.append(f"X{name}_{index} {nodes[index - 1]} {nodes[index]} 0 "
                              f"sky130_fd_pr__{model} W={STRIP_W} L={length}")
        self.strips.append((length, count))

    def xhigh_chain(self, name, top, bottom, length, count):
        inner = f"{name.lower()}_tc"
        self.resistor(name, top, inner, "res_xhigh_po", length, count)
        self.lines.append(f"E{name}tc {inner} {bottom} {top} {inner} 0")
        self.xhigh.append(f"e{name.lower()}tc")

    def area_um2(self):
        mos = sum(MOS_ALLOWANCE * width * length * count for width, length, count in self.mos)
        return mos + strip_area_um2(self.strips)


def strip_area_um2(strips):
    return sum(count * (STRIP_W + STRIP_SPACE) * (length + STRIP_HEADS)
               for length, count in strips)


def startup(circuit, pgate, sense):
    """MSC lifts ST with the supply ramp and MS1 then pulls the PMOS gate down, which turns
    every branch on. Once SENSE sits at its working level, MS3 holds ST low and MS1 shuts.
    MS2 copies the mirror into ST, which keeps ST up longer in a core that has not caught."""
    circuit.units("MS1", pgate, "st", "0", "n", 0.42, 4)
    circuit.units("MS2", "st", pgate, "vdd", "p", 0.42, 20, series=4)
    circuit.units("MS3", "st", sense, "0", "n", 1, 1)
    # an NMOS gate over ST as the coupling capacitor, its channel on ST
    circuit.units("MSC", "st", "vdd", "st", "n", 2, 4)


# PMOS mirror unit, which carries 1.25 nA at 27 C
SHORT_UNIT = {"width": 0.5, "length": 8, "series": 1}
LONG_UNIT = {"width": 0.42, "length": 20, "series": 3}
OUTPUT_UNITS = 16


def mirror(circuit, branches, unit):
    for name, drain, count in branches:
        circuit.units(name, drain, "p", "vdd", "p", count=count, **unit)


def beta(with_startup=True, side=4, ratio=8, strip=40.5, strips=41, unit=LONG_UNIT):
    """Weak-inversion beta multiplier, MN2 of ratio K over a res_xhigh_po chain."""
    circuit = Circuit()
    mirror(circuit, [("MPL", "n1", side), ("MPR", "p", side), ("MPO", "ib", OUTPUT_UNITS)], unit)
    circuit.units("MN1", "n1", "n1", "0", "n", 2, 4)
    circuit.units("MN2", "p", "n1", "s", "n", 2, 4, ratio)
    circuit.xhigh_chain("RX", "s", "0", strip, strips)
    if with_startup:
        startup(circuit, "p", "n1")
    return circuit


def compensated(with_startup=True, side=4, ratio=8, strip=40.0, strips=10, high_strip=40.0,
                high_strips=226, unit=LONG_UNIT):
    """The beta multiplier with a res_high_po chain under the res_xhigh_po one, whose
    positive TC cancels most of the negative one."""
    circuit = Circuit()
    mirror(circuit, [("MPL", "n1", side), ("MPR", "p", side), ("MPO", "ib", OUTPUT_UNITS)], unit)
    circuit.units("MN1", "n1", "n1", "0", "n", 2, 4)
    circuit.units("MN2", "p", "n1", "s", "n", 2, 4, ratio)
    circuit.xhigh_chain("RX", "s", "sh", strip, strips)
    circuit.resistor("RH", "sh", "0", "res_high_po", high_strip, high_strips)
    if with_startup:
        startup(circuit, "p", "n1")
    return circuit


def mos(with_startup=True, side=2, third=3, ratio=8, length=153.0, cascode=True,
        unit=LONG_UNIT):
    """Beta multiplier whose resistor is MR, a long NMOS in triode. MN3 sets MR's gate at a
    fixed inversion level, so the current follows the specific current (mu Cox VT^2)."""
    circuit = Circuit()
    mirror(circuit, [("MPL", "n1", side), ("MPR", "p", side), ("MPT", "gr", third),
                     ("MPO", "ib", OUTPUT_UNITS)], unit)
    circuit.units("MN1", "n1", "n1", "0", "n", 2, 4)
    if cascode:
        circuit.units("MN2", "c2", "n1", "s", "n", 2, 4, ratio)
        circuit.units("MC2", "p", "gr", "c2", "n", 2, 4, 2)
    else:
        circuit.units("MN2", "p", "n1", "s", "n", 2, 4, ratio)
    circuit.stack("MR", "s", "gr", "0", "n", 0.42, length)
    circuit.stack("MN3", "gr", "gr", "0", "n", 0.42, length)
    if with_startup:
        startup(circuit, "p", "gr")
    return circuit


def mos_plain(with_startup=True):
    """mos without MC2 and with the short PMOS unit"""
    return mos(with_startup, length=204.0, cascode=False, unit=SHORT_UNIT)


CANDIDATES = {"beta": beta, "compensated": compensated, "mos": mos, "mos_plain": mos_plain}


# decks

def xhigh_gain(temp_c, corner):
    """VCVS gain that scales a flat res_xhigh_po chain by its model card's TC."""
    sheet = XHIGH_SHEET.get(corner, XHIGH_SHEET_NOMINAL)
    tc1 = XHIGH_TC1[0] + XHIGH_TC1[1] * sheet
    delta = temp_c - XHIGH_TNOM
    return tc1 * delta + XHIGH_TC2 * delta ** 2


def label(temp_c):
    return f"m{-temp_c:g}" if temp_c < 0 else f"{temp_c:g}"


def head(circuit, title, corner, vdd, options=""):
    return "\n".join([
        f"* {title}",
        f".lib {library()} {corner}",
        f".option num_threads=1{options}",
        vdd,
        *circuit.lines,
        # the cell's IB input: MBC over the two MBD units
        "Vsense ib load 0",
        "XMBC load load nb 0 sky130_fd_pr__nfet_01v8_lvt W=2 L=2",
        "XMBD_1 nb nb 0 0 sky130_fd_pr__nfet_01v8_lvt W=2 L=8",
        "XMBD_2 nb nb 0 0 sky130_fd_pr__nfet_01v8_lvt W=2 L=8",
        ""])


def temperature(circuit, temp_c, corner):
    lines = [f"option temp = {temp_c}"]
    lines += [f"alter {source} gain = {xhigh_gain(temp_c, corner):.6g}"
              for source in circuit.xhigh]
    return lines


def sweep_deck(circuit, name, corner, vdd):
    # Only to steer the solver off a far point that the res_xhigh_po voltage terms allow.
    # The supply-ramp runs show the start.
    lines = [".nodeset v(n1)=0.33 v(s)=0.06", ".control"]
    for temp_c in TEMPS:
        tag = label(temp_c)
        lines += temperature(circuit, temp_c, corner)
        lines += ["op", "let iout = i(vsense)", "let supply = -i(vdd)",
                  f'echo "iout_{tag} = $&iout"', f'echo "supply_{tag} = $&supply"',
                  f'echo "vib_{tag} = $&v(ib)"', f'echo "vp_{tag} = $&v(p)"']
    lines += [".endc", ".end", ""]
    return head(circuit, f"{name} at {corner}, {vdd} V", corner, f"Vdd vdd 0 {vdd}") + \
        "\n".join(lines)


# time after the supply ramp for the slowest start
SETTLE_S = 20e-3


def start_deck(circuit, name, corner, temp_c, vdd, ramp):
    lines = [".control", *temperature(circuit, temp_c, corner),
             f"tran 10u {ramp + SETTLE_S:g} uic",
             "let iend = i(vsense)[length(i(vsense)) - 1]",
             # the first time at 90 % of the end, or 1 s when there is none
             "let above = i(vsense) ge 0.9 * iend",
             "let rise = vecmin(time * above + (1 - above))",
             'echo "iend = $&iend"', 'echo "rise = $&rise"', ".endc", ".end", ""]
    supply = f"Vdd vdd 0 pwl(0 0 {ramp:g} {vdd})"
    # Gear, because trapezoidal steps leave a ringing current of some tenths of a nA in
    # Vsense long after every node has settled.
    return head(circuit, f"{name} from a {1e3 * ramp:g} ms supply ramp at {corner}, {temp_c} C, "
                f"{vdd} V", corner, supply, " method=gear") + "\n".join(lines)


# figures

class FigureError(Exception):
    pass


def checked(currents):
    """Currents by temperature, every one of TEMPS present, finite and positive."""
    missing = [temp_c for temp_c in TEMPS if temp_c not in currents]
    if missing:
        raise FigureError(f"no current at {', '.join(f'{temp:g} C' for temp in missing)}")
    for temp_c in TEMPS:
        value = currents[temp_c]
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise FigureError(f"the current at {temp_c:g} C is {value!r}, not a positive number")
    return currents


def ratio(currents):
    currents = checked(currents)
    return currents[TEMPS[-1]] / currents[TEMPS[0]]


def ideal(temp_c, reference=TARGET):
    return reference * (temp_c + ZERO_CELSIUS) / (REFERENCE_C + ZERO_CELSIUS)


def largest_change_pct(values, reference):
    """The change of largest size against the reference, signed, in percent."""
    if not reference > 0:
        raise FigureError(f"the reference is {reference!r}, not positive")
    if not values:
        raise FigureError("no values to compare")
    return max((100 * (value / reference - 1) for value in values), key=abs)


def width_drift_pct(currents):
    """Largest change of the cell's width at half maximum over TEMPS against 27 C, with
    m = I(T)/Ix and kappa held at KAPPA. fwhm() refuses an m below 1."""
    currents = checked(currents)
    widths = {temp_c: fwhm(current / IX, KAPPA, temp_c) for temp_c, current in currents.items()}
    return largest_change_pct(list(widths.values()), widths[REFERENCE_C])


def spread_pct(values, reference):
    """Lowest and highest of values against the reference, in percent."""
    if not values:
        raise FigureError("no values to spread")
    changes = [largest_change_pct([value], reference) for value in values]
    return min(changes), max(changes)


def supply_change_pct(low, high, nominal):
    """Change of the current from the lowest to the highest supply, over the nominal one."""
    for name, value in (("low", low), ("high", high), ("nominal", nominal)):
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise FigureError(f"the current at the {name} supply is {value!r}, not positive")
    return 100 * (high - low) / nominal


# runs

# (corner, temperature, supply, ramp time): where a start is hardest (slow and cold at the
# low supply), the nominal point, where leakage is largest, and the hardest point again
# with a slow ramp, which couples less into ST
START_POINTS = (("ss", -40, 1.08, 100e-6), ("tt", 27, 1.2, 100e-6), ("ff", 85, 1.32, 100e-6),
                ("ss", -40, 1.08, 10e-3))
# a run from the ramp has started when it ends this close to the operating point
START_TOLERANCE = 0.01


def started(end, wanted, tolerance=START_TOLERANCE):
    """Whether a run from the ramp ended at the operating point"""
    for name, value in (("end", end), ("operating point", wanted)):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise FigureError(f"the current at the {name} is {value!r}, not a number")
    if wanted <= 0:
        raise FigureError(f"the operating point carries {wanted!r} A, not a positive current")
    return abs(end / wanted - 1) <= tolerance


def sweep_jobs(names):
    for name in names:
        for corner in PROCESSES:
            for vdd in SUPPLIES:
                yield name, corner, vdd
        for corner in RESISTOR_CORNERS:
            yield name, corner, NOMINAL_VDD


def run_sweep(job):
    name, corner, vdd = job
    deck = sweep_deck(CANDIDATES[name](), name, corner, vdd)
    figures = run(deck, OUT / f"{name}_{corner}_{vdd:g}")
    currents = {temp_c: figures[f"iout_{label(temp_c)}"] for temp_c in TEMPS}
    supplies = {temp_c: figures[f"supply_{label(temp_c)}"] for temp_c in TEMPS}
    nodes = {temp_c: figures[f"vib_{label(temp_c)}"] for temp_c in TEMPS}
    gates = {temp_c: vdd - figures[f"vp_{label(temp_c)}"] for temp_c in TEMPS}
    return currents, supplies, nodes, gates


def run_start(job):
    name, corner, temp_c, vdd, ramp, with_startup = job
    form = "with" if with_startup else "without"
    folder = OUT / f"start_{name}_{corner}_{label(temp_c)}_{vdd:g}_{1e3 * ramp:g}ms_{form}"
    deck = start_deck(CANDIDATES[name](with_startup), name, corner, temp_c, vdd, ramp)
    figures = run(deck, folder, ["iend", "rise"])
    return figures["iend"], figures["rise"]


def parallel(function, jobs):
    """function over jobs, two ngspice runs at a time; a failed run gives its error"""
    def guarded(job):
        try:
            return function(job)
        except SimulationError as error:
            return error
    with ThreadPoolExecutor(max_workers=MOST_WORKERS) as pool:
        return dict(zip(jobs, pool.map(guarded, jobs)))


@dataclass
class Summary:
    name: str
    current: float
    ratio: float
    ratio_range: tuple
    drift_pct: float
    drift_range: tuple
    process_pct: tuple
    resistor_pct: tuple
    supply_pct: float
    supply_worst_pct: float
    extra_na: float
    extra_worst_na: float
    extra_cell_worst_na: float
    headroom_v: float
    area_um2: float
    resistor_area_um2: float


def summary(name, sweeps):
    """Figures of one candidate from its sweeps, keyed (corner, vdd)."""
    nominal = sweeps["tt", NOMINAL_VDD]
    currents = nominal[0]
    at_reference = currents[REFERENCE_C]
    grid = [(corner, vdd) for corner in PROCESSES for vdd in SUPPLIES]
    ratios = [ratio(sweeps[point][0]) for point in grid]
    drifts = [width_drift_pct(sweeps[point][0]) for point in grid]
    supply = {(corner, temp_c): supply_change_pct(sweeps[corner, SUPPLIES[0]][0][temp_c],
                                                  sweeps[corner, SUPPLIES[-1]][0][temp_c],
                                                  sweeps[corner, NOMINAL_VDD][0][temp_c])
              for corner in PROCESSES for temp_c in TEMPS}
    extra = [sweeps[point][1][temp_c] - sweeps[point][0][temp_c]
             for point in grid for temp_c in TEMPS]
    headroom = [vdd - sweeps[corner, vdd][2][temp_c] for corner, vdd in grid for temp_c in TEMPS]
    corner, temp_c, vdd = CELL_WORST
    circuit = CANDIDATES[name]()
    return Summary(
        name=name, current=at_reference, ratio=ratio(currents),
        ratio_range=(min(ratios), max(ratios)),
        drift_pct=width_drift_pct(currents), drift_range=(min(drifts), max(drifts)),
        process_pct=spread_pct([sweeps[corner, NOMINAL_VDD][0][REFERENCE_C]
                                for corner in PROCESSES], at_reference),
        resistor_pct=spread_pct([sweeps[corner, NOMINAL_VDD][0][REFERENCE_C]
                                 for corner in RESISTOR_CORNERS], at_reference),
        supply_pct=supply["tt", REFERENCE_C], supply_worst_pct=max(supply.values(), key=abs),
        extra_na=1e9 * (nominal[1][REFERENCE_C] - at_reference),
        extra_worst_na=1e9 * max(extra),
        extra_cell_worst_na=1e9 * (sweeps[corner, vdd][1][temp_c] - sweeps[corner, vdd][0][temp_c]),
        headroom_v=min(headroom), area_um2=circuit.area_um2(),
        resistor_area_um2=strip_area_um2(circuit.strips))


def reference_rows():
    """Ratio and width drift of the bench's ideal PTAT source and of a constant Ib"""
    rows = {}
    for name, source in (("ideal", ideal), ("constant", lambda temp_c: TARGET)):
        currents = {temp_c: source(temp_c) for temp_c in TEMPS}
        rows[name] = ratio(currents), width_drift_pct(currents)
    return rows


def steady_current(temp_c, steps=60):
    """The Ib that gives the width of m = TARGET/IX at 27 C also at temp_c, by bisection.
    Its ratio between the ends is the one that holds the width."""
    wanted = fwhm(TARGET / IX, KAPPA, REFERENCE_C)
    low, high = IX, 10 * TARGET
    if not fwhm(high / IX, KAPPA, temp_c) < wanted < fwhm(low / IX * (1 + 1e-9), KAPPA, temp_c):
        raise FigureError(f"no Ib between {low:g} A and {high:g} A holds the width at {temp_c:g} C")
    for _ in range(steps):
        middle = (low + high) / 2
        if fwhm(middle / IX, KAPPA, temp_c) > wanted:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def check_card():
    card = library().parent / "continuous" / "models_resistors.spice"
    if XHIGH_CARD not in card.read_text():
        raise SystemExit(f"{card}: the res_xhigh_po body card has changed, XHIGH_TC1 and "
                         "XHIGH_TC2 need a new look")


def span(values, digits):
    low, high = values
    return f"{low:+.{digits}f} to {high:+.{digits}f}"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("names", nargs="*", metavar="source",
                        help=f"any of {', '.join(CANDIDATES)}, all of them when none is named")
    parser.add_argument("--no-start", action="store_true", help="skip the supply-ramp runs")
    args = parser.parse_args(argv)
    names = args.names or list(CANDIDATES)
    unknown = [name for name in names if name not in CANDIDATES]
    if unknown:
        parser.error(f"no source named {', '.join(unknown)}")
    check_card()
    OUT.mkdir(parents=True, exist_ok=True)

    results = parallel(run_sweep, list(sweep_jobs(names)))
    failed = [(job, error) for job, error in results.items() if isinstance(error, Exception)]
    for (name, corner, vdd), error in failed:
        print(f"FAILED {name} {corner} {vdd} V: {error}")

    print("Every corner point, I in nA at -40, 27 and 85 C, the ratio I(85)/I(-40), the "
          "width drift at m = 2 with kappa held at 0.7, the extra supply current at 85 C and "
          "the least VDD - V(IB) and the least VSG of the PMOS mirror")
    print(f"{'source':12} {'corner':6} {'VDD':>5} {'I -40':>7} {'I 27':>7} {'I 85':>7} "
          f"{'ratio':>6} {'drift %':>8} {'extra nA':>9} {'headroom V':>11} {'VSG V':>6}")
    for job, result in results.items():
        if isinstance(result, Exception):
            continue
        name, corner, vdd = job
        currents, supplies, nodes, gates = result
        try:
            figures = f"{ratio(currents):6.3f} {width_drift_pct(currents):+8.2f}"
        except (FigureError, ValueError) as error:
            figures = f"{'fails':>15}"
            print(f"FAILED {name} {corner} {vdd} V: {error}")
            failed.append((job, error))
        print(f"{name:12} {corner:6} {vdd:5.2f} {1e9 * currents[-40]:7.2f} "
              f"{1e9 * currents[27]:7.2f} {1e9 * currents[85]:7.2f} "
              f"{figures} {1e9 * (supplies[85] - currents[85]):9.2f} "
              f"{min(vdd - node for node in nodes.values()):11.3f} {min(gates.values()):6.3f}")

    if not args.no_start:
        jobs = [(name, *point, with_startup) for name in names for point in START_POINTS
                for with_startup in (True, False)]
        starts = parallel(run_start, jobs)
        print(f"\nFrom a supply ramp from zero, I(IB) {1e3 * SETTLE_S:g} ms after the ramp "
              "against the operating point, and the time from zero to 90 % of it")
        for job, result in starts.items():
            name, corner, temp_c, vdd, ramp, with_startup = job
            form = "with start-up" if with_startup else "without"
            if isinstance(result, Exception):
                print(f"FAILED {name} {form} {corner} {temp_c} C {vdd} V: {result}")
                failed.append((job, result))
                continue
            sweep = results.get((name, corner, vdd))
            if isinstance(sweep, Exception) or sweep is None:
                continue
            end, rise = result
            wanted = sweep[0][temp_c]
            if started(end, wanted):
                verdict = f"starts, 90 % at {1e3 * rise:.2f} ms"
            else:
                verdict = "does not start"
            print(f"{name:12} {form:14} {corner} {temp_c:>4} C {vdd:4.2f} V "
                  f"ramp {1e3 * ramp:5.2f} ms "
                  f"{1e9 * end:7.2f} nA against {1e9 * wanted:7.2f} nA, {verdict}")

    corner, temp_c, vdd = CELL_WORST
    print(f"\nAt tt, 1.2 V: I at 27 C, the ratio and the width drift, then their range over "
          "the 15 corner points, the spread of I(27) over the process and the resistor corners, "
          "the change from 1.08 V to 1.32 V (at tt, 27 C, and the largest), the extra supply "
          f"current (at tt, 27 C, the largest, and at {corner}, {temp_c} C, {vdd} V, where the "
          f"cell takes {CELL_SUPPLY_NA} nA of the {SUPPLY_ROW_NA:g} nA row) and the area (the "
          f"cell has {CELL_AREA_UM2} um2 of a {AREA_ROW_UM2:g} um2 row)")
    for name, (ideal_ratio, ideal_drift) in reference_rows().items():
        print(f"{name:12} I 20.00 nA, ratio {ideal_ratio:.3f}, drift {ideal_drift:+.2f} %")
    steady = steady_current(TEMPS[-1]) / steady_current(TEMPS[0])
    print(f"{'steady':12} the ratio that holds the width at both ends is {steady:.3f}")
    for name in names:
        sweeps = {job[1:]: result for job, result in results.items() if job[0] == name}
        if any(isinstance(result, Exception) for result in sweeps.values()):
            print(f"{name:12} not summed up, a run failed")
            continue
        try:
            row = summary(name, sweeps)
        except (FigureError, ValueError) as error:
            print(f"FAILED {name}: {error}")
            failed.append((name, error))
            continue
        print(f"{name:12} I {1e9 * row.current:.2f} nA, ratio {row.ratio:.3f} "
              f"({row.ratio_range[0]:.3f} to {row.ratio_range[1]:.3f}), drift "
              f"{row.drift_pct:+.2f} % ({span(row.drift_range, 2)} %), process "
              f"{span(row.process_pct, 1)} %, resistor {span(row.resistor_pct, 1)} %, supply "
              f"{row.supply_pct:+.2f} % (largest {row.supply_worst_pct:+.2f} %), extra "
              f"{row.extra_na:.2f} nA (largest {row.extra_worst_na:.2f} nA, "
              f"{row.extra_cell_worst_na:.2f} nA at the cell's worst point, "
              f"{CELL_SUPPLY_NA + row.extra_cell_worst_na:.1f} nA in all), least headroom "
              f"{row.headroom_v:.3f} V, area {row.area_um2:.0f} um2 (resistors "
              f"{row.resistor_area_um2:.0f} um2, with the cell "
              f"{CELL_AREA_UM2 + row.area_um2:.0f} um2)")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
