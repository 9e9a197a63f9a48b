"""Mirror ratios of review finding R8 on the schematic, over the 45 corner crossings.

    .venv/bin/python benches/study/mirror_ratios.py A B
    .venv/bin/python benches/study/mirror_ratios.py netlist/similarity_b.spice --corner sf --temp -40 --vdd 1.08
"""

import argparse
import csv
import hashlib
import itertools
import re
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from hohgrid.measure import MeasureError, peak, read_wrdata
from hohgrid.sizing.corners import PROCESSES, SUPPLIES, TEMPERATURES
from hohgrid.sizing.netlist import VARIANTS, load
from hohgrid.sizing.operating import IB, IX
from hohgrid.sizing.simulate import ROOT, SimulationError, header, probe, run

OUT = ROOT / "build" / "study" / "mirror_ratios"
SETTINGS = {1.25: "wide", 4: "narrow"}
DEVICES = ("MPD", "MPA", "MPB", "MT", "MBH", "M3", "M4")
SINK = ("ML",)
# the shared machine allows three ngspice processes at once
MOST_WORKERS = 3
NAMED = [("tt", 27, 1.2), ("sf", -40, 1.08), ("ss", -40, 1.08), ("fs", 85, 1.08), ("ff", 85, 1.32)]


@dataclass(frozen=True)
class Study:
    cell: object
    netlist: Path
    digest: str
    units: dict

    @property
    def devices(self):
        return list(self.units)

    @property
    def loop(self):
        return "ML" in self.units


def units(text, device):
    """Unit labels of a device in a netlist, as probe() takes them. A segmented unit
    is read at its first segment, which carries the whole unit's current."""
    found = re.findall(rf"^X{device}_(\d+)(_s0)?\s", text, re.MULTILINE | re.IGNORECASE)
    return [number + segment for number, segment in found]


def prepare(target):
    """A variant letter or a netlist path, copied into its run folder."""
    cells = {cell.cell: cell for cell in map(load, VARIANTS.values())}
    if target.upper() in VARIANTS:
        source = ROOT / "netlist" / f"{load(VARIANTS[target.upper()]).cell}.spice"
    else:
        source = Path(target).resolve()

    # Run on a copy, because variant B's netlist may be rewritten while we run.
    text = source.read_text()
    name = re.search(r"^\.subckt\s+(\S+)", text, re.MULTILINE | re.IGNORECASE)
    if not name or name.group(1) not in cells:
        raise SystemExit(f"{source}: no subcircuit named {' or '.join(cells)}")
    cell = cells[name.group(1)]
    folder = OUT / source.stem
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "netlist.spice"
    netlist.write_text(text)

    found = {device: units(text, device) for device in DEVICES + SINK}
    if not any(found[device] for device in SINK):
        found = {device: found[device] for device in DEVICES}
    missing = [device for device, labels in found.items() if not labels]
    if missing:
        raise SystemExit(f"{source}: no instance of {', '.join(missing)}")
    return Study(cell, netlist, hashlib.sha256(text.encode()).hexdigest()[:12], found)


def deck(study, corner, temp_c, vdd):
    lines = [".control", "set wr_singlescale", "set wr_vecnames"]
    for m, tag in SETTINGS.items():
        lines += [f"alter iib dc={IB[m]:g}", "op"]
        for device, labels in study.units.items():
            total = " + ".join(f"abs({probe(study.cell, device, label)})" for label in labels)
            lines += [f"let {device.lower()} = {total}",
                      f'echo "{device.lower()}_{tag} = $&{device.lower()}"']
        if study.loop:
            lines.append(f'echo "ns_{tag} = $&v(xdut.ns)"')
        lines += ["dc vin -0.2 0.2 0.002", "let io = -i(vout)", f"wrdata io_{tag}.txt io"]
    lines += [".endc", ".end", ""]
    return header(study.cell, study.netlist, corner, temp_c, vdd, IB[1.25]) + "\n".join(lines)


@dataclass(frozen=True)
class Point:
    corner: str
    temp_c: float
    vdd: float
    currents: dict   # m: device: A
    ns: dict         # m: V, variant B only
    peaks: dict      # m: A

    @property
    def where(self):
        return f"{self.corner} {self.temp_c:g} C {self.vdd:g} V"

    def gain(self, m, side="MPA"):
        return self.currents[m][side] / self.currents[m]["MPD"]

    def replica(self, m):
        return self.currents[m]["MT"] / (2 * self.currents[m]["MBH"])

    def term(self, m):
        """(g - 1) + eb - et, with g the mean gain of the two top sources."""
        currents = self.currents[m]
        g = (currents["MPA"] + currents["MPB"]) / (2 * currents["MPD"])
        eb = 2 * currents["MBH"] / IB[m] - 1
        et = currents["MT"] / IB[m] - 1
        return (g - 1) + eb - et

    def folded_sum(self, m):
        return self.currents[m]["M3"] + self.currents[m]["M4"]

    def hand_change_pct(self):
        """Peak change from the Ib-weighted term alone, as the sum moves by Ib (g - 1 + eb - et)."""
        moved = IB[4] * self.term(4) - IB[1.25] * self.term(1.25)
        return 100 * moved / self.folded_sum(1.25)

    def rest_change_pct(self):
        """Peak change from the rest of the PREF sink as the top sources mirror it: the Ix/2
        replica in variant A, the loop device in variant B."""
        def rest(m):
            currents = self.currents[m]
            gain = (currents["MPA"] + currents["MPB"]) / currents["MPD"]
            return gain * (currents["MPD"] - currents["MBH"])
        return 100 * (rest(4) - rest(1.25)) / self.folded_sum(1.25)

    def sum_change_pct(self):
        return 100 * (self.folded_sum(4) / self.folded_sum(1.25) - 1)

    def sweep_change_pct(self):
        return 100 * (self.peaks[4] / self.peaks[1.25] - 1)


def run_point(study, corner, temp_c, vdd):
    folder = OUT / study.netlist.parent.name / f"{corner}_{temp_c:g}_{vdd:g}"
    names = [f"{device.lower()}_{tag}" for tag in SETTINGS.values() for device in study.devices]
    if study.loop:
        names += [f"ns_{tag}" for tag in SETTINGS.values()]
    figures = run(deck(study, corner, temp_c, vdd), folder, names)

    currents, ns, peaks = {}, {}, {}
    for m, tag in SETTINGS.items():
        currents[m] = {device: figures[f"{device.lower()}_{tag}"] for device in study.devices}
        ns[m] = figures.get(f"ns_{tag}")
        table = read_wrdata(folder / f"io_{tag}.txt")
        peaks[m] = peak(table.column("v-sweep"), table.column("io"))[1]
    return Point(corner, temp_c, vdd, currents, ns, peaks)


def figures(study):
    """Name, centre and reader of every figure printed per setting. A figure with a centre
    is judged by its distance from it, one without only by its range."""
    found = [("I(MPA)/I(MPD)", 1, lambda p, m: p.gain(m, "MPA")),
             ("I(MPB)/I(MPD)", 1, lambda p, m: p.gain(m, "MPB")),
             ("I(MT)/(2 I(MBH))", 1, lambda p, m: p.replica(m)),
             ("term (%)", 0, lambda p, m: 100 * p.term(m))]
    if study.loop:
        found += [("I(ML) (nA)", None, lambda p, m: 1e9 * p.currents[m]["ML"]),
                  ("I(MBH) (nA)", None, lambda p, m: 1e9 * p.currents[m]["MBH"]),
                  ("V(NS) (V)", None, lambda p, m: p.ns[m])]
    return found


def extremes(points, read, centre):
    """Two (value, point) pairs: the worst and best about a centre, else the lowest and highest."""
    values = [(read(point), point) for point in points]
    if centre is None:
        ranked = sorted(values, key=lambda item: item[0])
        return ranked[0], ranked[-1]
    ranked = sorted(values, key=lambda item: abs(item[0] - centre))
    return ranked[-1], ranked[0]


def summary(study, points):
    print(f"\n{study.cell.cell}, netlist {study.digest}, {len(points)} points")
    tt = next((p for p in points if (p.corner, p.temp_c, p.vdd) == ("tt", 27, 1.2)), None)

    # ratios over the crossings
    print(f"{'figure':18} {'m':>5}  {'first':>29}  {'second':>29}  {'tt 27 C 1.2 V':>13}")
    for name, centre, read in figures(study):
        labels = ("lowest", "highest") if centre is None else ("worst", "best")
        for m in SETTINGS:
            pairs = extremes(points, lambda p: read(p, m), centre)
            cells = [f"{label} {value:.4f} {point.where}"
                     for label, (value, point) in zip(labels, pairs)]
            at_tt = f"{read(tt, m):.4f}" if tt else "-"
            print(f"{name:18} {m:>5}  {cells[0]:>29}  {cells[1]:>29}  {at_tt:>13}")

    # hand relation against the sweep
    print("\npeak change from m = 1.25 to 4 (%): the term at each m, 2.75 Ix term(4) and the "
          "Ib-weighted term (hand), the rest of the PREF sink, the sum IL + IR at Vin = 0, "
          "the Io sweep")
    if study.loop:
        print("with the loop, hand is what the loop device must take back")
    print(f"{'point':20} {'term 1.25':>9} {'term 4':>8} {'2.75 t':>8} {'hand':>8} "
          f"{'rest':>8} {'sum':>8} {'sweep':>8}")
    named = [p for p in points if (p.corner, p.temp_c, p.vdd) in NAMED]
    for point in sorted(named, key=lambda p: NAMED.index((p.corner, p.temp_c, p.vdd))):
        literal = 100 * 2.75 * IX * point.term(4) / point.folded_sum(1.25)
        print(f"{point.where:20} {100 * point.term(1.25):9.3f} {100 * point.term(4):8.3f} "
              f"{literal:8.3f} {point.hand_change_pct():8.3f} {point.rest_change_pct():8.3f} "
              f"{point.sum_change_pct():8.3f} {point.sweep_change_pct():8.3f}")
    readers = [("sum", Point.sum_change_pct)]
    if not study.loop:
        readers.insert(0, ("hand", Point.hand_change_pct))
    for name, reader in readers:
        miss = max(points, key=lambda p: abs(reader(p) - p.sweep_change_pct()))
        print(f"largest |{name} - sweep|: {abs(reader(miss) - miss.sweep_change_pct()):.3f} "
              f"points at {miss.where}")
    low = min(points, key=Point.sweep_change_pct)
    high = max(points, key=Point.sweep_change_pct)
    print(f"sweep peak change: {low.sweep_change_pct():.3f} % at {low.where} "
          f"to {high.sweep_change_pct():.3f} % at {high.where}")


def write_table(study, points):
    path = study.netlist.parent / "points.csv"
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        columns = [name for name, _, _ in figures(study)]
        writer.writerow(["corner", "temp_c", "vdd", "m", *columns,
                         "hand_change_pct", "rest_change_pct", "sum_change_pct",
                         "sweep_change_pct"])
        for point, m in itertools.product(points, SETTINGS):
            values = [read(point, m) for _, _, read in figures(study)]
            writer.writerow([point.corner, point.temp_c, point.vdd, m,
                             *(f"{value:.6g}" for value in values),
                             *(f"{value:.4f}" for value in (
                                 point.hand_change_pct(), point.rest_change_pct(),
                                 point.sum_change_pct(), point.sweep_change_pct()))])
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/study/mirror_ratios.py")
    parser.add_argument("targets", nargs="*", default=["A", "B"],
                        help="variant letters or netlist paths")
    parser.add_argument("--corner", choices=PROCESSES)
    parser.add_argument("--temp", type=float)
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--workers", type=int, default=MOST_WORKERS,
                        choices=range(1, MOST_WORKERS + 1))
    args = parser.parse_args(argv)

    crossings = list(itertools.product(
        [args.corner] if args.corner else PROCESSES,
        [args.temp] if args.temp is not None else TEMPERATURES,
        [args.vdd] if args.vdd else SUPPLIES))
    studies = [prepare(target) for target in args.targets]

    start = time.monotonic()
    failed = []
    with ProcessPoolExecutor(max_workers=args.workers) as pool:
        jobs = {(index, crossing): pool.submit(run_point, each, *crossing)
                for index, each in enumerate(studies) for crossing in crossings}
        results = {index: [] for index in range(len(studies))}
        for (index, crossing), job in jobs.items():
            try:
                results[index].append(job.result())
            except (SimulationError, MeasureError) as error:
                failed.append(f"{studies[index].cell.cell} {crossing}: {error}")

    for index, each in enumerate(studies):
        if results[index]:
            summary(each, results[index])
            print(f"table: {write_table(each, results[index]).relative_to(ROOT)}")
    for line in failed:
        print(f"FAILED {line}")
    print(f"\n{sum(map(len, results.values()))} points in {time.monotonic() - start:.0f} s")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
