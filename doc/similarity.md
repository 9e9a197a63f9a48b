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

The ports lie at the cell's edges. VDD and VSS are the met1 sides of the two rings, carried to both side edges at the bottom and the top. IB, IX and IOUT are met3 buses across the whole width, at y = 27.1 um, 24.7 um and 23.8 um, each over a via to one of its tracks, and they pass above the capacitor. Four cells placed side by side tie these five ports by abutment, and the n-well of the PMOS ring reaches both side edges so that the wells of neighbours merge. INP and INN leave on met2 at the top edge, so that each cell keeps its own inputs. NS, the loop's control node, carries a met1 label in the top cell for the mc testbench's probe. A one-off check on the cell before the MIM placed four cells side by side with klayout.db: the sign-off's drc (KLayout and Magic rules) passes on the row of four, and IB, IX, IOUT, VDD and VSS each form one net while INP, INN and NS stay four apart. That script is not in the repository yet and was not run on the present cell, whose buses lie at other heights; the row of four is the next release's block.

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

V(IB) lies between 0.59 V (ff, 85 C, 1.32 V at 12.5 nA) and 1.00 V (ss, -40 C, 1.08 V at 40 nA), and V(IX) between 0.59 V and 0.91 V at the same two points, with Vin = 0 and INN at 0.65 V (an operating point of ngspice on `netlist/similarity.spice` with the kit's process models at those two points, outside the sign-off). A source that feeds IB from a 1.08 V supply therefore keeps only about 80 mV when slow and cold. The benches feed both inputs from ideal sources, so no row judges the headroom of the driver; the Ib source of the PTAT stretch row will be the first to meet it.

The INN range comes from the dc testbench on the schematic. `benches/study/inn_range.sh` ran it with other ends of the range at the 15 points of 1.08 V, and the committed bench then ran 0.46 V and 0.70 V at all 45 points (`make variants`, then `signoff sim benches/study/variants/variants.toml dc --schematic -D variant=b`), where every binding row and the tail row hold. At the bottom the tail device leaves saturation when INP is 200 mV below INN. At 0.45 V the width ratio falls to 2.97 at fs, -40 C, 1.08 V, and at 0.40 V the tail at m = 1.25 reaches 36 % of the peak at ss, -40 C. At the top the top sources run out of headroom when INP is 200 mV above INN, since the tail node and with it their drains follow INP. The width ratio at sf, -40 C, 1.08 V is 3.0035 at 0.70 V, 3.0001 at 0.71 V and 2.98 at 0.72 V, so the top end has almost no margin on the schematic. Sizing of the similarity cell, section INN range, gives the runs.

## Testbenches

The decks instantiate the cell by name and read only its ports, apart from V(NS) in the mc deck, so they run unchanged on the extracted netlist as long as the layout labels NS in its top cell. Vin follows an index through a piecewise-linear source, so that one dc sweep takes coarse steps where Io is flat and fine steps over the peak and the half-maximum crossings. In the dc deck the fine windows are 2 mV over +-8 mV and +-28 mV to +-58 mV at m = 1.25, 2 mV over +-6 mV and +-14 mV to +-40 mV at m = 2, and 1 mV over +-22 mV at m = 4. They hold every crossing of the 45 corner points at all three INN values with 5 mV to spare (on the schematic the crossings lie at +-33.2 mV to +-51.7 mV, +-20.4 mV to +-30.8 mV and +-10.8 mV to +-15.9 mV). The mc deck, whose centre moves with mismatch, steps 2 mV over +-64 mV at m = 1.25 and 1 mV over +-32 mV at m = 4. On an ideal curve a 1 mV step at m = 4 puts the width 0.12 % off, well inside the 0.5 % that the rows need to resolve. The INN ends run m = 1.25 and m = 4 only, which the rows compare, and the compliance sweeps only span the peak. These grids replaced denser ones (2 mV over +-110 mV at m = 1.25, 2 mV over +-70 mV at m = 2 and 1 mV over +-36 mV at m = 4, 1153 points a run against 469 now), because on the extracted cell every dc point then cost an operating point of its own. Both grids of each deck ran on the schematic (`signoff sim signoff/similarity.toml dc --schematic`, and `mc`). At all 45 points peak_error and width_ratio agree to the printed digit, peak_change within 0.0001 %, supply within 0.0024 nA and the tail within 0.0011 %. The five 3-sigma figures of the mc deck agree to the printed digit over the 40 samples.

The cost of a dc point came from ngspice's HSPICE mode, which the sign-off sets and which starts each point of a dc sweep afresh. The configuration now drops the hs part of the mode (`init = ["set ngbehavior=a"]`), and a dc sweep continues from its last point. The two modes gave the same dc figures at all 45 points of the extracted cell (1460 values, supply within 0.004 nA, compliance within 0.06 %), and a whole spec run went from 10 min 53 s on 6 cores to 2 min 42 s on 2. Both modes give every device its own mismatch draw, but not the same draws, so the 40 samples of the mc rows changed with it.

| bench | runs | prints |
|---|---|---|
| `benches/dc.sp` | 45 corners, with INN at 0.65, 0.46 and 0.70 V in one run | `peak_error_pct` at m = 1.25, 2 and 4, `width_ratio` (m = 1.25 against 4), `peak_change_pct` at m = 2 and 4 against 1.25, `tail_pct` at each setting, `supply_na` at m = 4, for each INN; `compliance_error_pct` at IOUT = 0.35 V and VDD, m = 1.25 and 4 |
| `benches/step.sp` | 45 corners | `overshoot_pct`, `settling_ms` and `glitch_pct` after each step of Ib and Ix (section Loop stability) |
| `benches/mc.sp` | 40 mismatch samples at tt | `centre_offset_wide_mv`, `centre_offset_narrow_mv`, `peak_error_pct` (m = 4), `peak_change_pct` (m = 4 against 1.25), `width_ratio`, and `loop_wide_v`, `loop_narrow_v`, the loop's control voltage V(NS) at Vin = 0 |

`python -m hohgrid.measure dc` and `mc` turn the written sweeps into these figures. The peak is the largest sample refined by a parabola, the half-maximum crossings are interpolated linearly, the centre is their midpoint, and the tail is the larger of Io at the centre -200 mV and +200 mV over the peak. A sweep that never falls to half on one side prints no width, centre or tail for it, and the post script then fails the run, so that a row cannot lose the point unseen. A missing or garbled table prints nothing and fails.

`compliance_error_pct` compares the peak with Ix, as the specification's compliance row says. The peak at 0.35 V and at VDD against the peak at 0.6 V can be read from the same run as the difference to `peak_error_pct` at that corner.

## Results on the extracted cell

`signoff run signoff/similarity.toml` extracts the drawn cell with R and C (about 2300 resistors, most of them in VDD and VSS, and 700 capacitors) and runs the three testbenches on that netlist. DRC, LVS and extraction pass. These figures come from one such run on the present cell (8 min 48 s under `taskset -c 0-4`, of which 284 s were the rows and 243 s the faults), and CI runs the same configuration on every landing. That run held the step rows at 20 points. They now run at all 45, and their three lines below come from `signoff sim signoff/similarity.toml step` at those 45 points.

| row | limit | extracted cell | worst at |
|---|---|---|---|
| peak_error | -10 % to +10 % | -1.59 % to +5.08 % | fs, 85 C, 1.32 V |
| width_ratio | at least 3 | 3.003 to 3.232 | sf, -40 C, 1.08 V |
| peak_change | -5 % to +5 % | -0.02 % to +0.37 % | sf, -40 C, 1.08 V |
| supply | at most 150 nA | 124.5 nA to 135.5 nA | sf, 85 C, 1.08 V |
| offset_wide (3 sigma, 40 samples) | -15 mV to +15 mV | -10.40 mV to +9.92 mV | tt |
| offset_narrow (3 sigma, 40 samples) | -15 mV to +15 mV | -4.77 mV to +4.88 mV | tt |
| area | at most 2500 um2 | 2488.3 um2 | |
| tail (the project's row) | at most 2 % | 0.08 % to 1.82 % | fs, 85 C, 1.08 V |
| overshoot (the project's row) | at most 10 % | 0.16 % to 36.7 %, missed | fs, 85 C, 1.32 V |
| settling (the project's row) | at most 1 ms | 0.018 ms to 0.104 ms | fs, -40 C, 1.2 V |
| compliance (stretch) | -10 % to +10 % | -2.23 % to +5.13 % | fs, 85 C, 1.32 V |
| peak_error_mc (stretch) | -10 % to +10 % | -20.5 % to +24.0 %, missed | tt |
| peak_change_mc (stretch) | -5 % to +5 % | -0.09 % to +0.63 % | tt |
| width_ratio_mc (stretch) | at least 3 | 2.968, missed | tt |
| glitch (the project's stretch row) | none | 27.6 % to 44.5 % | fs, 27 C, 1.08 V |

Against the schematic the extraction moves the dc figures very little, since the cell runs at nanoamperes and its wiring only adds capacitance that a dc sweep does not see. The width ratio keeps 0.1 % of margin at sf, -40 C, 1.08 V with INN at 0.70 V, as on the schematic. The 40 mismatch samples are other draws than those of earlier runs, because the simulator mode changed and MRZ joined the netlist (section Testbenches).

## Loop stability

The held-sum loop closes from NS through the loop device ML, the PREF sink and the top sources to the folded currents, and back through the sense copies MS3 and MS4 to NS. MCC, four 2/12 pfet gates (about 0.8 pF), makes NS the dominant pole. Its channel (node NC) does not go straight to VDD but through MRZ, a 1/9 pfet in triode whose gate sits on PX. MRZ's conductance is that of a device biased like MPX, so it follows the Ix/2 current and the temperature in the same way as the loop's transconductance, and the zero it puts in series with MCC stays near the loop's crossover. With MCC straight to VDD (five 2/10 units) an Ix step overshot by 14.6 % at tt, 27 C, 1.2 V on the schematic, a damping ratio of about 0.5. With MRZ it overshoots by 4.0 % there, and by 2.6 % on the step back (`benches/step.sp` in ngspice with the tt, 27 C, 1.2 V models on `netlist/similarity.spice`, outside the sign-off).

`benches/step.sp` is the stability testbench. It steps Ib and Ix with ideal current sources and holds IOUT at 0.6 V. Each step is followed by 2 ms, twenty times the settling time seen so far, so that a ringing that lasts shows as a settling time of the whole window.

| time | step | Vin |
|---|---|---|
| 0.5 ms | Ib 12.5 nA to 40 nA | 0 |
| 2.5 ms, 4.5 ms | Ix 10 nA to 12 nA and back | 0 |
| 6.5 ms | Ib back to 12.5 nA | 0 |
| 8.5 ms | Vin to 13 mV, the half-maximum point of m = 4 at tt | |
| 9.5 ms, 15.5 ms | Ib 12.5 nA to 40 nA and back | 13 mV |
| 11.5 ms, 13.5 ms | Ix 10 nA to 12 nA and back | 13 mV |

`python -m hohgrid.measure step` finds the steps in the written drive currents. For each step of Ib or Ix it prints `settling_ms`, the time until Io stays within 1 % of its value at the end of the window. A step that moves Io prints `overshoot_pct`, the largest excursion past the final value in the direction of the step, over the step of Io. At Vin = 0 an Ib step should leave Io at the peak, so an overshoot over its step of a few picoamperes means nothing. Those two steps print `glitch_pct` instead, the largest distance from the final value over the final value, which the project's stretch row `glitch` shows without a limit. A step that moves Io by less than 5 %, a window shorter than 1.5 ms, two drives that step together, or a table without a step fails the run. `tests/test_step_measure.py` holds the overshoot of a second-order step against the textbook exp(-pi zeta / sqrt(1 - zeta^2)) within 0.05 % at three dampings.

The rows `overshoot` (at most 10 %) and `settling` (at most 1 ms) are the project's own and run at the 45 points of the other rows. On the extracted cell (`signoff sim signoff/similarity.toml step`, 5 min 40 s on 8 cores) every step settles within 0.104 ms (fs, -40 C, 1.2 V), so the loop is stable everywhere, but the overshoot misses at 37 of the 270 values. At tt, 27 C, 1.2 V the six overshoots are 0.8 % to 6.3 %.

| step | worst overshoot | at |
|---|---|---|
| Ix up, Vin = 0 | 32.3 % | sf, -40 C, 1.08 V |
| Ix down, Vin = 0 | 27.5 % | sf, -40 C, 1.08 V |
| Ib up, Vin = 13 mV | 5.0 % | sf, -40 C, 1.08 V |
| Ix up, Vin = 13 mV | 15.7 % | sf, -40 C, 1.08 V |
| Ix down, Vin = 13 mV | 6.0 % | sf, 27 C, 1.08 V |
| Ib down, Vin = 13 mV | 36.7 % | fs, 85 C, 1.32 V |
| glitch of the Ib steps at Vin = 0 | 27.6 % to 44.5 % | 44.5 % at fs, 27 C, 1.08 V |

The two misses have different causes.

- At -40 C and 1.08 V the loop rings because MCC loses most of its capacitance. Its gate sits at V(NS), about 0.36 V, and its channel at VDD, so only about 0.7 V of VSG is left, which barely inverts a slow pfet when cold. On the schematic at sf, -40 C, 1.08 V, an ideal 0.8 pF capacitor in place of MCC (a diagnosis only) overshoots by 6.8 % without MRZ, where MCC gives 34 %. Four 2/12 nfet gates with their channel on NS and their gate on NC, which see the same 0.7 V but a lower threshold, give at most 7.5 % with MRZ at the eight corners tried. The NMOS rows have no room for them, and a MIM capacitor over the PMOS rows would remove the problem and the MCC row. That is the next step.
- When Ib falls at the half-maximum point at 85 C, Io jumps past its final value within 10 us. The tail takes the new current at once, while the top sources follow through PREF and the large gates of the PMOS diode, so for a few microseconds the folded currents carry the difference. It is the same disturbance that the glitch row shows at Vin = 0. An ideal 5 MOhm resistor in series with the gates of MT (a diagnosis only) cuts this overshoot at fs, 85 C, 1.08 V from 37 % to 0.4 % and the glitch from 46 % to 25 %, but at -40 C the same resistor delays the tail too much. An nfet in its place, 2/8 or 0.5/8 with its gate on IX, made the glitch larger (55 % to 160 %) and also slowed the loop, so a resistor that follows the time constant of PREF is still to be found.

The overshoot row stays in the pending list with these figures (`similarity:spec:overshoot`).

## Mismatch over 500 samples

`make mc500` runs the mc testbench on the extracted cell with 500 mismatch samples at tt, 27 C, 1.2 V (`signoff sim signoff/similarity.toml mc --samples 500`), outside CI. Sample k runs with seed k, so samples 1 to 40 are the 40 samples of the CI rows. `benches/study/mc500.py` then reads every run folder and prints, for each mc row of the configuration, the mean, the sigma over n - 1 and the mean plus and minus 3 sigma against the row's limit, the worst samples at each bounded end, the samples past each limit, and the spread of V(NS). A sample whose run failed, or whose `post.log` or `run.log` lacks a figure or holds a line it cannot read, fails the summary and is named, as does a missing or extra sample folder. The summary is written to `build/mc500/summary.txt`. On the present cell, with MRZ, the run took 6 min 28 s of wall time under `taskset -c 5,6,7`, about 2.2 core-seconds a sample.

| row | limit | mean | sigma | mean - 3 sigma | mean + 3 sigma | 3 sigma | samples below, above | worst samples (sample) |
|---|---|---|---|---|---|---|---|---|
| offset_wide (mV) | -15 to 15 | -0.24 | 3.737 | -11.45 | 10.98 | met | 0, 0 | -11.00 (123), -10.33 (445); 10.38 (476), 10.32 (49) |
| offset_narrow (mV) | -15 to 15 | -0.04 | 1.994 | -6.02 | 5.95 | met | 0, 0 | -5.22 (260), -5.10 (123); 5.85 (49), 4.89 (308) |
| peak_error_mc (%) | -10 to 10 | 2.22 | 6.017 | -15.83 | 20.27 | missed | 7, 49 | -14.94 (11), -11.27 (25); 18.34 (418), 17.88 (110) |
| peak_change_mc (%) | -5 to 5 | 0.28 | 0.237 | -0.43 | 1.00 | met | 0, 0 | -0.11 (90), -0.05 (77); 3.95 (366), 2.85 (184) |
| width_ratio_mc | at least 3 | 3.184 | 0.0664 | 2.985 | | missed | 0 | 3.0269 (11), 3.0454 (300) |

| loop figure | mean (V) | sigma (V) | lowest (sample) | highest (sample) | more than 4 sigma from the median |
|---|---|---|---|---|---|
| V(NS) at m = 1.25 (`loop_wide_v`) | 0.373 | 0.0222 | 0.340 (224) | 0.670 (366) | 8 samples (79, 86, 147, 184, 351, 366, 408, 412) |
| V(NS) at m = 4 (`loop_narrow_v`) | 0.356 | 0.0171 | 0.283 (224) | 0.433 (366) | 4 samples (184, 224, 366, 454) |

The sigma of the last column is taken from the median absolute deviation, so that a few outlying samples do not widen it. The summary lists the 56 peak_error_mc samples past the limit by number.

The summary was checked against a second computation. Over samples 1 to 40 of this run, numpy gives offset_wide a mean of -0.238 mV and a sigma over n - 1 of 3.386 mV, so -10.397 mV to +9.921 mV, which is what the sign-off run of the present cell prints for the row (section Results on the extracted cell), and the `post.log` files of the two runs agree. On the cell before MRZ, whose draws differ, the same check and a numpy count of the samples past the peak_error_mc limit agreed with the summary as well.

### What the run shows

The peak spread (design review R1) is what the sensitivity study predicted. The sigma of the peak at m = 4 is 6.0 % of Ix, against 6.58 % over 40 samples of the schematic, and 56 of the 500 samples (11 %) lie outside +-10 % of Ix, so peak_error_mc stays missed. The loop holds the peak against m on almost every sample. The sigma of the peak change is 0.24 %, and no sample passes +-5 %. The width ratio misses only as a statistic. Mean minus 3 sigma is 2.985, but no sample falls below 3 (the lowest is 3.027, sample 11).

The centre offset (R6) holds at m = 1.25. The 3 sigma band of offset_wide is -11.45 mV to +10.98 mV, 3.5 mV inside the row, and the worst of the 500 samples is -11.00 mV (sample 123). The widest setting has not been run at m = 1.1, so the fallback of R6 is still open.

The loop's control voltage (T2) has a tail on the high side at m = 1.25. Eight samples lie more than 4 sigma from the median, and the worst, sample 366, sits at 0.670 V against a mean of 0.373 V. That sample has the largest peak change of the run, 3.95 %, and sample 184 the next, 2.85 %. We read this as ML reaching the top of its range at m = 1.25, where the limit is smallest (7.06 nA), so that the loop stops holding the sum on about one die in a hundred. The mc bench does not print I(ML), so the current at the limit was not measured. Both samples stay inside the +-5 % of peak_change_mc. The draws of this run differ from those of the run before MRZ joined the netlist, whose worst peak change was 1.55 %, so the tail of this figure is only known to within what 500 samples show.

## Corner crossings

The locked corners pair the slow process with high resistors and capacitors and the fast process with low ones. `make crossings` adds every other pairing. Its study configuration (`benches/study/crossings/crossings.toml`) includes the sign-off configuration, with its simulator settings, and adds ten corners, each process with the kit's resistors and capacitors both low or both high. `signoff sim` then runs the dc bench and the headroom bench on the extracted cell at -40 C and 85 C and at 1.08 V and 1.32 V, which makes 40 crossings. `benches/study/crossings/crossings.py` prints the rows at each crossing and names every row that misses its limit and every crossing without figures, which is where the cell stopped working. The target ends with the mirror ratios on the schematic (section Mirror ratios when cold). The whole target took 3 min 24 s and 3 min 48 s in two runs under `taskset -c 5,6 make crossings` (2 cores, `JOBS=2` by default), of which 46 s and 56 s were the mirror ratios. It ran a third time on the present cell, with MRZ, in 4 min 14 s under `taskset -c 0,1`, and gave the figures below to the printed digit.

We chose the dc bench over the mc bench at zero samples. One run of each at sf, -40 C, 1.08 V on one core took 6.4 s of ngspice for the dc deck and 2.1 s for the mc deck. The mc deck prints neither the supply nor the tail, reads the peak at m = 4 only and runs INN at 0.65 V only, while the width ratio is tightest with INN at 0.70 V. So only the dc deck judges every binding dc row.

Every row holds at all 40 crossings, and every crossing gave figures:

| row | limit | 40 crossings | worst at |
|---|---|---|---|
| peak_error | -10 % to +10 % | -1.59 % to +5.08 % | fs, 85 C, 1.32 V |
| width_ratio | at least 3 | 3.003 to 3.232 | sf, -40 C, 1.08 V |
| peak_change | -5 % to +5 % | -0.02 % to +0.37 % | sf, -40 C, 1.08 V |
| supply | at most 150 nA | 124.5 nA to 135.5 nA | sf, 85 C, 1.08 V |
| tail | at most 2 % | 0.08 % to 1.82 % | fs, 85 C, 1.08 V |

The low and high passives gave the same value for every row at every process, temperature and supply (200 groups of figures compared). That is expected, because the cell holds no resistor or capacitor of the kit (MCC is a MOS capacitor) and the wiring R and C of the extraction do not follow the corner. The temperatures and supplies are those of the sign-off sweep, so the worst cases are the ones that the sign-off run finds. The crossings add no new worst case.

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

In weak inversion a device saturates a few VT above its source whatever its threshold, so the native device's lower threshold does not lower the VDS that the tail needs. Its VDsat comes out at 39 mV to 52 mV against 31 mV to 36 mV for the lvt device, over the five processes and both settings. Worse, the native diode sinks its current at a gate voltage of 1 mV to 39 mV, so the diode itself runs in triode, and the mirror ratio ranges from 0.52 to 35 over the five processes, both settings and both inputs. The tail stays nfet_01v8_lvt at 2/8. A native MT under the lvt diode was not run, since a gate at 0.38 V to 0.47 V would drive a device with a threshold near zero far out of weak inversion.

The same run shows that with INN at 0.46 V the lvt tail sinks only 81 % to 92 % of Ib at Vin = 0 when cold, and 41 % to 46 % at m = 4 when INP is 200 mV under INN. The rows still hold there (the width ratio at that end is 3.051 at its worst, at fs, -40 C, 1.08 V on the schematic, as Sizing of the similarity cell, section INN range, gives), but the tail's VDS is what sets the bottom of the INN range.

## Mirror ratios when cold

Design review R8 asks for I(MPA)/I(MPD) and I(MT)/(2 I(MBH)) at sf, -40 C, 1.08 V. Both are read by device name on the schematic of variant B (`.venv/bin/python benches/study/mirror_ratios.py B --temp -40 --vdd 1.08`, the last step of `make crossings`):

| process | I(MPA)/I(MPD), m = 1.25 | m = 4 | I(MT)/(2 I(MBH)), m = 1.25 | m = 4 | term, m = 1.25 | m = 4 | I(ML), m = 4 |
|---|---|---|---|---|---|---|---|
| tt | 0.9816 | 0.9842 | 1.0007 | 1.0008 | -1.91 % | -1.66 % | 5.22 nA |
| ss | 0.9711 | 0.9755 | 1.0011 | 1.0011 | -2.99 % | -2.55 % | 5.40 nA |
| ff | 0.9900 | 0.9910 | 1.0004 | 1.0005 | -1.04 % | -0.94 % | 5.07 nA |
| sf | 0.9482 | 0.9556 | 1.0016 | 1.0019 | -5.34 % | -4.62 % | 5.90 nA |
| fs | 0.9978 | 0.9973 | 1.0001 | 1.0002 | -0.23 % | -0.29 % | 4.94 nA |

The top-source gain error at sf, -40 C, 1.08 V is the largest of the five and of all 45 points (the full run of `mirror_ratios.py B` gives the same worst figures). The loop device takes it back, so the peak change of the Io sweep at these points lies between 0.29 % and 0.34 %.
