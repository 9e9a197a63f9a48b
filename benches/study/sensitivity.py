"""Which device groups of the similarity cell make its peak spread, centre offset and peak change.

    .venv/bin/python benches/study/sensitivity.py netlist/similarity_b.spice similarity_b
"""

import argparse
import json
import math
import re
import statistics
import sys
import time
import zlib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path
from types import SimpleNamespace

from hohgrid.measure import MeasureError, centre, peak, read_wrdata
from hohgrid.sizing.simulate import ROOT, header, library, run

IX = 10e-9
VDD = 1.2
SETTINGS = {1.25: 12.5e-9, 4: 40e-9}
# fine part of the Vin sweep around the peak, (half span, step) in V, and the step outside it
FINE = {1.25: (0.08, 0.001), 4: (0.04, 0.0005)}
COARSE = 0.01
SPAN = 0.2
# at most three ngspice processes, since others share the machine
WORKERS = 3
FIGURES = ("peak_125", "peak_4", "change", "centre_125", "centre_4")
TITLES = {"peak_125": "peak m=1.25 (%Ix)", "peak_4": "peak m=4 (%Ix)",
          "change": "peak change (%)", "centre_125": "centre m=1.25 (mV)",
          "centre_4": "centre m=4 (mV)"}
GROUPS = {
    "input pair": ("MI1", "MI2"),
    "top-source mirror": ("MPA", "MPB", "MPD"),
    "Ib/2 replica": ("MBH", "MIR", "MT", "MBD"),
    "Ix part": ("MXH", "MXHC", "MPX", "MPS"),
    "sense copies": ("MS3", "MS4"),
    "correlator": ("M3", "M4", "MC1", "MC2", "MC3", "MC4"),
    "output cascode": ("MCO",),
    "folding": ("MFA", "MFB"),
    "loop sink": ("ML", "MLX", "MLB"),
    "IX diode": ("MXD", "MXC"),
    "loop zero": ("MRZ",),
    "tail delay": ("MBC", "MR"),
}
INSTANCE = re.compile(r"^X([A-Z][A-Z0-9]*)_(\d+)(?:_s(\d+))?\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+"
                      r"(sky130_fd_pr__[np]fet_\w+)\s+W=(\S+)\s+L=(\S+)\s*$", re.IGNORECASE)


@dataclass
class Device:
    name: str
    model: str
    w: float
    l: float
    gate: str
    units: int = 0
    segments: int = 0
    capacitor: bool = False

    @property
    def size(self):
        return size_key(self.model, self.w, self.l)

    @property
    def pieces(self):
        return self.units * self.segments


def size_key(model, w, l):
    return f"{model.removeprefix('sky130_fd_pr__')} {w:g}/{l:g}"


def group_of(name):
    for group, names in GROUPS.items():
        if name in names:
            return group
    return "other"


# netlist

def subckt_lines(text, subckt):
    lines = text.splitlines()
    start = [i for i, line in enumerate(lines)
             if line.lower().split()[:2] == [".subckt", subckt.lower()]]
    if not start:
        raise SystemExit(f"no subckt {subckt} in the netlist")
    end = next(i for i in range(start[0], len(lines)) if lines[i].lower().startswith(".ends"))
    return lines, start[0], end


def devices(text, subckt):
    """The subckt's devices by name, from its X<DEVICE>_<unit>[_s<k>] instances."""
    lines, start, end = subckt_lines(text, subckt)
    found = {}
    for line in lines[start + 1:end]:
        match = INSTANCE.match(line)
        if not match:
            continue
        name, unit, segment, drain, gate, source, bulk, model, w, l = match.groups()
        device = found.setdefault(name, Device(name, model, float(w), float(l), gate))
        if (model, float(w), float(l), gate) != (device.model, device.w, device.l, device.gate):
            raise SystemExit(f"{name}: units differ in model, size or gate")
        device.units = max(device.units, int(unit))
        device.segments = max(device.segments, int(segment or 0) + 1)
        # a gate over a channel whose drain and source share a net carries no DC current
        device.capacitor = drain == source
    return found


def with_offsets(text, subckt, names):
    """The netlist with a zero-volt source Vofs_<DEVICE> in series with each named gate."""
    lines, start, end = subckt_lines(text, subckt)
    gates = {}
    out = lines[:start + 1]
    for line in lines[start + 1:end]:
        match = INSTANCE.match(line)
        if match and match.group(1) in names:
            fields = line.split()
            gates[match.group(1)] = fields[2]
            fields[2] = f"{match.group(1)}_ofs"
            line = " ".join(fields)
        out.append(line)
    out.append("* gate offsets of the sensitivity study")
    out += [f"Vofs_{name} {name}_ofs {gate} 0" for name, gate in gates.items()]
    out += lines[end:]
    return "\n".join(out) + "\n"


# decks

def sweep_lines(tag):
    """Control lines for the Vin sweep at both settings, fine near the peak."""
    lines = []
    for m, ib in SETTINGS.items():
        half, step = FINE[m]
        lines.append(f"alter iib dc = {ib:g}")
        parts = ((-SPAN, -half, COARSE), (-half, half, step), (half, SPAN, COARSE))
        for index, (low, high, by) in enumerate(parts):
            lines += [f"dc vin {low:g} {high:g} {by:g}", "let io = -i(vout)",
                      f"wrdata {tag}_m{m:g}_{index}.txt io"]
    return lines


def read_sweep(folder, tag, m):
    x, y = [], []
    for index in range(3):
        table = read_wrdata(folder / f"{tag}_m{m:g}_{index}.txt")
        for vin, io in zip(table.column("v-sweep"), table.column("io")):
            if not x or vin > x[-1] + 1e-9:
                x.append(vin)
                y.append(io)
    return x, y


def figures(folder, tag):
    found = {}
    for m in SETTINGS:
        x, y = read_sweep(folder, tag, m)
        label = f"{m:g}".replace(".", "")
        found[f"peak_{label}"] = 100 * peak(x, y)[1] / IX
        found[f"centre_{label}"] = 1e3 * centre(x, y)
    found["change"] = 100 * (found["peak_4"] / found["peak_125"] - 1)
    return found


def cell_deck(netlist, subckt, corner, temp_c, body):
    cell = SimpleNamespace(cell=subckt)
    return header(cell, netlist, corner, temp_c, VDD, SETTINGS[1.25], IX) + body


# kit mismatch per size

def operating_currents(netlist, subckt, found, corner, temp_c, folder):
    """|Id| of the first unit of each device at Vin = 0 and m = 1.25."""
    probes = {}
    for device in found.values():
        suffix = "_s0" if device.segments > 1 else ""
        model = device.model.lower()
        probes[device.name] = f"@m.xdut.x{device.name.lower()}_1{suffix}.m{model}[id]"
    lets = [f"let id_{name.lower()} = abs({vector})" for name, vector in probes.items()]
    echoes = [f'echo "id_{name} = $&id_{name.lower()}"' for name in probes]
    body = "\n".join([".control", f"save all {' '.join(probes.values())}", "op", *lets,
                      *echoes, ".endc", ".end", ""])
    result = run(cell_deck(netlist, subckt, corner, temp_c, body), folder / "op",
                 [f"id_{name}" for name in probes])
    return {name: result[f"id_{name}"] for name in probes}


def seed_of(text):
    return zlib.crc32(text.encode()) % 100000 + 1


def size_sigma(model, w, l, current, samples, corner, temp_c, folder):
    """sigma of the gate voltage that keeps Id at current, over samples diode-connected copies."""
    nmos = "nfet" in model
    lines = [f"* kit mismatch of {model} W={w:g} L={l:g} at {current:.3g} A",
             f".lib {library()} {corner}",
             # the library's corner sections set the switch to 0, and a later .param wins
             ".param mc_mm_switch=1",
             f".temp {temp_c}", ".option num_threads=1", f"Vsup sup 0 {VDD}"]
    for k in range(samples):
        if nmos:
            lines += [f"I{k} 0 g{k} {current:.4g}", f"X{k} g{k} g{k} 0 0 {model} W={w:g} L={l:g}"]
        else:
            lines += [f"I{k} g{k} 0 {current:.4g}",
                      f"X{k} g{k} g{k} sup sup {model} W={w:g} L={l:g}"]

    # the first parse draws from an unseeded generator, so redraw after setseed
    seed = seed_of(size_key(model, w, l))
    lines += [".control", f"setseed {seed}", "mc_source", "op"]
    lines += [f'echo "vg{k} = $&v(g{k})"' for k in range(samples)]
    lines += [".endc", ".end", ""]
    tag = size_key(model, w, l).replace(" ", "_").replace("/", "_")
    result = run("\n".join(lines), folder / "size" / tag, [f"vg{k}" for k in range(samples)])
    return 1e3 * statistics.stdev(result.values()), seed


def kit_sigmas(found, currents, args, folder):
    cache_path = folder.parent / "sigma.json"
    cache = json.loads(cache_path.read_text()) if cache_path.exists() else {}
    sizes = {}
    for device in found.values():
        if not device.capacitor:
            sizes.setdefault(device.size, []).append(currents[device.name])

    # the cache is shared between netlists, so a size at another current is drawn again
    medians = {size: statistics.median(values) for size, values in sizes.items()}

    def key(size):
        return (f"{size} at {medians[size]:.2g} A, {args.corner} {args.temp:g} C, "
                f"{args.device_samples} samples")

    wanted = [size for size in sizes if key(size) not in cache]
    jobs = []
    with ThreadPoolExecutor(args.workers) as pool:
        for size in wanted:
            device = next(d for d in found.values() if d.size == size)
            jobs.append((size, pool.submit(
                size_sigma, device.model, device.w, device.l, medians[size],
                args.device_samples, args.corner, args.temp, folder)))
    for size, job in jobs:
        sigma, seed = job.result()
        cache[key(size)] = {"sigma_mv": sigma, "current": medians[size], "seed": seed}
    cache_path.write_text(json.dumps(cache, indent=1, sort_keys=True) + "\n")
    return {size: cache[key(size)] for size in sizes}


# one-sigma gate offsets

def sensitivities(netlist, subckt, found, sigmas, args, folder):
    """Each device's gate offset at +sigma and -sigma, and the cell without offsets."""
    names = [name for name, device in found.items() if not device.capacitor]
    offsets = folder / f"{subckt}_offsets.spice"
    offsets.write_text(with_offsets(Path(netlist).read_text(), subckt, names))

    def one(name):
        body = [".control", "set wr_singlescale", "set wr_vecnames"]
        if name is None:
            body += sweep_lines("nominal")
        else:
            device = found[name]
            sigma = sigmas[device.size]["sigma_mv"] / math.sqrt(device.pieces)
            for sign, tag in ((1, "plus"), (-1, "minus")):
                body.append(f"alter v.xdut.vofs_{name.lower()} dc = {sign * sigma * 1e-3:.6g}")
                body += sweep_lines(tag)
        body += ['echo "done = 1"', ".endc", ".end", ""]
        where = folder / "offset" / (name or "nominal")
        run(cell_deck(offsets, subckt, args.corner, args.temp, "\n".join(body)), where, ["done"])
        if name is None:
            return figures(where, "nominal")
        plus, minus = figures(where, "plus"), figures(where, "minus")
        return {figure: (plus[figure] - minus[figure]) / 2 for figure in FIGURES}

    with ThreadPoolExecutor(args.workers) as pool:
        jobs = {name: pool.submit(one, name) for name in [None, *names]}
    return jobs.pop(None).result(), {name: job.result() for name, job in jobs.items()}


# whole-cell Monte Carlo

def monte_carlo(netlist, subckt, args, folder):
    seeds = [args.seed + k for k in range(args.samples)]
    chunks = [seeds[k:k + 5] for k in range(0, len(seeds), 5)]

    def one(chunk):
        body = [".param mc_mm_switch=1", ".control", "set wr_singlescale", "set wr_vecnames"]
        for seed in chunk:
            body += [f"setseed {seed}", "mc_source", *sweep_lines(f"s{seed}")]
        body += ['echo "done = 1"', ".endc", ".end", ""]
        where = folder / "mc" / f"seeds_{chunk[0]}"
        run(cell_deck(netlist, subckt, args.corner, args.temp, "\n".join(body)), where,
            ["done"])
        results = {}
        for seed in chunk:
            try:
                results[seed] = figures(where, f"s{seed}")
            except MeasureError as error:
                print(f"mc seed {seed} left out: {error}", file=sys.stderr)
        return results

    samples = {}
    with ThreadPoolExecutor(args.workers) as pool:
        for result in pool.map(one, chunks):
            samples.update(result)
    return samples


# tables

def rss(values):
    return math.sqrt(sum(value * value for value in values))


def robust_sigma(values):
    # 1.4826 MAD is sigma for a normal spread, and a sample where the loop clips barely moves it
    middle = statistics.median(values)
    return 1.4826 * statistics.median(abs(value - middle) for value in values)


def table(rows, first):
    head = f"{first:<22}" + "".join(f"{TITLES[f]:>20}" for f in FIGURES)
    lines = [head, "-" * len(head)]
    for name, values in rows:
        lines.append(f"{name:<22}" + "".join(f"{values[f]:>20.3f}" for f in FIGURES))
    return "\n".join(lines)


def by_contribution(items):
    # the peak spread is what we budget first, so sort on it
    return sorted(items, key=lambda item: -math.hypot(item[1]["peak_125"], item[1]["peak_4"]))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", type=Path)
    parser.add_argument("subckt")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float, default=27)
    parser.add_argument("--device-samples", type=int, default=100)
    parser.add_argument("--samples", type=int, default=40, help="whole-cell mismatch samples")
    parser.add_argument("--seed", type=int, default=1, help="first seed of the whole-cell samples")
    parser.add_argument("--workers", type=int, default=WORKERS, choices=range(1, WORKERS + 1))
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "study" / "sensitivity")
    args = parser.parse_args(argv)
    began = time.monotonic()

    netlist = args.netlist.resolve()
    folder = (args.out / f"{args.subckt}_{args.corner}_{args.temp:g}").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    found = devices(netlist.read_text(), args.subckt)
    skipped = [name for name, device in found.items() if device.capacitor]

    # kit sigma per size
    currents = operating_currents(netlist, args.subckt, found, args.corner, args.temp, folder)
    sigmas = kit_sigmas(found, currents, args, folder)
    print(f"{'size (W/L um)':<26}{'Id (nA)':>10}{'sigma (mV)':>12}{'A/sqrt(WL) (mV um)':>20}")
    for size, entry in sorted(sigmas.items()):
        w, l = (float(value) for value in size.split()[1].split("/"))
        print(f"{size:<26}{1e9 * entry['current']:>10.2f}{entry['sigma_mv']:>12.3f}"
              f"{entry['sigma_mv'] * math.sqrt(w * l):>20.2f}")
    print()

    # sensitivities
    nominal, per_device = sensitivities(netlist, args.subckt, found, sigmas, args, folder)
    print(f"{args.subckt} without offsets: " + ", ".join(
        f"{TITLES[f]} {nominal[f]:.3f}" for f in FIGURES))
    print()
    print("one sigma at the gate of each device (whole device, sigma/sqrt(units x segments))")
    rows = []
    for name, values in by_contribution(per_device.items()):
        device = found[name]
        sigma = sigmas[device.size]["sigma_mv"] / math.sqrt(device.pieces)
        rows.append((f"{name} {sigma:.2f} mV", values))
    print(table(rows, "device, offset"))
    print()

    groups = {}
    for name, values in per_device.items():
        groups.setdefault(group_of(name), []).append(values)
    group_rows = {group: {f: rss(v[f] for v in members) for f in FIGURES}
                  for group, members in groups.items()}
    total = {f: rss(values[f] for values in per_device.values()) for f in FIGURES}
    print("root-sum-square per group")
    print(table(by_contribution(group_rows.items()) + [("total", total)], "group"))
    print()

    # whole-cell Monte Carlo
    summary = {"netlist": str(netlist), "subckt": args.subckt, "sigmas": sigmas,
               "nominal": nominal, "devices": per_device, "groups": group_rows, "rss": total,
               "skipped": skipped}
    if args.samples >= 2:
        samples = monte_carlo(netlist, args.subckt, args, folder)
        spread = {f: statistics.stdev(s[f] for s in samples.values()) for f in FIGURES}
        mean = {f: statistics.mean(s[f] for s in samples.values()) for f in FIGURES}
        robust = {f: robust_sigma([s[f] for s in samples.values()]) for f in FIGURES}
        print(f"Monte Carlo, {len(samples)} samples, seeds {args.seed} to "
              f"{args.seed + args.samples - 1}")
        print(table([("mean", mean), ("sigma", spread), ("sigma from MAD", robust),
                     ("RSS of offsets", total),
                     ("RSS / sigma", {f: total[f] / spread[f] for f in FIGURES})], ""))
        for f in FIGURES:
            middle = statistics.median(s[f] for s in samples.values())
            far = sorted(seed for seed, s in samples.items()
                         if abs(s[f] - middle) > 4 * robust[f])
            if far:
                print(f"{TITLES[f]} more than 4 sigma (MAD) from the median at seeds "
                      + ", ".join(str(seed) for seed in far))
        summary.update(mc_samples=samples, mc_sigma=spread, mc_mean=mean, mc_robust=robust)
    if skipped:
        print(f"\nno offset on {', '.join(skipped)}, a MOS capacitor carries no DC current")
    (folder / "summary.json").write_text(json.dumps(summary, indent=1) + "\n")
    print(f"\n{time.monotonic() - began:.0f} s, results in {folder}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
