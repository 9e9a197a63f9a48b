"""Four copies of a LEF macro side by side: which pins tie by abutment and which stay apart.

    .venv/bin/python benches/study/lef_abutment.py lef/similarity.lef
"""

import argparse
import re
import sys
from dataclasses import dataclass, field
from decimal import Decimal, InvalidOperation
from pathlib import Path

# Similarity cell, section Floorplan: the buses and supplies tie, the inputs stay per cell
TIED = ("VDD", "VSS", "IB", "IX", "IOUT")
APART = ("INP", "INN")
CELLS = 4

# blocks of the library header that close with END and their own name
HEADER_BLOCKS = ("UNITS", "PROPERTYDEFINITIONS")


class LefError(Exception):
    pass


@dataclass(frozen=True)
class Shape:
    layer: str
    x0: Decimal
    y0: Decimal
    x1: Decimal
    y1: Decimal

    def shifted(self, dx):
        return Shape(self.layer, self.x0 + dx, self.y0, self.x1 + dx, self.y1)

    def touches(self, other):
        """Overlap, or abut along an edge of some length; a shared corner is no contact."""
        if self.layer != other.layer:
            return False
        across = min(self.x1, other.x1) - max(self.x0, other.x0)
        up = min(self.y1, other.y1) - max(self.y0, other.y0)
        return across >= 0 and up >= 0 and (across > 0 or up > 0)


@dataclass
class Macro:
    name: str
    width: Decimal = None
    height: Decimal = None
    pins: dict = field(default_factory=dict)


class Tokens:
    def __init__(self, text):
        self.words = re.sub(r"#[^\n]*", "", text).split()
        self.at = 0

    def next(self, what):
        if self.at >= len(self.words):
            raise LefError(f"the file ends where {what} should follow")
        word = self.words[self.at]
        self.at += 1
        return word

    def expect(self, word, what):
        found = self.next(what)
        if found != word:
            raise LefError(f"expected {word!r} in {what}, found {found!r}")

    def number(self, what):
        word = self.next(what)
        try:
            value = Decimal(word)
        except InvalidOperation:
            raise LefError(f"{word!r} is not a number in {what}") from None
        if not value.is_finite():
            raise LefError(f"{word!r} is not a number in {what}")
        return value

    def statement(self, what):
        """The rest of a statement, up to its semicolon."""
        words = []
        while (word := self.next(what)) != ";":
            words.append(word)
        return words

    def done(self):
        return self.at >= len(self.words)


def parse_port(tokens, pin):
    what = f"PORT of PIN {pin}"
    shapes, layer = [], None
    while (word := tokens.next(what)) != "END":
        if word == "LAYER":
            layer = tokens.next(what)
            tokens.statement(what)
        elif word == "RECT":
            if layer is None:
                raise LefError(f"RECT before any LAYER in {what}")
            x0, y0, x1, y1 = (tokens.number(what) for _ in range(4))
            tokens.expect(";", what)
            x0, x1, y0, y1 = min(x0, x1), max(x0, x1), min(y0, y1), max(y0, y1)
            if x1 == x0 or y1 == y0:
                raise LefError(f"an empty RECT on {layer} in {what}")
            shapes.append(Shape(layer, x0, y0, x1, y1))
        else:
            raise LefError(f"{word} in {what} is not read here, only LAYER and RECT")
    return shapes


def parse_pin(tokens, name):
    shapes = []
    while (word := tokens.next(f"PIN {name}")) != "END":
        if word == "PORT":
            shapes += parse_port(tokens, name)
        else:
            tokens.statement(f"PIN {name}")
    tokens.expect(name, f"the END of PIN {name}")
    if not shapes:
        raise LefError(f"PIN {name} has no shapes")
    return shapes


def parse_macro(tokens, name):
    macro = Macro(name)
    what = f"MACRO {name}"
    while (word := tokens.next(what)) != "END":
        if word == "PIN":
            pin = tokens.next(what)
            if pin in macro.pins:
                raise LefError(f"PIN {pin} is given twice in {what}")
            macro.pins[pin] = parse_pin(tokens, pin)
        elif word == "OBS":
            while tokens.next(f"OBS of {what}") != "END":
                pass
        elif word == "SIZE":
            macro.width = tokens.number(what)
            tokens.expect("BY", f"SIZE of {what}")
            macro.height = tokens.number(what)
            tokens.expect(";", f"SIZE of {what}")
        elif word == "ORIGIN":
            origin = (tokens.number(what), tokens.number(what))
            tokens.expect(";", f"ORIGIN of {what}")
            if origin != (0, 0):
                raise LefError(f"{what} has ORIGIN {origin[0]} {origin[1]}; only 0 0 is read")
        else:
            tokens.statement(what)
    tokens.expect(name, f"the END of {what}")
    if macro.width is None:
        raise LefError(f"{what} has no SIZE")
    if macro.width <= 0 or macro.height <= 0:
        raise LefError(f"{what} has SIZE {macro.width} BY {macro.height}")
    return macro


def read(path):
    """The one macro of a LEF file."""
    path = Path(path)
    if not path.is_file():
        raise LefError(f"{path}: no such file")
    tokens = Tokens(path.read_text(errors="replace"))
    macros = []
    ended = False
    while not tokens.done():
        word = tokens.next("the library")
        if ended:
            raise LefError(f"{word!r} after END LIBRARY")
        if word == "MACRO":
            macros.append(parse_macro(tokens, tokens.next("MACRO")))
        elif word == "END":
            tokens.expect("LIBRARY", "the END of the library")
            ended = True
        elif word in HEADER_BLOCKS:
            while tokens.next(word) != "END":
                pass
            tokens.expect(word, f"the END of {word}")
        else:
            tokens.statement(word)
    if not ended:
        raise LefError("the file ends without END LIBRARY")
    if len(macros) != 1:
        raise LefError(f"expected one MACRO, found {len(macros)}")
    return macros[0]


@dataclass
class Verdict:
    pin: str
    want: str
    junctions: list
    problem: str = ""

    @property
    def tied(self):
        return sum(1 for layers in self.junctions if layers)


def placed(macro, pin, cells):
    """The pin's shapes in each cell of the row, the first cell at x = 0."""
    return [[shape.shifted(macro.width * index) for shape in macro.pins[pin]]
            for index in range(cells)]


def junctions(macro, left, right, cells):
    """For each junction of the row, the layers on which left of one cell touches right of
    the cell to its right."""
    lefts, rights = placed(macro, left, cells), placed(macro, right, cells)
    return [sorted({shape.layer for shape in lefts[index] for other in rights[index + 1]
                    if shape.touches(other)}) for index in range(cells - 1)]


def judge(macro, cells=CELLS):
    """One verdict per pin, and the problems that fail the row."""
    problems = []
    missing = [pin for pin in TIED + APART if pin not in macro.pins]
    if missing:
        problems.append(f"no PIN {', '.join(missing)} in MACRO {macro.name}")
    unknown = [pin for pin in macro.pins if pin not in TIED + APART]
    if unknown:
        problems.append(f"PIN {', '.join(unknown)} is neither meant to tie nor to stay apart")

    # a pin past the macro's box would tie a row that SIZE spaces too closely
    for pin, shapes in macro.pins.items():
        for shape in shapes:
            if (shape.x0 < 0 or shape.y0 < 0 or shape.x1 > macro.width
                    or shape.y1 > macro.height):
                problems.append(f"PIN {pin} on {shape.layer} reaches past SIZE {macro.width} "
                                f"BY {macro.height}, at {shape.x0} {shape.y0} {shape.x1} "
                                f"{shape.y1}")

    verdicts = []
    for pin in [pin for pin in TIED + APART if pin in macro.pins]:
        want = "tied" if pin in TIED else "apart"
        verdict = Verdict(pin, want, junctions(macro, pin, pin, cells))
        if want == "tied" and verdict.tied < cells - 1:
            verdict.problem = (f"{pin} does not tie: {verdict.tied} of {cells - 1} junctions "
                               "touch")
        if want == "apart" and verdict.tied:
            layers = sorted({layer for found in verdict.junctions for layer in found})
            verdict.problem = f"{pin} ties to its neighbour on {', '.join(layers)}"
        verdicts.append(verdict)
        if verdict.problem:
            problems.append(verdict.problem)

    # one net's pin on another's in the neighbour is a short through the row
    for left in macro.pins:
        for right in macro.pins:
            found = sorted({layer for layers in junctions(macro, left, right, cells)
                            for layer in layers})
            if left != right and found:
                problems.append(f"{left} touches the {right} of the cell to its right on "
                                f"{', '.join(found)}")
    return verdicts, problems


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("lef", type=Path)
    args = parser.parse_args(argv)
    try:
        macro = read(args.lef)
    except LefError as error:
        print(f"lef_abutment: {error}", file=sys.stderr)
        return 1

    verdicts, problems = judge(macro)
    print(f"{macro.name}: {macro.width} by {macro.height} um, {CELLS} cells at a pitch of "
          f"{macro.width} um")
    print(f"{'pin':6} {'meant':6} {'junctions':10} layers")
    for verdict in verdicts:
        layers = sorted({layer for found in verdict.junctions for layer in found})
        print(f"{verdict.pin:6} {verdict.want:6} {verdict.tied} of {len(verdict.junctions):<5} "
              f"{', '.join(layers) or '-'}")
    for problem in problems:
        print(f"lef_abutment: {problem}", file=sys.stderr)
    print("FAIL" if problems else "PASS")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
