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

## Starting sizes

Both parameter sets start from the baseline circuit of the architecture. The choices that differ from a plain reading of it are below.

| device | size (W/L um, units) | why |
|---|---|---|
| MIR | 2/2, 4 | a full copy of one input device, so that MBH sees the tail's VDS (design review R2) |
| MFA, MFB | 1/4, 1 | long and narrow to raise VSG(MF), which is the VDS of the input devices when hot (R11) |
| MPD, MPA, MPB | 1/20, 1 | the baseline length, not yet widened, because the cold headroom of variant A still holds |
| M3, M4 and MC1 to MC4 | 4/8, 1 and 2 | a = 2, so that the peak is Ix |
| MS3, MS4 (B) | 2/8, 1 | half-width copies of M3 and M4 |
| MCC (B) | 10/10 pfet gate, 1 | compensation of the sum loop, about 0.8 pF at NS |

Variant B as planned had no compensation, and the second review of the plan (case 1) estimated that its loop would oscillate. It does. We ran `benches/study/loop_step.sh`, which steps Ib from 12.5 nA to 40 nA and back with Vin = 0, on the schematic at tt, 27 C. Without MCC the output swung between 3.0 nA and 69.3 nA and never settled. With MCC the output stayed within 0.02 nA of its final value from 0.5 ms after each step, and so it did with the same script at tt, ss, ff, sf and fs, at -40 C and 85 C. A ringing that dies out within those 0.5 ms would not show in these figures. MCC makes NS the dominant pole of the loop. The stability bench of the sign-off, on the extracted cell, with a limit on ringing, is still to be written (`hohgrid:study:stability`).

## Budgets

The table is the output of `python -m hohgrid.sizing.report` on the committed parameter sets. The hand budgets need no simulation. The other figures are ngspice runs of the sizing netlists with the kit's combined models, at tt, 27 C and 1.2 V unless the last column says otherwise, with the bench conditions of the architecture (Ix = 10 nA, INN = 0.65 V, IOUT held at 0.6 V, the references fed from VDD).

| figure | variant A | variant B | where |
|---|---|---|---|
| supply at m = 4, hand (nA) | 125.0 | 135.0 | budget |
| centre offset at m = 1.25, mean + 3 sigma, hand (mV) | 28.4 | 28.4 | budget |
| centre offset at m = 4, mean + 3 sigma, hand (mV) | 14.6 | 14.6 | budget |
| device area at rule pitches (um2) | 780 | 1032 | budget |
| kappa of MI1, operating point | 0.789 | 0.789 | tt 27 C |
| kappa of MI1, log-slope | 0.789 | 0.789 | tt 27 C |
| V(NBH) - V(TAIL) at m = 1.25 (mV) | -0.81 | -0.91 | tt 27 C |
| supply at m = 4, simulated (nA) | 124.7 | 138.5 | tt 27 C |
| V(NBH) - V(TAIL) at m = 4 (mV) | -1.18 | -1.27 | tt 27 C |
| peak / Ix at m = 1.25 | 1.177 | 1.356 | tt 27 C |
| half-maximum width at m = 1.25 (mV) | 91.1 | 112.3 | tt 27 C |
| Io at Vin = -200 mV, +200 mV over the peak at m = 1.25 (%) | 0.1, 0.1 | 4.3, 0.1 | tt 27 C |
| peak / Ix at m = 2 | 1.169 | 1.356 | tt 27 C |
| half-maximum width at m = 2 (mV) | 53.5 | 63.3 | tt 27 C |
| Io at Vin = -200 mV, +200 mV over the peak at m = 2 (%) | 0.1, 0.1 | 0.1, 0.1 | tt 27 C |
| peak change, m = 2 against 1.25 (%) | -0.65 | -0.01 | tt 27 C |
| peak / Ix at m = 4 | 1.152 | 1.356 | tt 27 C |
| half-maximum width at m = 4 (mV) | 27.2 | 32.0 | tt 27 C |
| Io at Vin = -200 mV, +200 mV over the peak at m = 4 (%) | 0.1, 0.1 | 0.1, 0.1 | tt 27 C |
| peak change, m = 4 against 1.25 (%) | -2.16 | -0.02 | tt 27 C |
| width ratio, m = 1.25 over 4 | 3.35 | 3.51 | tt 27 C (ideal 3.59) |
| VDS(MI1) at m = 1.25 (mV, at least 123.5) | 153.1 | 150.4 | fs 85 C 1.08 V |
| VSD(MPA) at m = 1.25 (mV, at least 119.7) | 131.4 | 123.0, fails | sf -40 C 1.08 V |
| VDS(MI1) at m = 4 (mV, at least 123.5) | 164.7 | 164.2 | fs 85 C 1.08 V |
| VSD(MPA) at m = 4 (mV, at least 148.7) | 157.6 | 143.8, fails | sf -40 C 1.08 V |

The headroom figures follow the architecture. VDS(MI1) is read on a sweep where IL has fallen to 0.15 Ix, and the limit is 4 VT at 85 C. VSD(MPA) is read at Vin = 0, and the limit is VDsat of MPA from the model plus 2 VT at -40 C. The supply at m = 4 of variant A lies 0.3 % from the hand budget, which `tests/test_sizing_sim.py` holds within 5 %. The device area counts every unit at (L + 0.28) um by (W + 0.78) um, and dummies, guard rings, taps and routing come on top of it.

## Budgets that do not close

- The hand budget of the centre offset at m = 1.25 is 28.4 mV (mean + 3 sigma) for both variants, against 15 mV in the `offset_wide` row. The top sources dominate it with 9.1 mV of sigma, from 10.9 mV um over the 20 um2 of each 1/20 pfet, times 1 + 1/m and the midpoint factor 1.47. The planning runs of the architecture gave 12.4 mV for the same sizes, so either the kit's mismatch of long pfets does not scale as 1/sqrt(WL) or the budget is pessimistic. The mc bench has to decide, and until then the top sources are the first place to spend area. At m = 4 the budget gives 14.6 mV, just inside the limit. The budget does not yet count the loop devices of variant B.
- The peak sits 15 % to 18 % above Ix in variant A and 36 % above in variant B at tt, against the 10 % of the `peak_error` row. In variant B the sense copies carry 0.445 of the diode current instead of 0.5, because a 2 um device is not half of a 4 um one, and MXH sees V(PX) instead of the VGS of its diode. In variant A the Ix/2 replica MXH sees V(PREF). In both, the quad adds about 9 %, because its output sits at 0.6 V while the diodes sit at one VGS (see the quad testbench in Primitives).
- Variant B leaves 4.3 % of its peak at Vin = -200 mV at m = 1.25, where the relation gives zero, while variant A leaves 0.1 %. This is case 2 of the second review: the loop raises the top sources when one folded current is clamped.
- VSD(MPA) at sf, -40 C, 1.08 V is short by 0.1 mV at m = 1.25 and by 8.7 mV at m = 4 in variant B, whose PREF sits lower because the loop device carries more than Ix/2. Variant A holds with 11.7 mV and 8.9 mV to spare.
- Variant B needs 138.5 nA at m = 4, 3.5 nA over its hand budget because the loop raises the top sources, but inside the 150 nA of the `supply` row.
