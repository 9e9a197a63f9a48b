"""Netlists of the tail delay and compensation study, each an edit of the sizing netlist.

    .venv/bin/python benches/study/tail_delay/variants.py [NAME ...]
"""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
SOURCE = ROOT / "netlist" / "similarity_b.spice"
OUT = ROOT / "build" / "study" / "tail_delay"
MR = re.compile(r"^XMR_1 MTG IB NB VSS (\S+) W=\S+ L=\S+$", re.MULTILINE)
CC = re.compile(r"^XCC_1 NS NC (\S+) W=\S+ L=\S+$", re.MULTILINE)


class VariantError(Exception):
    pass


def swap(text, pattern, replacement):
    edited, count = pattern.subn(replacement, text)
    if count != 1:
        raise VariantError(f"{pattern.pattern} matched {count} lines, expected one")
    return edited


def mr(w, l, gate="IB"):
    return lambda text: swap(text, MR, rf"XMR_1 MTG {gate} NB VSS \1 W={w} L={l}")


def resistor(value):
    # an ideal resistor, a diagnosis that no drawn cell can carry
    return lambda text: swap(text, MR, f"RTD MTG NB {value}")


def no_delay(text):
    text = swap(text, MR, "")
    return re.sub(r"\bMTG\b", "NB", text)


def mim(side):
    return lambda text: swap(text, CC, rf"XCC_1 NS NC \1 W={side} L={side}")


def mos_capacitor(text):
    # four 2/12 pfet gates at NS with their channel on NC, as before the MIM
    units = "\n".join(f"XMCC_{unit} NC NS NC VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=12"
                      for unit in range(1, 5))
    return swap(text, CC, units)


VARIANTS = {
    "cell": lambda text: text,
    "no_delay": no_delay,
    "ideal_5meg": resistor("5Meg"),
    "ideal_10meg": resistor("10Meg"),
    "mr_gate_ix": mr(1, 4, gate="IX"),
    "mr_0.5_4": mr(0.5, 4),
    "mr_2_4": mr(2, 4),
    "mr_1_8": mr(1, 8),
    "mim_17": mim(17),
    "mim_20": mim(20),
    "mim_26": mim(26),
    "mos_capacitor": mos_capacitor,
}


def write(name, source=SOURCE, out=OUT):
    text = source.read_text()
    if ".subckt similarity_b " not in text:
        raise VariantError(f"{source}: no subcircuit similarity_b")
    text = VARIANTS[name](text).replace("similarity_b", "similarity")
    target = out / name / "similarity.spice"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(f"* study variant {name}, written by benches/study/tail_delay/variants.py\n"
                      + text)
    return target


def main(argv=None):
    names = (argv if argv is not None else sys.argv[1:]) or list(VARIANTS)
    unknown = [name for name in names if name not in VARIANTS]
    if unknown:
        print(f"variants.py: unknown variants {unknown}, known: {' '.join(VARIANTS)}")
        return 2
    try:
        for name in names:
            print(f"wrote {write(name).relative_to(ROOT)}")
    except VariantError as error:
        print(f"variants.py: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
