"""Picture of the behavioural model against the extracted cell, from a sign-off run's model
bench at tt, 1.2 V.

    .venv/bin/python benches/study/plot_model.py [RUN] [--out doc/pictures]

RUN is the sign-off's spec folder (default build/signoff/similarity/spec).
"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from hohgrid.measure import MeasureError, read_wrdata  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
RUN = ROOT / "build" / "signoff" / "similarity" / "spec"


def plot(run, out):
    figure, panels = plt.subplots(1, 2, figsize=(9.6, 3.8), sharey=True)
    for axes, temp in zip(panels, (27, -40)):
        folder = run / "model" / f"tt_temp_{temp}_vdd_1.2"
        for setting, colour in (("wide", "tab:blue"), ("narrow", "tab:red")):
            table = read_wrdata(folder / f"{setting}.txt")
            vin = [1e3 * value for value in table.column("vin")]
            axes.plot(vin, [1e9 * value for value in table.column("io")], "-", color=colour,
                      label=f"cell, m = {1.25 if setting == 'wide' else 4:g}")
            axes.plot(vin, [1e9 * value for value in table.column("fixed")], "--",
                      color=colour, label="model, kappa at 27 C")
            if temp != 27:
                axes.plot(vin, [1e9 * value for value in table.column("moving")], ":",
                          color=colour, label="model, kappa at temperature")
        axes.set_title(f"tt, {temp} C, 1.2 V, INN 0.65 V", fontsize=10)
        axes.set_xlabel("Vin (mV)")
        axes.set_xlim(-120, 120)
        axes.grid(True, linewidth=0.3)
        axes.legend(fontsize=7)
    panels[0].set_ylabel("Io (nA)")
    figure.tight_layout()
    figure.savefig(out / "model_tracking.png", dpi=120)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("run", nargs="?", type=Path, default=RUN)
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "pictures")
    args = parser.parse_args(argv)
    try:
        plot(args.run, args.out)
    except MeasureError as error:
        print(f"plot_model.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
