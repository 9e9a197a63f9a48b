"""Largest Ib at m = 4 that keeps every device of the schematic cell in saturation at Vin = 0,
at the square row's corners (five processes, -40, 27 and 85 C, 1.2 V).

    .venv/bin/python benches/study/square_currents.py [--jobs 2]
"""

import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor

from hohgrid.sizing.netlist import VARIANTS, load
from hohgrid.sizing.simulate import ROOT, SimulationError, header, run

OUT = ROOT / "build" / "study" / "square_currents"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
TEMPS = (-40, 27, 85)
VDD = 1.2
M = 4
IB = (40e-9, 100e-9, 125e-9, 150e-9, 175e-9, 200e-9, 300e-9, 400e-9, 500e-9, 600e-9, 800e-9, 1e-6, 1.5e-6, 2e-6)
MODEL = {"nfet_01v8_lvt": "msky130_fd_pr__nfet_01v8_lvt",
         "pfet_01v8_lvt": "msky130_fd_pr__pfet_01v8_lvt"}
# Left out by design: MR and MRZ are resistors (MRZ, in series with CC, carries no dc
# current), and the lower devices of the correlator stacks (MC2, MC4) work in triode. MLB
# and MLX sink the PREF replica from NLL, whose voltage the loop sets near 40 mV, below
# their VDSAT at the cell's own currents too, and the loop takes up their error.
TRIODE = ("XMR_", "XMRZ_", "XMC2_", "XMC4_", "XMLB_", "XMLX_")
DEVICE = re.compile(r"^(X\S+) (?:\S+ ){4}sky130_fd_pr__(\w+)", re.MULTILINE)


def devices(text):
    """Every transistor that must be saturated: no dummies, no MR, and only the top unit
    of a series stack, whose lower units sit in triode."""
    found = []
    names = {name for name, _ in DEVICE.findall(text)}
    for name, model in DEVICE.findall(text):
        if model not in MODEL or name.startswith("XDUM") or name.startswith(TRIODE):
            continue
        stack = re.fullmatch(r"(.*_s)(\d+)", name)
        if stack and f"{stack[1]}{int(stack[2]) + 1}" in names:
            continue
        found.append((name.lower(), MODEL[model]))
    return found


def deck(cell, netlist, units, process, temp_c):
    lines = [".control"]
    for index, ib in enumerate(IB):
        lines += [f"alter iib dc = {ib:g}", f"alter iix dc = {ib / M:g}", "op"]
        for name, model in units:
            probe = f"@m.xdut.{name}.{model}"
            lines += [f"let margin = abs({probe}[vds]) - abs({probe}[vdsat])",
                      f'echo "margin_{index}_{name} = $&margin"']
    lines += [".endc", ".end", ""]
    return header(cell, netlist, process, temp_c, VDD, IB[0], IB[0] / M) + "\n".join(lines)


def point(cell, netlist, units, process, temp_c):
    folder = OUT / f"{process}_{temp_c}"
    figures = run(deck(cell, netlist, units, process, temp_c), folder)
    rows = []
    for index, ib in enumerate(IB):
        margins = {name: figures[f"margin_{index}_{name}"] for name, _ in units}
        worst = min(margins, key=margins.get)
        rows.append((ib, worst, margins[worst]))
    return process, temp_c, rows


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)

    cell = load(VARIANTS["B"])
    netlist = ROOT / "netlist" / f"{cell.cell}.spice"
    units = devices(netlist.read_text())
    points = [(process, temp) for process in PROCESSES for temp in TEMPS]
    try:
        with ThreadPoolExecutor(args.jobs) as pool:
            results = list(pool.map(lambda p: point(cell, netlist, units, *p), points))
    except SimulationError as error:
        print(f"square_currents.py: {error}", file=sys.stderr)
        return 1

    print(f"{len(units)} devices judged; least margin |VDS| - |VDSAT| in mV, at Vin = 0, m = {M}")
    print("| Ib (nA) | " + " | ".join(f"{p} {t}" for p, t in points) + " |")
    print("|---" * (len(points) + 1) + "|")
    largest = None
    for index, ib in enumerate(IB):
        cells = [rows[index] for _, _, rows in results]
        print(f"| {ib * 1e9:g} | " + " | ".join(f"{1e3 * margin:.0f} {worst[1:].split('_')[0]}"
                                               for _, worst, margin in cells) + " |")
        if all(margin > 0 for _, _, margin in cells):
            largest = ib
    print(f"largest Ib with every device saturated at every point: "
          f"{'none' if largest is None else f'{largest * 1e9:g} nA'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
