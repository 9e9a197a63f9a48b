"""Writes the wrdata tables, decks and cells.spice of the datasheet's test run under run/spec.
table.md and values.csv beside them are written by hand.

    .venv/bin/python tests/cases/datasheet/make_case.py [FOLDER]

The dc curves are the weak-inversion relation Io = g Ix (1 - m^2 tanh^2(kappa Vin / 2VT)).
Each mismatch sample shifts its grid with its curve, so that the centre offset comes out
exactly as the shift and the peak exactly as g Ix: offsets of 1, -1, 2 and -2 mV at the
widest setting give mean 0 and 3 sigma sqrt(30) mV, half of that at the narrowest, and
peaks of 1.05, 0.95, 1.10 and 0.90 Ix give 3 sigma sqrt(750) %.
"""

import math
import sys
from pathlib import Path

IX = 10e-9
VT = 0.02585
SETTINGS = {"wide": 12.5e-9, "middle": 20e-9, "narrow": 40e-9}
# corner: (temp, vdd, kappa, g)
CORNERS = {"tt": (27, 1.2, 0.70, 1.0), "sf": (-40, 1.08, 0.75, 0.99)}
GRID = [-0.23, -0.17, -0.11, -0.07] + [round(0.005 * k, 3) for k in range(-12, 13)] + \
    [0.07, 0.11, 0.17, 0.23]
COMPLIANCE_GRID = [-0.008, -0.004, 0.0, 0.004, 0.008]
SAMPLE_OFFSETS_MV = [1.0, -1.0, 2.0, -2.0]
SAMPLE_PEAKS = [1.05, 0.95, 1.10, 0.90]

CELLS = ".subckt similarity VDD VSS INP INN IB IX IOUT\n.ends\n"

# the dc bench's structure, shortened
DC_DECK = """Vdd vdd 0 {vdd}
Iib vdd ib 12.5n
Iix vdd ix 10n
Vinn inn 0 0.65
Vout iout 0 0.6
Xdut vdd 0 inp inn ib ix iout similarity
Vidx idx 0 0
Bin inp inn V = pwl(v(idx), 0,-0.23, 32,0.23)
.control
set wr_singlescale
set wr_vecnames
foreach group 1 2 3
if $group = 1
set name = nominal
alter vinn dc = 0.65
end
if $group = 2
set name = low
alter vinn dc = 0.46
end
if $group = 3
set name = high
alter vinn dc = 0.70
end
alter iib dc = 12.5n
dc vidx 0 32 1
wrdata {$name}_wide.txt vin io
if $group = 1
alter iib dc = 20n
dc vidx 0 32 1
wrdata {$name}_middle.txt vin io
end
alter iib dc = 40n
dc vidx 0 32 1
wrdata {$name}_narrow.txt vin io supply
end
alter vinn dc = 0.65
op
let vtop = v(vdd)
set top = $&vtop
foreach held 1 2
if $held = 1
set name = low
alter vout dc = 0.35
end
if $held = 2
set name = top
alter vout dc = $top
end
alter iib dc = 12.5n
dc vidx 0 4 1
wrdata compliance_{$name}_wide.txt vin io
alter iib dc = 40n
dc vidx 0 4 1
wrdata compliance_{$name}_narrow.txt vin io
end
.endc
.end
"""


def header(corner):
    temp, vdd, _, _ = CORNERS[corner]
    return (f"* run at {corner}, {vdd:g} V, {temp:g} C\n.option seed=1 klu noopiter\n"
            f".temp {temp:g}\n.param vdd={vdd:g}\n.include cells.spice\n")


def io(vin, m, kappa, g, centre=0.0):
    value = g * IX * (1 - m * m * math.tanh(kappa * (vin - centre) / (2 * VT)) ** 2)
    return max(value, 1e-12)


def table(path, names, rows):
    lines = [" ".join(f"{name:<17}" for name in names)]
    lines += [" ".join(f"{value: .10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def curve(path, grid, m, kappa, g, shift=0.0):
    table(path, ("v-sweep", "vin", "io"),
          [(index, vin + shift, io(vin, m, kappa, g)) for index, vin in enumerate(grid)])


def dc(spec):
    for corner, (_, _, kappa, g) in CORNERS.items():
        folder = spec / "dc" / corner
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "run.sp").write_text(header(corner) + DC_DECK)
        (folder / "cells.spice").write_text(CELLS)
        for group in ("nominal", "low", "high"):
            for setting, ib in SETTINGS.items():
                if setting == "middle" and group != "nominal":
                    continue
                curve(folder / f"{group}_{setting}.txt", GRID, ib / IX, kappa, g)
        for held in ("low", "top"):
            for setting in ("wide", "narrow"):
                curve(folder / f"compliance_{held}_{setting}.txt", COMPLIANCE_GRID,
                      SETTINGS[setting] / IX, kappa, g)


def step_rows(ringing_up, ringing_down):
    """Ib up at Vin = 0 (a hold), then Ix up and down, 1.6 ms apart, each Ix step ringing
    as much as its argument."""
    rows = []
    for index in range(251):
        time = 20e-6 * index
        ib = 40e-9 if time > 0.2e-3 else 12.5e-9
        ix = 12e-9 if 1.8e-3 < time <= 3.4e-3 else 10e-9
        level = 10e-9
        if 0.2e-3 < time:
            level += 1e-9 * math.exp(-(time - 0.2e-3) / 40e-6)
        for start, change, rings in ((1.8e-3, 2e-9, ringing_up), (3.4e-3, -2e-9, ringing_down)):
            if time > start:
                elapsed = time - start
                level += change * (1 - math.exp(-elapsed / 50e-6) *
                                   math.cos(2 * math.pi * elapsed * rings / 200e-6))
        rows.append((time, level, ib, ix, 0.0))
    return rows


def step(spec):
    """sf rings more than tt, and each corner more after Ix rises than after it falls."""
    for corner, ringing in (("tt", 0.25), ("sf", 0.6)):
        folder = spec / "step" / corner
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "run.sp").write_text(header(corner) + "* the step bench\n")
        table(folder / "step.txt", ("time", "io", "ib", "ix", "vin"),
              step_rows(ringing, ringing / 2))


def mc(spec):
    _, _, kappa, _ = CORNERS["tt"]
    for number, (offset, peak) in enumerate(zip(SAMPLE_OFFSETS_MV, SAMPLE_PEAKS), start=1):
        folder = spec / "mc" / f"tt_sample_{number}"
        folder.mkdir(parents=True, exist_ok=True)
        curve(folder / "mc_wide.txt", GRID, 1.25, kappa, peak, 1e-3 * offset)
        curve(folder / "mc_narrow.txt", GRID, 4.0, kappa, peak, 0.5e-3 * offset)


def main(argv):
    spec = Path(argv[0]) if argv else Path(__file__).parent / "run" / "spec"
    dc(spec)
    step(spec)
    mc(spec)


if __name__ == "__main__":
    main(sys.argv[1:])
