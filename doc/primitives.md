# Primitives

## The MOS unit

Every transistor the library draws is a MOS unit (`hohgrid/tech/mos.py`): one diffusion strip with vertical gate fingers, placed on the 0.48 um lattice. The unit's width W is split into fingers and its length L into series segments, each segment a device of its own, because the nfet_01v8_lvt and pfet_01v8_lvt model bins stop at L = 20 um.

Sources run down on li1 to the source track (met1, lattice row 0), and drains run up on li1 to their own drain track, one track per drain net of the row. Above the diffusion the gate fingers join a poly bar, which is contacted over the source columns, where no li1 passes. The licon, li1 pad, mcon and met1 of the gate are stacked there on the gate track. A dummy unit has only source columns, and its source li1 runs up into the gate pad, so gate, drain and source all sit on the source track.

| dimension | value | set by |
|---|---|---|
| lattice (placement and tracks) | 0.48 um | gate pitch with a 0.27 um poly head and 0.21 um poly spacing |
| met1 and met2 track width | 0.26 um | via1 with 0.085 um enclosure on two adjacent sides |
| contacted source or drain column | 0.28 um | licon 0.17 um plus 0.055 um to each gate |
| end of the diffusion past the last gate | 0.265 um | 0.04 um enclosure, licon, 0.055 um to the gate |
| unit side margin | 0.135 um (nfet), 0.18 um (pfet) | half the diffusion spacing, or the n-well enclosure of p diffusion |
| diffusion bottom | 0.48 um | one lattice row above the source track |
| gate track | first track at least 0.355 um above the diffusion | the gate li1 pad clears the source li1 by 0.17 um |

Implant, lvtn and (for the pfet) n-well cover the whole unit, so units abut in a row without a spacing fault. The unit width is rounded up to whole lattice pitches and the device is centred in it.

A guard ring sits in a band of two pitches (0.96 um) on every side of the box it closes: a 0.29 um tap with li1 and met1 over it, licons and mcons stacked along the centre line at the contact pitch, and for the n-well ring the well 0.18 um past the tap. Corner contacts are left out, because a contact there would have only 0.06 um of tap on two sides.

## Rows and tracks

The simple mirror joins its few nets with routes of its own. The cascoded mirror, the pair and the quad have more nets than fit that way, so they are built by `hohgrid/primitives/block.py` from rows of MOS units stacked bottom up. Each row has a band of met1 tracks above its gate track, one per net the row needs, and the unit is drawn tall enough to hold them. A drain pad lands on its net's track directly. A gate pad, or a source pad where the row has no shared rail, is carried along its own track to a met2 column inside the unit and climbs to its net's track, with a via1 at each end. A source off the rail joins a track of the band below, which lies just under it. A net with tracks in two bands, or a track and a rail, is strapped the same way. Columns are handed out so that no two met2 runs share a track in one column, and a row without a rail widens its units to at least three columns so that the gate and source runs have room.

## Cascoded mirror

The cascoded mirror is a simple mirror's row with a row of cascodes above it, one cascode unit over each mirror unit, so the arrangement and dummies of the simple mirror carry over. The mirror gates sit on D in both forms. With `cascode_bias = "pin"` the cascode gates sit on the pin VC, the wide-swing form, and the user sets the bias. With `cascode_bias = "self"` (the default) the cascode of the reference branch is diode-connected on top of the reference device and every gate sits on D. In weak inversion the node X between the two then sits at VT ln(1 + S_c / S_m), where S is W/L, and each output's middle node follows it as long as its cascode stays saturated. The schema asks for S_c at least 16 times S_m, which puts X near 2.8 VT. That form needs no bias pin and leaves the output compliance near X + 4 VT, about 0.2 V, where the classic two-diode stack needs one VGS more.

Before choosing, we compared the two self-biased forms at 20 nA, outputs at vdd/2 and 1.08 V, on the bare devices (`benches/study/cascode_forms.sh`, tt, ss, ff, sf and fs at -40 C and 85 C). The classic stack with 2/8 cascodes held the ratio within 0.13 %, but put D at 1.03 V at fs, -40 C, which leaves no room for the PMOS that feeds it in the cell. The self-biased form with 8/1 cascodes held it within 0.27 % with D at 0.47 V.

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

## Test instances

The test instances are listed in `hohgrid/instances.py`. Every one passes the kit's KLayout deck and Magic's full rules, every cell with a device passes LVS, and the taps and rings stand on `make check-nets` until sign-off's LVS accepts a cell without a device. The figures below come from a CI run on a fresh clone at commit 6a8f6e6 (`taskset -c 0,1 bash .ci/run`, 100 s in all). Size is from the build report and area and wiring from `signoff run signoff/primitives.toml`.

| cell | size (um) | area (um2) | wiring (fF) |
|---|---|---|---|
| `mirror_n` | 56.64 x 6.72 | 380.6 | 16.2 |
| `mirror_p` | 128.64 x 5.76 | 741.0 | 133.3 |
| `mirror_n_short` | 5.76 x 4.80 | 27.6 | 1.2 |
| `mirror_n_fingers` | 48.00 x 6.24 | 299.5 | 21.8 |
| `mirror_n_stack` | 61.92 x 4.80 | 297.2 | 15.0 |
| `mirror_p_short` | 7.68 x 4.80 | 36.9 | 6.9 |
| `mirror_p_fingers` | 35.52 x 5.76 | 204.6 | 35.1 |
| `cascode_n` | 56.64 x 18.24 | 1033.1 | 36.8 |
| `cascode_n_pin` | 23.04 x 10.08 | 232.2 | 10.1 |
| `cascode_p` | 128.64 x 11.52 | 1481.9 | 256.1 |
| `pair_n` | 30.72 x 7.20 | 221.2 | 22.5 |
| `pair_n_fine` | 30.72 x 5.76 | 176.9 | 22.5 |
| `pair_p` | 13.44 x 7.20 | 96.8 | 22.9 |
| `quad_n` | 65.76 x 17.76 | 1167.9 | 63.8 |
| `quad_n_wide` | 26.88 x 12.00 | 322.6 | 37.4 |
| `tap_p` | 0.96 x 0.96 | 0.92 | 0 |
| `tap_p_long` | 1.44 x 2.40 | 3.46 | 0 |
| `tap_n` | 0.96 x 0.96 | 0.92 | 0.3 |
| `ring_psub`, `ring_nwell` | 4.80 x 3.84 | 18.4 | 0, 3.0 |

The same run judged the three rows on the extracted cells:

| row | limit | result | worst point |
|---|---|---|---|
| `mirror_ratio` | -1 % to 1 % | 1.8e-8 % | tt, 85 C, 1.08 V |
| `cascode_ratio` | -1 % to 1 % | 0.43 % | ff, -40 C, 1.32 V |
| `pair_offset` | -8 mV to 8 mV, mean plus and minus 3 sigma of 40 samples | -5.42 mV to 5.74 mV | tt, 27 C |

The fault `poly_spacing` (`tests/cases/faults/poly_spacing.patch`) cuts the contacted column between two fingers of the MOS unit to 200 nm, and drc fails on the patched copy, as it must.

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
