"""Kappa of the input devices: from the operating point, and from a log-slope sweep."""

import argparse
import sys

from hohgrid.sizing.relation import checked_kappa, thermal_voltage
from hohgrid.sizing.simulate import (ROOT, SimulationError, header, library, probe, run,
                                     variant_files)
from hohgrid.tech.sky130 import FLAVOURS

TOLERANCE = 0.03
STEP_V = 0.001


def operating_point(cell, netlist, corner="tt", temp_c=27, vdd=1.2, ib=20e-9):
    """gm, Id and terminal voltages of unit 1 of MI1 at Vin = 0."""
    folder = ROOT / "build" / "sizing" / "kappa" / f"{cell.cell}_op_{corner}_{temp_c}"
    gm, current = probe(cell, "MI1", quantity="gm"), probe(cell, "MI1", quantity="id")
    deck = header(cell, netlist, corner, temp_c, vdd, ib) + f"""
.control
op
let gm = {gm}
let id = {current}
echo "gm = $&gm"
echo "id = $&id"
echo "vg = $&v(inp)"
echo "vs = $&v(xdut.tail)"
echo "vd = $&v(xdut.da)"
.endc
.end
"""
    return run(deck, folder, ["gm", "id", "vg", "vs", "vd"])


def kappa_from_op(point, temp_c):
    if point["id"] <= 0:
        raise SimulationError(f"MI1 carries {point['id']} A, no current to take kappa from")
    return point["gm"] * thermal_voltage(temp_c) / point["id"]


def kappa_from_slope(cell, point, corner="tt", temp_c=27):
    """VT d ln(Id)/dVG of one MI1 unit alone, held at the cell's terminal voltages."""
    device = cell.device("MI1")
    model = FLAVOURS[device.model]["model"]
    folder = ROOT / "build" / "sizing" / "kappa" / f"{cell.cell}_slope_{corner}_{temp_c}"
    low, high = point["vg"] - 20 * STEP_V, point["vg"] + 20 * STEP_V
    deck = f"""* one MI1 unit, gate swept about its operating point
.lib {library()} {corner}
.temp {temp_c}
.option num_threads=1
Vd d 0 {point['vd']}
Vs s 0 {point['vs']}
Vg g 0 {point['vg']}
Xunit d g s 0 {model} W={device.w:g} L={device.l:g}
.control
dc vg {low} {high} {STEP_V}
let lnid = ln(abs(i(vd)))
let slope = deriv(lnid)
meas dc at_op find slope at={point['vg']}
echo "slope = $&at_op"
.endc
.end
"""
    slope = run(deck, folder, ["slope"])["slope"]
    return slope * thermal_voltage(temp_c)


def agree(first, second, tolerance=TOLERANCE):
    """True when two kappa figures differ by less than tolerance of the larger."""
    first, second = checked_kappa(first), checked_kappa(second)
    return abs(first - second) / max(first, second) < tolerance


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m hohgrid.sizing.kappa")
    parser.add_argument("--variant", default="A", choices=["A", "B"])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", default=27, type=float)
    args = parser.parse_args(argv)
    cell, netlist = variant_files(args.variant)
    point = operating_point(cell, netlist, args.corner, args.temp)
    op = kappa_from_op(point, args.temp)
    slope = kappa_from_slope(cell, point, args.corner, args.temp)
    verdict = "agree" if agree(op, slope) else "DISAGREE"
    print(f"kappa_op = {op:.4f}")
    print(f"kappa_slope = {slope:.4f}")
    print(f"{verdict} within {TOLERANCE:.0%}")
    return 0 if verdict == "agree" else 1


if __name__ == "__main__":
    sys.exit(main())
