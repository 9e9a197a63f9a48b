"""The dc and mc decks of the similarity cell with another widest Ib setting.

    .venv/bin/python benches/study/widest/decks.py IB_NA [IB_NA ...]
"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
OUT = ROOT / "build" / "study" / "widest"
WIDEST = "12.5n"

# the m = 1.25 grid of the dc deck, and one that reaches the crossings of m = 1.1
DC_GRID = ("Bin inp inn V = pwl(v(idx), 0,-0.23, 3,-0.17, 5,-0.11, 7,-0.07, 8,-0.058, "
           "23,-0.028,\n+ 27,-0.008, 35,0.008, 39,0.028, 54,0.058, 55,0.07, 57,0.11, 59,0.17, "
           "62,0.23,\n")
WIDE_GRID = ("Bin inp inn V = pwl(v(idx), 0,-0.23, 3,-0.17, 5,-0.11, 7,-0.07, 77,0.07, "
             "79,0.11, 81,0.17, 83,0.23,\n")

# the same for the mc deck, 2 mV out to +-80 mV, with Vin = 0 at index 45
MC_GRID = "Bin inp inn V = pwl(v(idx), 0,-0.23, 3,-0.11, 5,-0.064, 69,0.064, 71,0.11, 74,0.23,\n"
WIDE_MC_GRID = "Bin inp inn V = pwl(v(idx), 0,-0.23, 3,-0.11, 5,-0.08, 85,0.08, 87,0.11, 90,0.23,\n"


class DeckError(Exception):
    pass


def replace(text, old, new, count, name):
    found = text.count(old)
    if found != count:
        raise DeckError(f"{name}: {old!r} found {found} times, expected {count}")
    return text.replace(old, new)


def setting(nanoamperes):
    value = float(nanoamperes)
    if not 0 < value < 40:
        raise DeckError(f"widest setting {nanoamperes} nA must lie between 0 and the "
                        "narrowest setting of 40 nA")
    return f"{value:g}n"


def dc_deck(text, ib):
    text = replace(text, DC_GRID, WIDE_GRID, 1, "dc deck")
    text = replace(text, "dc vidx 0 62 1", "dc vidx 0 83 1", 1, "dc deck")
    return replace(text, WIDEST, ib, 3, "dc deck")


def mc_deck(text, ib):
    text = replace(text, MC_GRID, WIDE_MC_GRID, 1, "mc deck")
    text = replace(text, "alter vidx dc = 37\n", "alter vidx dc = 45\n", 1, "mc deck")
    text = replace(text, "dc vidx 0 74 1", "dc vidx 0 90 1", 1, "mc deck")
    return replace(text, WIDEST, ib, 1, "mc deck")


def write(nanoamperes, root=ROOT, out=OUT):
    ib = setting(nanoamperes)
    folder = out / f"ib_{ib[:-1]}"
    folder.mkdir(parents=True, exist_ok=True)
    for name, edit in (("dc", dc_deck), ("mc", mc_deck)):
        source = root / "benches" / f"{name}.sp"
        text = edit(source.read_text(), ib)
        title, body = text.split("\n", 1)
        title = replace(title, "m = 1.25", f"m = {float(nanoamperes) / 10:g}", 1, f"{name} title")
        (folder / f"{name}.sp").write_text(
            f"{title}, written by benches/study/widest/decks.py\n{body}")
    return folder


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv:
        print("usage: benches/study/widest/decks.py IB_NA [IB_NA ...]", file=sys.stderr)
        return 2
    try:
        for nanoamperes in argv:
            print(f"wrote {write(nanoamperes)}")
    except (DeckError, ValueError) as error:
        print(f"decks: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
