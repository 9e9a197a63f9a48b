"""The sizing netlists over corners, temperatures and supplies: peak, widths and tails.

A study outside CI. Each point runs the Vin sweep at the three Ib settings and
prints one line of figures. The signed-off dc bench of the cell is not this.
"""

import argparse
import itertools
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass

from hohgrid import measure
from hohgrid.sizing import operating
from hohgrid.sizing.simulate import variant_files

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
TEMPERATURES = (-40, 27, 85)
SUPPLIES = (1.08, 1.2, 1.32)
SETTINGS = (1.25, 2, 4)


@dataclass(frozen=True)
class Point:
    corner: str
    temp_c: float
    vdd: float
    peaks: dict       # m: peak / Ix
    widths_mv: dict   # m: full width at half maximum
    tails: dict       # m: (Io at -200 mV, Io at +200 mV) over the peak

    @property
    def width_ratio(self):
        return measure.width_ratio(self.widths_mv[1.25], self.widths_mv[4])

    @property
    def peak_change_pct(self):
        return 100 * (self.peaks[4] / self.peaks[1.25] - 1)

    def __str__(self):
        settings = " | ".join(
            f"m={m}: peak {self.peaks[m]:.3f} width {self.widths_mv[m]:.1f} "
            f"tails {100 * self.tails[m][0]:.1f},{100 * self.tails[m][1]:.1f}" for m in SETTINGS)
        return (f"{self.corner} {self.temp_c:g} C {self.vdd:g} V: {settings} | "
                f"ratio {self.width_ratio:.2f} change {self.peak_change_pct:.2f}")


def summarise(corner, temp_c, vdd, curves):
    """curves: m -> (vin, io) sweeps. Returns the Point of figures."""
    peaks, widths, tails = {}, {}, {}
    for m in SETTINGS:
        vin, io = curves[m]
        _, top = measure.peak(vin, io)
        peaks[m] = top / operating.IX
        widths[m] = 1e3 * measure.fwhm(vin, io)
        tails[m] = (io[0] / top, io[-1] / top)
    return Point(corner, temp_c, vdd, peaks, widths, tails)


def extremes(points):
    """The least and greatest of each figure over all points."""
    if not points:
        raise ValueError("no points to take extremes of")
    figures = {
        "peak / Ix": [value for p in points for value in p.peaks.values()],
        "width ratio": [p.width_ratio for p in points],
        "peak change (%)": [p.peak_change_pct for p in points],
        "largest tail (%)": [100 * max(max(t) for t in p.tails.values()) for p in points],
    }
    return {name: (min(values), max(values)) for name, values in figures.items()}


def run_point(variant, corner, temp_c, vdd):
    cell, netlist = variant_files(variant)
    curves = {m: operating.io_sweep(cell, netlist, corner, temp_c, vdd, m) for m in SETTINGS}
    return summarise(corner, temp_c, vdd, curves)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m hohgrid.sizing.corners")
    parser.add_argument("--variant", default="B", choices=["A", "B"])
    parser.add_argument("--corner", choices=PROCESSES)
    parser.add_argument("--temp", type=float)
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--workers", type=int, default=1)
    args = parser.parse_args(argv)
    points = itertools.product(
        [args.corner] if args.corner else PROCESSES,
        [args.temp] if args.temp is not None else TEMPERATURES,
        [args.vdd] if args.vdd else SUPPLIES)
    jobs = [(args.variant, *point) for point in points]
    with ProcessPoolExecutor(max_workers=args.workers) as pool:
        results = list(pool.map(run_point, *zip(*jobs)))
    for point in results:
        print(point)
    for name, (low, high) in extremes(results).items():
        print(f"{name}: {low:.3f} to {high:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
