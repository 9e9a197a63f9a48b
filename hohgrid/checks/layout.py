"""Guard rings around every device, and dummies at both ends of every pair row."""

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from hohgrid.tech.sky130 import LAYERS

CONDUCTORS = ["tap", "licon1", "li1", "mcon", "met1", "via", "met2", "via2", "met3"]
STACK = [("nsd", "licon1"), ("psd", "licon1"), ("poly", "licon1"), ("tap", "licon1"),
         ("licon1", "li1"), ("li1", "mcon"), ("mcon", "met1"), ("met1", "via"),
         ("via", "met2"), ("met2", "via2"), ("via2", "met3")]
LABELS = ["li1", "met1", "met2", "met3"]
RING_NAME = {"p": "p+ tap ring", "n": "n+ tap ring"}
ARTICLE = {"p": "a", "n": "an"}
DEVICE_RING = {"NMOS": "p", "PMOS": "n"}
IMPLANT = {"NMOS": "nsdm", "PMOS": "psdm"}


class CheckError(Exception):
    pass


@dataclass(frozen=True)
class Finding:
    cell: str
    reason: str
    x: float
    y: float

    def __str__(self):
        return f"{self.cell}: {self.reason} at ({self.x:.3f}, {self.y:.3f}) um"


@dataclass
class Report:
    cell: str
    findings: list = field(default_factory=list)
    gates: dict = field(default_factory=dict)
    rings: int = 0
    pair_rows: int = 0
    mims: int = 0

    @property
    def judged(self):
        """False for a cell of MIM capacitors alone, which this check has no rule for."""
        return not self.mims

    def summary(self):
        if not self.judged:
            return (f"{self.mims} MIM capacitor(s) and no gate or tap, so no ring or dummy "
                    "to judge")
        return (f"{self.gates.get('NMOS', 0)} NMOS and {self.gates.get('PMOS', 0)} PMOS gates "
                f"inside {self.rings} closed ring(s), {self.pair_rows} pair row(s) ending "
                "in dummies")


@dataclass
class Ring:
    kind: str
    polygon: kdb.Polygon
    holes: list


@dataclass
class Stack:
    """Transistors in series through uncontacted diffusion, seen as one device.
    Without this, each segment of a segmented dummy has a floating drain and
    would not read as a dummy."""

    polarity: str
    gates: frozenset = frozenset()
    terminals: frozenset = frozenset()
    x: float = 0.0
    y: float = 0.0

    @property
    def dummy(self):
        return len(self.gates) == 1 and self.terminals == self.gates


def read(path):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such file")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path}: unreadable GDS ({error})") from error
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(sorted(cell.name for cell in tops)) or "none"
        raise CheckError(f"{path}: {len(tops)} top cells ({names}), expected one")
    ghosts = sorted(cell.name for cell in layout.each_cell() if cell.is_ghost_cell())
    if ghosts:
        raise CheckError(f"{path}: unresolved cells {', '.join(ghosts)}")

    # work on a flat copy, so that every coordinate is in the top cell's frame
    top = tops[0]
    top.flatten(True)
    return layout, top


class Cell:
    def __init__(self, layout, top):
        self.layout = layout
        self.top = top
        self.dbu = layout.dbu
        self.report = Report(cell=top.name)
        self.rings = []
        self.names = {}

    def layer(self, name, purpose="drawing"):
        return self.layout.layer(*LAYERS[(name, purpose)])

    def region(self, name):
        return kdb.Region(self.top.begin_shapes_rec(self.layer(name)))

    def um(self, point):
        return point.x * self.dbu, point.y * self.dbu

    def fail(self, reason, point):
        x, y = self.um(point)
        self.report.findings.append(Finding(self.top.name, reason, x, y))

    def size(self, box):
        return f"{box.width() * self.dbu:.2f} x {box.height() * self.dbu:.2f} um"

    def run(self):
        self.diff = self.region("diff")
        self.poly = self.region("poly")
        self.nwell = self.region("nwell")
        self.tap = self.region("tap")
        self.licon = self.region("licon1")
        gates = self.poly & self.diff
        if gates.is_empty() and self.tap.is_empty():
            # a MIM needs no ring, so a cell of MIMs alone is reported as not judged
            self.report.mims = self.region("capm2").merged().count()
            if not self.report.mims:
                self.fail("no gate and no tap drawn, nothing to check", self.top.bbox().p1)
            return self.report

        self.rings = self.find_rings()
        self.report.rings = len(self.rings)
        islands = self.islands()
        self.check_enclosure(islands)
        self.check_pair_rows(islands)
        return self.report

    # taps and rings

    def find_rings(self):
        psdm = self.region("psdm")
        nsdm = self.region("nsdm")
        rings = []
        for polygon in self.tap.merged().each():
            piece = kdb.Region(polygon)
            box = polygon.bbox()
            if (piece - psdm).is_empty() and (piece & self.nwell).is_empty():
                kind = "p"
            elif (piece - nsdm).is_empty() and (piece - self.nwell).is_empty():
                kind = "n"
            else:
                kind = None
                self.fail("tap is neither p+ (psdm, outside nwell) nor n+ (nsdm, inside "
                          f"nwell), {self.size(box)}", box.p1)

            name = RING_NAME.get(kind, "tap ring")
            if polygon.is_box():
                name = "tap"
            if (piece & self.licon).is_empty():
                self.fail(f"{name} of {self.size(box)} has no licon1 contact", box.p1)
            if polygon.holes():
                holes = [kdb.Region(kdb.Polygon(list(polygon.each_point_hole(index))))
                         for index in range(polygon.holes())]
                if kind:
                    rings.append(Ring(kind, polygon, holes))
            elif not polygon.is_box():
                self.fail(f"{name} of {self.size(box)} is open (a gap, no hole)",
                          self.gap(polygon))
        return rings

    def gap(self, polygon):
        """Centre of the gap of an open ring: what a closing adds once it makes a hole."""
        shape = kdb.Region(polygon)
        box = polygon.bbox()
        distance = 50
        while distance < max(box.width(), box.height()):
            closed = shape.sized(distance).sized(-distance)
            if any(piece.holes() for piece in closed.each()):
                pieces = sorted((closed - shape).each(), key=lambda piece: piece.area())
                if pieces:
                    return pieces[-1].bbox().center()
            distance *= 2
        return box.center()

    # devices

    def islands(self):
        """Diffusion islands that hold a gate, with the polarity of their gates."""
        implants = {name: self.region(name) for name in IMPLANT.values()}
        out = []
        for polygon in self.diff.merged().each():
            piece = kdb.Region(polygon)
            gates = piece & self.poly
            if gates.is_empty():
                continue
            kinds = []
            for kind, part in (("NMOS", piece - self.nwell), ("PMOS", piece & self.nwell)):
                count = (gates & part).count()
                if not count:
                    continue
                kinds.append(kind)
                self.report.gates[kind] = self.report.gates.get(kind, 0) + count
                implant = IMPLANT[kind]
                if not (part - implants[implant]).is_empty():
                    self.fail(f"{kind} diffusion is not covered by {implant}", polygon.bbox().p1)
            out.append((polygon, kinds))
        return out

    def enclosing(self, polygon, kind):
        """Holes of closed rings of the given kind that hold the polygon, smallest first."""
        piece = kdb.Region(polygon)
        holes = [hole for ring in self.rings if ring.kind == kind for hole in ring.holes]
        inside = [hole for hole in holes if (piece - hole).is_empty()]
        return sorted(inside, key=lambda hole: hole.area())

    def check_enclosure(self, islands):
        for polygon, kinds in islands:
            for kind in kinds:
                wanted = DEVICE_RING[kind]
                if self.enclosing(polygon, wanted):
                    continue
                other = "n" if wanted == "p" else "p"
                reason = f"{kind} is not inside a closed {RING_NAME[wanted]}"
                if self.enclosing(polygon, other):
                    reason += f" (it is in {ARTICLE[other]} {RING_NAME[other]})"
                self.fail(reason, polygon.bbox().p1)

    # pair rows

    def extract(self):
        l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(self.layout, self.top, []))
        layers = {name: l2n.make_layer(self.layer(name), name)
                  for name in ["diff", "poly", "nwell"] + CONDUCTORS}
        diff, poly, nwell = layers["diff"], layers["poly"], layers["nwell"]
        derived = {
            "ngate": (diff & poly) - nwell,
            "pgate": (diff & poly) & nwell,
            "nsd": (diff - poly) - nwell,
            "psd": (diff - poly) & nwell,
        }
        for name, region in derived.items():
            l2n.register(region, name)
        layers.update(derived)
        l2n.extract_devices(kdb.DeviceExtractorMOS3Transistor("NMOS"),
                            {"SD": layers["nsd"], "G": layers["ngate"], "P": poly})
        l2n.extract_devices(kdb.DeviceExtractorMOS3Transistor("PMOS"),
                            {"SD": layers["psd"], "G": layers["pgate"], "P": poly})

        for name in ["poly", "nsd", "psd"] + CONDUCTORS:
            l2n.connect(layers[name])
        for lower, upper in STACK:
            l2n.connect(layers[lower], layers[upper])
        for name in LABELS:
            text = l2n.make_text_layer(self.layer(name, "label"), f"{name}_label")
            l2n.connect(layers[name], text)
        l2n.extract_netlist()

        for entry in l2n.each_error():
            box = entry.geometry.bbox()
            self.fail(f"extraction: {entry.message}",
                      kdb.Point(round(box.left / self.dbu), round(box.bottom / self.dbu)))
        return l2n, layers["licon1"]

    def stacks(self):
        l2n, licon = self.extract()
        circuit = l2n.netlist().circuit_by_name(self.top.name)
        if circuit is None:
            return []
        devices = list(circuit.each_device())
        terminals = (kdb.DeviceClassMOS3Transistor.TERMINAL_S,
                     kdb.DeviceClassMOS3Transistor.TERMINAL_D)
        gate_terminal = kdb.DeviceClassMOS3Transistor.TERMINAL_G
        contacts = {}

        def contacted(net):
            if net.cluster_id not in contacts:
                contacts[net.cluster_id] = not l2n.shapes_of_net(net, licon, True).is_empty()
            return contacts[net.cluster_id]

        # join devices through uncontacted diffusion (series segments)
        parent = list(range(len(devices)))

        def root(index):
            while parent[index] != index:
                parent[index] = parent[parent[index]]
                index = parent[index]
            return index

        internal = {}
        outside = {}
        for index, device in enumerate(devices):
            outside[index] = set()
            for terminal in terminals:
                net = device.net_for_terminal(terminal)
                if net is None:
                    continue
                self.names[net.cluster_id] = net.expanded_name()
                if contacted(net):
                    outside[index].add(net.cluster_id)
                elif net.cluster_id in internal:
                    parent[root(index)] = root(internal[net.cluster_id])
                else:
                    internal[net.cluster_id] = index

        groups = {}
        for index in range(len(devices)):
            groups.setdefault(root(index), []).append(index)
        stacks = []
        for members in groups.values():
            gates = set()
            for index in members:
                net = devices[index].net_for_terminal(gate_terminal)
                if net is not None:
                    gates.add(net.cluster_id)
                    self.names[net.cluster_id] = net.expanded_name()
            first = min(members, key=lambda index: devices[index].trans.disp.x)
            position = devices[first].trans.disp
            stacks.append(Stack(
                polarity=devices[first].device_class().name,
                gates=frozenset(gates),
                terminals=frozenset(net for index in members for net in outside[index]),
                x=position.x,
                y=position.y,
            ))
        return stacks

    def check_pair_rows(self, islands):
        # a row is one polarity, one diffusion y range, in one ring hole
        rows = {}
        for stack in self.stacks():
            point = kdb.Point(round(stack.x / self.dbu), round(stack.y / self.dbu))
            island = next((polygon for polygon, _ in islands if polygon.inside(point)), None)
            if island is None:
                self.fail(f"{stack.polarity} gate lies on no diffusion island", point)
                continue
            box = island.bbox()
            holes = self.enclosing(island, DEVICE_RING[stack.polarity])
            hole = holes[0].bbox().to_s() if holes else ""
            rows.setdefault((box.bottom, box.top, stack.polarity, hole), []).append(stack)

        for (bottom, top, polarity, _), row in sorted(rows.items()):
            row.sort(key=lambda stack: stack.x)
            active = [stack for stack in row if not stack.dummy]
            signatures = {stack.gates for stack in active}
            if len(signatures) < 2:
                continue
            shared = frozenset.intersection(*(stack.terminals for stack in active))
            if not shared:
                continue
            self.report.pair_rows += 1
            gate_names = sorted({self.names[net] for stack in active for net in stack.gates})
            span = f"{bottom * self.dbu:.3f} to {top * self.dbu:.3f} um"
            for end, stack in (("left", row[0]), ("right", row[-1])):
                if stack.dummy:
                    continue
                self.fail(f"{polarity} pair row (y {span}, gates {', '.join(gate_names)}) "
                          f"has no dummy at its {end} end",
                          kdb.Point(round(stack.x / self.dbu), round(stack.y / self.dbu)))


def inspect(path):
    layout, top = read(path)
    return Cell(layout, top).run()


def check(path):
    return inspect(path).findings


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m hohgrid.checks.layout")
    parser.add_argument("gds", nargs="+")
    args = parser.parse_args(argv)
    failed = False
    for path in args.gds:
        try:
            report = inspect(path)
        except CheckError as error:
            print(f"FAIL {error}")
            failed = True
            continue
        for finding in report.findings:
            print(f"FAIL {finding}")
        if report.findings:
            failed = True
        elif not report.judged:
            print(f"N/A  {report.cell}: {report.summary()}")
        else:
            print(f"PASS {report.cell}: {report.summary()}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
