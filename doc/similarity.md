# Similarity cell

The cell `similarity` is variant B of the sizing study, the held sum (Sizing of the similarity cell, section Choice of the sum, explains the choice). An NMOS pair splits Ib, the PMOS mirror adds (Ib + Ix)/2 on each side, the folding devices pass IL and IR into the two correlator diodes, and the quad gives Io = Ix (1 - m^2 tanh^2(kappa Vin / 2VT)) with m = Ib/Ix. Half-width copies of the correlator diodes compare IL + IR with Ix at node NS, and NS drives the loop device ML, which sets the Ix/2 part of the PREF sink. The parameter set is `hohgrid/sizing/variant_b.toml` and its schematic `xschem/similarity.sch`. `hohgrid/cells/similarity.py` draws the layout from the same parameter set and writes, from the same slots, the netlist that LVS compares (`netlist/similarity.spice`, with the layout's dummies).

## Floorplan

![Layout of the similarity cell](pictures/similarity_floorplan.png)

The picture was made from the built GDS with `python -m hohgrid.views.picture build/gds/similarity.gds doc/pictures/similarity_floorplan.png --width 1200 --labels`. The cell is 69.12 um by 35.52 um (2455.1 um2 against the 2500 um2 of the area row). The PMOS devices sit in one n-well ring at the bottom and the NMOS devices in one p-substrate ring above it. Both rings belong to one composed block, so the met2 straps of the nets that cross between them run over the two ring bands. Rows, from the bottom:

| row | devices | drawn with |
|---|---|---|
| 1 | MPA, MPD, MPB (2/20), the top sources about their diode | rows of the MOS unit, VDD rail |
| 2 | MPX, MPS (2/20), MFA, MFB (1.5/4) and MRZ (1/9) | units of the row's 2/20 height; the sources of MFA and MFB land on DA and DB of row 1 |
| 3, 4 | correlator quad with M3 and M4, and the sense copies MS3 (row 3) and MS4 (row 4) at the row ends | the quad primitive's two rows, common centroid |
| 5 | MXD, MXH, MLX, MXD | lower row of the stacked-diode cascoded mirror, VSS rail |
| 6 | MCO, MXC, MXHC, ML, MXC, MCO, then MBC (2/2) and MR (1/4) | upper row of that mirror; ML takes the place over MLX, which has no cascode, and the upper diode of the IB input and the tail's delay device take the right end |
| 7 | MBD, MT, MBH, MT, MBD and MLB | the simple mirror's common-centroid order, VSS rail |
| 8 | MIR x2, MI1 and MI2 in ABBA, MIR x2 | the pair primitive's order, with the replica leg split over its ends |

CC, the loop's compensation capacitor, is a 23 um by 23 um MIM of the kit (`sky130_fd_pr__cap_mim_m3_2`, met4 under a capm2 plate with met5 above), drawn by the library's MIM primitive (Primitives, section MIM capacitor). It lies over rows 1 to 5, from x = 21.7 um to 44.7 um and y = 0.1 um to 23.1 um, where the rows below use nothing above met3. Its two plates reach NS and NC through met3 runs at the heights of those nets' exits, which end in a via3 on the bottom plate's met4 strip or on a met4 pad under the top plate's met5 tab. A MIM takes no room in the rows, so the row that held the MOS capacitor of the cell before went, and the three PMOS rows of that cell became two.

Every row ends in a dummy at each side. The input pair row has dummies of the pair's own size. Every other row has dummies of the row's W and an L of 0.5 um, because each unit is a diffusion island of its own, so a dummy only has to repeat the poly and diffusion edges that the end unit sees. Dummies of full length would make the row of the three 2/20 devices 106 um wide instead of 66 um. The tracks of each row's nets lie over its diffusion, which keeps a 2/8 row 2.88 um tall.

The ports lie at the cell's edges. VDD and VSS are the met1 sides of the two rings, carried to both side edges at the bottom and the top. IB, IX and IOUT are met3 buses across the whole width, at y = 27.1 um, 24.7 um and 23.8 um, each over a via to one of its tracks, and they pass above the capacitor. Four cells placed side by side tie these five ports by abutment, and the n-well of the PMOS ring reaches both side edges so that the wells of neighbours merge. INP and INN leave on met2 at the top edge, so that each cell keeps its own inputs. NS, the loop's control node, carries a met1 label in the top cell for the mc testbench's probe. A one-off check on the cell before the MIM placed four cells side by side with klayout.db: the sign-off's drc (KLayout and Magic rules) passes on the row of four, and IB, IX, IOUT, VDD and VSS each form one net while INP, INN and NS stay four apart. That script is not in the repository yet and was not run on the present cell, whose buses lie at other heights; the row of four is the next release's block. On the present cell the LEF's pin shapes show the same ties: `.venv/bin/python benches/study/lef_abutment.py lef/similarity.lef` places four abstracts at the cell's pitch of 69.12 um and finds VDD and VSS (met1) and IB, IX and IOUT (met3) tied at all three junctions, and INP and INN apart. The GDS of four cells was not checked again.

## LEF abstract

`make layouts` writes `build/lef/similarity.lef` from the drawn GDS with Magic (`hohgrid/views/lef.tcl`, `lef write -pinonly`), and `make views` copies it to the committed `lef/similarity.lef`. It is a CLASS BLOCK of 69.12 um by 35.52 um. Each port is a pin on the metal that its label sits on (VDD and VSS on met1, INP and INN on met2, IB, IX and IOUT on met3), and all other metal from li1 to met5 is obstruction. NS keeps its label but is not a pin. The sign-off names the LEF for the cell, so its lef check (size, pins on their own net's metal, all metal under a pin or an obstruction) and its rebuilt check (the committed LEF equals the built one) run on every landing. The lef check let a SIZE 0.12 um narrower than the cell pass in a trial on a copy, so `tests/test_similarity_layout.py` holds the committed SIZE and ORIGIN to the drawn cell's bounding box.

## Symbol and datasheet

`xschem/similarity.sym` is the cell's symbol. `python -m hohgrid.checks.symbol xschem/similarity.sym netlist/similarity.spice doc/similarity.md`, run by `tests/test_symbol.py`, fails when a pin of the symbol is missing, extra, of another direction than the port table below gives, or in another order than the subcircuit's ports, which xschem would wire wrongly.

`make datasheet` writes `doc/datasheet/similarity.md` and its plots from the tables of the last sign-off run (`spec/table.md`, `spec/values.csv` and the runs' own sweeps), with the least margins of `hohgrid.margins`. The ranges of the port table come from the decks as they ran and from the corners, never from numbers in the generator. What IB and IX need from their drivers is stated by the generator rather than read from a run, since every bench feeds those inputs from ideal sources (section Ports gives the runs behind it). `make check-datasheet`, the last step of `make test`, compares the committed datasheet's port, row and typical tables with the tables of the sign-off that ran just before it in the same run, and fails on the first figure that differs or on a table or row that is missing or garbled. The datasheet names the configuration, the commit and the date of the tables it was made from.

## Ports

| port | kind | range | use in the testbenches |
|---|---|---|---|
| VDD | supply | 1.08 V to 1.32 V | 1.08, 1.2 and 1.32 V |
| VSS | ground | 0 V, also the substrate tie | 0 V |
| INP | voltage input | INN - 200 mV to INN + 200 mV | swept over INN +-230 mV at m = 1.25 and 2 and INN +-236 mV at m = 4 |
| INN | voltage input, sets the centre | 0.46 V to 0.70 V | 0.65 V, and 0.46 V and 0.70 V for the ends of the range |
| IB | current input, sunk by a stacked NMOS diode (MBC over MBD), so it sits at two VGS | 12.5 nA to 40 nA (m = 1.25 to 4) | 12.5, 20 and 40 nA, fed from VDD |
| IX | current input, sunk by the stacked diode of the Ix mirror | 10 nA | 10 nA, fed from VDD |
| IOUT | current output, sinks Io | 0.35 V to VDD | held at 0.6 V, and at 0.35 V and VDD for the compliance row |

V(IB) lies between 0.57 V (sf, 85 C at 12.5 nA) and 1.02 V (fs, -40 C at 40 nA), and V(IX) between 0.57 V and 0.93 V at the same two points, with Vin = 0 and INN at 0.65 V. Neither moves with VDD, so at fs, -40 C, 1.08 V an IB driver keeps 60 mV and an IX driver 0.15 V. These figures are operating points of ngspice on `netlist/similarity.spice` at the 45 points of the dc bench with Ib at 12.5 nA and at 40 nA, outside the sign-off.

IB and IX must be fed by current sources that keep their current with their output less than 0.1 V below VDD when cold at 1.08 V (V(IB) is highest at fs and 40 nA). Every row is judged with ideal sources. A simple PMOS mirror on the cell's own VDD does not keep Ib there, and the width ratio then misses 3:1, so feed the inputs from a source on a higher supply. With each input fed from a 1:1 pfet_01v8_lvt mirror of 4/4 on VDD, the width ratio falls from 3.109 to 2.924 at ss and from 3.141 to 2.821 at fs, -40 C, 1.08 V (ngspice on `netlist/similarity.spice`, INN at 0.65 V, the dc bench's sweeps at m = 1.25 and 4, outside the sign-off). No row judges this room yet. The project's row driver_headroom, at least 0.2 V for both inputs at every corner, is not built, and the cell as drawn would miss it by 140 mV at IB and by 50 mV at IX. The PTAT sources of section Temperature, drawn from kit devices on the schematic, keep 0.13 V across their output device at fs, 1.08 V and 20 nA.

The INN range comes from the dc testbench on the schematic. `benches/study/inn_range.sh` ran it with other ends of the range at the 15 points of 1.08 V, and the committed bench then ran 0.46 V and 0.70 V at all 45 points (`make variants`, then `signoff sim benches/study/variants/variants.toml dc --schematic -D variant=b`), where every binding row and the tail row hold. At the bottom the tail device leaves saturation when INP is 200 mV below INN. At 0.45 V the width ratio falls to 2.97 at fs, -40 C, 1.08 V, and at 0.40 V the tail at m = 1.25 reaches 36 % of the peak at ss, -40 C. At the top the top sources run out of headroom when INP is 200 mV above INN, since the tail node and with it their drains follow INP. The width ratio at sf, -40 C, 1.08 V is 3.0035 at 0.70 V, 3.0001 at 0.71 V and 2.98 at 0.72 V, so the top end has almost no margin on the schematic. Sizing of the similarity cell, section INN range, gives the runs. A rerun on the present set, with MBC and MR (`benches/study/inn_range.sh 0.46 0.70` and `benches/study/inn_range.sh 0.45 0.71`, at 1.08 V, 29 s and 31 s under `taskset -c 2-7` after `make variants`), gives 3.0042 at 0.70 V and 3.0009 at 0.71 V at sf, -40 C, and 3.0519 at 0.46 V and 2.9716 at 0.45 V at fs, -40 C, where every other row holds at 0.46 V and 0.70 V. So the stated range of 0.46 V to 0.70 V keeps 0.14 % of width-ratio margin at its top end and 1.7 % at its bottom end, and the bottom end lies 10 mV from a miss.

## Testbenches

The decks instantiate the cell by name and read only its ports, apart from V(NS) in the mc deck, so they run unchanged on the extracted netlist as long as the layout labels NS in its top cell. Vin follows an index through a piecewise-linear source, so that one dc sweep takes coarse steps where Io is flat and fine steps over the peak and the half-maximum crossings. In the dc deck the fine windows are 2 mV over +-8 mV and +-28 mV to +-58 mV at m = 1.25, 2 mV over +-6 mV and +-14 mV to +-40 mV at m = 2, and 1 mV over +-22 mV at m = 4. They hold every crossing of the 45 corner points at all three INN values with 5 mV to spare (on the schematic the crossings lie at +-33.2 mV to +-51.7 mV, +-20.4 mV to +-30.8 mV and +-10.8 mV to +-15.9 mV). The mc deck, whose centre moves with mismatch, steps 2 mV over +-64 mV at m = 1.25 and 1 mV over +-32 mV at m = 4. On an ideal curve a 1 mV step at m = 4 puts the width 0.12 % off, well inside the 0.5 % that the rows need to resolve. The INN ends run m = 1.25 and m = 4 only, which the rows compare, and the compliance sweeps only span the peak. These grids replaced denser ones (2 mV over +-110 mV at m = 1.25, 2 mV over +-70 mV at m = 2 and 1 mV over +-36 mV at m = 4, 1153 points a run against 469 now), because on the extracted cell every dc point then cost an operating point of its own. Both grids of each deck ran on the schematic (`signoff sim signoff/similarity.toml dc --schematic`, and `mc`). At all 45 points peak_error and width_ratio agree to the printed digit, peak_change within 0.0001 %, supply within 0.0024 nA and the tail within 0.0011 %. The five 3-sigma figures of the mc deck agree to the printed digit over the 40 samples.

The cost of a dc point came from ngspice's HSPICE mode, which the sign-off sets and which starts each point of a dc sweep afresh. The configuration now drops the hs part of the mode (`init = ["set ngbehavior=a"]`), and a dc sweep continues from its last point. The two modes gave the same dc figures at all 45 points of the extracted cell (1460 values, supply within 0.004 nA, compliance within 0.06 %), and a whole spec run went from 10 min 53 s on 6 cores to 2 min 42 s on 2. Both modes give every device its own mismatch draw, but not the same draws, so the 40 samples of the mc rows changed with it. The configuration solves with KLU, but the step and mc decks set Sparse. In the step deck KLU took about 15 times the time points of Sparse on the extracted cell. In the mc deck, on the extracted cell of the fault pair_double_w, KLU failed gmin stepping at every point, so that one sample took about 10 minutes and some points fell far off the curve, where Sparse solved the same sample in 5 s.

| bench | runs | prints |
|---|---|---|
| `benches/dc.sp` | 45 corners, with INN at 0.65, 0.46 and 0.70 V in one run | `peak_error_pct` at m = 1.25, 2 and 4, `width_ratio` (m = 1.25 against 4), `peak_change_pct` at m = 2 and 4 against 1.25, `tail_pct` at each setting, `supply_na` at m = 4, for each INN; `compliance_error_pct` at IOUT = 0.35 V and VDD, m = 1.25 and 4 |
| `benches/step.sp` | 45 corners, Vin at 0 and at each corner's own half-maximum point of m = 4 | `overshoot_pct`, `settling_ms` and `glitch_pct` after each step of Ib and Ix, `half_max_mv` (section Loop stability) |
| `benches/ptat.sp` | 15 corners (five processes, three supplies), -40, -10, 27, 55 and 85 C swept in the deck | `width_drift_pct` with Ib proportional to absolute temperature (20 nA at 27 C, m = 2), `width_drift_const_pct` with Ib at 20 nA, the width at each temperature, `ib_ratio` (section Temperature) |
| `benches/square.sp` | 15 corners (five processes at -40, 27 and 85 C), Ib = 100 nA, Ix = 25 nA | `inversion_coefficient` of the input pair at Vin = 0, `gm_over_id`, `peak_error_pct`, and `fit_error_pct` from a coefficient of 10 (section Square mode) |
| `benches/mc.sp` | 40 mismatch samples at tt | `centre_offset_wide_mv`, `centre_offset_narrow_mv`, `peak_error_pct` (m = 4), `peak_change_pct` (m = 4 against 1.25), `width_ratio`, and `loop_wide_v`, `loop_narrow_v`, the loop's control voltage V(NS) at Vin = 0 |

`python -m hohgrid.measure dc` and `mc` turn the written sweeps into these figures. The peak is the largest sample refined by a parabola, the half-maximum crossings are interpolated linearly, the centre is their midpoint, and the tail is the larger of Io at the centre -200 mV and +200 mV over the peak. A sweep that never falls to half on one side prints no width, centre or tail for it, and the post script then fails the run, so that a row cannot lose the point unseen. A missing or garbled table prints nothing and fails.

`compliance_error_pct` compares the peak with Ix, as the specification's compliance row says. The peak at 0.35 V and at VDD against the peak at 0.6 V can be read from the same run as the difference to `peak_error_pct` at that corner.

## Results on the extracted cell

`signoff run signoff/similarity.toml` extracts the drawn cell with R and C (about 2300 resistors, most of them in VDD and VSS, and 700 capacitors) and runs the three testbenches on that netlist. DRC, LVS and extraction pass. These figures come from one such run on the present cell (11 min 11 s under `taskset -c 0-5`, of which 442 s were the rows and 228 s the faults; all five faults of the cell were caught), and CI runs the same configuration on every landing. A later run with the ptat and square benches added (`signoff run signoff/similarity.toml -j 6` under `taskset -c 2-7`, 9 min 31 s, of which 389 s were the rows and 181 s the faults) gave every figure of the table to the printed digit and the last three rows.

| row | limit | extracted cell | worst at |
|---|---|---|---|
| peak_error | -10 % to +10 % | -1.59 % to +5.08 % | fs, 85 C, 1.32 V |
| width_ratio | at least 3 | 3.0038 to 3.233 | sf, -40 C, 1.08 V |
| peak_change | -5 % to +5 % | -0.02 % to +0.37 % | sf, -40 C, 1.08 V |
| supply | at most 150 nA | 124.5 nA to 135.5 nA | sf, 85 C, 1.08 V |
| offset_wide (3 sigma, 40 samples) | -15 mV to +15 mV | -11.47 mV to +11.09 mV | tt |
| offset_narrow (3 sigma, 40 samples) | -15 mV to +15 mV | -6.77 mV to +7.31 mV | tt |
| area | at most 2500 um2 | 2455.1 um2 | |
| tail (the project's row) | at most 2 % | 0.08 % to 1.82 % | fs, 85 C, 1.08 V |
| overshoot (the project's row) | at most 10 % | 0.62 % to 3.50 % | ff, 85 C, 1.08 V |
| settling (the project's row) | at most 1 ms | 0.024 ms to 0.110 ms | ss, -40 C, 1.08 V |
| compliance (stretch) | -10 % to +10 % | -2.23 % to +5.13 % | fs, 85 C, 1.32 V |
| peak_error_mc (stretch) | -10 % to +10 % | -20.8 % to +22.7 %, missed | tt |
| peak_change_mc (stretch) | -5 % to +5 % | -0.17 % to +0.68 % | tt |
| width_ratio_mc (stretch) | at least 3 | 2.951, missed | tt |
| glitch (the project's stretch row) | none | 7.9 % to 26.5 % | fs, 85 C, 1.2 V |
| width_drift_ptat (stretch) | none | +10.0 % to +12.3 % | sf, 1.08 V, at -40 C |
| width_drift_const (the project's stretch row) | none | -14.8 % to +15.3 % | fs, 1.08 V, at 85 C |
| square_error (stretch) | at most 4 % | not measured, the input pair's inversion coefficient reaches 0.32 against 10 | |

Against the schematic the extraction moves the dc figures very little, since the cell runs at nanoamperes and its wiring only adds capacitance that a dc sweep does not see. The worst values of the dc rows are those of the cell before the MIM capacitor (width ratio 3.0038, peak change 0.368 %, supply 135.48 nA, tail 1.82 %, compliance 5.13 %), as they should be, since neither CC nor MR carries a direct current. The width ratio keeps 0.1 % of margin at sf, -40 C, 1.08 V with INN at 0.70 V, as on the schematic. The 40 mismatch samples are other draws than those of the cell before (offset_wide was -10.40 mV to +9.92 mV there, peak_error_mc -20.5 % to +24.0 % and width_ratio_mc 2.968), because every device of the netlist draws its own mismatch and CC, MBC and MR joined it while MCC left. A run just before the mc deck moved from KLU to Sparse gave the same five mc figures to the printed digit.

## Least margins

`python -m hohgrid.margins build/signoff/similarity/spec/values.csv signoff/similarity.toml` reads the values that a sign-off run leaves and gives, for every bounded row that is not a stretch row, the value nearest its limit, where it lies and the margin to the limit (`--stretch` adds the stretch rows). On a row with both bounds the end with the smaller margin counts. A bounded row without values, a missing or garbled table and a missing configuration fail. `tests/test_margins.py` holds values just past each kind of limit, both ends of a two-sided row in both orders, and the failures. The figures are from the sign-off run of section Results on the extracted cell.

| row | limit | worst | at | margin | margin over the limit |
|---|---|---|---|---|---|
| peak_error | -10 % to 10 % | 5.0803 % | fs, 85 C, 1.32 V | 4.92 % | 49 % |
| width_ratio | at least 3 | 3.0038 | sf, -40 C, 1.08 V | 0.0038 | 0.13 % |
| peak_change | -5 % to 5 % | 0.368 % | sf, -40 C, 1.08 V | 4.63 % | 93 % |
| supply | at most 150 nA | 135.48 nA | sf, 85 C, 1.08 V | 14.52 nA | 9.7 % |
| offset_wide | -15 mV to 15 mV | -11.47 mV | tt, 3 sigma of 40 samples | 3.53 mV | 24 % |
| offset_narrow | -15 mV to 15 mV | 7.31 mV | tt, 3 sigma of 40 samples | 7.69 mV | 51 % |
| area | at most 2500 um2 | 2455.1 um2 | | 44.9 um2 | 1.8 % |
| tail | at most 2 % | 1.82 % | fs, 85 C, 1.08 V | 0.18 % | 9.0 % |
| overshoot | at most 10 % | 3.50 % | ff, 85 C, 1.08 V | 6.50 % | 65 % |
| settling | at most 1 ms | 0.110 ms | ss, -40 C, 1.08 V | 0.89 ms | 89 % |

The width ratio is the row with the least room, at sf, -40 C, 1.08 V with INN at 0.70 V, and the area and the tail come next. The cell has not changed since this run. Section Widest setting gives the margins that a widest setting of 12 nA would bring, and design review T1 what the area aim of 2375 um2 would take. The margins are those of one run, and the rows that come from 40 mismatch samples move with the draws (section Results on the extracted cell).

## Widest setting

The width ratio is the row with the least margin, and the widest setting is the lever that moves it most. At m = Ib/Ix the half-maximum point lies where m tanh(kappa Vin / 2VT) = 1/sqrt(2), so the ideal ratio against m = 4 is, by hand, 3.59 at m = 1.25, 3.79 at m = 1.2 and 4.27 at m = 1.1. The centre offset at the widest setting grows with it, because the top-source and correlator terms of the offset carry the factor 1/(1 - 1/(2 m^2)), which is 1.47 at m = 1.25, 1.53 at m = 1.2 and 1.70 at m = 1.1 (design review R6).

`benches/study/widest/decks.py` writes the dc and mc decks with another widest setting and fine grids that reach its wider crossings (2 mV out to +-70 mV in the dc deck and +-80 mV in the mc deck), and `benches/study/widest/widest.toml` runs them on the extracted cell under the sign-off's rows:

    .venv/bin/python benches/study/widest/decks.py 12.5 12 11
    signoff sim benches/study/widest/widest.toml dc mc -D ib=12 -j 6 --out build/study/widest/run_12

Each run took about 55 s under `taskset -c 2-7`. At 12.5 nA the study decks give the sign-off's figures (the tail 1.818 % against 1.820 %, from the finer grid), which checks the decks.

| row | limit | Ib 12.5 nA, m = 1.25 (the cell) | Ib 12 nA, m = 1.2 | Ib 11 nA, m = 1.1 |
|---|---|---|---|---|
| width_ratio, worst | at least 3 | 3.0038 | 3.1625 | 3.5573 |
| offset_wide, 3 sigma of 40 samples | -15 mV to 15 mV | -11.47 mV to +11.09 mV | -12.03 mV to +11.53 mV | -13.56 mV to +12.73 mV |
| tail, worst | at most 2 % | 1.82 % | 1.88 % | 14.9 %, missed at 8 values |
| peak_change, worst | -5 % to 5 % | 0.368 % | 0.391 % | 0.443 % |
| peak_error, range | -10 % to 10 % | -1.59 % to +5.08 % | -1.61 % to +5.08 % | -1.67 % to +5.08 % |
| width_ratio_mc (stretch) | at least 3 | 2.951, missed | 3.072 | 3.343 |
| peak_change_mc (stretch) | -5 % to 5 % | -0.17 % to +0.68 % | -0.18 % to +0.72 % | -0.21 % to +0.75 % |

The worst width ratio lies at sf, -40 C, 1.08 V in all three runs. At 11 nA the tail fails, with 14.9 % at sf, 27 C, 1.08 V and up to 9.6 % at fs, -40 C, so m = 1.1 is out. At 12 nA every binding row and the tail hold on the extracted cell, and the width ratio reaches 3.16, past the aim of 3.09, at a cost of 0.6 mV of centre offset and 0.06 % of tail margin. The cell still runs at 12.5 nA. Moving the widest setting to 12 nA changes the stated Ib range to 12 nA to 40 nA and every bench, study and document that names m = 1.25, and the step bench, the crossings, `make mc500`, the INN range and the headroom asserts of the sizing code have not been run at 12 nA. The locked row peak_change_mc also names m = 1.25 in its description, so the move asks the specification's owner as well.

## Loop stability

The held-sum loop closes from NS through the loop device ML, the PREF sink and the top sources to the folded currents, and back through the sense copies MS3 and MS4 to NS. The compensation capacitor CC makes NS the dominant pole. It is a MIM capacitor of the kit (sky130_fd_pr__cap_mim_m3_2, 23 um by 23 um) drawn over rows 1 to 5 (section Floorplan), 1.07 pF at the typical corner and 0.95 pF at the kit's low capacitor corner, by hand from the kit model's C = ca (W + dw) (L + dw) (Primitives, section MIM capacitor, where `tests/test_mimcap.py` holds the bench within 0.5 % of it at 20 um). Its other plate (node NC) does not go straight to VDD but through MRZ, a 1/9 pfet in triode whose gate sits on PX. MRZ's conductance is that of a device biased like MPX, so it follows the Ix/2 current and the temperature in the same way as the loop's transconductance, and the zero it puts in series with CC stays near the loop's crossover.

CC replaced MCC, four 2/12 pfet gates at NS with their channel on NC (about 0.8 pF). MCC's gate sat at V(NS), about 0.36 V, and its channel near VDD, so at 1.08 V only about 0.7 V of VSG was left, which barely inverts a slow pfet when cold, and Ix steps overshot by up to 32 % at sf, -40 C, 1.08 V. A MIM capacitor has no such bias dependence, and the kit's model gives it no temperature coefficient. Its value falls by about 11 % at the low capacitor corner, which the locked corners give only to ff, so the plate was sized with the capacitors low at sf and fs as well, where the review expected the loop to be weakest (design review U1). On the schematic, under the step bench at tt, ss, ff, sf and fs with the passives low at sf and fs, at -40 C and 85 C and 1.08 V and 1.32 V (20 points, the study below), plates of 17, 20, 23 and 26 um gave a worst overshoot of 10.74 %, 5.24 %, 3.18 % and 1.82 %. We took 23 um, which keeps the worst overshoot on the schematic under a third of the row and leaves room for what extraction adds at NS. 26 um gave less overshoot but settled more slowly (0.1315 ms against 0.1075 ms).

### The tail's delay

When Ib falls at a half-maximum point, the tail takes the new current at once, while the top sources follow through PREF and the large gates of the PMOS diode, so for a few microseconds the folded currents carry the difference. On the cell before this change Io jumped by up to 36.7 % of its step (fs, 85 C, 1.32 V), and the same path gave a glitch of 28 % to 44 % after each Ib step at Vin = 0. MR now lies between NB and the gates of MT (node MTG): an nfet of 1/4 whose gate sits on IB, one VGS of the stacked diode MBC above NB. With no DC current through it, MR runs in triode at zero VDS, where its conductance in weak inversion is its forward current over VT. MBC (2/2) and MR (1/4) share their source NB and their gate voltage, so that current is Ib/4, and MR's conductance by hand about Ib/(4 VT), 0.122 uS at 12.5 nA and 0.389 uS at 40 nA at 27 C. The operating point in ngspice gives 0.121 uS and 0.344 uS (gds of MR at tt, 27 C, 1.2 V, Vin = 0, on `netlist/similarity.spice`, outside the sign-off); at 40 nA MR is less deep in weak inversion than the hand relation assumes. The gate capacitance of MT then gives a time constant that scales with VT over Ib, as PREF's does with VT over its own current, so the delay follows PREF over temperature and Ib. A resistor of fixed value cannot: an ideal 5 MOhm resistor in MR's place held the overshoot, but 10 MOhm already delayed the tail too much when cold.

### The stability testbench

`benches/step.sp` steps Ib and Ix with ideal current sources and holds IOUT at 0.6 V. Each step is followed by 1.5 ms, more than ten times the longest settling time of the cell on any run, so that a ringing that lasts shows as a settling time of the whole window. Before the transient the deck sweeps Vin at m = 4 and finds, at the corner and supply of the run, the half-maximum point above the peak by linear interpolation. The post script (`--half-max half.txt`) finds the point again in the same sweep, and fails the run when the sweep has no crossing above the peak, or when no step of Ib or Ix runs within 0.1 mV of the point, as happens when the deck lost the point and left Vin at 0.

| time | step | Vin |
|---|---|---|
| 0.2 ms | Ib 12.5 nA to 40 nA | 0 |
| 1.7 ms, 3.2 ms | Ix 10 nA to 12 nA and back, Ib 40 nA | 0 |
| 4.7 ms | Ib back to 12.5 nA | 0 |
| 6.2 ms, 7.7 ms | Ix 10 nA to 12 nA and back, Ib 12.5 nA | 0 |
| 9.2 ms | Vin to the half-maximum point of m = 4 at the run's corner | |
| 9.7 ms, 14.2 ms | Ib 12.5 nA to 40 nA and back | half |
| 11.2 ms, 12.7 ms | Ix 10 nA to 12 nA and back, Ib 40 nA | half |
| 15.7 ms, 17.2 ms | Ix 10 nA to 12 nA and back, Ib 12.5 nA | half |

`python -m hohgrid.measure step` finds the steps in the written drive currents. For each step of Ib or Ix it prints `settling_ms`, the time until Io stays within 1 % of its value at the end of the window. A step that moves Io prints `overshoot_pct` over the step of Io, the larger of two excursions: past the final value in the direction of the step, and past the start against it (design review U2). A tail that lags PREF first moves Io the wrong way, and the second term is what sees it. At Vin = 0 an Ib step should leave Io at the peak, so an overshoot over its step of a few picoamperes means nothing. Those two steps print `glitch_pct` instead, the largest distance from the final value over the final value, which the project's stretch row `glitch` shows without a limit. A step that moves Io by less than 5 %, a window shorter than 1.5 ms, two drives that step together, or a table without a step fails the run. `tests/test_step_measure.py` holds the overshoot of a second-order step against the textbook exp(-pi zeta / sqrt(1 - zeta^2)) within 0.05 % at three dampings. It also holds a wrong-way excursion of 25 % on a rising and on a falling step, and a wrong-way excursion beside a larger and a smaller one past the final value in both orders, each against the value the test puts in, and a half-maximum sweep without a crossing above the peak, a step 0.101 mV off the point and a missing half table, which fail.

The rows `overshoot` (at most 10 %) and `settling` (at most 1 ms) are the project's own and run at the 45 points of the other rows, with Vin at 0 and at each corner's own half-maximum point of m = 4. On the extracted cell (the sign-off run of section Results on the extracted cell) both are met at all 45 points with Vin at those two values. An Ib step with Vin outside the narrow setting's bump, where Io leaves or reaches zero, overshoots by more than 10 % of its step and can take more than 1 ms to settle, so both rows fail there. On the schematic at tt, 27 C, 1.2 V an Ib step from 40 nA to 12.5 nA at Vin = 20 mV overshoots by 13.9 % and one from 20 nA to 12.5 nA at 50 mV by 28.8 %, and a rise from 12.5 nA to 40 nA at 50 mV takes 1.10 ms at ff, -40 C, 1.32 V to come within 1 % of its step (ngspice on `netlist/similarity.spice` with ideal sources and 1 us edges, outside the sign-off). The worst overshoot is 3.50 %, on the Ix step up at the half-maximum point with Ib at 40 nA, at ff, 85 C, 1.08 V, and every step settles within 0.110 ms (ss, -40 C, 1.08 V). At tt, 27 C, 1.2 V the ten overshoots are 0.92 % to 2.33 % and the half-maximum point lies at 12.85 mV. Over the 45 points it lies between 10.93 mV (sf, -40 C, 1.32 V) and 15.14 mV (fs, 85 C, 1.32 V).

| step | worst overshoot | at |
|---|---|---|
| Ix up, Ib 40 nA, Vin = 0 | 1.71 % | fs, 85 C, 1.08 V |
| Ix down, Ib 40 nA, Vin = 0 | 1.35 % | ss, 85 C, 1.08 V |
| Ix up, Ib 12.5 nA, Vin = 0 | 1.59 % | ss, 85 C, 1.08 V |
| Ix down, Ib 12.5 nA, Vin = 0 | 1.36 % | ss, 85 C, 1.08 V |
| Ib up, half | 2.41 % | ff, 27 C, 1.08 V |
| Ix up, Ib 40 nA, half | 3.50 % | ff, 85 C, 1.08 V |
| Ix down, Ib 40 nA, half | 2.22 % | ff, 85 C, 1.08 V |
| Ib down, half | 1.19 % | ff, 85 C, 1.2 V |
| Ix up, Ib 12.5 nA, half | 1.60 % | ss, 85 C, 1.08 V |
| Ix down, Ib 12.5 nA, half | 1.34 % | ss, 85 C, 1.08 V |
| glitch, Ib up at Vin = 0 | 17.6 % to 26.5 % | 26.5 % at fs, 85 C, 1.2 V |
| glitch, Ib down at Vin = 0 | 7.9 % to 11.3 % | 11.3 % at ff, 85 C, 1.32 V |

On the cell before this change, with MCC and without MR, the same rows gave an overshoot of up to 36.7 % (Ib down at the tt half-maximum point, fs, 85 C, 1.32 V) and 32.3 % (Ix up at Vin = 0, sf, -40 C, 1.08 V), on the earlier bench that ran the Ix steps at 40 nA only, put Vin at 13 mV at every corner and counted only the excursion past the final value. The glitch of the Ib steps at Vin = 0 was 27.6 % to 44.5 % then. It is 7.9 % to 26.5 % now, the largest still after Ib rises, when the tail's new current waits for MR while PREF follows at once. The glitch row has no limit, and the figure that signoff prints beside "measured" is not the largest of its range (19.27 % at tt, -40 C, 1.08 V against a range up to 26.52 %), which is how the command shows a row without a limit.

### Variants that were tried

The study runs the step bench on the schematic with one device changed at a time, at tt, ss and ff and at sf and fs with the passives low, at -40 C and 85 C and at 1.08 V and 1.32 V (20 points, 200 overshoot values):

    .venv/bin/python benches/study/tail_delay/variants.py
    signoff sim benches/study/tail_delay/tail_delay.toml step --schematic -D variant=NAME \
      --corner tt,ss,ff,sf_low,fs_low --at temp=-40,85 --at vdd=1.08,1.32 -j 3 \
      --out build/study/tail_delay/run_NAME

`tests/test_tail_delay_variants.py` checks that each variant changes only its own device. The figures come from a run of all twelve variants with the present bench and post script (220 s under `taskset -c 2-5`), which gave the figures of an earlier run whose post script did not yet check the half-maximum point to the printed digit.

| variant | what changes | worst overshoot | at | settling | glitch |
|---|---|---|---|---|---|
| cell | as drawn: CC 23 um, MR 1/4 on IB | 3.18 % | sf low, 85 C, 1.08 V | 0.1075 ms | 7.9 % to 28.3 % |
| no_delay | MT's gates straight on NB, no MR | 4.35 % | ff, 85 C, 1.08 V | 1.4994 ms, missed at 2 values (fs low, 85 C, 1.08 V) | 27.6 % to 47.2 % |
| ideal_5meg | an ideal 5 MOhm resistor for MR (diagnosis only) | 3.18 % | sf low, 85 C, 1.08 V | 0.1095 ms | 9.7 % to 25.8 % |
| ideal_10meg | an ideal 10 MOhm resistor (diagnosis only) | 47.0 %, missed at 10 values | sf low, -40 C, 1.32 V | 0.1035 ms | 6.9 % to 28.0 % |
| mr_gate_ix | MR 1/4 with its gate on IX | 199.7 %, missed at 36 values | ss, -40 C, 1.32 V | 0.1355 ms | 11.4 % to 93.0 % |
| mr_0.5_4 | MR 0.5/4 | 31.8 %, missed at 17 values | ss, -40 C, 1.32 V | 0.1115 ms | 10.3 % to 36.1 % |
| mr_2_4 | MR 2/4 | 3.17 % | sf low, 85 C, 1.08 V | 0.1135 ms | 18.8 % to 33.2 % |
| mr_1_8 | MR 1/8 | 3.18 % | sf low, 85 C, 1.08 V | 0.1035 ms | 9.5 % to 21.6 % |
| mim_17 | CC 17 um | 10.74 %, missed at 4 values | ff, 85 C, 1.08 V | 0.0995 ms | 7.7 % to 28.2 % |
| mim_20 | CC 20 um | 5.24 % | ff, -40 C, 1.08 V | 0.1014 ms | 7.9 % to 28.2 % |
| mim_26 | CC 26 um | 1.82 % | ff, 85 C, 1.08 V | 0.1315 ms | 7.9 % to 28.3 % |
| mos_capacitor | MCC, four 2/12 pfet gates, in CC's place | 33.4 %, missed at 23 values | sf low, -40 C, 1.08 V | 0.0995 ms | 7.9 % to 28.5 % |

Without MR the overshoot holds, but the glitch grows to 47 %, and at fs, 85 C, 1.08 V Io does not stay within 1 % of its final value before the end of the 1.5 ms window, which misses the settling row, so the delay is kept. A gate on IX, which follows Ix and not Ib, a narrower MR, or an ideal 10 MOhm resistor delays the tail too much when cold, and Io first runs the wrong way, which is what the overshoot now counts (design review U2). At the worst point of each, the excursion against the step is the larger term: 199.7 % against 25.1 % past the final value for the gate on IX (Ib up at the half-maximum point, ss, -40 C, 1.32 V), 31.8 % against 5.3 % for MR 0.5/4 (Ib down, same point) and 47.1 % against 3.1 % for 10 MOhm (Ib up, sf with the passives low, -40 C, 1.32 V), each from a rerun of that one point. The old figure would have missed only the first of the three. A wider MR (2/4) makes the glitch larger, and a longer one (1/8) gave the smallest glitch with the same overshoot. It was run only on the schematic and has not been drawn, and its gain lies in the glitch, which has no limit, so the cell keeps 1/4 for now. The pfet MOS capacitor in CC's place misses again at -40 C and 1.08 V, as on the cell before, so the MIM is what holds the cold corner.

## Mismatch over 500 samples

`make mc500` runs the mc testbench on the extracted cell with 500 mismatch samples at tt, 27 C, 1.2 V (`signoff sim signoff/similarity.toml mc --samples 500`), outside CI. Sample k runs with seed k, so samples 1 to 40 are the 40 samples of the CI rows. `benches/study/mc500.py` then reads every run folder and prints, for each mc row of the configuration, the mean, the sigma over n - 1 and the mean plus and minus 3 sigma against the row's limit, the worst samples at each bounded end, the samples past each limit, and the spread of V(NS). A sample whose run failed, or whose `post.log` or `run.log` lacks a figure or holds a line it cannot read, fails the summary and is named, as does a missing or extra sample folder. The summary is written to `build/mc500/summary.txt`. On the present cell the run took 5 min 2 s of wall time under `taskset -c 2-7`.

| row | limit | mean | sigma | mean - 3 sigma | mean + 3 sigma | 3 sigma | samples below, above | worst samples (sample) |
|---|---|---|---|---|---|---|---|---|
| offset_wide (mV) | -15 to 15 | -0.24 | 3.446 | -10.58 | 10.10 | met | 0, 0 | -12.31 (306), -10.82 (163); 10.52 (487), 10.30 (450) |
| offset_narrow (mV) | -15 to 15 | 0.05 | 1.930 | -5.74 | 5.84 | met | 0, 0 | -7.24 (306), -5.86 (163); 6.00 (31), 5.96 (450) |
| peak_error_mc (%) | -10 to 10 | 1.82 | 6.340 | -17.20 | 20.84 | missed | 15, 44 | -17.90 (485), -17.65 (186); 19.06 (299), 18.97 (6) |
| peak_change_mc (%) | -5 to 5 | 0.28 | 0.189 | -0.29 | 0.85 | met | 0, 0 | -0.11 (380), -0.07 (53); 2.00 (139), 1.96 (72) |
| width_ratio_mc | at least 3 | 3.179 | 0.0693 | 2.971 | | missed | 0 | 3.0269 (80), 3.0346 (465) |

| loop figure | mean (V) | sigma (V) | lowest (sample) | highest (sample) | more than 4 sigma from the median |
|---|---|---|---|---|---|
| V(NS) at m = 1.25 (`loop_wide_v`) | 0.373 | 0.0209 | 0.338 (24) | 0.556 (66) | 10 samples (22, 30, 66, 72, 119, 139, 177, 294, 299, 441) |
| V(NS) at m = 4 (`loop_narrow_v`) | 0.356 | 0.0176 | 0.307 (319) | 0.443 (66) | 2 samples (66, 139) |

The sigma of the last column is taken from the median absolute deviation, so that a few outlying samples do not widen it. The summary lists the 59 peak_error_mc samples past the limit by number.

The summary was checked against a second computation. Over samples 1 to 40 of this run, numpy gives offset_wide a mean of -0.189 mV and a sigma over n - 1 of 3.761 mV, so -11.471 mV to +11.093 mV, which is what the sign-off run of the present cell prints for the row (section Results on the extracted cell). A numpy count over the 500 `post.log` files gives the same 15 and 44 samples past the peak_error_mc limit and the same mean and sigma.

### What the run shows

The peak spread (design review R1) is what the sensitivity study predicted. The sigma of the peak at m = 4 is 6.3 % of Ix, against 6.0 % over the 500 samples of the cell before the MIM capacitor (other draws) and 6.58 % over 40 samples of the schematic, and 59 of the 500 samples (12 %) lie outside +-10 % of Ix, so peak_error_mc stays missed. The loop holds the peak against m on every sample. The sigma of the peak change is 0.19 %, and no sample passes +-5 %. The width ratio misses only as a statistic. Mean minus 3 sigma is 2.971, but no sample falls below 3 (the lowest is 3.027, sample 80).

The centre offset (R6) holds at m = 1.25. The 3 sigma band of offset_wide over the 500 samples is -10.58 mV to +10.10 mV, 4.4 mV inside the row, and the worst sample is -12.31 mV (sample 306). The 40 samples of CI happen to give a wider band, -11.47 mV to +11.09 mV. At m = 1.1 the band grows past the row (section Widest setting).

The loop's control voltage (T2) has a tail on the high side at m = 1.25. Ten samples lie more than 4 sigma from the median, and the worst, sample 66, sits at 0.556 V against a mean of 0.373 V. The samples with the largest peak change, 139 (2.00 %) and 72 (1.96 %), are among them. We read this as ML reaching the top of its range at m = 1.25, where the limit is smallest (7.06 nA), so that the loop stops holding the sum fully on about one die in fifty. The mc bench does not print I(ML), so the current at the limit was not measured. Every sample stays inside the +-5 % of peak_change_mc. On the cell before the MIM capacitor, with other draws, the worst peak change was 3.95 %, so the tail of this figure is only known to within what 500 samples show.

## Corner crossings

The locked corners pair the slow process with high resistors and capacitors and the fast process with low ones, so CC is stepped at its low value only at ff (design review U1). `make crossings` adds every other pairing. Its study configuration (`benches/study/crossings/crossings.toml`) includes the sign-off configuration, with its simulator settings, and adds ten corners, each process with the kit's resistors and capacitors both low or both high. `signoff sim` then runs the dc, headroom and step benches on the extracted cell at -40 C and 85 C and at 1.08 V and 1.32 V, which makes 40 crossings. `benches/study/crossings/crossings.py` prints the rows at each crossing and names every row that misses its limit and every crossing without figures, which is where the cell stopped working. The target ends with the mirror ratios on the schematic (section Mirror ratios when cold). On the present cell the whole target took 9 min 7 s under `taskset -c 4-7 make crossings JOBS=4`, of which 49 s were the mirror ratios (three workers, the most that script takes, whatever JOBS says). Before the step bench joined it, the target took 3 min 24 s to 4 min 14 s on 2 cores.

We chose the dc bench over the mc bench at zero samples. One run of each at sf, -40 C, 1.08 V on one core took 6.4 s of ngspice for the dc deck and 2.1 s for the mc deck. The mc deck prints neither the supply nor the tail, reads the peak at m = 4 only and runs INN at 0.65 V only, while the width ratio is tightest with INN at 0.70 V. So only the dc deck judges every binding dc row.

Every row holds at all 40 crossings, and every crossing gave figures:

| row | limit | 40 crossings | worst at |
|---|---|---|---|
| peak_error | -10 % to +10 % | -1.59 % to +5.08 % | fs, 85 C, 1.32 V, both passives |
| width_ratio | at least 3 | 3.0038 to 3.2332 | sf, -40 C, 1.08 V, both passives |
| peak_change | -5 % to +5 % | -0.02 % to +0.37 % | sf, -40 C, 1.08 V, both passives |
| supply | at most 150 nA | 124.5 nA to 135.5 nA | sf, 85 C, 1.08 V, both passives |
| tail | at most 2 % | 0.08 % to 1.82 % | fs, 85 C, 1.08 V, both passives |
| overshoot | at most 10 % | 0.62 % to 3.50 % | ff, low, 85 C, 1.08 V |
| settling | at most 1 ms | 0.024 ms to 0.110 ms | ss, high, -40 C, 1.08 V |
| glitch (no limit) | none | 7.9 % to 26.5 % | fs, 85 C, both passives |

The low and high passives gave the same value for every dc and headroom row at every process, temperature and supply (200 groups of figures compared), since CC, the one device of the kit whose value follows the passives corner, carries no direct current, and the wiring R and C of the extraction do not follow the corner. The step rows differ, as they should now. With the capacitors low the worst overshoot of each process is 3.20 % to 3.50 %, with them high 2.01 % to 2.34 %. At sf, -40 C, 1.08 V, where the review expected the loop to be weakest, the overshoot is 2.55 % with the capacitors low. With a MIM capacitor, whose value does not move with bias or temperature, the weakest point of the loop has moved to 85 C: the largest overshoot at -40 C is 3.42 % (ff, low, 1.08 V), and every process is worst at 85 C with the capacitors low. That worst case, ff with the passives low at 85 C and 1.08 V, is a locked corner, so the sign-off run finds it as well (3.50 %, section Loop stability), and the crossings add no new worst case for any row.

Note that `build/signoff/crossings/spec/values.csv`, which the figures are read from, lists a value only once when a run prints it twice, so the study checks that each row has figures at each crossing but cannot count them. A run that fails leaves no figures, and `signoff sim` then exits non-zero as well.

## Headroom on the extracted cell

The sizing code asserts two headroom limits (design review R11). VDS(MI1) must be at least 4 VT where IL has fallen to 0.15 Ix on a Vin sweep at fs, 85 C, 1.08 V. VSD(MPA) must be at least its VDsat plus 2 VT at Vin = 0 at sf, -40 C, 1.08 V. The headroom bench (`python -m hohgrid.sizing.headroom`, a command bench of the crossings study) runs the same sweeps on the extracted netlist. There the devices are renumbered and only the ports and NS keep their names, so the bench finds its nodes from the connections. The nfets gated by INP are the MI1 units, and of their two nets the one that reaches a pfet is DA and the other is TAIL. MPA is the pfet between DA and VDD, the folding pfet leads from DA to NL, and the nfet diode on NL is M3, whose current is IL. On the present layout it reads VDS(MI1) between pieces of DA and TAIL at the drain and source of one MI1 unit, and VSD(MPA) at MPA's own terminals.

| figure | m | extracted cell | limit | schematic | at |
|---|---|---|---|---|---|
| VDS(MI1) at IL = 0.15 Ix | 1.25 | 149.82 mV | 123.45 mV | 149.76 mV | fs, 85 C, 1.08 V |
| VDS(MI1) at IL = 0.15 Ix | 4 | 160.05 mV | 123.45 mV | 160.00 mV | fs, 85 C, 1.08 V |
| VSD(MPA) at Vin = 0 | 1.25 | 145.11 mV | 99.54 mV | 145.12 mV | sf, -40 C, 1.08 V |
| VSD(MPA) at Vin = 0 | 4 | 166.61 mV | 119.78 mV | 166.62 mV | sf, -40 C, 1.08 V |

Both asserts hold on the extracted cell, with 26.4 mV of margin for the input devices and 45.6 mV for the top source. The study judges both at every crossing against the limits at the crossing's own temperature. The least margins over the 40 crossings are the two above, so the corners that the sizing code names are the worst ones. The schematic column is the same bench on `netlist/similarity.spice` (`signoff sim benches/study/crossings/crossings.toml headroom --schematic --corner fs_low,sf_low --at temp=-40,85 --at vdd=1.08`), and `python -m hohgrid.sizing.report` (the sizing code's own decks on the sizing netlist) gives 149.8, 160.0, 145.1 and 166.6 mV. `tests/test_headroom.py` holds the first two of these simulations within 1 mV of each other.

### Native tail

A native tail device (nfet_03v3_nvt) would only be used if it bought headroom at the slow cold corner, and it does not. `.venv/bin/python benches/study/native_tail.py` draws the tail mirror (MBD, MT, MBH, MLB) of the schematic as native devices at L = 0.9 um, because the native bins end at L = 0.908 um, and runs both versions at -40 C, 1.08 V with INN at 0.46 V, where the tail's VDS is least. At Vin = 0:

| tail mirror | process | m | V(IB) | VDsat of MT | VDS - VDsat of MT | I(MT) / I(MBD) |
|---|---|---|---|---|---|---|
| nfet_01v8_lvt, 2/8 | ss | 1.25 | 0.425 V | 31.5 mV | 47.5 mV | 0.880 |
| nfet_01v8_lvt, 2/8 | ss | 4 | 0.463 V | 36.2 mV | 17.0 mV | 0.833 |
| nfet_01v8_lvt, 2/8 | sf | 4 | 0.415 V | 36.2 mV | 56.6 mV | 0.902 |
| nfet_01v8_lvt, 2/8 | fs | 4 | 0.471 V | 36.1 mV | 10.2 mV | 0.806 |
| nfet_03v3_nvt, 2/0.9 | ss | 1.25 | 0.007 V | 39.9 mV | 5.8 mV | 3.62 |
| nfet_03v3_nvt, 2/0.9 | ss | 4 | 0.019 V | 40.4 mV | -2.3 mV | 1.53 |
| nfet_03v3_nvt, 2/0.9 | sf | 4 | 0.002 V | 51.9 mV | -27.2 mV | 11.2 |
| nfet_03v3_nvt, 2/0.9 | fs | 4 | 0.039 V | 39.8 mV | 0.8 mV | 1.02 |

In weak inversion a device saturates a few VT above its source whatever its threshold, so the native device's lower threshold does not lower the VDS that the tail needs. Its VDsat comes out at 39 mV to 52 mV against 31 mV to 36 mV for the lvt device, over the five processes and both settings. Worse, the native diode sinks its current at a gate voltage of 1 mV to 39 mV, so the diode itself runs in triode, and the mirror ratio ranges from 0.52 to 35 over the five processes, both settings and both inputs. The tail stays nfet_01v8_lvt at 2/8. This study ran before MBC and MR joined the tail mirror and has not been rerun. MR carries no direct current, so the gates of MT still sit at V(NB) in a dc run, and MBC lies above NB. A native MT under the lvt diode was not run, since a gate at 0.38 V to 0.47 V would drive a device with a threshold near zero far out of weak inversion.

The same run shows that with INN at 0.46 V the lvt tail sinks only 81 % to 92 % of Ib at Vin = 0 when cold, and 41 % to 46 % at m = 4 when INP is 200 mV under INN. The rows still hold there (the width ratio at that end is 3.051 at its worst, at fs, -40 C, 1.08 V on the schematic, as Sizing of the similarity cell, section INN range, gives), but the tail's VDS is what sets the bottom of the INN range.

## Mirror ratios when cold

Design review R8 asks for I(MPA)/I(MPD) and I(MT)/(2 I(MBH)) at sf, -40 C, 1.08 V. Both are read by device name on the schematic of variant B (`.venv/bin/python benches/study/mirror_ratios.py B --temp -40 --vdd 1.08`, the last step of `make crossings`):

| process | I(MPA)/I(MPD), m = 1.25 | m = 4 | I(MT)/(2 I(MBH)), m = 1.25 | m = 4 | term, m = 1.25 | m = 4 | I(ML), m = 4 |
|---|---|---|---|---|---|---|---|
| tt | 0.9816 | 0.9842 | 1.0007 | 1.0008 | -1.91 % | -1.66 % | 5.22 nA |
| ss | 0.9711 | 0.9755 | 1.0011 | 1.0011 | -2.99 % | -2.55 % | 5.40 nA |
| ff | 0.9900 | 0.9910 | 1.0004 | 1.0005 | -1.04 % | -0.94 % | 5.07 nA |
| sf | 0.9482 | 0.9556 | 1.0016 | 1.0019 | -5.34 % | -4.62 % | 5.90 nA |
| fs | 0.9978 | 0.9973 | 1.0000 | 1.0001 | -0.22 % | -0.28 % | 4.94 nA |

A rerun on the present set, with MBC and MR (`.venv/bin/python benches/study/mirror_ratios.py B --temp -40 --vdd 1.08 --workers 3`, 36 s), gave the figures of the table. The run before them differed only at fs, where it gave I(MT)/(2 I(MBH)) of 1.0001 and 1.0002 and a term of -0.23 % and -0.29 %. The sweep peak change of the rerun lies between 0.286 % and 0.341 %. The top-source gain error at sf, -40 C, 1.08 V is the largest of the five and of all 45 points (the full run of `mirror_ratios.py B` gives the same worst figures). The loop device takes it back, so the peak change of the Io sweep at these points lies between 0.29 % and 0.34 %.

## Temperature

In weak inversion the half-maximum width is (4 VT / kappa) atanh(1 / (m sqrt 2)), so with the settings fixed it grows with the absolute temperature. A bias current proportional to absolute temperature (PTAT) moves m with it. For m well above 1 the atanh is close to its argument and the width becomes 4 VT Ix / (sqrt 2 kappa Ib), which a PTAT Ib holds constant. At m = 2 the argument is 0.35, where the atanh is still 4.5 % above it, so a PTAT Ib with Ix fixed leaves some drift by the relation alone.

`benches/ptat.sp` runs the extracted cell at m = 2 (Ib = 20 nA at 27 C, Ix = 10 nA) and sweeps the temperature itself (-40, -10, 27, 55 and 85 C, each analysis with its own `option temp`), because the locked row runs over the supplies only. At each temperature it takes one dc sweep with Ib from a behavioural source proportional to the analysis temperature (15.5 nA at -40 C to 23.9 nA at 85 C), and one with Ib held at 20 nA. With the settings fixed at 27 C a PTAT Ib would leave the stated Ib range at m = 1.25 or 4 (design review U5), hence m = 2. `python -m hohgrid.measure ptat` prints the width at each temperature, `width_drift_pct`, the change of largest size against 27 C with the PTAT source, and `width_drift_const_pct`, the same with Ib constant (a stretch row of the project's own). It fails the run unless every table's Ib is what its source gives at that temperature within 0.1 %, and so Ib(85 C)/Ib(-40 C) is 1.536 within 0.1 %, which a source evaluated once at 27 C cannot pass. The bench runs in CI at the 15 points of the row (five processes, three supplies, each at its corner's 27 C). The deck solves with Sparse, because at sf, 1.32 V KLU failed gmin stepping at some points, and then the transient fallback at one of them.

![Half-maximum width against temperature](pictures/ptat_width.png)

| Ib | width at tt, 1.2 V, -40 / 27 / 85 C | largest change against 27 C, 15 points | at |
|---|---|---|---|
| PTAT, 20 nA at 27 C | 54.67 / 49.45 / 47.20 mV | +10.0 % to +12.3 % | -40 C in every run |
| 20 nA constant | 42.29 / 49.45 / 56.14 mV | -14.8 % to +15.3 % | -40 C at tt, ss, ff and at sf above 1.08 V; 85 C at fs and at sf, 1.08 V |

The figures come from `signoff sim signoff/similarity.toml ptat` on the extracted cell (67 s on two cores), and the picture from `.venv/bin/python benches/study/plot_ptat_square.py` on the tables of the sign-off run. With Ib constant the width moves by 28 % of its 27 C value over the range. With the PTAT source it moves by 15 %, two thirds of it below 27 C. So the source halves the drift but does not hold the width. Two things stay. One is the atanh of the relation at m = 2, which with kappa constant gives +3.3 % at -40 C and -1.4 % at 85 C. The other is kappa, which rises from 0.733 at -40 C to 0.771 at 85 C at the input pair's operating point, so that the width falls with temperature on top of VT.

`benches/study/ptat_relation.py` compares the bench with the sizing code's relation once, at tt, 1.2 V, with kappa from the operating point of MI1 at each temperature and Ib (gm VT / Id, on the schematic of variant B):

| T (C) | Ib (nA) | kappa | bench width (mV) | relation width (mV) | bench change | relation change |
|---|---|---|---|---|---|---|
| -40 | 15.54 | 0.7325 | 54.672 | 53.889 | +10.56 % | +7.25 % |
| -10 | 17.53 | 0.7485 | 51.843 | 51.812 | +4.84 % | +3.11 % |
| 27 | 20.00 | 0.7608 | 49.452 | 50.248 | 0 | 0 |
| 55 | 21.87 | 0.7669 | 48.200 | 49.475 | -2.53 % | -1.54 % |
| 85 | 23.86 | 0.7714 | 47.204 | 48.883 | -4.55 % | -2.72 % |

The two changes differ by at most 3.3 percentage points, at -40 C. With VT held at its 27 C value the relation would differ from the bench by 27.5 points there, so the comparison, with its tolerance of 8 points, catches a temperature that does not reach the devices or the relation. The cell drifts about 1.5 times as much as the relation predicts, in the same direction. The relation leaves out the moderate inversion of the pair's units at the cold end and the mirror errors that move the effective m, and we have not split the difference between them. `tests/test_square_studies.py` holds the comparison's tolerance from both sides, the worst temperature in both orders, and a relation with VT held at 27 C, which must fail.

### A PTAT source from kit devices

The ideal source stays in the bench. `benches/study/ptat_source/ptat_source.py` (4 min 47 s with two ngspice runs at a time, `tests/test_ptat_source.py` for its figures) sizes four sources from kit devices on the schematic, each feeding the cell's IB input as drawn (MBC over the two MBD units), at the five processes, 1.08 V to 1.32 V and -40 C to 85 C, and the resistor forms also at the kit's low and high resistor corners. The width drift in this table comes from the relation at m = I(T)/10 nA with kappa held at 0.7, so it leaves out the kappa drift that the bench above shows.

| source | what it is | I(85)/I(-40), tt (15 points) | width drift at m = 2 | I(27) over the processes | area, resistors included |
|---|---|---|---|---|---|
| ideal, in the bench | | 1.536 | +3.3 % | | |
| `beta` | weak-inversion beta multiplier, K = 8, res_xhigh_po | 2.044 (2.026 to 2.085) | +23.0 % | -1.4 % to +1.4 %, and -13 % to +18 % over the resistor corners | 2595 um2 |
| `compensated` | as `beta`, with res_high_po in series against the temperature coefficient | 1.535 (1.519 to 1.581) | +3.0 % | -1.3 % to +1.3 %, and -13 % to +18 % over the resistor corners | 9694 um2 |
| `mos` | as `beta`, with a long nfet in triode for the resistor, a cascode on the pair and long PMOS units | 1.672 (1.660 to 1.752) | +11.0 % | -14.4 % to +15.2 % | 1261 um2 |
| `mos_plain` | `mos` without the cascode, with short PMOS units | 1.612 (1.547 to 2.170) | +6.6 % (-26 % at fs) | -17.2 % to +18.1 % | 569 um2 |

ngspice leaves res_xhigh_po flat over temperature, because the kit gives its body value as an equation, to which ngspice does not apply tc1 and tc2. The study puts the model card's -2470 ppm/K back with a controlled source under each resistor chain, and with it the resistor beta multiplier rises far past PTAT. Only `compensated` follows PTAT, at four times the cell's area. `mos` is the starting point we would take for a later block. It is nearly supply-independent (1 % from 1.08 V to 1.32 V) and starts from a supply ramp at every point run, with a start-up that lifts a node through a coupling device during the ramp, without which `mos` never leaves its dead state. Its current follows the MOS specific current rather than the absolute temperature, so it rises 9 % past the PTAT ratio and widens the cold width. None of the four fits in the 45 um2 that the area row leaves, so the source must sit outside the cell, where one core with an output branch for each cell could feed a row. It needs an output trim of about +-16 % in 1 % steps. Its own 10 nA to 14 nA of supply, with the 7.7 nA that a PTAT Ib adds at m = 4 and 85 C, would not fit in the 14.5 nA that the supply row leaves beside the cell's 135.5 nA, so its core would have to run at about half the current. Mismatch, the cell fed from the source, m = 1.25 and 4, noise, supply rejection and layout were not run.

## Square mode

In strong inversion the pair's current difference follows a square law, and the same cell then computes a parabola-like bump, the square mode of the source paper (A Tunable Gaussian/Square Function Computation Circuit, Section II-A), whose error against the best-fit parabola the paper gives as below 4 %. The cell is sized for nanoamperes, though. Its input pair is four 2/4 units a side, which reach an inversion coefficient of 10 only near 34 uA of Ib (design review R15), and the top sources cannot carry such currents within 1.2 V.

`benches/square.sp` therefore runs the drawn cell at the largest currents that keep its devices saturated. `benches/study/square_currents.py` found them on the schematic at the row's corners (five processes at -40, 27 and 85 C, 1.2 V), at m = 4, with every device of the cell in saturation at Vin = 0 (|VDS| at least |VDSAT|) apart from the resistors MR and MRZ, the lower devices of the correlator stacks, MC2 and MC4, which work in triode, and the lower units of the series stacks. MLB and MLX are left out as well. They sink the PREF replica from NLL, whose voltage the loop sets near 40 mV, below their VDSAT at the cell's own currents too (a margin of -14 mV to -35 mV at 40 nA), and the loop takes up their error. Every other device stays saturated up to Ib = 125 nA, with 2 mV to spare at sf, -40 C, where the cascode MXHC leaves saturation first. The bench runs at Ib = 100 nA and Ix = 25 nA, which keeps 20 mV there for the extraction.

The figure that the row judges counts only where the pair has left weak inversion (design review U4), since a weak-inversion curve is already close to a parabola (0.52 % at m = 4 and 2.32 % at m = 2 by the relation, `tests/test_parabola.py`). The deck holds one unit of the pair outside the cell, biased like a pair unit at Vin = 0 (gate on INN, Ib/8 of current), and sweeps its gate at the same source voltage from deep weak inversion upwards. `python -m hohgrid.measure square` takes n VT from the least Id/gm of that sweep and the inversion coefficient from q = n VT gm / Id at the pair's gate voltage by the EKV interpolation IC = ((2/q - 1)^2 - 1) / 4. It prints `inversion_coefficient` at every corner, and `fit_error_pct` only where that coefficient is at least 10. Below that it prints the same error as `weak_fit_error_pct`, which no row reads, and the row reads not measured.

The fit follows the paper. `hohgrid/parabola.py` finds the parabola Ix (1 - (Vin - c)^2 / Vw^2) whose peak, centre and width give the least largest difference to the simulated curve over the range where the curve lies above 1 % of its peak (the simulated curve never reaches zero exactly), by an exact minimax exchange on the quadratic, and the error is that largest difference over the peak. `tests/test_parabola.py` checks it on a true parabola (no error), a Gaussian and the weak-inversion relation against values worked out by the chord and tangent of the squared variable, and a curve with no zero crossing on either side, which must fail.

Once, at tt, 27 C, 1.2 V on the schematic, the replica unit gives an inversion coefficient of 0.1835, and MI1's own first unit inside the cell 0.1825 with the same n VT (`.venv/bin/python benches/study/square_ic.py`), so the replica stands for the pair within 0.6 %. The unit in the cell carries 12.10 nA, 3 % under Ib/8, because the tail takes the ratio of its mirror, so per unit of current the replica reads about 3 % low. Neither changes the verdict, which is thirty times short.

![Io of the square bench and its best-fit parabola](pictures/square_fit.png)

| corner | inversion coefficient, -40 / 27 / 85 C | error against the parabola, -40 / 27 / 85 C |
|---|---|---|
| tt | 0.317 / 0.184 / 0.140 | 4.20 / 3.20 / 3.97 % |
| ss | 0.318 / 0.185 / 0.141 | 3.83 / 2.99 / 3.70 % |
| ff | 0.316 / 0.182 / 0.139 | 4.55 / 3.40 / 6.40 % |
| sf | 0.319 / 0.184 / 0.140 | 4.19 / 3.39 / 4.34 % |
| fs | 0.315 / 0.183 / 0.140 | 3.61 / 4.30 / 12.02 % |

The figures come from `signoff sim signoff/similarity.toml square` on the extracted cell (21 s on two cores). The coefficient reaches 0.32 at best, at -40 C, thirty times short of 10, so the square row is not measured on the drawn cell and `hohgrid:stretch:square_error` stays in the pending list. The error column is the weak-inversion curve's, which no row judges. At 85 C the cut-off of the folded branches is soft, and Io lies between 3 % and 1 % of its peak over about 3 mV on each side before it falls towards its floor of 0.3 %, which the parabola cannot follow (12.0 % at fs). The study below gives what a cell in the square mode would need.

### What the square mode would take

`benches/study/square_mode/square_mode.py` (62 runs, 9 min 11 s with two ngspice runs at a time, `tests/test_square_mode.py` for its figures) scales the schematic of variant B with its loop, MIM capacitor and triode devices, through parameter sets of its own (`square.toml` and two sets built on it), sweeps Vin over +-300 mV in 1 mV steps, and judges every point by the square bench's rules: the pair's inversion coefficient at Vin = 0 (from MI1's own unit and a lone copy for n VT), the fit error, and every device saturated at Vin = 0 with the exclusions above. None of these sets was drawn, extracted or signed off.

| set | Ib, m, INN | IC at tt, 27 C | fit error at tt, 27 C | worst of the 15 points | points met | supply | device area (scaled to a drawn estimate) |
|---|---|---|---|---|---|---|---|
| the drawn cell | 100 nA, 4, 0.65 V | 0.2 | 3.20 %, does not count | | | 0.33 uA | 1386 um2 (2455 um2) |
| `square_m4`: pair one 0.42/8 unit a side, top sources 4/8 x 2 | 800 nA, 4, 0.90 V | 14.0 | 2.39 % | 35.3 % (fs, 85 C), and MIR out of saturation at sf, -40 C | 8 of 15 | 2.64 uA | 820 um2 (1452 um2) |
| `square_m2`, the same set | 800 nA, 2, 0.90 V | 13.9 | 3.06 % | no fit at fs, 85 C, where Io stays above 1 % on one side | 7 of 15 | 3.34 uA | 820 um2 (1452 um2) |
| `wide_m4`: top sources 4/8 x 8, MFA and MFB 0.42/4 | 800 nA, 4, 0.85 V | 13.6 | 2.53 % | 22.4 % (fs, 85 C) | 12 of 15 | 2.63 uA | 1893 um2 (3352 um2) |
| `wide_long_m4`: MFA and MFB 0.42/12, at 1.4 V, outside the row | 800 nA, 4, 0.85 V | 13.6 | 2.44 % | 8.35 % (sf, -40 C) | 11 of 15 | 2.63 uA | 1912 um2 (3386 um2) |

The pair reaches a coefficient of 10 easily once it is one narrow unit a side at about 600 nA to 800 nA, and at tt every m = 4 set lies near 2.5 % from its parabola, inside the paper's 4 %. The corners are what fail, through headroom. The folding devices' gates sit on TAIL, so each input device's VDS is its folding device's VSG. As a folded current falls towards zero at the edge of the curve, that VSG collapses and the input device enters triode before the fold has cut off, which bends the flank and leaves a tail above the 1 % floor, worst when hot. A narrower folding device cures the hot points, but when cold at sf its larger VSG at a folded current of Ix then pushes the top source on that side out of saturation. No size of the folding device served both ends, even at 1.4 V. The best set meets 12 of the 15 points at 2.6 uA and an estimated 3350 um2, over the area row, and needs INN near 0.85 V, outside the Gaussian mode's range. We read this as a need for another bias of the folding devices' gates than TAIL, not only for other sizes. The supplies 1.08 V and 1.32 V, mismatch, the loop's stability at these currents (its transconductance is about 20 times the drawn cell's with CC unchanged), the Gaussian mode of these sets and any layout were not run.

## Behavioural model

`models/similarity.va` describes the cell for chip-level simulation with the relation Io = Ix g (1 - m^2 tanh^2(kappa (Vin - Vc) / 2VT)), clipped at zero. It reads m from the currents that flow into IB and IX, which it presents as diodes at 27 C (V = n VT ln(I/Is), two stacked diodes' worth, n = 3.14). Away from 27 C the pins' voltages do not follow the cell's, so the model cannot show how much room an IB or IX driver has. Section Ports gives that room. The model sinks Io at IOUT down to about 0.2 V (within 1 %). VDD draws 2.46 Ib + 3.42 Ix + 0.72 nA, the supply row's total, which already holds the currents into IB and IX, so a testbench that also feeds IB and IX from VDD counts them twice. OpenVAF compiles the model (`make model`) and ngspice loads it through OSDI. Its parameters sit in one generated file, `models/similarity_params.vams`, which `python -m hohgrid.model calibrate` writes from the extracted cell at tt, 27 C, 1.2 V and which both the model and `hohgrid.sizing.relation.calibrated_io` read:

| parameter | value | from |
|---|---|---|
| kappa | 0.7608 | gm VT / Id of the four units of MI1 at Vin = 0, Ib = 20 nA, as the sizing code takes it |
| kappa's change with temperature | +5.8e-4 per K | the same at -40 C and 85 C, used only with `kappa_at_temp=1` |
| g | 1.0165 | the mean peak over Ix at m = 1.25 and 4, INN 0.65 V |
| Vc | -0.13 mV | the mean centre at the same two settings |
| IB and IX | Is 1.29 pA and 1.13 pA, n 3.14 | V(IB) at 12.5 nA and 40 nA, V(IX) at 10 nA and 20 nA |
| supply | 2.46 Ib + 3.42 Ix + 0.72 nA | the current from VDD at three operating points, with IB and IX fed from VDD |

Only g and Vc are fitted, once. kappa stays the operating point's figure, m and the centre stay absolute, and the check never fits anything, because a fit inside it would give kappa/2 back to a model with twice kappa, or -Vc to a mirrored centre (design review R14 and U3).

### Tracking

`make check-model` extracts the drawn cell (`signoff extract`), then runs the extracted cell and the compiled model in ngspice and the calibrated relation in Python at tt, 27 C, 1.2 V, at m = 1.25 and 4, with INN at 0.63 V and at 0.67 V while INP sweeps from 0.50 V to 0.80 V, centred on 0.65 V. A centre that moves against INN is therefore 40 mV off at both values, where one mirrored about the cell's own centre of a fraction of a millivolt would not show. It prints the largest |Io(model) - Io(cell)| and |Io(relation) - Io(cell)| over Ix for each setting and fails with `model tracking` past the tolerance of 35 % of Ix. `python -m hohgrid.model faults` applies each of the three model faults to a copy of `models/`, compiles it and records the errors in the generated `models/tracking.txt`, and `tests/test_model.py` fails when the tolerance leaves the window between twice the clean error and half the smallest fault's.

| run (`python -m hohgrid.model check`, then `faults`) | largest error over Ix |
|---|---|
| model, m = 1.25, INN 0.63 V / 0.67 V | 7.02 % / 8.43 % |
| model, m = 4, INN 0.63 V / 0.67 V | 16.01 % / 14.91 % |
| relation, the same four | within 0.01 % of the model's |
| fault `model_kappa` (kappa doubled) | 76.4 % |
| fault `model_centre` (centre mirrored against INN about 0.65 V) | 101.8 % |
| fault `model_swap` (IB and IX swapped) | 404.2 % |

The window is 32.0 % to 38.2 % of Ix. Each fault patches only `models/similarity.va`, so it reaches the model and not the relation, which reads the parameter file alone. The sign-off's faults check runs `make check-model` on each patched copy.

The model is not a close fit of the cell. With kappa from the operating point it is 6 % too wide at m = 1.25 (87.2 mV against 82.1 mV of half-maximum width) and 6 % too narrow at m = 4 (24.3 mV against 25.9 mV), and it cuts off sharply where the cell's flanks are soft, so its error at m = 4 is largest on the flank, 17 mV from the centre. The relation's ideal width ratio of 3.59 against the cell's 3.2 says the same. Tracking as the specification asks it, with one gain and one centre, therefore holds to 16 % of Ix and no better.

![The model against the extracted cell](pictures/model_tracking.png)

### Over the corners

The model bench (`benches/model.sp`) runs the extracted cell and two instances of the model side by side at the 45 points of the dc bench, INN 0.65 V, m = 1.25 and 4, one with kappa at its 27 C value and one with `kappa_at_temp=1`. `python -m hohgrid.measure model` prints `model_error_pct` and `model_error_kappa_pct`, the project's stretch rows `model_error` and `model_error_kappa`, as the largest |Io(model) - Io(cell)| over Ix of each setting. From `signoff sim signoff/similarity.toml model -j 4` (24 s under `taskset -c 2-5`):

| temperature | kappa at 27 C, least to largest (worst at) | kappa at temperature (worst at) |
|---|---|---|
| -40 C | 2.5 % to 33.1 % (fs, 1.32 V) | 2.3 % to 29.3 % (fs, 1.32 V) |
| 27 C | 3.0 % to 19.7 % (fs, 1.32 V) | the same |
| 85 C | 4.7 % to 16.8 % (sf, 1.2 V) | 3.8 % to 20.3 % (fs, 1.08 V) |

The largest errors lie at m = 4 in every case. A user can trust the model to about 16 % of Ix at 27 C and typical silicon, to 20 % over the processes at 27 C and 85 C, and only to a third of Ix when cold. Moving kappa with temperature helps at -40 C and makes 85 C worse, because the model at m = 4 is already too narrow and a larger kappa narrows it further. The figure was computed again from the relation in Python at tt, -40 C and 85 C, 1.2 V (`python -m hohgrid.model second FOLDER TEMP` on the bench's run folders), which gives the model's eight figures within 0.0002 % of Ix, so the model and the relation carry the same equation and parameters. The pictures come from `.venv/bin/python benches/study/plot_model.py` on the bench's tables.
