"""Stand-in for LVS on cells that hold no device (taps and guard rings).

signoff's lvs refuses a schematic without a device, so for these cells we
check what LVS would: the drawn conductors form exactly one net, that net
carries the one port label, and no gate is drawn.
"""

import argparse
import sys
from pathlib import Path

import klayout.db as kdb

from hohgrid.tech.sky130 import LAYERS

CONDUCTORS = ["nwell", "tap", "diff", "poly", "licon1", "li1", "mcon", "met1", "via", "met2"]
STACK = [("nwell", "tap"), ("tap", "licon1"), ("diff", "licon1"), ("poly", "licon1"),
         ("licon1", "li1"), ("li1", "mcon"), ("mcon", "met1"), ("met1", "via"), ("via", "met2")]


class CheckError(Exception):
    pass


def check(gds, cellname, port):
    path = Path(gds)
    if not path.is_file():
        raise CheckError(f"{gds}: no such file")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{gds}: unreadable GDS ({error})") from error
    cell = layout.cell(cellname)
    if cell is None:
        raise CheckError(f"{gds}: no cell {cellname}")

    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, cell, []))
    layers = {}
    for name in CONDUCTORS:
        layers[name] = l2n.make_layer(layout.layer(*LAYERS[(name, "drawing")]), name)
        l2n.connect(layers[name])
    for lower, upper in STACK:
        l2n.connect(layers[lower], layers[upper])
    for name in ("li1", "met1", "met2"):
        text = l2n.make_text_layer(layout.layer(*LAYERS[(name, "label")]), f"{name}_label")
        l2n.connect(layers[name], text)

    poly = kdb.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[("poly", "drawing")])))
    diff = kdb.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[("diff", "drawing")])))
    if not (poly & diff).is_empty():
        raise CheckError(f"{cellname}: a gate is drawn in a cell that should hold none")

    l2n.extract_netlist()
    circuit = l2n.netlist().circuit_by_name(cellname)
    nets = [net for net in circuit.each_net()] if circuit else []
    if len(nets) != 1:
        names = sorted(net.expanded_name() for net in nets)
        raise CheckError(f"{cellname}: {len(nets)} nets drawn ({', '.join(names)}), expected one")
    if nets[0].name != port:
        raise CheckError(f"{cellname}: the net is labelled {nets[0].name!r}, expected {port!r}")
    return nets[0].name


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m hohgrid.checks.single_net")
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("port")
    args = parser.parse_args(argv)
    try:
        check(args.gds, args.cell, args.port)
    except CheckError as error:
        print(f"FAIL {error}")
        return 1
    print(f"PASS {args.cell}: one net, labelled {args.port}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
