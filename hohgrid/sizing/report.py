"""The sizing figures of both variants in one table, for doc/sizing.md."""

import argparse
import functools
import sys

from hohgrid import measure
from hohgrid.sizing import budgets, kappa, operating
from hohgrid.sizing.relation import settings_ratio
from hohgrid.sizing.simulate import variant_files

SETTINGS = (1.25, 2, 4)


@functools.cache
def drawn_area(variant):
    try:
        return budgets.drawn_area_um2(variant_files(variant)[0])
    except budgets.NoLayout:
        return None


def area_rows(variant, cell):
    drawn = drawn_area(variant)
    value = ("no layout" if drawn is None else
             f"{drawn.total_um2:.0f} ({drawn.width_um:.2f} x {drawn.height_um:.2f} um)")
    return [("device area at rule pitches (um2)",
             f"{budgets.device_area_um2(cell).total_um2:.0f}", "budget"),
            ("drawn area of the cell (um2)", value, "layout")]


def rows(variant, simulate=True):
    cell, netlist = variant_files(variant)
    out = []

    def add(name, value, source):
        out.append((name, value, source))

    # hand budgets
    supply = budgets.supply_na(cell, 40, 10).total_na
    add("supply at m = 4, hand (nA)", f"{supply:.1f}", "budget")
    for m in (1.25, 4):
        offset = budgets.offset_budget_mv(cell, m)
        add(f"centre offset at m = {m}, mean + 3 sigma, hand (mV)",
            f"{offset.mean_3sigma_mv:.1f}", "budget")
    out += area_rows(variant, cell)
    if not simulate:
        return out

    # tt, 27 C, 1.2 V
    point = kappa.operating_point(cell, netlist)
    add("kappa of MI1, operating point", f"{kappa.kappa_from_op(point, 27):.3f}", "tt 27 C")
    add("kappa of MI1, log-slope", f"{kappa.kappa_from_slope(cell, point):.3f}", "tt 27 C")
    for m in (1.25, 4):
        figures = operating.point(cell, netlist, m=m)
        if m == 4:
            add("supply at m = 4, simulated (nA)", f"{figures['supply_na']:.1f}", "tt 27 C")
        add(f"V(NBH) - V(TAIL) at m = {m} (mV)",
            f"{1e3 * (figures['nbh'] - figures['tail']):.2f}", "tt 27 C")
    peaks, widths = {}, {}
    for m in SETTINGS:
        vin, io = operating.io_sweep(cell, netlist, m=m)
        _, peaks[m] = measure.peak(vin, io)
        widths[m] = measure.fwhm(vin, io)
        add(f"peak / Ix at m = {m}", f"{peaks[m] / operating.IX:.3f}", "tt 27 C")
        add(f"half-maximum width at m = {m} (mV)", f"{1e3 * widths[m]:.1f}", "tt 27 C")
        tails = f"{100 * io[0] / peaks[m]:.1f}, {100 * io[-1] / peaks[m]:.1f}"
        add(f"Io at Vin = -200 mV, +200 mV over the peak at m = {m} (%)", tails, "tt 27 C")
        if m != 1.25:
            change = 100 * (peaks[m] / peaks[1.25] - 1)
            add(f"peak change, m = {m} against 1.25 (%)", f"{change:.2f}", "tt 27 C")
    add("width ratio, m = 1.25 over 4", f"{measure.width_ratio(widths[1.25], widths[4]):.2f}",
        f"tt 27 C (ideal {settings_ratio(1.25, 4):.2f})")

    # headroom corners
    for m in (1.25, 4):
        for check in (operating.input_headroom(cell, netlist, m),
                      operating.top_headroom(cell, netlist, m)):
            verdict = "" if check.holds else ", fails"
            add(f"{check.name} at m = {m} (mV)",
                f"{check.value_mv:.1f} (at least {check.limit_mv:.1f}){verdict}",
                check.where.split(", m")[0])
    return out


def breakdown(variant, drawn):
    """Where the drawn area of one variant goes, row by row from the bottom."""
    lines = [f"| variant {variant}, drawn | devices | units | size (um) | unit box (um2) | "
             "empty end (um2) | area (um2) | gate area (um2) | share (%) |",
             "|---|---|---|---|---|---|---|---|---|"]

    def share(area):
        return f"{100 * area / drawn.total_um2:.1f}"

    for index, row in enumerate(drawn.rows, 1):
        lines.append(f"| row {index} | {' '.join(row.devices)} | {row.units} | "
                     f"{row.width_um:.2f} x {row.height_um:.2f} | {row.box_um2:.1f} | "
                     f"{row.empty_um2:.1f} | {row.area_um2:.1f} | {row.gate_um2:.1f} | "
                     f"{share(row.area_um2)} |")
    for name, area in (("gap between the rings", drawn.gap_um2),
                       ("outer ring bands", drawn.rings_um2)):
        lines.append(f"| {name} | | | | | | {area:.1f} | | {share(area)} |")
    gates = sum(row.gate_um2 for row in drawn.rows)
    lines.append(f"| cell | | | {drawn.width_um:.2f} x {drawn.height_um:.2f} | | | "
                 f"{drawn.total_um2:.1f} | {gates:.1f} | 100.0 |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m hohgrid.sizing.report")
    parser.add_argument("--variant", choices=["A", "B"], nargs="*", default=["A", "B"])
    parser.add_argument("--area", action="store_true",
                        help="the hand budgets and the area only, without simulation")
    args = parser.parse_args(argv)
    tables = {variant: rows(variant, simulate=not args.area) for variant in args.variant}
    names = [name for name, _, _ in next(iter(tables.values()))]
    print("| figure | " + " | ".join(f"variant {v}" for v in tables) + " | where |")
    print("|---|" + "---|" * len(tables) + "---|")
    for index, name in enumerate(names):
        values = [tables[v][index][1] for v in tables]
        print(f"| {name} | " + " | ".join(values) + f" | {tables[args.variant[0]][index][2]} |")
    for variant in args.variant:
        drawn = drawn_area(variant)
        if drawn is not None:
            print()
            print("\n".join(breakdown(variant, drawn)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
