# HOHGRID

HOHGRID draws reusable analog primitives on SKY130 (current mirrors, input pairs, correlator quads, well taps and guard rings) and proves them on a real cell, the tunable Gaussian/square similarity cell with a folded current correlator. Every primitive is one Python generator that returns both its layout and its SPICE subcircuit from the same parameters, so a size changed in one place changes both.

The similarity cell's datasheet is [doc/datasheet/similarity.md](doc/datasheet/similarity.md): its ports and ranges, every row of the specification with its worst corner and margin, and its curves, generated from the tables of the last sign-off run. The design note is [doc/similarity.md](doc/similarity.md).

## Getting started

On a fresh machine two commands do all the set-up:

| command | does |
|---|---|
| `make` | makes the virtual environment `.venv`, installs the package into it, then writes every netlist and draws every test instance into `build/` |
| `make test` | pytest, the guard-ring and dummy check, the schematic check, the stand-in net check of the taps and rings, the behavioural model's tracking check, sign-off of every configuration, then the datasheet against that sign-off's tables |

Once `make test` has run, `make datasheet` writes the datasheet again from the sign-off's tables (`doc/datasheet/`), `make views` copies the built netlists, schemas and LEF over the committed ones, and `make model` compiles the Verilog-A model.

Nothing has to be installed by hand. The Makefile creates `.venv` with `python3 -m venv` (Python 3.11 or newer) and installs `hohgrid` with its dependencies from PyPI. Note that laygo2 0.6.9 imports numpy, matplotlib and PyYAML without declaring them, so `pyproject.toml` lists all three.

The project needs these tools on the PATH: `signoff`, Magic, Netgen, ngspice (45 or later, for OSDI), OpenVAF (`openvaf`), xschem and KLayout, with the SKY130 PDK under `$PDK_ROOT`. `signoff` is the project's sign-off. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

## Layout path

Primitives are placed on one 0.48 um lattice, which is both the placement grid and the pitch of the routing tracks (met1 horizontal, met2 vertical, with a via1 at each crossing). The MOS unit (`hohgrid/tech/mos.py`) is a laygo2 template. Its sources run down on li1 to the source track at the bottom of the unit, and its gate fingers join a poly bar above the diffusion, which is contacted over the source columns on the gate track. The met1 tracks of the row's nets lie over the diffusion, between the source track and the gate track, and only the tracks that do not fit there go above the gate track. Each drain column meets its net's track on li1.

We use laygo2 for its object model only. Its own GDS writer goes through gdspy, which drops instance transforms and writes references to cells it never writes, so `hohgrid/export.py` walks the laygo2 objects with klayout.db, applies every transform, flattens virtual instances and vias, and raises on anything it cannot resolve. Every GDS is read back after it is written: one top cell, no unresolved cell, as many gates as the subcircuit has devices, and a metal label for every port. `build/report.md` gives the path that ran for each cell. So far every primitive passed that check on the laygo2 path, so no primitive has a direct klayout.db drawing yet.

## Primitives

| primitive | file | parameters |
|---|---|---|
| simple mirror | `hohgrid/primitives/mirror.py` | device, W, L, fingers, series segments, reference units, a list of output units, dummies per row end, guard ring |
| cascoded mirror | `hohgrid/primitives/cascode_mirror.py` | the simple mirror's, plus the cascode's W, L, fingers and segments, the cascode bias (self-biased from the reference stack, from the pin VC, or stacked, where the lower gates sit on the middle node X of a two-diode reference), and for each output an optional W of its own and whether it has a cascode |
| common-centroid pair | `hohgrid/primitives/pair.py` | device, W, L, fingers, segments, units of side A and of side B (even), dummies per row end (at least 1), pattern (ABBA or ABBAABBA) |
| correlator quad | `hohgrid/primitives/quad.py` | device, W, L of one diode unit, width ratio a of a stack device to a diode (even), dummies per row end |
| well tap | `hohgrid/primitives/tap.py` | n or p, size in lattice pitches |
| guard ring | `hohgrid/primitives/ring.py` | n-well ring with n+ tap or p-substrate ring with p+ tap, enclosed width and height, band width, contact pitch |
| MIM capacitor | `hohgrid/primitives/mimcap.py` | W and L of the top plate (capm2 of `sky130_fd_pr__cap_mim_m3_2`, bottom plate on met4, top plate on met5), net of each plate |

A bad parameter is refused with a message that names the field, and nothing is written. The JSON Schema of every parameter model is in `schemas/`. After a change to a generator, `make views` copies the rebuilt netlists and schemas over the committed ones, and sign-off checks that the two agree.

The simple mirror, tap, ring and MIM capacitor draw their own shapes. The cascoded mirror, pair and quad are built by `hohgrid/primitives/block.py`, which stacks rows of MOS units and gives every net of a row its own met1 track, over the diffusion where there is room and above the gate track otherwise. Gates, and sources without a shared rail, reach their tracks on met2. The similarity cell is composed the same way.

The test instances are listed in `hohgrid/instances.py` and signed off in `signoff/primitives.toml`. The main ones are below, and the others cover short, long, multi-finger and stacked devices.

| cell | what it is |
|---|---|
| `mirror_n` | nfet_01v8_lvt 2/8 mirror, one reference unit, outputs of 1 and 2 units, one dummy at each end, p-substrate ring |
| `mirror_p` | pfet_01v8_lvt 1/20 mirror in two series segments of 10 um, the same ratios, n-well ring |
| `cascode_n` | nfet_01v8_lvt 2/8 mirror with self-biased 8/1 cascodes, outputs of 1 and 2 units, p-substrate ring |
| `cascode_p` | pfet_01v8_lvt 1/20 mirror with self-biased cascodes of two 2/0.5 fingers, the same ratios, n-well ring |
| `cascode_n_stacked` | nfet_01v8_lvt 2/8 mirror in the stacked form with 2/8 cascodes, two reference units, outputs of one 2 um unit and two 2.2 um units, p-substrate ring |
| `pair_n` | nfet_01v8_lvt 2/2 pair, four units a side in the pattern ABBA, one dummy at each end, p-substrate ring |
| `quad_n` | nfet_01v8_lvt correlator quad of 4/8 units with a = 2 and its two diodes, p-substrate ring |
| `tap_p`, `tap_n` | a p+ tap and an n+ tap in its own n-well |
| `ring_psub`, `ring_nwell` | one guard ring of each kind around an empty 2.88 um by 1.92 um box |
| `mimcap`, `mimcap_min`, `mimcap_max` | MIM capacitors of 20 um by 20 um (812 fF at tt), 1.2 um by 1.2 um and 30 um by 30 um |

The benches are ngspice decks in `benches/`. `mirror.sp` and `cascode.sp` print the ratio error of every output over the corners, temperatures and supplies of the locked rows. `pair.sp` sweeps the differential input of `pair_n`, and its post script (`python -m hohgrid.measure offset`) prints the offset at which the two drain currents are equal, once per mismatch sample. `quad.sp` prints the output of `quad_n` at two input pairs for comparison with the weak-inversion hand calculation, and no row judges it. `mimcap.sp` prints the capacitance between the plates of `mimcap` at 1 kHz, which the row `mim_capacitance` holds between 680 fF and 960 fF at every corner.

`make check-layout` reads every drawn GDS with klayout.db and fails when a device is not inside a closed guard ring of its kind, when a ring is open or has no contacts, or when a pair row lacks a dummy at either end. A cell that holds MIM capacitors and no gate or tap has nothing for these rules, so it is printed as N/A with that reason and does not fail the run.

Sign-off's LVS refuses a cell that holds no device, so the taps and rings have `tool:` rows in `signoff/pending`, and `make check-nets` stands in for them: the drawn conductors must form exactly one net, labelled with the port, with no gate.

## Similarity cell

The similarity cell is sized in `hohgrid/sizing/`, with one TOML parameter set for each variant of the sum (`variant_a.toml`, open loop, and `variant_b.toml`, held sum). Variant B is the cell. It is drawn by `hohgrid/cells/similarity.py` (`python -m hohgrid.cells.similarity`, which `make` also runs) from the same parameter set, with the PMOS rows in an n-well ring at the bottom, the NMOS rows in a p-substrate ring above them, and met3 buses for IB, IX and IOUT across the whole cell. The generator writes `build/gds/similarity.gds` and, from the same rows, the LVS netlist `build/cell/similarity.spice`, which includes the layout's dummies.

| netlist | written by | contents |
|---|---|---|
| `netlist/similarity_a.spice`, `netlist/similarity_b.spice` | `python -m hohgrid.sizing.netlist` | the two variants as sized, each under its own name |
| `netlist/similarity.spice` | `python -m hohgrid.cells.similarity`, copied by `make views` | variant B as drawn, under the cell name, with the layout's device names and dummies |
| `build/variants/a/similarity.spice`, `build/variants/b/similarity.spice` | `make variants` | each variant as sized, under the cell name, for the studies below |

The drawn cell measures 69.12 um by 35.52 um, or 2455.1 um2, under the 2500 um2 of the area row, and DRC, LVS and extraction pass in the sign-off run of the note *Similarity cell* (section Results on the extracted cell).

`make check-schematic` netlists the hand-drawn schematics `xschem/similarity_a.sch`, `xschem/similarity_b.sch` and `xschem/similarity.sch` with xschem and compares each in netgen with its netlist in `netlist/`, once with the kit's setup and once unit by unit with no tolerance on W and L. A schematic does not draw the layout's dummies, so the check leaves out of `netlist/similarity.spice` every device whose drain, gate and source sit on one net. The note *Similarity cell* describes the cell and its ports, and *Sizing of the similarity cell* the sizing, the choice of the variant and the area.

The cell's testbenches are `benches/dc.sp` (the 45 corner crossings, three Ib settings, INN at 0.65 V and at both ends of its range, IOUT held at 0.6 V, 0.35 V and VDD), `benches/mc.sp` (40 mismatch samples at tt), `benches/step.sp` (steps of Ib and Ix at Vin = 0 and at each corner's own half-maximum point, at the 45 corner crossings), `benches/ptat.sp` (the half-maximum width from -40 C to 85 C with Ib proportional to absolute temperature and with Ib constant) `benches/square.sp` (the square mode against its best-fit parabola, with the input pair's inversion coefficient) and `benches/model.sp` (the behavioural model beside the extracted cell at the 45 corner crossings). Their post scripts are `python -m hohgrid.measure dc`, `mc`, `step`, `ptat`, `square` and `model`. `signoff/similarity.toml` judges them on the RC extraction of the drawn cell and plants the cell's faults, and `make test` runs it. Every binding row is met there. The project's own rows for the loop, overshoot and settling, are met there as well, with Vin at 0 and at each corner's own half-maximum point of m = 4, where the step bench runs them. An Ib step with Vin outside the narrow setting's bump fails both (the note *Similarity cell*, section Loop stability). For the cell `signoff/pending` holds the square row, which the drawn cell cannot reach (its input pair stays in weak inversion at every current that keeps its devices saturated), and the mismatch stretch rows that miss. It also holds every row and fault of the next release's two blocks, the four-input row (`signoff/euclid4.limits.toml`) and the integrating pool (`signoff/pool.limits.toml`), whose locked specifications are in the repository and whose cells are not built yet. The sign-off also judges the cell's LEF, and plants the three faults of the behavioural model, which `make check-model` catches.

These studies run outside CI:

| command | does |
|---|---|
| `make variants`, then `signoff sim benches/study/variants/variants.toml dc --schematic -D variant=b` (or `mc`, or `variant=a`) | both variants under the cell's own benches |
| `.venv/bin/python benches/study/mc_score.py FOLDER --first 41 --last 140` | mean and 3 sigma of a saved mismatch run over a range of samples |
| `benches/study/inn_range.sh LOW HIGH [variant] [vdd]` | the dc bench with other ends of the INN range |
| `make variants`, then `signoff sim benches/study/loop_range/loop.toml loop --schematic --samples 140` and `benches/study/loop_range/limit.sh` | current of the loop device over mismatch, and the capacity of its limit, on `build/variants/b/similarity.spice` |
| `benches/study/loop_step.sh NETLIST PROCESS TEMP` | step response of the held-sum loop |
| `make mc500` | the mc bench over 500 samples on the extracted cell, with the worst samples and the counts past each limit (`build/mc500/summary.txt`) |
| `.venv/bin/python benches/study/ptat_relation.py [FOLDER]` | the ptat bench's widths against the relation with kappa from the operating point at each temperature |
| `.venv/bin/python benches/study/square_currents.py` | the least saturation margin of the cell's devices against Ib at m = 4, at the square row's corners |
| `.venv/bin/python benches/study/square_ic.py` | the square bench's replica unit against a unit of the cell's own input pair |
| `.venv/bin/python benches/study/ptat_source/ptat_source.py` | PTAT sources from kit devices on the schematic, over the corners, with their start-up |
| `.venv/bin/python benches/study/square_mode/square_mode.py` | scaled parameter sets of the cell in the square mode, on the schematic at the square row's corners |
| `.venv/bin/python benches/study/plot_ptat_square.py [RUN]` | the pictures of sections Temperature and Square mode from a sign-off run's tables |
| `make crossings` | the dc, headroom and step benches on the extracted cell at 40 crossings of process, temperature, supply and passives, then the mirror ratios on the schematic |
| `.venv/bin/python -m hohgrid.margins build/signoff/similarity/spec/values.csv signoff/similarity.toml` | the least margin of each bounded row of a sign-off run |
| `.venv/bin/python benches/study/widest/decks.py 12`, then `signoff sim benches/study/widest/widest.toml dc mc -D ib=12` | the dc and mc benches on the extracted cell with another widest Ib setting |
| `.venv/bin/python benches/study/tail_delay/variants.py`, then `signoff sim benches/study/tail_delay/tail_delay.toml step --schematic -D variant=cell --corner tt,ss,ff,sf_low,fs_low --at temp=-40,85 --at vdd=1.08,1.32` | the step bench on variants of the compensation capacitor and of the tail's delay |
| `.venv/bin/python benches/study/native_tail.py` | the tail mirror drawn as native devices against the lvt ones, cold, at the low end of the INN range |
| `.venv/bin/python benches/study/sensitivity.py NETLIST SUBCKT` | peak, peak change and centre for one sigma at the gate of each device |
| `.venv/bin/python benches/study/mirror_ratios.py A B` | the mirror ratios of design review R8 over the 45 points |
| `python -m hohgrid.sizing.report` and `python -m hohgrid.sizing.corners` | the budgets and headroom asserts, and the Vin sweeps of the sizing netlists over the corners |
| `.venv/bin/python -m hohgrid.views.picture GDS PNG [--width N] [--labels]` | a picture of a GDS rendered with KLayout, with the label texts when `--labels` is given |

### Behavioural model

`models/similarity.va` is a Verilog-A model of the cell with the cell's ports, for simulating a chip of many cells without their transistors. It gives Io = Ix g (1 - m^2 tanh^2(kappa (Vin - Vc) / 2VT)), clipped at zero, with m = Ib/Ix from the currents that flow into IB and IX, and VT from the simulator's temperature. IB and IX look like diodes at the cell's voltages at 27 C. Away from 27 C the pins' voltages do not follow the cell's, so the model cannot show how much room an IB or IX driver has. The port table of the datasheet gives that room. IOUT sinks Io down to about 0.2 V. VDD draws 2.46 Ib + 3.42 Ix + 0.72 nA, the supply row's total, which already holds the currents into IB and IX, so a testbench that also feeds IB and IX from VDD counts them twice. kappa, the peak gain g, the centre Vc and the pin and supply terms come from the extracted cell at tt, 27 C, 1.2 V and sit in the generated file `models/similarity_params.vams` (`python -m hohgrid.model calibrate`). `make model` compiles it with OpenVAF into `build/models/similarity.osdi`. In ngspice the model is loaded and placed like this:

    .control
    pre_osdi build/models/similarity.osdi
    .endc
    N1 vdd 0 inp inn ib ix iout similarity_model
    .model similarity_model similarity

Add `kappa_at_temp=1` to the `.model` line to move kappa with temperature as the extracted cell's did. In xschem the same lines go into a code block of the testbench, and the instance takes the cell's symbol with its `format` changed to an N device of model `similarity_model`; this xschem route has not been run. The model stays within 16 % of Ix of the extracted cell at tt, 27 C and within 33 % over the corners; the note *Similarity cell* (section Behavioural model) says where. `make check-model` compares the compiled model and the relation with the extracted cell and fails with `model tracking` past its tolerance.

The same calibrated form is in Python:

    from hohgrid.sizing.relation import calibrated_io
    import numpy as np

    vin = np.linspace(-0.1, 0.1, 201)            # V, INP - INN
    io = calibrated_io(vin, ix=10e-9, ib=20e-9)  # A, at 27 C; temp_c= for another

## Folders

| folder | contents |
|---|---|
| `hohgrid/` | the package: `tech/`, `primitives/`, `cells/`, `sizing/`, `checks/`, `views/`, `measure.py`, `parabola.py`, `model.py`, `export.py`, `build.py` |
| `models/` | the Verilog-A model of the similarity cell, its generated parameters and the generated record of its tracking errors |
| `netlist/` | subcircuits written by the generators and the sizing code, committed with a line naming their generator |
| `xschem/` | schematics of the two variants and of the cell, and the cell symbol |
| `schemas/` | JSON Schema of every parameter model, written by `hohgrid.build` |
| `benches/` | ngspice decks, whose post scripts are in `hohgrid/measure.py`, and `study/` scripts run outside CI |
| `signoff/` | sign-off configurations, the locked limits and `pending` |
| `tests/` | pytest, with `tests/cases/` for inputs we write and `tests/fixtures/` for files from elsewhere |
| `doc/` | design notes (`primitives.md`, `sizing.md`, `similarity.md`) and the design review table |

Built files go to `build/` and are never committed.
