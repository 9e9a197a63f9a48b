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

## Test instances

The test instances are listed in `hohgrid/instances.py`. Every one passes the kit's KLayout deck and Magic's full rules. The two mirrors pass LVS, and the taps and rings stand on `make check-nets` until sign-off's LVS accepts a cell without a device. The figures below come from the CI run of `signoff run signoff/primitives.toml` on 2 cores.

| cell | size (um) | area (um2) | wiring (fF) |
|---|---|---|---|
| `mirror_n` | 56.64 x 6.72 | 380.6 | 16.2 |
| `mirror_p` | 128.64 x 5.76 | 741.0 | 134.0 |
| `tap_p` | 0.96 x 0.96 | 0.92 | 0 |
| `tap_n` | 1.44 x 0.96 | 1.38 | 0.32 |
| `ring_psub`, `ring_nwell` | 4.80 x 3.84 | 18.4 | 0, 3.0 |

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
