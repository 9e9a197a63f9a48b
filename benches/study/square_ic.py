"""Inversion coefficient of the square bench's replica unit against a unit of the cell's own
input pair, on the schematic at tt, 27 C, 1.2 V.

    .venv/bin/python benches/study/square_ic.py
"""

import sys

from hohgrid.measure import MeasureError, inversion_coefficient, read_wrdata, unit_point
from hohgrid.sizing.netlist import VARIANTS, load
from hohgrid.sizing.simulate import ROOT, SimulationError, header, run

OUT = ROOT / "build" / "study" / "square_ic"
IB = 100e-9
IX = 25e-9
UNIT = "@m.xdut.xmi1_1.msky130_fd_pr__nfet_01v8_lvt"


def deck(cell, netlist):
    bench = (ROOT / "benches" / "square.sp").read_text().splitlines()
    replica = bench[bench.index(next(line for line in bench if line.startswith("Xbias"))):
                    bench.index(".control")]
    return header(cell, netlist, "tt", 27, 1.2, IB, IX) + "\n".join(replica) + f"""
.control
set wr_singlescale
set wr_vecnames
op
let gm = {UNIT}[gm]
let id = {UNIT}[id]
echo "pair_gm = $&gm"
echo "pair_id = $&id"
let vs = v(sbias)
alter vsource dc = $&vs
dc vgate 0.2 0.7 2m
let vg = v(gunit)
let id = i(vunit)
let gm = deriv(id)
wrdata unit.txt vg id gm
.endc
.end
"""


def main():
    cell = load(VARIANTS["B"])
    netlist = ROOT / "netlist" / f"{cell.cell}.spice"
    try:
        figures = run(deck(cell, netlist), OUT, ["pair_gm", "pair_id"])
        replica, gm_over_id, n_vt = unit_point(read_wrdata(OUT / "unit.txt"), 0.65, IB / 8)
        pair = inversion_coefficient(min(n_vt * figures["pair_gm"] / figures["pair_id"], 1.0))
    except (SimulationError, MeasureError) as error:
        print(f"square_ic.py: {error}", file=sys.stderr)
        return 1
    print(f"pair unit MI1_1: Id {figures['pair_id'] * 1e9:.3f} nA, gm/Id "
          f"{figures['pair_gm'] / figures['pair_id']:.3f} /V, IC {pair:.4f}")
    print(f"replica unit: gm/Id {gm_over_id:.3f} /V, n VT {n_vt * 1e3:.3f} mV, IC {replica:.4f}")
    print(f"replica over pair: {replica / pair:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
