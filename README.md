# HOHGRID

HOHGRID draws reusable analog primitives on SKY130 (current mirrors, input pairs, correlator quads, well taps and guard rings) and proves them on a real cell, the tunable Gaussian/square similarity cell with a folded current correlator. Every primitive is one Python generator that returns both its layout and its SPICE subcircuit from the same parameters, so a size changed in one place changes both.

## Getting started

On a fresh machine two commands do all the set-up:

| command | does |
|---|---|
| `make` | makes the virtual environment `.venv`, installs the package into it, then writes every netlist and draws every test instance into `build/` |
| `make test` | pytest, then the stand-in net check of the taps and rings, then sign-off of every configuration |

Nothing has to be installed by hand. The Makefile creates `.venv` with `python3 -m venv` (Python 3.11 or newer) and installs `hohgrid` with its dependencies from PyPI. Note that laygo2 0.6.9 imports numpy, matplotlib and PyYAML without declaring them, so `pyproject.toml` lists all three.

The project needs these tools on the PATH: `signoff`, Magic, Netgen, ngspice and KLayout, with the SKY130 PDK under `$PDK_ROOT`. `signoff` is the project's sign-off. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

## Layout path

Primitives are placed on one 0.48 um lattice, which is both the placement grid and the pitch of the routing tracks (met1 horizontal, met2 vertical, with a via1 at each crossing). The MOS unit (`hohgrid/tech/mos.py`) is a laygo2 template: sources run down on li1 to the source track, drains run up to their own drain track, and the gate fingers join a poly bar that is contacted above the source columns.

We use laygo2 for its object model only. Its own GDS writer goes through gdspy, which drops instance transforms and writes references to cells it never writes, so `hohgrid/export.py` walks the laygo2 objects with klayout.db, applies every transform, flattens virtual instances and vias, and raises on anything it cannot resolve. Every GDS is read back after it is written: one top cell, no unresolved cell, as many gates as the subcircuit has devices, and a metal label for every port. `build/report.md` gives the path that ran for each cell. So far every primitive passed that check on the laygo2 path, so no primitive has a direct klayout.db drawing yet.

## Primitives

| primitive | file | parameters |
|---|---|---|
| simple mirror | `hohgrid/primitives/mirror.py` | device, W, L, fingers, series segments, reference units, a list of output units, dummies per row end, guard ring |
| well tap | `hohgrid/primitives/tap.py` | n or p, size in lattice pitches |
| guard ring | `hohgrid/primitives/ring.py` | n-well ring with n+ tap or p-substrate ring with p+ tap, enclosed width and height, band width, contact pitch |

A bad parameter is refused with a message that names the field, and nothing is written. The JSON Schema of every parameter model is in `schemas/`. After a change to a generator, `make views` copies the rebuilt netlists and schemas over the committed ones, and sign-off checks that the two agree.

The test instances are listed in `hohgrid/instances.py` and signed off in `signoff/primitives.toml`.

| cell | what it is |
|---|---|
| `mirror_n` | nfet_01v8_lvt 2/8 mirror, one reference unit, outputs of 1 and 2 units, one dummy at each end, p-substrate ring |
| `mirror_p` | pfet_01v8_lvt 1/20 mirror in two series segments of 10 um, the same ratios, n-well ring |
| `tap_p`, `tap_n` | a p+ tap and an n+ tap in its own n-well |
| `ring_psub`, `ring_nwell` | one guard ring of each kind around an empty 2.88 um by 1.92 um box |

Sign-off's LVS refuses a cell that holds no device, so the taps and rings have `tool:` rows in `signoff/pending`, and `make check-nets` stands in for them: the drawn conductors must form exactly one net, labelled with the port, with no gate.

## Folders

| folder | contents |
|---|---|
| `hohgrid/` | the package: `tech/`, `primitives/`, `checks/`, `export.py`, `build.py` |
| `netlist/` | subcircuits written by the generators, committed with a line naming their generator |
| `schemas/` | JSON Schema of every parameter model, written by `hohgrid.build` |
| `benches/` | ngspice decks |
| `signoff/` | sign-off configurations, the locked limits and `pending` |
| `tests/` | pytest, with `tests/cases/` for inputs we write and `tests/fixtures/` for files from elsewhere |
| `doc/` | design notes and the design review table |

Built files go to `build/` and are never committed.
