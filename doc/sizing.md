# Sizing of the similarity cell

The sizing code in `hohgrid/sizing/` holds the relation that the cell must obey, one parameter set for each variant of the sum, and the budgets that a size change moves. The parameter sets (`variant_a.toml`, `variant_b.toml`) are the only place where a device of the cell is sized. `python -m hohgrid.sizing.netlist` types them into `netlist/similarity_a.spice` and `netlist/similarity_b.spice`, the xschem schematics in `xschem/` are drawn to match, and `make check-schematic` compares the two with netgen.

## Design equations

In weak inversion the input pair splits Ib as I1 - I2 = Ib tanh(kappa Vin / 2VT), the folding devices pass IL = Ix/2 - (I1 - I2)/2 and IR = Ix/2 + (I1 - I2)/2, and the correlator with stack devices a times as wide as its diodes gives 2 a IL IR / (IL + IR). With a = 2 and m = Ib/Ix that is

    Io = Ix (1 - m^2 tanh^2(kappa (Vin - Vc) / 2VT))

clipped at zero where m tanh > 1, since a folded current cannot go negative (`hohgrid/sizing/relation.py`). The half-maximum points lie at

    Vin - Vc = +-(2VT / kappa) atanh(1 / (m sqrt 2))

so the ratio of two widths depends on the two settings alone. For m = 1.25 and m = 4 it is 3.59, in either order.

When the top sources are out of balance, IL + IR no longer splits evenly at Vin = 0. The peak then moves to where IL = IR, while the midpoint of the two half-maximum crossings moves 1/(1 - 1/(2 m^2)) times as far. That factor is 1.47 at m = 1.25, 1.70 at m = 1.1 and 1.03 at m = 4, and it multiplies the top-source and correlator terms of the centre offset (`hohgrid/sizing/budgets.py`). A 1 % imbalance at m = 1.25 gives 1.49 in `tests/test_relation.py`, where the rest is the change of IL + IR that the imbalance brings.

Kappa of the input devices is taken from the ngspice operating point as gm VT / Id of one MI1 unit (`python -m hohgrid.sizing.kappa`). The same figure comes from a second simulation, VT times the slope of ln Id against VG of one unit alone at the cell's terminal voltages. At tt, 27 C both give 0.789 for variant A.

## Sizes and where they come from

Both parameter sets start from the baseline circuit of the architecture. The first run of that baseline (`python -m hohgrid.sizing.report` at commit 85c3a31) put the peak 18 % above Ix in variant A and 36 % above in variant B at tt, 27 C, and an ngspice operating point of those netlists at m = 1.25 showed why (a one-off deck that was not kept). The Ix/2 replica MXH sank 5.42 nA instead of 5 nA, because its drain sat at V(PREF), 0.69 V, while its diode sat at 0.34 V. The quad passed 9 % more than 4 IL IR / (IL + IR), because its output is held at 0.6 V while the diodes sit at one VGS. In variant B the 2/8 sense copies carried 0.445 of their 4/8 diodes' current instead of 0.5, because a narrow device is not half of a wide one. The changes below remove those errors, and the devices not listed keep their baseline sizes.

| device | size (W/L um, units) | why |
|---|---|---|
| MIR | 2/2, 4 | a full copy of one input device, so that MBH sees the tail's VDS (design review R2) |
| MFA, MFB | 1.5/4, 1 | long to raise VSG(MF), which is the VDS of the input devices when hot (R11), and just wide enough that the top sources keep their VSD when cold |
| MXC over MXD | 2/8, 2 each | the IX diode as a stack of two diodes, whose top gives the cascode bias |
| MXHC over MXH | 2/8, 1 each | the Ix/2 replica with a cascode, so that MXH sees the VDS of MXD |
| MCO | 2/8, 2 | output cascode with its gate on IX, which holds the stacks' drains near the diode voltage at the peak |
| MC1 to MC4, M3, M4 | 4/8, 2 and 1 | a = 2, so that the peak is Ix |
| MS3, MS4 (B) | 4/16 as two 4/8 in series, 1 | half the diode current at the diode's own width |
| MXFC over MXF (B) | 1.2/8, 1 each | fixed part of the PREF sink, 0.6 of Ix/2 |
| ML over MLL (B) | 2/8 over 1.6/8, 1 each | the loop device, which steers up to 0.8 of Ix/2 more, so the sink stays between 0.6 and 1.4 times Ix/2 |
| MCC (B) | 10/10 pfet gate, 1 | compensation of the sum loop, about 0.8 pF at NS |

The headroom asserts hold in both variants, see the table below. Before the folding devices were widened from 1/4 to 1.5/4, VSD(MPA) at sf, -40 C, 1.08 V and m = 4 was 149.7 mV in variant B against at least 150.7 mV (`python -m hohgrid.sizing.report` at commit efbc996). It is now 159.4 mV against 150.4 mV, while VDS(MI1) at fs, 85 C, 1.08 V fell from 154.9 mV to 147.3 mV against 123.5 mV at m = 1.25.

The limit on the loop device answers case 2 of the second review. In an intermediate parameter set, which had every other change above but the loop device alone at PREF, the corner study (`python -m hohgrid.sizing.corners`) found variant B stuck at 93 % of its peak at Vin = +200 mV and m = 1.25 at sf, -40 C, 1.08 V, where the relation gives zero. With the limit the largest tail over all 45 points is 1.5 % of the peak.

Variant B as planned had no compensation, and the second review (case 1) estimated that its loop would oscillate. It does. `benches/study/loop_step.sh` steps Ib from 12.5 nA to 40 nA and back with Vin = 0 on the schematic. On the baseline without MCC the output swung between 3.0 nA and 69.3 nA at tt, 27 C and never settled. On the present set without MCC it still swings, between 8.5 nA and 11.9 nA at tt, 27 C and between 8.5 nA and 12.3 nA at fs, 85 C, because the limit bounds the swing but does not damp it. With MCC it stayed within 0.02 nA of its final value from 0.5 ms after each step, at tt, 27 C, at sf, -40 C and at fs, 85 C. MCC makes NS the dominant pole of the loop. A ringing that dies out within those 0.5 ms would not show in these figures, and the stability bench of the sign-off, on the extracted cell with a limit on ringing, is still to be written (`hohgrid:study:stability`).

## Budgets

The table is the output of `python -m hohgrid.sizing.report` on the committed parameter sets. The hand budgets need no simulation. The other figures are ngspice runs of the sizing netlists with the kit's combined models, at tt, 27 C and 1.2 V unless the last column says otherwise, with the bench conditions of the architecture (Ix = 10 nA, INN = 0.65 V, IOUT held at 0.6 V, the references fed from VDD).

| figure | variant A | variant B | where |
|---|---|---|---|
| supply at m = 4, hand (nA) | 125.0 | 135.0 | budget |
| centre offset at m = 1.25, mean + 3 sigma, hand (mV) | 28.4 | 28.4 | budget |
| centre offset at m = 4, mean + 3 sigma, hand (mV) | 14.6 | 14.6 | budget |
| device area at rule pitches (um2) | 899 | 1316 | budget |
| kappa of MI1, operating point | 0.789 | 0.789 | tt 27 C |
| kappa of MI1, log-slope | 0.789 | 0.789 | tt 27 C |
| V(NBH) - V(TAIL) at m = 1.25 (mV) | -0.68 | -0.65 | tt 27 C |
| supply at m = 4, simulated (nA) | 123.6 | 133.2 | tt 27 C |
| V(NBH) - V(TAIL) at m = 4 (mV) | -1.06 | -1.04 | tt 27 C |
| peak / Ix at m = 1.25 | 1.053 | 1.012 | tt 27 C |
| half-maximum width at m = 1.25 (mV) | 82.5 | 78.6 | tt 27 C |
| Io at Vin = -200 mV, +200 mV over the peak at m = 1.25 (%) | 0.1, 0.1 | 0.1, 0.1 | tt 27 C |
| peak / Ix at m = 2 | 1.052 | 1.012 | tt 27 C |
| half-maximum width at m = 2 (mV) | 49.5 | 47.6 | tt 27 C |
| Io at Vin = -200 mV, +200 mV over the peak at m = 2 (%) | 0.1, 0.1 | 0.1, 0.1 | tt 27 C |
| peak change, m = 2 against 1.25 (%) | -0.19 | -0.01 | tt 27 C |
| peak / Ix at m = 4 | 1.045 | 1.012 | tt 27 C |
| half-maximum width at m = 4 (mV) | 25.5 | 24.7 | tt 27 C |
| Io at Vin = -200 mV, +200 mV over the peak at m = 4 (%) | 0.1, 0.1 | 0.1, 0.1 | tt 27 C |
| peak change, m = 4 against 1.25 (%) | -0.76 | -0.03 | tt 27 C |
| width ratio, m = 1.25 over 4 | 3.23 | 3.18 | tt 27 C (ideal 3.59) |
| VDS(MI1) at m = 1.25 (mV) | 146.7 (at least 123.5) | 147.3 (at least 123.5) | fs 85 C 1.08 V |
| VSD(MPA) at m = 1.25 (mV) | 140.7 (at least 119.6) | 138.4 (at least 120.5) | sf -40 C 1.08 V |
| VDS(MI1) at m = 4 (mV) | 157.4 (at least 123.5) | 157.4 (at least 123.5) | fs 85 C 1.08 V |
| VSD(MPA) at m = 4 (mV) | 166.3 (at least 148.7) | 159.4 (at least 150.4) | sf -40 C 1.08 V |

The headroom figures follow the architecture. VDS(MI1) is read on a sweep where IL has fallen to 0.15 Ix, and the limit is 4 VT at 85 C. VSD(MPA) is read at Vin = 0, and the limit is VDsat of MPA from the model plus 2 VT at -40 C. The supply at m = 4 of variant A lies 0.3 % from the hand budget, which `tests/test_sizing_sim.py` holds within 5 %. The device area counts every unit at (L + 0.28) um by (W + 0.78) um, and dummies, guard rings, taps and routing come on top of it.

## Corners

`python -m hohgrid.sizing.corners --variant B --workers 3` runs the Vin sweep of both netlists at the three settings over the 45 crossings of process, temperature (-40 C, 27 C, 85 C) and supply (1.08 V, 1.2 V, 1.32 V), on the schematic and without mismatch. It is a study outside CI, not the dc bench of the sign-off.

| figure over the 45 points | variant A | variant B | row |
|---|---|---|---|
| peak / Ix | 0.816 to 1.123 | 0.985 to 1.031 | 0.9 to 1.1 |
| width ratio | 3.174 to 3.339 | 3.035 to 3.200 | at least 3 |
| peak change (%) | -12.40 to 1.48 | -0.44 to 0.03 | -5 to 5 |
| largest tail over the peak (%) | 1.4 | 1.5 | none yet |

Variant B meets the three rows at every point on the schematic. Its smallest width ratio, 3.04 at sf, -40 C, 1.08 V, leaves about 1 % of margin. Variant A misses two of them. Its peak falls to 0.816 of Ix at sf, -40 C, 1.08 V and m = 4 and rises to 1.123 at fs, 85 C, 1.32 V, and its peak change reaches -12.4 % at sf, -40 C, 1.08 V and -5.7 % and -5.3 % at ss, -40 C and at sf, 27 C, both at 1.08 V. The architecture puts this down to the gain error of the PMOS mirror, which variant A carries weighted by Ib, and we have not yet separated the terms. On this evidence variant B is the one to carry on, and the Monte Carlo spread of the peak, which the architecture makes the deciding figure, is still to be run.

## Budgets that do not close

- The hand budget of the centre offset at m = 1.25 is 28.4 mV (mean + 3 sigma) for both variants, against 15 mV in the `offset_wide` row. The top sources dominate it with 9.1 mV of sigma, from 10.9 mV um over the 20 um2 of each 1/20 pfet, times 1 + 1/m and the midpoint factor 1.47. Simulation disagrees with it. 40 mismatch samples at tt on the schematic (`signoff sim benches/study/centre_mc/centre.toml mc_b --corner tt --schematic`, and `mc_a` for variant A) give a sigma of 3.87 mV and a mean + 3 sigma range of -11.8 mV to 11.4 mV for variant B, and 3.32 mV and -10.4 mV to 9.5 mV for variant A, which agrees with the planning runs of the architecture. Either the kit's mismatch of the long pfets does not scale as 1/sqrt(WL) or the budget's top-source term is too large, and these runs do not separate the terms. The hand budget overstates the total by about a factor of 2.4. At m = 4 the runs give -7.6 mV to 8.1 mV (B) and -5.9 mV to 6.1 mV (A). Both are inside 15 mV on the schematic, but variant B keeps only 3.2 mV of margin at m = 1.25, and the signed-off mc bench on the extracted cell is not built yet.
- The width ratio of variant B falls to 3.04 at sf, -40 C, 1.08 V against at least 3, so extraction and mismatch may push it under. `benches/study/width_ratio.py` splits the loss. At sf, -40 C, 1.08 V the cell gives 3.03 on a 1 mV sweep, an ideal correlator fed with the cell's own IL and IR gives 3.04, and an ideal fold of the cell's own pair currents gives 3.23. At tt, 27 C, 1.2 V the three are 3.18, 3.19 and 3.28. So the input pair itself loses most of the ratio against the ideal 3.59, the fold loses the rest, most of all when cold, and the correlator loses almost nothing. The architecture's fallback, if extraction takes the ratio under 3, is a widest setting of m = 1.1.
- Supply at m = 4 is 123.6 nA (A) and 133.2 nA (B) at tt against 150 nA, and the hand budgets are 125 nA and 135 nA. The other corners are not run yet.
- Device area is 899 um2 (A) and 1316 um2 (B) at rule pitches. With the architecture's 650 um2 for guard rings, taps and routing, variant B comes to about 1970 um2 against 2500 um2, before the dummies of each primitive.
