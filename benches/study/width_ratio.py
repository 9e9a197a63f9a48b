"""Where the width ratio of variant B is lost: the cell, an ideal correlator on its
folded currents, and an ideal fold of its pair currents.

    .venv/bin/python benches/study/width_ratio.py sf -40 1.08
"""

import sys

import numpy as np

from hohgrid.measure import fwhm, read_wrdata
from hohgrid.sizing.operating import IB, IX
from hohgrid.sizing.simulate import ROOT, header, probe, run, variant_files

SETTINGS = (1.25, 4)


def curves(corner, temp_c, vdd, m):
    cell, netlist = variant_files("B")
    names = {"il": probe(cell, "M3"), "ir": probe(cell, "M4"),
             "i1": probe(cell, "MI1"), "i2": probe(cell, "MI2")}
    folder = ROOT / "build" / "study" / "width_ratio" / f"{corner}_{temp_c:g}_{vdd:g}_m{m}"
    lets = "\n".join(f"let {name} = {vector}" for name, vector in names.items())
    deck = header(cell, netlist, corner, temp_c, vdd, IB[m]) + f"""
.control
save all {' '.join(names.values())}
dc vin -0.2 0.2 0.001
let io = -i(vout)
{lets}
set wr_singlescale
set wr_vecnames
wrdata curves.txt io il ir i1 i2
echo "done = 1"
.endc
.end
"""
    run(deck, folder, ["done"])
    table = read_wrdata(folder / "curves.txt")
    return {name: np.array(table.column(name)) for name in table.names}


def widths(corner, temp_c, vdd, m):
    c = curves(corner, temp_c, vdd, m)
    vin, il, ir = c["v-sweep"], c["il"], c["ir"]

    # the correlator made ideal, then the fold too, from one unit of each input device
    both = (il > 0) & (ir > 0)
    correlator = np.where(both, 4 * il * ir / np.where(both, il + ir, 1), 0)
    split = (c["i1"] - c["i2"]) / (c["i1"] + c["i2"])
    fold = np.clip(IX * (1 - (m * split) ** 2), 0, None)
    return [fwhm(vin, curve) for curve in (c["io"], correlator, fold)]


def main(argv):
    corner, temp_c, vdd = argv[0], float(argv[1]), float(argv[2])
    found = {m: widths(corner, temp_c, vdd, m) for m in SETTINGS}
    for index, name in enumerate(("cell", "ideal correlator", "ideal fold")):
        wide, narrow = found[1.25][index], found[4][index]
        print(f"{name}: widths {1e3 * wide:.1f} mV and {1e3 * narrow:.1f} mV, "
              f"ratio {wide / narrow:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
