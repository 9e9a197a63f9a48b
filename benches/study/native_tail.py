"""Tail mirror of variant B as native devices against the lvt ones, cold, at INN 0.46 V.

    .venv/bin/python benches/study/native_tail.py
"""

import re
import sys

from hohgrid.sizing.netlist import VARIANTS, load
from hohgrid.sizing.operating import IB
from hohgrid.sizing.simulate import ROOT, SimulationError, header, run

OUT = ROOT / "build" / "study" / "native_tail"
MIRROR = ("MBD", "MT", "MBH", "MLB")
NATIVE = "nfet_03v3_nvt"
# the native bins end at L = 0.908 um
NATIVE_L = 0.9
CORNERS = ("tt", "ss", "sf", "fs", "ff")
TEMP_C = -40
VDD = 1.08
INN = 0.46
# Vin = 0, and INP 200 mV under INN, where the tail node is lowest
INPUTS = {"centre": 0, "low": -0.2}


def native(text):
    """The netlist with the tail mirror's units as native devices."""
    pattern = rf"^(X(?:{'|'.join(MIRROR)})_\d+ .*?)nfet_01v8_lvt(.*?) L=8$"
    edited, count = re.subn(pattern, rf"\g<1>{NATIVE}\g<2> L={NATIVE_L}", text,
                            flags=re.MULTILINE)
    expected = len(re.findall(rf"^X(?:{'|'.join(MIRROR)})_\d+ ", text, flags=re.MULTILINE))
    if count != expected or not count:
        raise SystemExit(f"native_tail.py: changed {count} of the {expected} tail mirror "
                         "units, expected every one")
    return edited


def deck(cell, netlist, model, corner):
    unit = f"msky130_fd_pr__{model}"
    current = " + ".join(f"abs(@m.xdut.x{{}}_{index}.{unit}[id])" for index in (1, 2))
    lines = [".control"]
    for m, tag in ((1.25, "wide"), (4, "narrow")):
        for place, vin in INPUTS.items():
            name = f"{tag}_{place}"
            lines += [f"alter iib dc = {IB[m]:g}", f"alter vin dc = {vin}", "op",
                      "let tail = v(xdut.tail)",
                      f"let vdsat = @m.xdut.xmt_1.{unit}[vdsat]",
                      f"let mt = {current.format('mt', 'mt')}",
                      f"let mbd = {current.format('mbd', 'mbd')}",
                      f'echo "tail_{name} = $&tail"', f'echo "vdsat_{name} = $&vdsat"',
                      f'echo "mt_{name} = $&mt"', f'echo "mbd_{name} = $&mbd"',
                      f'echo "ib_{name} = $&v(ib)"']
    lines += [".endc", ".end", ""]
    return header(cell, netlist, corner, TEMP_C, VDD, IB[1.25], inn=INN) + "\n".join(lines)


def main():
    cell = load(VARIANTS["B"])
    source = (ROOT / "netlist" / f"{cell.cell}.spice").read_text()
    OUT.mkdir(parents=True, exist_ok=True)
    netlists = {"nfet_01v8_lvt": OUT / "lvt.spice", NATIVE: OUT / "nvt.spice"}
    netlists["nfet_01v8_lvt"].write_text(source)
    netlists[NATIVE].write_text(native(source))

    print(f"INN {INN} V, {TEMP_C} C, {VDD} V: the tail's VDS over its VDsat, and I(MT) over "
          "I(MBD), at Vin = 0 and at INP 200 mV under INN")
    print(f"{'model':14} {'corner':6} {'m':>5} {'V(IB)':>7} {'VDsat 0':>10} {'VDS-VDsat 0':>12} "
          f"{'VDS-VDsat low':>14} {'ratio 0':>8} {'ratio low':>10}")
    failed = False
    for model, netlist in netlists.items():
        for corner in CORNERS:
            names = [f"{quantity}_{tag}_{place}" for tag in ("wide", "narrow")
                     for place in INPUTS for quantity in ("tail", "vdsat", "mt", "mbd", "ib")]
            try:
                figures = run(deck(cell, netlist, model, corner),
                              OUT / f"{netlist.stem}_{corner}", names)
            except SimulationError as error:
                print(f"FAILED {model} {corner}: {error}")
                failed = True
                continue
            for m, tag in ((1.25, "wide"), (4, "narrow")):
                margin = {place: 1e3 * (figures[f"tail_{tag}_{place}"]
                                        - figures[f"vdsat_{tag}_{place}"]) for place in INPUTS}
                ratio = {place: figures[f"mt_{tag}_{place}"] / figures[f"mbd_{tag}_{place}"]
                         for place in INPUTS}
                print(f"{model:14} {corner:6} {m:>5} {figures[f'ib_{tag}_centre']:7.3f} "
                      f"{1e3 * figures[f'vdsat_{tag}_centre']:7.1f} mV "
                      f"{margin['centre']:9.1f} mV {margin['low']:11.1f} mV "
                      f"{ratio['centre']:8.3f} {ratio['low']:10.3f}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
