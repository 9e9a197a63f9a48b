"""Width drift of the ptat bench against the relation, with kappa from the operating point at
each temperature (schematic of variant B, tt, 1.2 V, Ib proportional to absolute temperature).

    .venv/bin/python benches/study/ptat_relation.py [FOLDER]

FOLDER holds the bench's ptat_<C>.txt tables (default: the sign-off's run at tt, 1.2 V).
"""

import argparse
import sys
from pathlib import Path

from hohgrid.measure import (PTAT_REFERENCE_C, PTAT_TEMPS, MeasureError, intended_ib,
                             read_curve)
from hohgrid.sizing.kappa import kappa_from_op, operating_point
from hohgrid.sizing.netlist import VARIANTS, load
from hohgrid.sizing.relation import fwhm
from hohgrid.sizing.simulate import ROOT, SimulationError

IX = 10e-9
FOLDER = ROOT / "build" / "signoff" / "similarity" / "spec" / "ptat" / "tt_vdd_1.2"
# The bench and the relation differ by 3.3 percentage points at -40 C, and by 27.5 when the
# relation holds VT at its 27 C value (first run of this study), so the tolerance lies
# between twice the one and half the other.
TOLERANCE_PCT = 8.0


def changes(widths, temps, reference=PTAT_REFERENCE_C):
    """Width change against the reference temperature, in percent, for each temperature."""
    if len(widths) != len(temps):
        raise ValueError(f"{len(widths)} widths for {len(temps)} temperatures")
    if reference not in temps:
        raise ValueError(f"the reference {reference:g} C is not among {list(temps)}")
    base = widths[list(temps).index(reference)]
    if base <= 0:
        raise ValueError(f"the width at {reference:g} C is {base:g}, not positive")
    return [100 * (width / base - 1) for width in widths]


def compare(bench, relation, temps, tolerance=TOLERANCE_PCT):
    """(largest difference of the two change lists in percentage points, its temperature,
    within tolerance)."""
    first, second = changes(bench, temps), changes(relation, temps)
    gaps = [abs(a - b) for a, b in zip(first, second)]
    worst = max(range(len(gaps)), key=gaps.__getitem__)
    return gaps[worst], temps[worst], gaps[worst] <= tolerance


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", nargs="?", type=Path, default=FOLDER)
    args = parser.parse_args(argv)

    cell = load(VARIANTS["B"])
    netlist = ROOT / "netlist" / f"{cell.cell}.spice"
    temps = list(PTAT_TEMPS)
    try:
        bench = [read_curve(args.folder / f"ptat_{temp:g}.txt").fwhm() for temp in temps]
        kappas = []
        for temp in temps:
            point = operating_point(cell, netlist, "tt", temp, 1.2, intended_ib(temp, "ptat"))
            kappas.append(kappa_from_op(point, temp))
    except (MeasureError, SimulationError) as error:
        print(f"ptat_relation.py: {error}", file=sys.stderr)
        return 1
    relation = [fwhm(intended_ib(temp, "ptat") / IX, kappa, temp)
                for temp, kappa in zip(temps, kappas)]
    stuck = [fwhm(intended_ib(temp, "ptat") / IX, kappa, PTAT_REFERENCE_C)
             for temp, kappa in zip(temps, kappas)]

    print("| T (C) | Ib (nA) | kappa | bench width (mV) | relation width (mV) | bench change | "
          "relation change |")
    print("|---|---|---|---|---|---|---|")
    for row in zip(temps, kappas, bench, relation, changes(bench, temps),
                   changes(relation, temps)):
        temp, kappa, measured, worked, first, second = row
        print(f"| {temp:g} | {intended_ib(temp, 'ptat') * 1e9:.2f} | {kappa:.4f} | "
              f"{measured * 1e3:.3f} | {worked * 1e3:.3f} | {first:+.2f} % | {second:+.2f} % |")
    gap, where, inside = compare(bench, relation, temps)
    print(f"largest difference {gap:.2f} percentage points at {where:g} C, tolerance "
          f"{TOLERANCE_PCT:g}: {'agrees' if inside else 'DIFFERS'}")
    held, held_where, caught = compare(bench, stuck, temps)
    print(f"with VT held at {PTAT_REFERENCE_C:g} C: {held:.2f} percentage points at "
          f"{held_where:g} C: {'agrees, so the comparison would not catch it' if caught else 'caught'}")
    window = 2 * gap <= TOLERANCE_PCT <= held / 2
    if not window:
        print(f"the tolerance {TOLERANCE_PCT:g} lies outside {2 * gap:.2f} to {held / 2:.2f}")
    return 0 if inside and not caught and window else 1


if __name__ == "__main__":
    sys.exit(main())
