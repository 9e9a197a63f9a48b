"""Spread of the Monte Carlo figures over a range of samples of a saved signoff mc run.

    .venv/bin/python benches/study/mc_score.py build/signoff/variants-b.sim.mc/spec --first 41 --last 140
"""

import argparse
import re
import statistics
import sys
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
LINE = re.compile(rf"(\w+) = ({NUMBER})")
LOOP = ("loop_wide_v", "loop_narrow_v")
# signoff takes sigma over n - 1, and sigma over n misses its printed 3-sigma figures
SIGMA = "sigma over n - 1 (sample standard deviation)"


def fail(where, why):
    sys.exit(f"mc_score: {where}: {why}")


def sample_folder(spec, sample):
    return spec / "mc" / f"tt_sample_{sample}"


def read_lines(path, only=None):
    """The `name = number` lines of a file. With only, the other lines are passed over,
    because run.log holds all of the ngspice output."""
    if not path.is_file():
        fail(path, "missing")

    found = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or only and not line.startswith(only):
            continue
        match = LINE.fullmatch(line.strip())
        if not match:
            fail(f"{path}:{number}", f"unparsed line {line!r}")
        name, value = match.groups()
        if name in found:
            fail(f"{path}:{number}", f"{name} given a second time")
        found[name] = float(value)
    return found


def by_figure(spec, samples, file_name):
    """Figure -> {sample: value}, failing where a figure is missing from some samples."""
    names = list(dict.fromkeys(name for found in samples.values() for name in found))
    for sample, found in samples.items():
        for name in names:
            if name not in found:
                holder = next(other for other in samples if name in samples[other])
                fail(sample_folder(spec, sample) / file_name,
                     f"{name} missing, though sample {holder} has it")
    return {name: {sample: found[name] for sample, found in samples.items()} for name in names}


def collect(spec, first, last):
    post, loop = {}, {}
    for sample in range(first, last + 1):
        folder = sample_folder(spec, sample)
        if not folder.is_dir():
            fail(folder, "missing sample folder")
        post[sample] = read_lines(folder / "post.log")
        loop[sample] = read_lines(folder / "run.log", LOOP)

    figures = by_figure(spec, post, "post.log")
    if not figures:
        fail(spec / "mc", f"no figures in post.log of samples {first} to {last}")
    return figures, by_figure(spec, loop, "run.log")


def spread(values):
    mean = statistics.fmean(values.values())
    sigma = statistics.stdev(values.values())
    return mean, sigma, mean - 3 * sigma, mean + 3 * sigma


def extremes(values):
    """Samples of the least and greatest value, the first one on a tie."""
    return min(values, key=values.get), max(values, key=values.get)


def at(values, sample):
    return f"{values[sample]:.7g} ({sample})"


def report(spec, first, last):
    figures, loop = collect(spec, first, last)
    lines = [f"{spec}, samples {first} to {last}, {SIGMA}", "",
             f"{'figure':<24}{'n':>5}{'mean':>13}{'sigma':>13}{'mean - 3sigma':>15}"
             f"{'mean + 3sigma':>15}{'min (sample)':>20}{'max (sample)':>20}"]
    for name, values in figures.items():
        low, high = extremes(values)
        numbers = "".join(f"{value:>{width}.7g}"
                          for value, width in zip(spread(values), (13, 13, 15, 15)))
        lines.append(f"{name:<24}{len(values):>5}{numbers}"
                     f"{at(values, low):>20}{at(values, high):>20}")

    if loop:
        lines += ["", f"{'run.log figure':<24}{'n':>5}{'min (sample)':>20}{'max (sample)':>20}"]
        for name, values in loop.items():
            low, high = extremes(values)
            lines.append(f"{name:<24}{len(values):>5}{at(values, low):>20}{at(values, high):>20}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("spec", type=Path, help="spec folder of the run, holding mc/tt_sample_k")
    parser.add_argument("--first", type=int, default=1)
    parser.add_argument("--last", type=int, required=True)
    args = parser.parse_args(argv)
    if not 1 <= args.first < args.last:
        parser.error("need 1 <= --first < --last, as sigma takes two samples or more")
    print(report(args.spec, args.first, args.last))


if __name__ == "__main__":
    main()
