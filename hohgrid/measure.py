"""Figures computed by a bench's post script from what ngspice wrote."""

import argparse
import bisect
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


class MeasureError(Exception):
    pass


@dataclass(frozen=True)
class Sweep:
    path: Path
    names: tuple
    columns: dict

    @property
    def scale(self):
        return self.names[0]

    def column(self, name):
        if name not in self.columns:
            raise MeasureError(f"{self.path}:1: no column {name!r}, the header names "
                               f"{', '.join(self.names)}")
        return self.columns[name]


def read_wrdata(path):
    """Read a wrdata table written with wr_singlescale and wr_vecnames set."""
    path = Path(path)
    if not path.exists():
        raise MeasureError(f"{path}: no such file")
    if not path.is_file():
        raise MeasureError(f"{path}: not a file")
    try:
        data = path.read_bytes()
    except OSError as error:
        raise MeasureError(f"{path}: unreadable ({error.strerror})") from error
    if not data:
        raise MeasureError(f"{path}:1: empty file, expected a header of vector names")

    # ngspice ends every line with a newline, so a last line without one was cut short
    raw_lines = data.split(b"\n")
    if raw_lines[-1]:
        raise MeasureError(f"{path}:{len(raw_lines)}: last line has no line end, "
                           "the file is incomplete")
    lines = []
    for number, raw in enumerate(raw_lines[:-1], start=1):
        try:
            lines.append(raw.decode("ascii"))
        except UnicodeDecodeError as error:
            raise MeasureError(f"{path}:{number}: not ASCII text") from error

    # header
    names = tuple(lines[0].split())
    if not names:
        raise MeasureError(f"{path}:1: blank header, expected vector names (set wr_vecnames)")
    if any(NUMBER.fullmatch(name) for name in names):
        raise MeasureError(f"{path}:1: the first line holds numbers, not vector names "
                           "(set wr_vecnames before wrdata)")
    if len(names) < 2:
        raise MeasureError(f"{path}:1: only the scale {names[0]!r} is named, no vector")
    for name in names:
        if names.count(name) > 1:
            raise MeasureError(f"{path}:1: column {name!r} is named twice (written without "
                               "wr_singlescale, or a complex vector)")

    # rows
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} columns, the header names "
                               f"{len(names)}")
        row = []
        for position, field in enumerate(fields, start=1):
            if not NUMBER.fullmatch(field):
                raise MeasureError(f"{path}:{number}: column {position} ({field!r}) "
                                   "is not a number")
            value = float(field)
            if not math.isfinite(value):
                raise MeasureError(f"{path}:{number}: column {position} ({field!r}) "
                                   "is out of range")
            row.append(value)
        rows.append(row)
    if len(rows) < 2:
        raise MeasureError(f"{path}:{len(lines)}: {len(rows)} sweep point(s), "
                           "at least two are needed")

    # sweep scale
    scale = [row[0] for row in rows]
    rising = scale[1] > scale[0]
    for index in range(1, len(scale)):
        step = scale[index] - scale[index - 1]
        if step == 0 or (step > 0) != rising:
            raise MeasureError(f"{path}:{index + 2}: the scale {names[0]} goes from "
                               f"{scale[index - 1]:g} to {scale[index]:g}, not monotonic")

    columns = {name: [row[position] for row in rows] for position, name in enumerate(names)}
    return Sweep(path, names, columns)


def offset(vin, ida, idb):
    """Input offset in mV: the vin (V) at which ida equals idb.

    The crossing is interpolated linearly between the two points where ida - idb changes
    sign. A point where ida equals idb exactly is itself the crossing.
    """
    if not len(vin) == len(ida) == len(idb):
        raise MeasureError(f"vin, ida and idb differ in length ({len(vin)}, {len(ida)}, "
                           f"{len(idb)})")
    if len(vin) < 2:
        raise MeasureError(f"{len(vin)} sweep point(s), at least two are needed")
    if not all(math.isfinite(value) for value in (*vin, *ida, *idb)):
        raise MeasureError("vin, ida or idb holds a value that is not finite")
    rising = vin[1] > vin[0]
    for index in range(1, len(vin)):
        step = vin[index] - vin[index - 1]
        if step == 0 or (step > 0) != rising:
            raise MeasureError(f"vin is not monotonic at point {index}")

    difference = [a - b for a, b in zip(ida, idb)]
    crossings = []
    for index, here in enumerate(difference):
        if here == 0:
            crossings.append(vin[index])
        if index + 1 == len(difference):
            break

        # compare signs, not the product, which can underflow to zero
        after = difference[index + 1]
        if (here < 0 < after) or (after < 0 < here):
            fraction = here / (here - after)
            crossings.append(vin[index] + fraction * (vin[index + 1] - vin[index]))

    if not crossings:
        raise MeasureError(f"no crossing, ida - idb keeps its sign from vin = "
                           f"{vin[0] * 1e3:g} mV to {vin[-1] * 1e3:g} mV")
    if len(crossings) > 1:
        where = ", ".join(f"{value * 1e3:.4g}" for value in crossings)
        raise MeasureError(f"{len(crossings)} crossings of ida - idb (vin = {where} mV), "
                           "expected one")
    return crossings[0] * 1e3


# curve measures of the dc bench

def _curve(x, y):
    """x and y as lists of floats, refused unless x rises strictly and both are finite."""
    try:
        x = [float(value) for value in x]
        y = [float(value) for value in y]
    except (TypeError, ValueError) as error:
        raise MeasureError(f"x or y holds a value that is not a number ({error})") from None
    if len(x) != len(y):
        raise MeasureError(f"x and y differ in length ({len(x)}, {len(y)})")
    if len(x) < 3:
        raise MeasureError(f"{len(x)} point(s), at least three are needed")
    for name, values in (("x", x), ("y", y)):
        for index, value in enumerate(values):
            if not math.isfinite(value):
                raise MeasureError(f"{name} at point {index} is {value}, not finite")
    for index in range(1, len(x)):
        if x[index] <= x[index - 1]:
            raise MeasureError(f"x does not rise at point {index} ({x[index - 1]:g} to "
                               f"{x[index]:g}), sort the sweep first")
    return x, y


def _top(x, y):
    index = max(range(len(y)), key=y.__getitem__)
    if index in (0, len(y) - 1):
        return index, x[index], y[index]

    # parabola through the largest sample and its neighbours, in Newton form
    x0, x1, x2 = x[index - 1:index + 2]
    y0, y1, y2 = y[index - 1:index + 2]
    slope = (y1 - y0) / (x1 - x0)
    curvature = ((y2 - y1) / (x2 - x1) - slope) / (x2 - x0)
    if curvature >= 0:
        return index, x1, y1
    vertex = (x0 + x1) / 2 - slope / (2 * curvature)
    return index, vertex, y0 + slope * (vertex - x0) + curvature * (vertex - x0) * (vertex - x1)


def peak(x, y):
    """(x, y) of the peak: the largest sample, refined by a parabola through it and
    its neighbours unless it is the first or last point."""
    x, y = _curve(x, y)
    _, x_peak, y_peak = _top(x, y)
    return x_peak, y_peak


def _half_max(x, y, sides):
    x, y = _curve(x, y)
    index, x_peak, y_peak = _top(x, y)
    if y_peak <= 0:
        raise MeasureError(f"the peak is {y_peak:g}, not positive, so it has no half maximum")
    half = y_peak / 2
    if y[index] <= half:
        raise MeasureError(f"the largest sample ({y[index]:g}) is at or below half of the "
                           f"refined peak ({y_peak:g}), the sweep is too coarse there")

    # walk out from the peak to the first sample at or below half
    crossings = {}
    for side in sides:
        step, end = (-1, -1) if side == "left" else (1, len(y))
        inner = index
        for outer in range(index + step, end, step):
            if y[outer] <= half:
                fraction = (y[inner] - half) / (y[inner] - y[outer])
                crossings[side] = x[inner] + fraction * (x[outer] - x[inner])
                break
            inner = outer
        else:
            edge = x[0] if side == "left" else x[-1]
            raise MeasureError(f"no half-maximum crossing on the {side} of the peak, y stays "
                               f"above {half:g} from x = {x_peak:g} to {edge:g}")
    return crossings


def half_max_crossings(x, y):
    """x where y falls to half of its peak, (left, right), interpolated linearly."""
    crossings = _half_max(x, y, ("left", "right"))
    return crossings["left"], crossings["right"]


def half_max_crossing(x, y, side):
    """x where y falls to half of its peak on one side ("left" or "right") only."""
    if side not in ("left", "right"):
        raise MeasureError(f"side {side!r} is neither 'left' nor 'right'")
    return _half_max(x, y, (side,))[side]


def centre(x, y):
    left, right = half_max_crossings(x, y)
    return (left + right) / 2


def fwhm(x, y):
    left, right = half_max_crossings(x, y)
    return right - left


def width_ratio(first, second):
    """The larger of two widths over the smaller."""
    widths = []
    for name, value in (("first", first), ("second", second)):
        try:
            number = float(value)
        except (TypeError, ValueError):
            raise MeasureError(f"{name} width {value!r} is not a number") from None
        if not math.isfinite(number) or number <= 0:
            raise MeasureError(f"{name} width {value!r} is not a positive number")
        widths.append(number)
    return max(widths) / min(widths)


# figures of the similarity cell's dc and mc benches

IX = 10e-9
SETTINGS = ("wide", "middle", "narrow")


def value_at(x, y, x0):
    """y at x0, interpolated linearly. An x0 outside the sweep is refused, not extrapolated."""
    x, y = _curve(x, y)
    if not x[0] <= x0 <= x[-1]:
        raise MeasureError(f"x = {x0:g} lies outside the sweep ({x[0]:g} to {x[-1]:g})")
    index = bisect.bisect_left(x, x0)
    if x[index] == x0:
        return y[index]
    fraction = (x0 - x[index - 1]) / (x[index] - x[index - 1])
    return y[index - 1] + fraction * (y[index] - y[index - 1])


def tail(x, y, span=0.2):
    """The larger of y at centre - span and centre + span, over the peak."""
    middle = centre(x, y)
    _, top = peak(x, y)
    return max(value_at(x, y, middle - span), value_at(x, y, middle + span)) / top


@dataclass(frozen=True)
class Curve:
    sweep: Sweep
    x: list
    y: list

    @property
    def path(self):
        return self.sweep.path

    def _measure(self, function, *args):
        try:
            return function(self.x, self.y, *args)
        except MeasureError as error:
            raise MeasureError(f"{self.path}: {error}") from error

    def peak(self):
        return self._measure(peak)[1]

    def centre(self):
        return self._measure(centre)

    def fwhm(self):
        return self._measure(fwhm)

    def half_max(self, side):
        return self._measure(half_max_crossing, side)

    def tail(self, span=0.2):
        return self._measure(tail, span)


def read_curve(path, vin="vin", io="io"):
    """Io against vin from one table. vin must rise strictly, whatever the scale does."""
    sweep = read_wrdata(path)
    x, y = sweep.column(vin), sweep.column(io)
    if len(x) < 3:
        raise MeasureError(f"{sweep.path}:{len(x) + 1}: {len(x)} sweep points, "
                           "at least three are needed")
    for index in range(1, len(x)):
        if x[index] <= x[index - 1]:
            raise MeasureError(f"{sweep.path}:{index + 2}: {vin} goes from {x[index - 1]:g} "
                               f"to {x[index]:g}, it must rise strictly")
    return Curve(sweep, x, y)


class Figures(dict):
    """name: list of values. A figure that could not be measured is kept as its MeasureError,
    so that the post script can leave its line out and say why."""

    def add(self, name, function, *args):
        try:
            value = function(*args)
        except MeasureError as error:
            value = MeasureError(f"{name} left out, {error}")
        self.setdefault(name, []).append(value)

    def lines(self):
        return [f"{name} = {round(value, 4) + 0.0:.4f}"
                for name, values in self.items() for value in values
                if not isinstance(value, MeasureError)]

    def notes(self):
        return [str(value) for values in self.values() for value in values
                if isinstance(value, MeasureError)]


def peak_error_pct(curve, ix=IX):
    return 100 * (curve.peak() / ix - 1)


def peak_change_pct(reference, curve):
    top = reference.peak()
    if top <= 0:
        raise MeasureError(f"{reference.path}: the peak is {top:g}, not positive")
    return 100 * (curve.peak() / top - 1)


def curve_width_ratio(first, second):
    return width_ratio(first.fwhm(), second.fwhm())


def tail_pct(curve, span=0.2):
    return 100 * curve.tail(span)


def supply_na(curve):
    # a probe of the wrong sign would give a small negative figure that passes its limit
    largest = max(curve.sweep.column("supply"))
    if largest <= 0:
        raise MeasureError(f"{curve.path}: the supply current never rises above zero "
                           f"(largest {largest:g} A), check the sign of the probe")
    return 1e9 * largest


def dc_figures(wide, middle, narrow, ix=IX):
    """Figures of one group of the dc bench, in the order they are printed. A group run
    without the middle setting (middle None) gives the figures of the other two."""
    figures = Figures()
    curves = [curve for curve in (wide, middle, narrow) if curve is not None]
    for curve in curves:
        figures.add("peak_error_pct", peak_error_pct, curve, ix)
    figures.add("width_ratio", curve_width_ratio, wide, narrow)
    for curve in curves[1:]:
        figures.add("peak_change_pct", peak_change_pct, wide, curve)
    for curve in curves:
        figures.add("tail_pct", tail_pct, curve)
    return figures


def mc_figures(wide, narrow, ix=IX):
    """Figures of one mismatch sample of the mc bench."""
    figures = Figures()
    figures.add("centre_offset_wide_mv", lambda: 1e3 * wide.centre())
    figures.add("centre_offset_narrow_mv", lambda: 1e3 * narrow.centre())
    figures.add("peak_error_pct", peak_error_pct, narrow, ix)
    figures.add("peak_change_pct", peak_change_pct, wide, narrow)
    figures.add("width_ratio", curve_width_ratio, wide, narrow)
    return figures


# steps of the stability bench
DRIVES = ("ib", "ix", "vin")
SETTLED = 0.01
SMALLEST_STEP = 0.05
SHORTEST_WINDOW = 1.5e-3
ZERO_VIN = 1e-6

# The deck and the post script interpolate the same dc table and differ only in the
# parabola through the peak, which moves the point by about 10 uV. On the ideal curve at
# m = 4, 0.1 mV moves Io by 0.7 % of the peak.
HALF_MAX_TOLERANCE = 0.1e-3

# Times are read back from text, so a window of exactly the shortest length can come out
# a few ulps short of it.
TIME_ROUNDING = 1e-12


@dataclass(frozen=True)
class Edge:
    start: int
    drive: str
    vin: float

    @property
    def hold(self):
        """An Ib step at Vin = 0 should leave Io at the peak."""
        return self.drive == "ib" and abs(self.vin) < ZERO_VIN


def drive_edges(sweep):
    """Where the drives step. A run of samples over which one drive changes is one edge."""
    time = sweep.column(sweep.scale)
    columns = {name: sweep.column(name) for name in DRIVES}
    resolution = {name: 1e-4 * max(abs(value) for value in values)
                  for name, values in columns.items()}
    moving = []
    for index in range(1, len(time)):
        changed = [name for name, values in columns.items()
                   if abs(values[index] - values[index - 1]) > resolution[name]]
        if len(changed) > 1:
            raise MeasureError(f"{sweep.path}:{index + 2}: {' and '.join(changed)} step "
                               "together, so the response cannot be told apart")
        moving.append(changed[0] if changed else None)

    edges = []
    for index, drive in enumerate(moving):
        if drive is None or (index and moving[index - 1] == drive):
            continue
        edges.append(Edge(index, drive, columns["vin"][index]))
    if not any(edge.drive in ("ib", "ix") for edge in edges):
        raise MeasureError(f"{sweep.path}: neither Ib nor Ix steps")
    return edges


def check_half_max(sweep, edges, half, tolerance=HALF_MAX_TOLERANCE):
    """Every step of Ib or Ix runs at Vin = 0 or within tolerance of half, and at least
    one runs at half."""
    time = sweep.column(sweep.scale)
    at_half = 0
    for edge in edges:
        if edge.drive == "vin" or abs(edge.vin) < ZERO_VIN:
            continue
        if abs(edge.vin - half) > tolerance:
            raise MeasureError(f"{sweep.path}: {edge.drive} step at "
                               f"{1e3 * time[edge.start]:.3f} ms runs at Vin = "
                               f"{1e3 * edge.vin:.4f} mV, {1e3 * abs(edge.vin - half):.4f} mV "
                               f"from the half-maximum point {1e3 * half:.4f} mV, more than "
                               f"{1e3 * tolerance:g} mV")
        at_half += 1
    if not at_half:
        raise MeasureError(f"{sweep.path}: no step of Ib or Ix runs at the half-maximum "
                           f"point {1e3 * half:.4f} mV")


def step_figures(sweep, shortest=SHORTEST_WINDOW, half=None, tolerance=HALF_MAX_TOLERANCE):
    """Overshoot, settling and, for a hold, the largest excursion, after each step of
    Ib or Ix. A step runs until the next edge of any drive or the end of the run. With
    half given, every step runs at Vin = 0 or at that half-maximum point."""
    time, io = sweep.column(sweep.scale), sweep.column("io")
    edges = drive_edges(sweep)
    if half is not None:
        check_half_max(sweep, edges, half, tolerance)
    ends = [edge.start for edge in edges[1:]] + [len(time) - 1]
    figures = Figures()
    for edge, end in zip(edges, ends):
        if edge.drive == "vin":
            continue
        start = edge.start
        where = f"{sweep.path}: {edge.drive} step at {1e3 * time[start]:.3f} ms"
        if time[end] - time[start] < shortest - TIME_ROUNDING:
            raise MeasureError(f"{where} is followed by only {1e3 * (time[end] - time[start]):.3f}"
                               f" ms, shorter than {1e3 * shortest:g} ms")
        before, final = io[start], io[end]
        if final <= 0:
            raise MeasureError(f"{where}: Io ends at {final:g} A, not positive")
        window = io[start:end + 1]

        # settling: the last sample outside the band
        band = SETTLED * final
        last = max((index for index, value in enumerate(window) if abs(value - final) > band),
                   default=0)
        figures.add("settling_ms", lambda: 1e3 * (time[start + last] - time[start]))

        if edge.hold:
            excursion = max(abs(value - final) for value in window)
            figures.add("glitch_pct", lambda: 100 * excursion / final)
            continue
        change = final - before
        if abs(change) < SMALLEST_STEP * final:
            raise MeasureError(f"{where}: Io moves by {change:g} A, less than "
                               f"{100 * SMALLEST_STEP:g} % of its final {final:g} A")

        # past the final value along the step, or past the start against it
        direction = 1 if change > 0 else -1
        beyond = max(direction * (value - final) for value in window)
        against = max(direction * (before - value) for value in window)
        figures.add("overshoot_pct", lambda: 100 * max(beyond, against, 0.0) / abs(change))
    return figures


# temperature drift of the width

ZERO_CELSIUS = 273.15
PTAT_IB = 20e-9
PTAT_REFERENCE_C = 27.0
PTAT_TEMPS = (-40.0, -10.0, 27.0, 55.0, 85.0)
FEWEST_TEMPS = 5
# how far Ib may sit from its intended value, and the PTAT ratio from its ideal one
IB_TOLERANCE = 1e-3


def intended_ib(temp_c, source, ib=PTAT_IB, reference_c=PTAT_REFERENCE_C):
    if source == "const":
        return ib
    return ib * (temp_c + ZERO_CELSIUS) / (reference_c + ZERO_CELSIUS)


def largest_change_pct(widths, reference):
    """The change of largest size against the reference, signed, in percent."""
    if reference <= 0:
        raise MeasureError(f"the reference width is {reference:g}, not positive")
    changes = [100 * (width / reference - 1) for width in widths]
    return max(changes, key=abs)


def check_temps(temps, reference=PTAT_REFERENCE_C, fewest=FEWEST_TEMPS):
    temps = [float(temp) for temp in temps]
    if len(temps) < fewest:
        raise MeasureError(f"{len(temps)} temperatures, at least {fewest} are needed")
    if any(later <= earlier for earlier, later in zip(temps, temps[1:])):
        raise MeasureError(f"the temperatures {temps} do not rise strictly")
    if reference not in temps:
        raise MeasureError(f"the reference temperature {reference:g} C is not among {temps}")
    return temps


def checked_ib(curve, temp_c, source, tolerance=IB_TOLERANCE):
    """The Ib column of a table, held to the value its source gives at temp_c."""
    values = curve.sweep.column("ib")
    wanted = intended_ib(temp_c, source)
    for value in values:
        if abs(value / wanted - 1) > tolerance:
            raise MeasureError(f"{curve.path}: Ib is {value:.6g} A at {temp_c:g} C, the "
                               f"{source} source gives {wanted:.6g} A")
    return values[0]


def ptat_figures(tables, temps, tolerance=IB_TOLERANCE):
    """Width drift of both sources. tables maps (source, temperature) to a Curve."""
    temps = check_temps(temps)
    low, high = temps[0], temps[-1]
    figures = Figures()

    # a source evaluated once would hold one Ib at every temperature
    ib_low = checked_ib(tables["ptat", low], low, "ptat", tolerance)
    ib_high = checked_ib(tables["ptat", high], high, "ptat", tolerance)
    for temp in temps:
        for source in ("ptat", "const"):
            checked_ib(tables[source, temp], temp, source, tolerance)
    ratio = ib_high / ib_low
    wanted = (high + ZERO_CELSIUS) / (low + ZERO_CELSIUS)
    if abs(ratio / wanted - 1) > tolerance:
        raise MeasureError(f"Ib({high:g} C)/Ib({low:g} C) is {ratio:.5f}, a source "
                           f"proportional to absolute temperature gives {wanted:.5f}")
    figures.add("ib_ratio", lambda: ratio)

    for source, name in (("ptat", "width_drift_pct"), ("const", "width_drift_const_pct")):
        widths = [tables[source, temp].fwhm() for temp in temps]
        reference = widths[temps.index(PTAT_REFERENCE_C)]
        for temp, width in zip(temps, widths):
            label = f"m{-temp:g}" if temp < 0 else f"{temp:g}"
            figures.add(f"width_{source}_{label}_mv", lambda width=width: 1e3 * width)
        figures.add(name, largest_change_pct, widths, reference)
    return figures


# square mode

# the square row counts only where the input pair has left weak inversion
LEAST_IC = 10.0
# the replica unit must carry the pair unit's current at the gate voltage
UNIT_ID_TOLERANCE = 0.02
# Id/gm must be least at a current this far below the gate's. The kit's units reach their
# least Id/gm near 100 pA, 125 times below the 12.5 nA of the bench, where it lies within
# 0.4 % of n VT, and the drain leakage raises it again below.
WEAK_DEPTH = 30.0
Q_ROUNDING = 1e-6


def inversion_coefficient(q):
    """IC from q = n VT gm / Id, by the EKV interpolation gm n VT / Id = 2 / (1 + sqrt(1 + 4 IC))."""
    if not 0 < q <= 1:
        raise MeasureError(f"n VT gm / Id is {q:g}, outside 0 < q <= 1")
    return ((2 / q - 1) ** 2 - 1) / 4


def unit_point(sweep, gate, unit_id, tolerance=UNIT_ID_TOLERANCE):
    """(IC, gm/Id, n VT) of the replica unit at the gate voltage, from its gate sweep."""
    vg, ids, gms = (sweep.column(name) for name in ("vg", "id", "gm"))
    for index, current in enumerate(ids):
        if current <= 0:
            raise MeasureError(f"{sweep.path}:{index + 2}: Id = {current:g} A, not positive")

    # Walk down from the gate voltage. Cold, the drain leakage (about 1 pA at sf, -40 C)
    # floors Id at the bottom of the sweep, where the derivative gm reaches zero or a
    # little below, and the walk ends there.
    top = bisect.bisect_right(vg, gate)
    walked = []
    for index in range(top - 1, -1, -1):
        if gms[index] <= 0:
            break
        walked.append(index)
    if not walked or gms[min(top, len(vg) - 1)] <= 0:
        raise MeasureError(f"{sweep.path}: gm is not positive at the gate voltage {gate:g} V")
    least = min(walked, key=lambda index: ids[index] / gms[index])
    current, gm = value_at(vg, ids, gate), value_at(vg, gms, gate)
    if ids[least] > current / WEAK_DEPTH:
        raise MeasureError(f"{sweep.path}: Id/gm is least at VG = {vg[least]:g} V, where Id "
                           f"is {ids[least]:.3g} A, not {WEAK_DEPTH:g} times below the "
                           f"{current:.3g} A at the gate voltage, so the sweep never reached "
                           "weak inversion")
    n_vt = ids[least] / gms[least]

    if abs(current / unit_id - 1) > tolerance:
        raise MeasureError(f"{sweep.path}: the unit carries {current:.4g} A at VG = {gate:g} V, "
                           f"not the pair unit's {unit_id:.4g} A")
    # the gate's Id/gm can only be the least one to within rounding
    q = n_vt * gm / current
    if q > 1 + Q_ROUNDING:
        raise MeasureError(f"{sweep.path}: Id/gm at the gate voltage is {1 / q:.4g} of the "
                           "least one below it, the sweep is garbled")
    return inversion_coefficient(min(q, 1.0)), gm / current, n_vt


def square_figures(curve, unit, gate, unit_id, ix):
    # the fit module reads this one's curve checks, so it is imported here
    from hohgrid.parabola import fit_parabola

    ic, gm_over_id, n_vt = unit_point(unit, gate, unit_id)
    figures = Figures()
    figures.add("inversion_coefficient", lambda: ic)
    figures.add("gm_over_id", lambda: gm_over_id)
    figures.add("n_vt_mv", lambda: 1e3 * n_vt)
    figures.add("peak_error_pct", peak_error_pct, curve, ix)
    try:
        fit = fit_parabola(curve.x, curve.y)
    except MeasureError as error:
        raise MeasureError(f"{curve.path}: {error}") from error
    name = "fit_error_pct" if ic >= LEAST_IC else "weak_fit_error_pct"
    figures.add(name, lambda: fit.error_pct)
    return figures, ic


# behavioural model against the cell

MODEL_COLUMNS = {"model_error_pct": "fixed", "model_error_kappa_pct": "moving"}


def model_error_pct(sweep, column, ix=IX):
    """Largest |Io(model) - Io(cell)| of one table, over Ix, in percent."""
    cell, model = sweep.column("io"), sweep.column(column)
    if max(cell) <= 0:
        raise MeasureError(f"{sweep.path}: the cell's Io never rises above zero")
    if max(model) <= 0:
        raise MeasureError(f"{sweep.path}: the model's Io ({column}) never rises above zero")
    return 100 * max(abs(a - b) for a, b in zip(model, cell)) / ix


def model_figures(sweeps, ix=IX):
    figures = Figures()
    for name, column in MODEL_COLUMNS.items():
        for sweep in sweeps:
            figures.add(name, model_error_pct, sweep, column, ix)
    return figures


def run_folder(file):
    path = Path(file)
    signoff_dir = os.environ.get("SIGNOFF_DIR")
    if not path.is_absolute() and signoff_dir:
        path = Path(signoff_dir) / path
    return path


def run_offset(args):
    path = run_folder(args.file)
    if args.a == args.b:
        raise MeasureError(f"--a and --b both name {args.a!r}")

    sweep = read_wrdata(path)
    if sweep.scale != args.vin:
        raise MeasureError(f"{path}:1: the sweep scale is {sweep.scale!r}, expected {args.vin!r}")
    vin, ida, idb = (sweep.column(name) for name in (args.vin, args.a, args.b))
    try:
        value = offset(vin, ida, idb)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from error

    # round away a negative zero, which would print as -0.0000
    print(f"offset_mv = {round(value, 4) + 0.0:.4f}")


def run_centre(args):
    """centre_<name>_mv for each table, named after its file."""
    lines = []
    for file in args.files:
        path = run_folder(file)
        sweep = read_wrdata(path)
        if sweep.scale != args.vin:
            raise MeasureError(f"{path}:1: the sweep scale is {sweep.scale!r}, "
                               f"expected {args.vin!r}")
        try:
            value = 1e3 * centre(sweep.column(args.vin), sweep.column(args.io))
        except MeasureError as error:
            raise MeasureError(f"{path}: {error}") from error
        lines.append(f"centre_{path.stem}_mv = {round(value, 4) + 0.0:.4f}")

    # print only when every table was read, so a bad one leaves no figure at all
    print("\n".join(lines))


def report(figures):
    """Print the figures, note on stderr each one that was left out, and count those."""
    lines = [line for group in figures for line in group.lines()]
    if lines:
        print("\n".join(lines))
    notes = [note for group in figures for note in group.notes()]
    for note in notes:
        print(f"measure: {note}", file=sys.stderr)
    return len(notes)


def read_group(group, settings, args):
    return [read_curve(run_folder(f"{group}_{setting}.txt"), args.vin, args.io)
            for setting in settings]


def run_dc(args):
    # read every table before measuring, so a bad one leaves no figure at all
    stray = sorted(set(args.without_middle) - set(args.groups))
    if stray:
        raise MeasureError(f"--without-middle names groups that are not measured: {stray}")
    groups = []
    for group in args.groups:
        if group in args.without_middle:
            wide, narrow = read_group(group, ("wide", "narrow"), args)
            middle = None
        else:
            wide, middle, narrow = read_group(group, SETTINGS, args)

        # a narrow table without the supply column is refused here, not left out later
        narrow.sweep.column("supply")
        groups.append((wide, middle, narrow))
    compliance = [read_curve(run_folder(file), args.vin, args.io) for file in args.compliance]

    figures = []
    for wide, middle, narrow in groups:
        group = dc_figures(wide, middle, narrow, args.ix)
        group.add("supply_na", supply_na, narrow)
        figures.append(group)
    held = Figures()
    for curve in compliance:
        held.add("compliance_error_pct", peak_error_pct, curve, args.ix)
    figures.append(held)
    return report(figures)


def run_mc(args):
    wide, narrow = read_group(args.group, ("wide", "narrow"), args)
    return report([mc_figures(wide, narrow, args.ix)])


def run_step(args):
    sweep = read_wrdata(run_folder(args.file))
    if sweep.scale != "time":
        raise MeasureError(f"{sweep.path}:1: the scale is {sweep.scale!r}, expected 'time'")
    half = None
    if args.half_max:
        half = read_curve(run_folder(args.half_max)).half_max("right")
    figures = step_figures(sweep, args.shortest * 1e-3, half)
    if half is not None:
        figures.add("half_max_mv", lambda: 1e3 * half)
    return report([figures])


def run_ptat(args):
    # read every table before measuring, so a bad one leaves no figure at all
    tables = {}
    for temp in args.temps:
        for source in ("ptat", "const"):
            name = f"{source}_{temp:g}.txt"
            tables[source, temp] = read_curve(run_folder(name), args.vin, args.io)
    return report([ptat_figures(tables, args.temps)])


def run_square(args):
    curve = read_curve(run_folder(args.file), args.vin, args.io)
    unit = read_wrdata(run_folder(args.unit))
    figures, ic = square_figures(curve, unit, args.gate, args.unit_id, args.ix)
    if ic < LEAST_IC:
        print(f"measure square: fit_error_pct not printed, the input pair's inversion "
              f"coefficient is {ic:.3g}, below {LEAST_IC:g}", file=sys.stderr)
    return report([figures])


def run_model(args):
    sweeps = [read_wrdata(run_folder(file)) for file in args.files]
    for sweep in sweeps:
        for column in ("io", *MODEL_COLUMNS.values()):
            sweep.column(column)
    return report([model_figures(sweeps, args.ix)])


def current(text):
    value = float(text)
    if not math.isfinite(value) or value <= 0:
        raise argparse.ArgumentTypeError(f"{text!r} is not a positive current")
    return value


def cell_options(command):
    command.add_argument("--vin", default="vin", help="differential input (default vin)")
    command.add_argument("--io", default="io", help="output current (default io)")
    command.add_argument("--ix", default=IX, type=current, help="Ix in A (default 10e-9)")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m hohgrid.measure", allow_abbrev=False)
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser(
        "offset", allow_abbrev=False,
        help="input offset of a pair from a dc sweep of its two drain currents")
    command.add_argument("file", help="wrdata table, relative to $SIGNOFF_DIR when that is set")
    command.add_argument("--vin", default="v-sweep", help="sweep scale (default v-sweep)")
    command.add_argument("--a", default="i(vda)", help="drain current of side A (default i(vda))")
    command.add_argument("--b", default="i(vdb)", help="drain current of side B (default i(vdb))")

    command = commands.add_parser(
        "centre", allow_abbrev=False,
        help="midpoint of the half-maximum crossings of each Io sweep, in mV")
    command.add_argument("files", nargs="+", help="wrdata tables, relative to $SIGNOFF_DIR")
    command.add_argument("--vin", default="v-sweep", help="sweep scale (default v-sweep)")
    command.add_argument("--io", default="io", help="output current (default io)")

    command = commands.add_parser(
        "dc", allow_abbrev=False,
        help="peak, width ratio, peak change, tails and supply of the similarity cell, "
             "from its wide, middle and narrow sweeps")
    command.add_argument("groups", nargs="+", metavar="GROUP",
                         help="reads GROUP_wide.txt, GROUP_middle.txt and GROUP_narrow.txt, "
                              "relative to $SIGNOFF_DIR")
    command.add_argument("--without-middle", nargs="+", default=[], metavar="GROUP",
                         help="groups run at the widest and narrowest settings only")
    command.add_argument("--compliance", nargs="+", default=[], metavar="FILE",
                         help="tables run with IOUT held at another voltage")
    cell_options(command)

    command = commands.add_parser(
        "mc", allow_abbrev=False,
        help="centre offsets, peak, peak change and width ratio of one mismatch sample "
             "of the similarity cell")
    command.add_argument("group", metavar="GROUP",
                         help="reads GROUP_wide.txt and GROUP_narrow.txt, "
                              "relative to $SIGNOFF_DIR")
    cell_options(command)

    command = commands.add_parser(
        "step", allow_abbrev=False,
        help="overshoot and settling of Io after each step of Ib or Ix of the similarity cell")
    command.add_argument("file", help="wrdata table of time, io, ib, ix and vin, relative to "
                                      "$SIGNOFF_DIR")
    command.add_argument("--shortest", default=SHORTEST_WINDOW * 1e3, type=float,
                         help="shortest time after a step in ms, so that lasting ringing "
                              f"shows (default {SHORTEST_WINDOW * 1e3:g})")
    command.add_argument("--half-max", metavar="FILE",
                         help="wrdata table of vin and io from the dc sweep that found the "
                              "half-maximum point; every step must then run at Vin = 0 or "
                              f"within {HALF_MAX_TOLERANCE * 1e3:g} mV of the point above "
                              "the peak")

    command = commands.add_parser(
        "ptat", allow_abbrev=False,
        help="half-maximum width of the similarity cell against temperature, with Ib "
             "proportional to absolute temperature and with Ib constant")
    command.add_argument("--temps", nargs="+", type=float, default=list(PTAT_TEMPS),
                         metavar="C",
                         help="reads ptat_C.txt and const_C.txt for each, relative to "
                              "$SIGNOFF_DIR (default -40 -10 27 55 85)")
    command.add_argument("--vin", default="vin", help="differential input (default vin)")
    command.add_argument("--io", default="io", help="output current (default io)")

    command = commands.add_parser(
        "square", allow_abbrev=False,
        help="error of the similarity cell's curve against its best-fit parabola, and the "
             "input pair's inversion coefficient at Vin = 0")
    command.add_argument("file", help="wrdata table of vin and io, relative to $SIGNOFF_DIR")
    command.add_argument("--unit", required=True, metavar="FILE",
                         help="wrdata table of vg, id and gm of one pair unit with its gate "
                              "swept, relative to $SIGNOFF_DIR")
    command.add_argument("--gate", default=0.65, type=float,
                         help="gate voltage of the pair at Vin = 0 (default 0.65)")
    command.add_argument("--unit-id", required=True, type=current,
                         help="current of one pair unit at Vin = 0, in A")
    cell_options(command)

    command = commands.add_parser(
        "model", allow_abbrev=False,
        help="largest difference of the behavioural model's Io to the cell's, over Ix")
    command.add_argument("files", nargs="+", help="wrdata tables of vin, io (the cell), fixed "
                                                  "and moving (the model with kappa fixed "
                                                  "and moving with temperature), relative to "
                                                  "$SIGNOFF_DIR")
    command.add_argument("--ix", default=IX, type=current, help="Ix in A (default 10e-9)")

    # argparse has printed its message by the time it exits
    try:
        args = parser.parse_args(argv)
    except SystemExit as stop:
        return stop.code

    try:
        runs = {"offset": run_offset, "centre": run_centre, "dc": run_dc, "mc": run_mc,
                "step": run_step, "ptat": run_ptat, "square": run_square,
                "model": run_model}
        left_out = runs[args.command](args)
    except MeasureError as error:
        print(f"measure {args.command}: {error}", file=sys.stderr)
        return 1

    # a figure that could not be measured fails the run, so it never drops out of a row unseen
    if left_out:
        print(f"measure {args.command}: {left_out} figures left out", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
