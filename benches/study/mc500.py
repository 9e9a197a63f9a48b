"""Mismatch rows of the similarity cell over a long signoff mc run, with worst samples and counts.

    .venv/bin/python benches/study/mc500.py build/signoff/similarity.sim.mc/spec --samples 500
"""

import argparse
import re
import statistics
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
LINE = re.compile(rf"(\w+) = ({NUMBER})")
FOLDER = re.compile(r"tt_sample_(\d+)")
LOOP = ("loop_wide_v", "loop_narrow_v")
# a loop sample this far from the median, in sigma taken from the MAD, is listed as a
# clipping candidate
FAR = 4


class SummaryError(Exception):
    pass


@dataclass
class Row:
    name: str
    figure: str
    low: float | None
    high: float | None
    unit: str

    def limit(self):
        if self.low is not None and self.high is not None:
            return f"{self.low:g} to {self.high:g}"
        return f"at least {self.low:g}" if self.low is not None else f"at most {self.high:g}"


# rows of the configuration

def read_toml(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise SummaryError(f"{path}: {error.strerror or error}") from error
    except tomllib.TOMLDecodeError as error:
        raise SummaryError(f"{path}: {error}") from error


def config_tables(path, seen=()):
    """The configuration and every file it includes, includes first."""
    path = Path(path)
    if path.resolve() in seen:
        raise SummaryError(f"{path}: included twice")
    data = read_toml(path)
    included = data.get("include", [])
    tables = []
    for name in [included] if isinstance(included, str) else included:
        tables += config_tables(name, (*seen, path.resolve()))
    return tables + [(path, data)]


def mc_rows(config):
    """The rows judged on the mc bench. Only the 3sigma statistic is summarised here."""
    rows = []
    for path, data in config_tables(config):
        for spec in data.get("spec", []):
            bench, _, figure = spec.get("figure", "").partition(".")
            if bench != "mc":
                continue
            if spec.get("statistic") != "3sigma":
                raise SummaryError(f"{path}: row {spec['name']} has statistic "
                                   f"{spec.get('statistic')!r}, only '3sigma' is summarised")
            if "min" not in spec and "max" not in spec:
                raise SummaryError(f"{path}: row {spec['name']} has no min or max")
            rows.append(Row(spec["name"], figure, spec.get("min"), spec.get("max"),
                            spec.get("unit", "")))
    if not rows:
        raise SummaryError(f"{config}: no row on the mc bench")
    return rows


# run folders

def read_lines(path, only=None):
    """The `name = number` lines of a file. With only, other lines are passed over,
    since run.log holds all of the ngspice output."""
    if not path.is_file():
        raise SummaryError(f"{path}: missing")

    found = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or only and not line.startswith(only):
            continue
        match = LINE.fullmatch(line.strip())
        if not match:
            raise SummaryError(f"{path}:{number}: unparsed line {line!r}")
        name, value = match.groups()
        if name in found:
            raise SummaryError(f"{path}:{number}: {name} given a second time")
        found[name] = float(value)
    return found


def read_sample(folder, figures):
    post = read_lines(folder / "post.log")
    loop = read_lines(folder / "run.log", LOOP)
    missing = [name for name in figures if name not in post]
    missing += [name for name in LOOP if name not in loop]
    if missing:
        raise SummaryError(f"{folder}: no {', '.join(missing)}")
    return {**post, **loop}


def collect(spec, samples, figures):
    """Figure -> {sample: value} over samples 1 to samples. Every broken sample is named
    before the run is refused, so that one pass shows them all."""
    mc = spec / "mc"
    if not mc.is_dir():
        raise SummaryError(f"{mc}: missing")
    present = {}
    for folder in mc.iterdir():
        match = FOLDER.fullmatch(folder.name)
        if not match:
            raise SummaryError(f"{folder}: not a tt sample folder")
        present[int(match.group(1))] = folder

    problems = [f"sample {sample}: {mc / f'tt_sample_{sample}'}: missing sample folder"
                for sample in range(1, samples + 1) if sample not in present]
    problems += [f"sample {sample}: {present[sample]}: past the {samples} samples asked for"
                 for sample in sorted(present) if sample > samples]
    values = {}
    for sample in range(1, samples + 1):
        if sample not in present:
            continue
        try:
            values[sample] = read_sample(present[sample], figures)
        except SummaryError as error:
            problems.append(f"sample {sample}: {error}")
    if problems:
        raise SummaryError(f"{len(problems)} of {samples} samples unusable\n  "
                           + "\n  ".join(problems))
    return {name: {sample: found[name] for sample, found in values.items()}
            for name in [*figures, *LOOP]}


# statistics

def spread(values):
    mean = statistics.fmean(values.values())
    sigma = statistics.stdev(values.values())
    return mean, sigma, mean - 3 * sigma, mean + 3 * sigma


def lowest(values, count):
    """The count least values as (sample, value), the lower sample first on a tie."""
    return sorted(values.items(), key=lambda item: (item[1], item[0]))[:count]


def highest(values, count):
    return sorted(values.items(), key=lambda item: (-item[1], item[0]))[:count]


def past(row, values):
    below = None if row.low is None else sorted(s for s, v in values.items() if v < row.low)
    above = None if row.high is None else sorted(s for s, v in values.items() if v > row.high)
    return below, above


def verdict(row, low, high):
    held = (row.low is None or low >= row.low) and (row.high is None or high <= row.high)
    return "met" if held else "missed"


def robust_sigma(values):
    # 1.4826 MAD is sigma for a normal spread, and a few clipped samples barely move it
    middle = statistics.median(values)
    return 1.4826 * statistics.median(abs(value - middle) for value in values)


def far_samples(values):
    middle = statistics.median(values.values())
    sigma = robust_sigma(list(values.values()))
    return sorted(s for s, v in values.items() if abs(v - middle) > FAR * sigma), sigma


# report

def listed(pairs):
    return ", ".join(f"{value:.7g} ({sample})" for sample, value in pairs)


def count(samples):
    return "-" if samples is None else str(len(samples))


def report(spec, samples, rows, figures, worst):
    lines = [f"{spec}, samples 1 to {samples} at tt, sigma over n - 1", "",
             f"{'row':<16}{'limit':>14}{'mean':>12}{'sigma':>12}{'mean - 3sigma':>15}"
             f"{'mean + 3sigma':>15}  3sigma"]
    for row in rows:
        mean, sigma, low, high = spread(figures[row.figure])
        lines.append(f"{row.name:<16}{row.limit():>14}{mean:>12.5g}{sigma:>12.5g}"
                     f"{low:>15.5g}{high:>15.5g}  {verdict(row, low, high)}")

    lines += ["", "samples past each limit", f"{'row':<16}{'below min':>11}{'above max':>11}"
              "  samples"]
    for row in rows:
        below, above = past(row, figures[row.figure])
        which = [f"{side} {', '.join(map(str, found))}"
                 for side, found in (("below", below), ("above", above)) if found]
        lines.append(f"{row.name:<16}{count(below):>11}{count(above):>11}  "
                     + ("; ".join(which) or "none"))

    lines += ["", f"worst samples, value (sample), {worst} at each bounded end"]
    for row in rows:
        values = figures[row.figure]
        if row.low is not None:
            lines.append(f"{row.name:<16}lowest   {listed(lowest(values, worst))}")
        if row.high is not None:
            lines.append(f"{row.name:<16}highest  {listed(highest(values, worst))}")

    lines += ["", "loop control voltage V(NS) at Vin = 0",
              f"{'figure':<16}{'mean':>10}{'sigma':>10}  lowest and highest, value (sample)"]
    for name in LOOP:
        values = figures[name]
        mean, sigma, _, _ = spread(values)
        lines.append(f"{name:<16}{mean:>10.4g}{sigma:>10.3g}  {listed(lowest(values, 1))}, "
                     f"{listed(highest(values, 1))}")
    for name in LOOP:
        far, sigma = far_samples(figures[name])
        lines.append(f"{name}: {len(far)} samples more than {FAR} sigma ({FAR * sigma:.3g} V, "
                     f"sigma from the MAD) from the median"
                     + (f": {', '.join(map(str, far))}" if far else ""))
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("spec", type=Path, help="spec folder of the run, holding mc/tt_sample_k")
    parser.add_argument("--samples", type=int, required=True,
                        help="samples the run must hold, numbered 1 to this")
    parser.add_argument("--config", type=Path, default=Path("signoff/similarity.toml"),
                        help="configuration whose mc rows are summarised, read from the "
                             "project's root (default signoff/similarity.toml)")
    parser.add_argument("--worst", type=int, default=3, help="samples listed at each end")
    args = parser.parse_args(argv)
    if args.samples < 2:
        parser.error("--samples must be 2 or more, as sigma takes two samples")
    if args.worst < 1:
        parser.error("--worst must be 1 or more")

    try:
        rows = mc_rows(args.config)
        figures = collect(args.spec, args.samples, list(dict.fromkeys(r.figure for r in rows)))
        print(report(args.spec, args.samples, rows, figures, args.worst))
    except SummaryError as error:
        print(f"mc500: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
