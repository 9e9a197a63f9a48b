"""Pictures of the ptat and square benches from the tables of a sign-off run.

    .venv/bin/python benches/study/plot_ptat_square.py [RUN] [--out doc/pictures]

RUN is the sign-off's spec folder (default build/signoff/similarity/spec).
"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from hohgrid.measure import PTAT_TEMPS, MeasureError, read_curve  # noqa: E402
from hohgrid.parabola import fit_parabola  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
RUN = ROOT / "build" / "signoff" / "similarity" / "spec"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")


def widths(folder, source):
    return [1e3 * read_curve(folder / f"{source}_{temp:g}.txt").fwhm() for temp in PTAT_TEMPS]


def plot_ptat(run, out):
    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    for process in PROCESSES:
        folder = run / "ptat" / f"{process}_vdd_1.2"
        style = {"color": "black"} if process == "tt" else {"color": "0.6", "linewidth": 0.8}
        label = process == "tt"
        axes.plot(PTAT_TEMPS, widths(folder, "ptat"), "-o", markersize=3,
                  label="Ib proportional to T" if label else None, **style)
        axes.plot(PTAT_TEMPS, widths(folder, "const"), "--s", markersize=3,
                  label="Ib = 20 nA" if label else None, **style)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("half-maximum width (mV)")
    axes.set_title("m = 2 at 27 C, Ix = 10 nA, 1.2 V (tt black, other corners grey)")
    axes.grid(True, linewidth=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(out / "ptat_width.png", dpi=120)
    plt.close(figure)


def plot_square(run, out):
    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    for temp, colour in ((-40, "tab:blue"), (27, "black"), (85, "tab:red")):
        curve = read_curve(run / "square" / f"tt_temp_{temp}" / "square.txt")
        fit = fit_parabola(curve.x, curve.y)
        inside = [x for x in curve.x if fit.low <= x <= fit.high]
        parabola = [fit.peak * (1 - ((x - fit.centre) / fit.width) ** 2) for x in inside]
        axes.plot([1e3 * x for x in curve.x], [1e9 * y for y in curve.y], "-", color=colour,
                  label=f"{temp} C, {fit.error_pct:.2f} % off its parabola")
        axes.plot([1e3 * x for x in inside], [1e9 * y for y in parabola], ":", color=colour)
    axes.set_xlim(-60, 60)
    axes.set_xlabel("Vin (mV)")
    axes.set_ylabel("Io (nA)")
    axes.set_title("Ib = 100 nA, Ix = 25 nA, tt, 1.2 V, pair in weak inversion\n"
                   "dotted: best-fit parabola", fontsize=10)
    axes.grid(True, linewidth=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(out / "square_fit.png", dpi=120)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("run", nargs="?", type=Path, default=RUN)
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "pictures")
    args = parser.parse_args(argv)
    try:
        plot_ptat(args.run, args.out)
        plot_square(args.run, args.out)
    except MeasureError as error:
        print(f"plot_ptat_square.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
