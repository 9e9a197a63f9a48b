# Primitives

## The MOS unit

Every transistor the library draws is a MOS unit (`hohgrid/tech/mos.py`): one diffusion strip with vertical gate fingers, placed on the 0.48 um lattice. The unit's width W is split into fingers and its length L into series segments, each segment a device of its own, because the nfet_01v8_lvt and pfet_01v8_lvt model bins stop at L = 20 um.

Sources run down on li1 to the source track (met1, lattice row 0). Above the diffusion the gate fingers join a poly bar, which is contacted over the source columns, where no li1 passes. The licon, li1 pad, mcon and met1 of the gate are stacked there on the gate track. The met1 tracks of the row's nets lie between the two, over the diffusion, and a drain column meets its net's track on li1 with an mcon where they cross. Only the tracks that do not fit under the gate track go above it. A 2 um finger leaves rows 1 to 4 under its gate track, while a 0.5 um finger leaves only row 1, so a narrow unit grows taller with the number of nets and a wide one does not.

A dummy unit has only source columns, and its source li1 runs up into the gate pad, so gate, drain and source all sit on the source track. A capacitor unit, whose drain and source are on one net, also has every diffusion column on the source track, but its gate keeps a track of its own and it needs no drain track. The compensation capacitor MCC of the similarity cell is drawn this way.

| dimension | value | set by |
|---|---|---|
| lattice (placement and tracks) | 0.48 um | gate pitch with a 0.27 um poly head and 0.21 um poly spacing |
| met1 and met2 track width | 0.26 um | via1 with 0.085 um enclosure on two adjacent sides |
| contacted source or drain column | 0.28 um | licon 0.17 um plus 0.055 um to each gate |
| end of the diffusion past the last gate | 0.265 um | 0.04 um enclosure, licon, 0.055 um to the gate |
| unit side margin | 0.135 um (nfet), 0.18 um (pfet) | half the diffusion spacing, or the n-well enclosure of p diffusion |
| diffusion bottom | 0.27 um above the unit's bottom | 0.21 um poly spacing from the gate endcaps to the poly bar of the row below |
| gate track | first track at least 0.355 um above the diffusion | the gate li1 pad clears the source li1 by 0.17 um |

Implant, lvtn and (for the pfet) n-well cover the whole unit, so units abut in a row without a spacing fault. The unit width is rounded up to whole lattice pitches and the device is centred in it.

A guard ring sits in a band of two pitches (0.96 um) on every side of the box it closes: a 0.29 um tap with li1 and met1 over it, licons and mcons stacked along the centre line at the contact pitch, and for the n-well ring the well 0.18 um past the tap. Corner contacts are left out, because a contact there would have only 0.06 um of tap on two sides.

## Rows and tracks

The simple mirror joins its few nets with routes of its own. The cascoded mirror, the pair and the quad have more nets than fit that way, so they are built by `hohgrid/primitives/block.py` from rows of MOS units stacked bottom up. Each row has a band of met1 tracks, one per net the row needs. The band lies over the diffusion, between the source track and the gate track, and only the tracks that do not fit there go above the gate track. A drain lands on its net's track where its column crosses it. A gate pad, or a source pad where the row has no shared rail, is carried along its own track to a met2 column inside the unit and runs up or down to its net's track, with a via1 at each end. A gate whose net's track lies over the diffusion therefore runs down to it. A source off the rail joins a track of the band below, or the rail of the row below when it is on that net. A net with tracks in two bands, or a track and a rail, is strapped the same way. Columns are handed out so that no two met2 runs share a track in one column, and a row without a rail widens its units to at least three columns so that the gate and source runs have room.

A slot can carry a device size of its own. Its units then differ in the height of their diffusion, so the whole row takes the gate track of its tallest unit and the tracks of the band line up across the row. The similarity cell uses this for rows that mix devices, for example MFA and MFB (1.5/4) next to the 2/12 units of MCC. A row can also be an empty gap of a given number of lattice rows, which the similarity cell places between its n-well ring and its p-substrate ring.

`compose` leads nets out of the block through `exits`. A net given None leaves as a via1 in place on one of its tracks, and every such exit is kept at least two lattice rows from the others, so that met3 buses placed over them keep their spacing. A net given a y leaves as a met2 run from its nearest track to that y, which may lie past the block. A net given None that has no track two rows from the exits already placed is moved: it runs on met2 from its nearest track to the nearest row that is, and ends there without a via1. The via2 that the cell puts over an exit has a longer met2 pad than a via1, so the column is kept clear one row past the end of a moved exit, as it is on both sides of an exit in place. An exit that finds no such column is refused with a message naming the net. The similarity cell takes IB, IX and IOUT out in place to its met3 buses (IOUT is moved one row down), and INP and INN on met2 to its top edge.

## Cascoded mirror

The cascoded mirror is a simple mirror's row with a row of cascodes above it, one cascode unit over each mirror unit, so the arrangement and dummies of the simple mirror carry over. In the self and pin forms the mirror gates sit on D. With `cascode_bias = "pin"` the cascode gates sit on the pin VC, the wide-swing form, and the user sets the bias. With `cascode_bias = "self"` (the default) the cascode of the reference branch is diode-connected on top of the reference device and every gate sits on D. In weak inversion the node X between the two then sits at VT ln(1 + S_c / S_m), where S is W/L, and each output's middle node follows it as long as its cascode stays saturated. The schema asks for S_c at least 16 times S_m, which puts X near 2.8 VT. That form needs no bias pin and leaves the output compliance near X + 4 VT, about 0.2 V, where the classic two-diode stack needs one VGS more.

Before choosing, we compared the two self-biased forms at 20 nA, outputs at vdd/2 and 1.08 V, on the bare devices (`benches/study/cascode_forms.sh`, tt, ss, ff, sf and fs at -40 C and 85 C). The classic stack with 2/8 cascodes held the ratio within 0.13 %, but put D at 1.03 V at fs, -40 C, which leaves no room for the PMOS that feeds it in the cell. The self-biased form with 8/1 cascodes held it within 0.27 % with D at 0.47 V.

With `cascode_bias = "stacked"` the reference is that classic two-diode stack. The lower reference device has its gate and drain on the middle node X, the reference cascode sits on it with gate and drain on D, every lower output device has its gate on X and every cascode its gate on D. X lies one VGS below D, so each lower output device sees the VDS of the lower diode while its cascode is saturated, and no W/L rule applies. The cost is the extra VGS at D found above. X is a port, so the ports are D, X, O1 to On and the rail. The Ix block of the similarity cell uses this form (MXD under MXC, MXH under MXHC, and MLX).

Each output can have a W of its own (`output_widths`, one per output, default W), and `output_units` still counts its units. The cascode over an output scales with it, to cascode_w times the output's W over W, so it runs at the reference cascode's current density, and with cascode_w equal to W it simply has the output's width. An output with its `cascoded` flag false has no cascode. Its port is then the lower device's drain, and a dummy of the cascode's size holds its place in the upper row. The dummies at the row ends take the size of the unit next to them.

Note that the model does not scale the current with W alone. At tt, 27 C and the same VGS, a 1.1/8 nfet_01v8_lvt passes about 10 % less current per um than a 2/8 one, so an output of another width misses its drawn ratio. In the cascode bench the output O2 of `cascode_n_stacked`, two 2.2 um units against a reference of 2 um units, reads +0.47 % to +1.76 % (worst at ss, 27 C, 1.32 V) over the 45 points of `signoff sim signoff/primitives.toml cascode`, while its 2 um output O1 stays within the locked row. O2 is therefore judged by a stretch row of the project's own, `stacked_width_ratio` in `signoff/primitives.toml`, which misses at 27 of the 45 points and gates nothing. An earlier version of the instance with 1.1 um units read -5.2 % to -15.4 %.

A cell that composes the mirror with rows of its own calls `rows(params, nets, prefix)`, which returns the lower and the upper `block.Row` without the guard ring. `nets` renames the mirror's nets to the cell's, and `prefix` goes in front of every slot name and of every inner net that is not renamed (Yk, between output k and its cascode), so that two mirrors can share one design. For the Ix block, with `output_units = [1, 1]`, `output_widths = [2, 2.2]` and `cascoded = [True, False]`, the call

    rows(ix, {"D": "IX", "X": "NXD", "O1": "PX", "Y1": "NXH", "O2": "NLL"}, prefix="IX_")

gives the same devices as the cell's netlist: MXD from NXD to VSS, MXC from IX to NXD, MXH and MXHC from PX down through NXH, and MLX with its drain on NLL.

## Common-centroid pair

The pair places the units of sides A and B in one row, in groups given by the pattern, with dummies at both ends. Each letter of the pattern is one group, and a side's units split evenly over its groups, so four units a side give AABBBBAA with ABBA and ABBAABBA with ABBAABBA. Both are symmetric about the row centre, so a linear gradient along the row moves both sides alike. Units are given per side, so that one side can be changed alone. The dummies tie gate, drain and source to the common source S and conduct nothing. The body is the guard ring's net.

The offset testbench (`benches/pair.sp`) holds both drains at vdd/2, sinks 20 nA from S, sweeps Vin = V(GA) - V(GB) from -20 mV to +20 mV in 0.5 mV steps, and writes both drain currents. `python -m hohgrid.measure offset` finds the one sign change of I(DA) - I(DB) and interpolates it. A positive offset means that side A needs the higher gate voltage.

As a hand check, the kit's 5.5 mV um over the 16 um2 of one side gives a sigma(dVth) of 1.4 mV. The 40 samples at tt give a sigma of about 1.9 mV, and the rest is the current-factor mismatch, which in weak inversion reaches the input as n VT times its relative sigma. A second check on the nominal pair (`tests/test_pair_bench.py`, tt, 27 C, schematic): with every unit of side A widened by 10 % the bench reads -3.47 mV, which is n VT ln 1.1 for n = 1.41, with the sign that a stronger side A needs.

Outside CI we also ran the 40 samples of the schematic at every process, at -40 C and 85 C and at 1.08 V and 1.32 V (`signoff sim signoff/primitives.toml pair --corner PROCESS --at temp=-40,85 --at vdd=1.08,1.32`). The sigma stayed between 1.85 mV and 1.87 mV and every sample between -3.9 mV and 5.0 mV.

## Correlator quad

The quad holds the two correlator diodes M3 (IL) and M4 (IR) and the four stack devices, MC1 over MC2 and MC3 over MC4, whose gates cross: MC1 and MC4 sit on IL, MC2 and MC3 on IR. Each stack device is a units of the diode's size. In weak inversion a stack passes a IL IR / (IL + IR), so the two give

    Io = 2 a IL IR / (IL + IR)

which is a (IL + IR) / 2 at IL = IR. Both rows hold half the units of every stack device, and the top row is the bottom row turned about the block centre, so all four devices share one centroid. The diodes sit in the middle of the two rows, one each, with a dummy tied to VSS at every row end. a must be even for that split, and the cell's a = 2 is.

The quad testbench (`benches/quad.sp`) feeds IL and IR from VDD and holds the output at 0.6 V. At tt, 27 C on the schematic (`signoff sim signoff/primitives.toml quad --corner tt --schematic`) it printed 10.92 nA for IL = IR = 5 nA against 10 nA from the formula above, and 8.06 nA for 2.5 nA and 7.5 nA against 7.5 nA. Over every process at -40 C, 27 C and 85 C and 1.08 V and 1.32 V the first figure stayed between 10.59 nA and 11.20 nA, cold lowest and hot highest. The excess comes from the stack devices, whose drains sit at 0.6 V while the diodes sit at one VGS. That is the stack-against-diode term of the peak error that the cell has to close.

## MIM capacitor

The MIM capacitor is the kit's second MIM, `sky130_fd_pr__cap_mim_m3_2`. Its bottom plate is met4, and its top plate is the capm2 layer (GDS 97/44) on it, which an array of via4 ties to met5. W runs along x and L along y, and both are sides of the capm2, which is what the kit's model and Magic's extraction call w and l. The model gives

    C = ca (W + dw) (L + dw)

with ca = 2.00 fF/um2 and dw = 0.15 um at typical, so the 20 um by 20 um test instance `mimcap` has 812 fF. The cap-low corner of the kit sets ca = 1.78 fF/um2 and dw = 0.055 um, and the cap-high corner 2.23 fF/um2 and 0.245 um. Note that the kit's passive corner files also carry a camimc of 1.778 and 2.231 fF/um2, which this model does not read.

![The smallest MIM capacitor, mimcap_min](pictures/mimcap_min.png)

The picture shows `mimcap_min`, made with `python -m hohgrid.views.picture build/gds/mimcap_min.gds doc/pictures/mimcap_min.png --width 800 --labels`. The met4 passes the capm2 by 0.14 um (cap2m.3) on three sides and by 0.6 um on the west side. That strip is where a cell lands a via3 from below, because a via3 must stay 0.14 um clear of the capm2 (cap2m.8). The via4 cuts keep 0.2 um inside the capm2 (cap2m.4) and 0.31 um inside met5 (m5.3), at a pitch of 1.6 um, so the 20 um plate holds 12 by 12 of them. met5 covers the plate and runs on east into a tab 1.6 um wide that starts 1.34 um past the capm2. Under the tab a cell can put a via4 on a met4 pad of its own, because Magic keeps met4 of another net 1.34 um from a capm2 (the KLayout deck asks only 0.5 um). On a plate narrower than 1.6 um, met5 is widened past the capm2 to its minimum width. The test instances carry the met5 pin of the top plate on the tab and the met4 pin of the bottom plate on the strip.

| parameter | limit | set by |
|---|---|---|
| W, L | at least 1.2 um | one via4 (0.8 um) with 0.2 um of capm2 around it; cap2m.1 alone allows 1.0 um |
| W, L | at most 30 um | the kit's MIM generator in Magic; neither DRC deck has a maximum |
| longer side | at most 20 times the shorter | cap2m.6 of the rule manual, which neither deck checks |
| W, L | 5 nm grid | manufacturing grid |
| top, bottom | two different nets | |

Plates of 200 um by 200 um and of 1.2 um by 30 um passed both DRC decks in a sign-off run on drawings made outside the parameter model, so the upper limits are ours and the kit's generator's, not the decks'.

A cell that places the plate itself, for example over its transistor rows, calls `add_to(design, params, origin)` with the origin in nm. It returns the landing boxes in nm: `top` is the met5 tab, `bottom` the met4 strip, and `capm2` and `boundary` (whole lattice pitches) come with them. Both landing boxes run the full height of the plate, so a met3 bus that crosses under the plate anywhere can reach either one. Over its own rows, such a cell must keep its met4 of other nets 1.34 um from the capm2 and put no via3 under it.

Magic extracts the device with the drawn w and l and, in addition, counts met5 over met4 inside the plate as wiring between the two plates, at the 68.33 aF/um2 of the kit's technology file. The extracted `mimcap` therefore holds 29.4 fF more between its plates than the model, or 3.6 %. The top plate lies between the two metals at the potential of met5, so this part is counted twice. We keep met5 over the whole plate, which gives the top plate its full via4 array, and leave the excess in the extracted netlists.

The bench `benches/mimcap.sp` drives the top plate with 1 V AC at 1 kHz and holds the bottom plate at 0 V through a source, whose current is then the current between the plates alone. It prints C = Im(I) / (2 pi f) as `cap_ff`. The row `mim_capacitance` in `signoff/primitives.toml` holds it between 680 fF and 960 fF, which are the cap-low and cap-high values of the model less and plus 5 %. The figures below come from `signoff sim signoff/primitives.toml mimcap --schematic` and `signoff sim signoff/primitives.toml mimcap`.

| corner | model (fF) | schematic (fF) | extracted (fF) |
|---|---|---|---|
| tt, sf, fs | 812.0 | 812.04 | 841.48 |
| ss (cap high) | 914.0 | 913.99 | 943.42 |
| ff (cap low) | 715.9 | 715.92 | 745.36 |

`tests/test_mimcap.py` runs the bench on the schematic at tt and holds it within 0.5 % of the hand value, which leaves out both a missing dw (800 fF, 1.5 % low) and a factor of 2.

## Test instances

The test instances are listed in `hohgrid/instances.py`. In `signoff run signoff/primitives.toml --only drawn` every one passed the kit's KLayout deck and Magic's full rules, every cell with a device passed LVS, and every extraction passed. The taps and rings stand on `make check-nets` until sign-off's LVS accepts a cell without a device. The three MIM capacitors were added later and passed DRC, LVS and extraction in the same command. `make check-layout` prints N/A for them, with the reason, because a cell of MIMs alone has no ring or dummy to judge, while a cell with no gate, no tap and no capm2 still fails.

The sizes below are the table that `.venv/bin/python -m hohgrid.build --out /tmp/docs_build` prints, not figures from a CI run. The area is width times height, which is the bounding box that sign-off's area figure measures. The drawn run measured 820.68 um2 for `quad_n`, 271.87 um2 for `mirror_n` and 147.46 um2 for `pair_n`, as in the table. With every net track above the gate track, the same command gave 1168 um2, 299.06 um2 and 162.2 um2.

| cell | size (um) | area (um2) |
|---|---|---|
| `mirror_n` | 56.64 x 4.80 | 271.87 |
| `mirror_p` | 128.64 x 4.32 | 555.72 |
| `mirror_n_short` | 5.76 x 3.84 | 22.12 |
| `mirror_n_fingers` | 48.00 x 4.80 | 230.40 |
| `mirror_n_stack` | 61.92 x 3.84 | 237.77 |
| `mirror_p_short` | 7.68 x 3.84 | 29.49 |
| `mirror_p_fingers` | 35.52 x 4.32 | 153.45 |
| `cascode_n` | 56.64 x 13.92 | 788.43 |
| `cascode_n_pin` | 23.04 x 6.72 | 154.83 |
| `cascode_p` | 128.64 x 7.68 | 987.96 |
| `cascode_n_stacked` | 65.76 x 8.64 | 568.17 |
| `pair_n` | 30.72 x 4.80 | 147.46 |
| `pair_n_fine` | 30.72 x 4.80 | 147.46 |
| `pair_p` | 13.44 x 4.80 | 64.51 |
| `quad_n` | 65.76 x 12.48 | 820.68 |
| `quad_n_wide` | 26.88 x 9.12 | 245.15 |
| `tap_p` | 0.96 x 0.96 | 0.92 |
| `tap_p_long` | 1.44 x 2.40 | 3.46 |
| `tap_n` | 0.96 x 0.96 | 0.92 |
| `ring_psub`, `ring_nwell` | 4.80 x 3.84 | 18.43 |
| `mimcap` | 24.00 x 20.64 | 495.36 |
| `mimcap_min` | 4.80 x 1.92 | 9.22 |
| `mimcap_max` | 33.60 x 30.72 | 1032.19 |

The drawn run judges no bench. The three rows below, and the fault check after them, come from a CI run on a fresh clone at commit 6a8f6e6 (`taskset -c 0,1 bash .ci/run`, 100 s in all), on the extracted cells of the earlier layout with every net track above the gate track.

| row | limit | result | worst point |
|---|---|---|---|
| `mirror_ratio` | -1 % to 1 % | 1.8e-8 % | tt, 85 C, 1.08 V |
| `cascode_ratio` | -1 % to 1 % | 0.43 % | ff, -40 C, 1.32 V |
| `pair_offset` | -8 mV to 8 mV, mean plus and minus 3 sigma of 40 samples | -5.42 mV to 5.74 mV | tt, 27 C |

The fault `poly_spacing` (`tests/cases/faults/poly_spacing.patch`) cuts the contacted column between two fingers of the MOS unit to 200 nm, and drc failed on the patched copy, as it must.

The mirror bench (`benches/mirror.sp`) feeds each diode 20 nA and holds every output at its diode's voltage, so only a systematic error shows. Over the 45 corners, temperatures and supplies of the row the largest ratio error was 1.8e-8 % (tt, 85 C, 1.08 V), far inside the 1 % limit. The outputs repeat the reference unit exactly and see the same terminal voltages, so nothing but numerical noise remains. The resistance and capacitance corners do not enter this DC bench, because the extraction holds capacitance only and an operating point does not see it.

## Mismatch of the test mirrors

Mismatch is not part of the mirror row, but it sets how the similarity cell must size its replicas. We ran 300 samples at tt, 27 C on the extracted mirrors, outside CI (`signoff sim signoff/primitives.toml mirror --corner tt --at temp=27 --samples 300`).

| output | mean (%) | sigma (%) |
|---|---|---|
| `mirror_n` O1, 1:1 | 0.46 | 4.84 |
| `mirror_n` O2, 1:2 | 0.42 | 4.63 |
| `mirror_p` O1, 1:1 | 0.31 | 3.67 |
| `mirror_p` O2, 1:2 | 0.50 | 3.36 |

As a hand check, a 2/8 nfet_01v8_lvt pair with the kit's 5.5 mV um gives a sigma(dVth) of 5.5 / sqrt(16) = 1.4 mV, and in weak inversion that moves the current by dVth / (n VT), about 4.1 % for n = 1.3 at 27 C. The simulated 4.8 % for one unit against one unit agrees within the uncertainty of n. Note that a single 2/8 unit pair is far from the 1.8 % that the architecture allows the whole Ib-weighted term of the peak change, so the replicas of the cell will need more area or more units than the baseline sizes.
