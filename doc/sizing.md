# Sizing of the similarity cell

The sizing code in `hohgrid/sizing/` holds the relation that the cell must obey, one parameter set for each variant of the sum, and the budgets that a size change moves. The parameter sets (`variant_a.toml`, `variant_b.toml`) are the only place where a device of the cell is sized. `python -m hohgrid.sizing.netlist` types them into `netlist/similarity_a.spice` and `netlist/similarity_b.spice`. The netlist of the cell itself is written by the cell generator (`python -m hohgrid.cells.similarity`) from `variant_b.toml` together with the layout, so it holds the layout's device names and dummies, and `make views` copies it to `netlist/similarity.spice`. The xschem schematics in `xschem/` are drawn to match, and `make check-schematic` compares each with its netlist in netgen, leaving the layout's dummies out.

## Design equations

In weak inversion the input pair splits Ib as I1 - I2 = Ib tanh(kappa Vin / 2VT), the folding devices pass IL = Ix/2 - (I1 - I2)/2 and IR = Ix/2 + (I1 - I2)/2, and the correlator with stack devices a times as wide as its diodes gives 2 a IL IR / (IL + IR). With a = 2 and m = Ib/Ix that is

    Io = Ix (1 - m^2 tanh^2(kappa (Vin - Vc) / 2VT))

clipped at zero where m tanh > 1, since a folded current cannot go negative (`hohgrid/sizing/relation.py`). The half-maximum points lie at

    Vin - Vc = +-(2VT / kappa) atanh(1 / (m sqrt 2))

so the ratio of two widths depends on the two settings alone. For m = 1.25 and m = 4 it is 3.59, in either order.

When the top sources are out of balance, IL + IR no longer splits evenly at Vin = 0. The peak then moves to where IL = IR, while the midpoint of the two half-maximum crossings moves 1/(1 - 1/(2 m^2)) times as far. That factor is 1.47 at m = 1.25, 1.70 at m = 1.1 and 1.03 at m = 4, and it multiplies the top-source and correlator terms of the centre offset (`hohgrid/sizing/budgets.py`). A 1 % imbalance at m = 1.25 gives 1.49 in `tests/test_relation.py`, where the rest is the change of IL + IR that the imbalance brings.

Kappa of the input devices is taken from the ngspice operating point as gm VT / Id of one MI1 unit (`python -m hohgrid.sizing.kappa`). The same figure comes from a second simulation, VT times the slope of ln Id against VG of one unit alone at the cell's terminal voltages. At tt, 27 C both give 0.761 for the present 2/4 units (`python -m hohgrid.sizing.report`), and gave 0.789 for the earlier 2/2 units.

## Sizes and where they come from

Both parameter sets start from the baseline circuit of the architecture. The first run of that baseline (`python -m hohgrid.sizing.report` at commit 85c3a31) put the peak 18 % above Ix in variant A and 36 % above in variant B at tt, 27 C, and an ngspice operating point of those netlists at m = 1.25 showed why (a one-off deck that was not kept). The Ix/2 replica MXH sank 5.42 nA instead of 5 nA, because its drain sat at V(PREF), 0.69 V, while its diode sat at 0.34 V. The quad passed 9 % more than 4 IL IR / (IL + IR), because its output is held at 0.6 V while the diodes sit at one VGS. In variant B the 2/8 sense copies carried 0.445 of their 4/8 diodes' current instead of 0.5, because a narrow device is not half of a wide one. The changes below remove those errors, and the devices not listed keep their baseline sizes.

| device | size (W/L um, units) | why |
|---|---|---|
| MI1, MI2 | 2/4, 4 each | twice the baseline length, which cuts the pair's share of the centre offset by the square root of 2, and gained about 0.01 of width ratio at sf, -40 C, 1.08 V in an intermediate set (run not kept) |
| MIR | 2/4, 4 | a full copy of one input device, so that MBH sees the tail's VDS (design review R2) |
| MPD, MPA, MPB | 2/20, 1 | twice the baseline width, for less mismatch in the top sources, and about 0.03 more width ratio at sf, -40 C, 1.08 V in an intermediate set (run not kept) |
| MFA, MFB | 1.5/4, 1 | long to raise VSG(MF), which is the VDS of the input devices when hot (R11), and just wide enough that the top sources keep their VSD when cold |
| MXC over MXD | 2/8, 2 each | the IX diode as a stack of two diodes, whose top gives the cascode bias |
| MXHC over MXH | 2/8, 1 each | the Ix/2 replica with a cascode, so that MXH sees the VDS of MXD |
| MCO | 2/8, 2 | output cascode with its gate on IX, which holds the stacks' drains near the diode voltage at the peak |
| MC1 to MC4, M3, M4 | 4/8, 2 and 1 | a = 2, so that the peak is Ix |
| MPX, MPS (B) | 2/20, 1 | the PMOS mirror of Ix/2 into NS, as wide as the top sources because its mismatch goes straight to the peak |
| MS3, MS4 (B) | 4/16 as two 4/8 in series, 1 | half the diode current at the diode's own width |
| ML (B) | 2/8, 1 | the loop device, which carries the whole Ix/2 part of the PREF sink |
| MLX, MLB (B) | 2.2/8 on NXD and 0.5/8 on IB, 1 each | the limit under ML, 0.55 Ix + Ib/8 (section The held sum and its loop range) |
| CC (B) | cap_mim_m3_2, 23 x 23 um | compensation of the sum loop between NS and NC, 1.07 pF typical and 0.95 pF at the kit's low capacitor corner, drawn over the transistor rows |
| MRZ (B) | 1/9 pfet, 1 | NC to VDD in triode with its gate on PX, the zero in series with CC (Similarity cell, section Loop stability) |
| MBC (B) | 2/2, 1 | a diode stacked on MBD, so that IB sits above NB |
| MR (B) | 1/4, 1 | between NB and the gates of MT (node MTG) with its gate on IB, in triode, the tail's delay (Similarity cell, section Loop stability) |

The headroom asserts hold in both variants, see the table under Budgets. Before the folding devices were widened from 1/4 to 1.5/4, VSD(MPA) at sf, -40 C, 1.08 V and m = 4 was 149.7 mV in variant B against at least 150.7 mV (`python -m hohgrid.sizing.report` at commit efbc996). With the present sizes it is 166.6 mV against at least 119.8 mV, and the smallest margin of all is VDS(MI1) at fs, 85 C, 1.08 V and m = 1.25, 149.8 mV against at least 123.5 mV.

## The held sum and its loop range

In variant B the sum IL + IR is held by a loop. The sense copies MS3 and MS4 sink (IL + IR)/2 from NS, MPS sources Ix/2 into it, and NS drives the loop device ML, which carries the Ix/2 part of the PREF sink beside MBH. The loop settles where IL + IR = Ix. Mismatch in the Ib/2 replica and in the top-source mirror moves the sink current that the loop must supply, and since those errors are weighted by Ib, the current ML must carry spreads about twice as wide at m = 4 as at m = 1.25.

ML sits on a limit, MLX (2.2/8 on NXD, 0.55 Ix) and MLB (0.5/8 on IB, Ib/8) in parallel, so ML can carry from zero up to 0.55 Ix + Ib/8, which the device ratios put at 7.06 nA at m = 1.25 (5.5 nA + 1.56 nA) and 10.5 nA at m = 4 (5.5 nA + 5 nA). The limit follows Ib because the mismatch it must absorb does. The netlist of the cell carries the layout's device names and dummies, so both studies read variant B under the cell name from `build/variants/b/similarity.spice`, and `make variants` must run first. The budget comes from two runs on the schematic at tt, 27 C, 1.2 V:

| figure | m = 1.25 | m = 4 | run |
|---|---|---|---|
| I(ML), mean over 140 samples (nA) | 4.86 | 4.88 | `signoff sim benches/study/loop_range/loop.toml loop --schematic --samples 140` |
| I(ML), sigma (nA) | 0.50 | 1.01 | same |
| I(ML), smallest and largest sample (nA) | 3.81 and 6.12 | 2.43 and 7.10 | same |
| capacity of the limit (nA) | 7.28 | 9.84 | `benches/study/loop_range/limit.sh`, sense copies taken out so that ML turns fully on |
| limit above the mean, in sigma | 4.8 | 4.9 | |
| zero below the mean, in sigma | 9.7 | 4.8 | |

Without mismatch, the mirror-ratio study (section Mirror ratios) reads I(ML) at the same point with its own deck as 4.81 nA at m = 1.25 and 4.86 nA at m = 4, beside the means above. Over the five process corners at 27 C and 1.2 V the capacity lies between 6.95 nA and 7.60 nA at m = 1.25 and between 9.01 nA and 10.74 nA at m = 4 (same `limit.sh` run). At m = 4 the capacity comes out 6 % under the figure from the device ratios, most likely because MLB, at 0.5 um, carries less than a quarter of a 2 um device. MLB was not run on its own. The voltage at the limit node, V(NLL), stays between 21 mV and 68 mV over the 140 samples, so the limit devices stay in triode and no sample reaches the limit.

The limit cannot simply be made larger. It also bounds what the loop does when a top source runs out of headroom. With INN high and INP 200 mV above it, the tail follows INP, the drain of MPB rises with it, and MPB enters triode, so IL + IR falls and the loop pushes the sink up. A sink well past Ib/2 + Ix/2 then drives the other top source past the tail current and lifts Io far from the centre. We went through four intermediate parameter sets on the way (their runs were not kept). A fixed sink of 0.6 of Ix/2 with ML steering up to 0.8 of Ix/2 more was the set of design review T2, and clipped on about 10 % of the samples. Without the fixed sink and with the limit at 0.7 Ix + Ib/8, no sample clipped, but at INN = 0.66 V the tail at Vin = +200 mV rose to 12.5 % of the peak at sf, -40 C, 1.08 V. With the limit at Ib/2 the tails were clean, but the loop was starved at m = 1.25 and the width ratio fell to 2.98 at sf, -40 C, 1.08 V. The limit of 0.55 Ix + Ib/8 lies between the two, and the dc bench holds both the tails and the width ratio with it (section Choice of the sum).

The loop keeps its compensation, then MCC, a pfet MOS capacitor, and now the MIM capacitor CC. `benches/study/loop_step.sh netlist/similarity_b.spice P T` steps Ib from 12.5 nA to 40 nA and back with Vin = 0 at 1.2 V. On the set of that time Io stayed within 0.01 nA of its final value from 0.5 ms after each step at tt, 27 C and at ss, sf, fs and ff at -40 C and at 85 C, with final values between 9.97 nA (ss, -40 C) and 10.43 nA (fs, 85 C). Without MCC the earlier set swung between 8.5 nA and 11.9 nA at tt, 27 C and never settled. That run was made with MCC as five 2/10 units straight to VDD, and a ringing that dies out within 0.5 ms would not show in it. The stability testbench on the extracted cell, the zero device MRZ that came with it, the MIM capacitor that replaced MCC and the tail's delay MR are described in Similarity cell, section Loop stability.

## Peak spread by device group

`benches/study/sensitivity.py` puts a gate offset of one sigma on one device at a time, sigma being the kit's mismatch of that device size at its own current, and runs the cell at tt, 27 C, 1.2 V. The table gives the root-sum-square of each group (`.venv/bin/python benches/study/sensitivity.py netlist/similarity_b.spice similarity_b`, and `netlist/similarity_a.spice similarity_a`), beside the sigma of 40 mismatch samples (seeds 1 to 40) that the same script runs.

| group | devices | B: peak at m = 4 (% of Ix) | B: peak change (%) | B: centre at m = 1.25 (mV) | A: peak at m = 4 (% of Ix) | A: peak change (%) |
|---|---|---|---|---|---|---|
| Ix part | MXH, MXHC, MPX, MPS (B), MXH, MXHC (A) | 5.40 | 0.04 | 0.04 | 3.76 | 0.01 |
| IX diode | MXD, MXC | 2.55 | 0.00 | 0.02 | 2.67 | 0.01 |
| sense copies | MS3, MS4 | 1.44 | 0.01 | 0.71 | | |
| correlator | MC1 to MC4, M3, M4 | 1.03 | 0.02 | 1.44 | 2.35 | 0.00 |
| top-source mirror | MPD, MPA, MPB | 0.16 | 0.02 | 3.00 | 13.69 | 6.03 |
| Ib/2 replica | MBH, MIR, MT, MBD | 0.20 | 0.09 | 0.03 | 16.59 | 10.40 |
| input pair | MI1, MI2 | 0.00 | 0.00 | 1.51 | 0.10 | 0.06 |
| all, root-sum-square | | 6.24 | 0.10 | 3.73 | 22.12 | 12.02 |
| 40 mismatch samples, sigma | | 6.58 | 0.10 | 3.19 | 21.26 | 10.18 |

The sum of single offsets accounts for the Monte Carlo spread within 5 % for the peak, so the groups are a fair split. The loop does what it was built for. In variant A the Ib/2 replica and the top-source mirror, weighted by Ib, make a peak sigma of 22 % of Ix at m = 4 and a peak change sigma of 12 %. In variant B both groups fall below 0.2 %, and the peak change sigma is 0.10 %.

What is left in variant B is the reference of the loop itself. The loop holds IL + IR at twice the current of MPS, so every error in the chain MXD, MXH, MPX, MPS and in the sense copies goes straight to the peak at every m. The single largest terms are MXH (3.58 % per sigma), MPS and MPX (2.86 % and 2.85 %) and MXD (2.55 %). The stretch row `peak_error_mc` wants the mean plus and minus three sigma within 10 %, which with a mean of 2 % asks for a sigma of about 2.7 % of Ix. That is 2.3 times less than now, so the chain would need about 5 times the gate area of MXH, MPX, MPS, MXD and the sense copies. Those devices take 340 um2 at rule pitches today, so the change would add about 1400 um2 of devices, while the drawn cell already takes 2455 um2 of the 2500 um2 that the area row allows (section Area). The row stays missed, and a shorter reference chain is the better place to look (`hohgrid:stretch:mismatch_peak`). The centre at m = 1.25 is set by the top-source mirror (3.0 mV), the input pair (1.5 mV) and the correlator (1.4 mV).

## Choice of the sum

Both variants ran the cell's own benches on their schematics. `make variants` writes each parameter set under the cell name into `build/variants/`, and the study configuration `benches/study/variants/variants.toml` runs `benches/dc.sp` and `benches/mc.sp` on it with the locked rows and the tail row:

    signoff sim benches/study/variants/variants.toml dc --schematic -D variant=b
    signoff sim benches/study/variants/variants.toml mc --schematic -D variant=b
    signoff sim benches/study/variants/variants.toml mc --schematic --samples 140 -D variant=b
    .venv/bin/python benches/study/mc_score.py build/signoff/variants-b.sim.mc/spec --first 41 --last 140

and the same with `variant=a`. The dc bench runs all 45 points with INN at 0.65 V and at both ends of its range, 0.46 V and 0.70 V. Each mismatch sample k runs with seed k, so samples 1 to 40 are the fixed set of the sign-off and samples 41 to 140 of the longer run are 100 samples on other seeds, which we use as the score. `mc_score.py` takes sigma over n - 1, which reproduces the sign-off's figures for samples 1 to 40 to the printed digits.

| row | limit | A, dc at 45 points | B, dc at 45 points |
|---|---|---|---|
| peak_error (%) | -10 to 10 | -28.2 (sf, -40 C, 1.08 V) to 19.1, misses at 81 of 405 values | -1.59 to 5.03 (fs, 85 C, 1.32 V) |
| width_ratio | at least 3 | 2.959 (fs, -40 C, 1.32 V, INN 0.46 V) to 3.365, misses at 2 of 135 | 3.0035 (sf, -40 C, 1.08 V, INN 0.70 V) to 3.236 |
| peak_change (%) | -5 to 5 | -16.76 (sf, -40 C, 1.08 V) to 3.77, misses at 10 of 270 | 0.08 to 0.37 (sf, -40 C, 1.08 V) |
| supply (nA) | at most 150 | 113.8 to 126.6 (ff, 85 C, 1.32 V) | 124.5 to 135.5 (sf, 85 C, 1.08 V) |
| tail (%) | at most 2 | 0.08 to 4.07 (fs, -40 C, 1.32 V, INN 0.46 V), misses at 2 | 0.09 to 1.72 (fs, 85 C, 1.08 V) |
| compliance, stretch (%) | -10 to 10 | -20.3 (sf, -40 C, 1.08 V) to 17.5, misses at 32 of 180 | -2.28 to 5.08 (fs, 85 C, 1.32 V) |

| row, mean plus and minus 3 sigma | limit | A, samples 1 to 40 | A, samples 41 to 140 | B, samples 1 to 40 | B, samples 41 to 140 |
|---|---|---|---|---|---|
| offset_wide (mV) | -15 to 15 | -9.05 to 7.86 | -11.58 to 11.25 | -9.79 to 9.32 | -11.45 to 10.31 |
| offset_narrow (mV) | -15 to 15 | -4.62 to 4.69 | -5.89 to 6.43 | -5.88 to 6.18 | -5.91 to 5.54 |
| peak_error_mc, stretch (%) | -10 to 10 | -57.1 to 70.4 | -62.0 to 76.2 | -17.8 to 21.7 | -15.1 to 21.9 |
| peak_change_mc, stretch (%) | -5 to 5 | -30.4 to 30.7 | -38.2 to 36.6 | -0.04 to 0.57 | -0.09 to 0.67 |
| width_ratio_mc, stretch (mean - 3 sigma) | at least 3 | 2.53 | 2.31 | 3.005 | 3.012 |
| sigma of the peak at m = 4 (% of Ix) | | 21.3 | 23.0 | 6.6 | 6.2 |
| V(NS), smallest and largest (V) | | | | 0.329 to 0.423 | 0.317 to 0.423 |

The architecture chooses by every binding row met, then by the smaller Monte Carlo spread of the peak. Variant B meets every binding row and the tail row on the schematic, and its peak sigma is 6.2 % of Ix over the 100 scoring samples against 23.0 % for variant A. Variant A misses peak_error and peak_change at the cold, low-supply corners, where the gain error of its PMOS mirror is weighted by Ib (section Mirror ratios gives the terms), and at INN 0.46 V it also misses width_ratio and the tail row. So the cell `similarity` is variant B. `python -m hohgrid.cells.similarity` draws it from `variant_b.toml` and writes its LVS netlist with the layout's dummies, which becomes `netlist/similarity.spice`. `xschem/similarity.sch` draws the same circuit without the dummies, and `make check-schematic` ties the two together. Variant A stays as the studied alternative.

Variant B misses one stretch row, `peak_error_mc`, by about 2 sigma (section Peak spread by device group). Its width ratio keeps only 0.1 % of margin at sf, -40 C, 1.08 V with INN at 0.70 V, and 3.04 at INN 0.65 V.

## INN range

INN sets the centre, and the port table of the cell gives a range of 0.46 V to 0.70 V. The range comes from `benches/study/inn_range.sh LOW HIGH b 1.08`, which runs the dc bench with other INN ends at the 15 points of 1.08 V, where both ends are tightest:

| ends (V) | result at 1.08 V |
|---|---|
| 0.40 and 0.72 | misses: at 0.40 V the width ratio falls to 2.49 and the tail rises to 35.6 % at ss, -40 C, and at fs, -40 C the wide curve never falls to half on the left; at 0.72 V the width ratio is 2.984 at sf, -40 C |
| 0.45 and 0.71 | misses at 0.45 V: width ratio 2.971 at fs, -40 C; 0.71 V holds with 3.0001 at sf, -40 C |
| 0.46 and 0.70 | every row holds; the smallest width ratio at 0.46 V is 3.051 at fs, -40 C |
| 0.47 and 0.71, 0.48 and 0.71 | every row holds |

At the bottom the tail device leaves saturation when INP is 200 mV below INN. The width ratio at fs, -40 C then falls quickly, 3.103, 3.051 and 2.971 at 0.47 V, 0.46 V and 0.45 V. At the top the top sources run out of headroom when INP is 200 mV above INN. We take 0.70 V and not 0.71 V as the top end, because 3.0001 lies inside the resolution of the width measurement. The committed dc bench then ran both ends at all 45 points (table above).

## Budgets

The table is the output of `python -m hohgrid.sizing.report` on the present parameter sets, and its two area rows are from the same command with `--area`, which skips the simulations. The hand budgets need no simulation. The other figures are ngspice runs of the sizing netlists with the kit's combined models, at tt, 27 C and 1.2 V unless the last column says otherwise, with the bench conditions of the architecture (Ix = 10 nA, INN = 0.65 V, IOUT held at 0.6 V, the references fed from VDD).

| figure | variant A | variant B | where |
|---|---|---|---|
| supply at m = 4, hand (nA) | 125.0 | 135.0 | budget |
| centre offset at m = 1.25, mean + 3 sigma, hand (mV) | 20.4 | 20.4 | budget |
| centre offset at m = 4, mean + 3 sigma, hand (mV) | 10.4 | 10.4 | budget |
| device area at rule pitches (um2) | 1026 | 1386 | budget |
| drawn area of the cell (um2) | no layout | 2455 (69.12 x 35.52 um) | layout |
| kappa of MI1, operating point | 0.761 | 0.761 | tt 27 C |
| kappa of MI1, log-slope | 0.761 | 0.761 | tt 27 C |
| V(NBH) - V(TAIL) at m = 1.25 (mV) | -0.24 | -0.22 | tt 27 C |
| supply at m = 4, simulated (nA) | 123.5 | 133.2 | tt 27 C |
| V(NBH) - V(TAIL) at m = 4 (mV) | -0.44 | -0.43 | tt 27 C |
| peak / Ix at m = 1.25 | 1.055 | 1.015 | tt 27 C |
| half-maximum width at m = 1.25 (mV) | 85.5 | 81.6 | tt 27 C |
| Io at Vin = -200 mV, +200 mV over the peak at m = 1.25 (%) | 0.1, 0.1 | 0.1, 0.1 | tt 27 C |
| peak / Ix at m = 2 | 1.053 | 1.016 | tt 27 C |
| half-maximum width at m = 2 (mV) | 51.4 | 49.4 | tt 27 C |
| Io at Vin = -200 mV, +200 mV over the peak at m = 2 (%) | 0.1, 0.1 | 0.1, 0.1 | tt 27 C |
| peak change, m = 2 against 1.25 (%) | -0.18 | 0.10 | tt 27 C |
| peak / Ix at m = 4 | 1.046 | 1.018 | tt 27 C |
| half-maximum width at m = 4 (mV) | 26.5 | 25.7 | tt 27 C |
| Io at Vin = -200 mV, +200 mV over the peak at m = 4 (%) | 0.1, 0.1 | 0.1, 0.1 | tt 27 C |
| peak change, m = 4 against 1.25 (%) | -0.76 | 0.24 | tt 27 C |
| width ratio, m = 1.25 over 4 | 3.23 | 3.18 | tt 27 C (ideal 3.59) |
| VDS(MI1) at m = 1.25 (mV) | 149.0 (at least 123.5) | 149.8 (at least 123.5) | fs 85 C 1.08 V |
| VSD(MPA) at m = 1.25 (mV) | 148.1 (at least 98.8) | 145.1 (at least 99.5) | sf -40 C 1.08 V |
| VDS(MI1) at m = 4 (mV) | 159.8 (at least 123.5) | 160.0 (at least 123.5) | fs 85 C 1.08 V |
| VSD(MPA) at m = 4 (mV) | 174.3 (at least 118.5) | 166.6 (at least 119.8) | sf -40 C 1.08 V |

The headroom figures follow the architecture. VDS(MI1) is read on a sweep where IL has fallen to 0.15 Ix, and the limit is 4 VT at 85 C. VSD(MPA) is read at Vin = 0, and the limit is VDsat of MPA from the model plus 2 VT at -40 C. The supply at m = 4 of variant A lies 1.2 % from the hand budget, which `tests/test_sizing_sim.py` holds within 5 %.

The sizing report and the dc bench are two simulations of the same point with their own decks and sweeps. At tt, 27 C, 1.2 V the dc bench of the final run of variant B (section Choice of the sum) prints a peak error of 1.51 % at m = 1.25, a width ratio of 3.171, a peak change of 0.237 % at m = 4 and a supply of 133.25 nA, against 1.5 %, 3.18, 0.24 % and 133.2 nA above.

### Area

The cell is drawn by `python -m hohgrid.cells.similarity`, and only variant B is drawn, so variant A has no drawn area. The drawn area is the boundary of that cell, guard rings included, which is what the row `area` limits to 2500 um2. The device area at rule pitches stays as a budget. It counts every unit at (L + 0.28) um by (W + 0.78) um and leaves out dummies, guard rings, taps and routing.

A run of `python -m hohgrid.sizing.report --area` on the present parameter sets gives the area rows of the table above (the two area rows come from its run on the cell with the MIM capacitor, the simulated rows from its run before, which the capacitor and MR do not move at DC). The drawn cell of variant B measures 69.12 um by 35.52 um, or 2455 um2, against a device budget of 1386 um2. The compensation capacitor CC, a MIM plate of the kit, lies over rows 1 to 5 and takes no row of its own, and the budget counts transistors only. The same run prints where the area goes:

| variant B, drawn | devices | units | size (um) | unit box (um2) | empty end (um2) | area (um2) | gate area (um2) | share (%) |
|---|---|---|---|---|---|---|---|---|
| row 1 | MPA MPD MPB | 5 | 66.24 x 2.88 | 190.8 | 2.8 | 193.5 | 120.0 | 7.9 |
| row 2 | MPX MPS MFA MFB MRZ | 7 | 65.76 x 3.84 | 252.5 | 5.5 | 258.0 | 101.0 | 10.5 |
| row 3 | MS3 MC4 MC2 M4 MC3 MC1 | 8 | 65.76 x 5.28 | 347.2 | 7.6 | 354.8 | 224.0 | 14.5 |
| row 4 | MC1 MC3 M3 MC2 MC4 MS4 | 8 | 65.76 x 5.28 | 347.2 | 7.6 | 354.8 | 224.0 | 14.5 |
| row 5 | MXD MXH MLX | 6 | 39.36 x 3.36 | 132.2 | 93.5 | 225.8 | 65.6 | 9.2 |
| row 6 | MCO MXC MXHC ML MBC MR | 10 | 65.28 x 4.32 | 282.0 | 8.3 | 290.3 | 104.0 | 11.8 |
| row 7 | MBD MT MBH MLB | 8 | 57.60 x 3.36 | 193.5 | 32.3 | 225.8 | 84.0 | 9.2 |
| row 8 | MIR MI1 MI2 | 14 | 67.20 x 3.36 | 225.8 | 0.0 | 225.8 | 96.0 | 9.2 |
| gap between the rings | | | | | | 129.0 | | 5.3 |
| outer ring bands | | | | | | 197.2 | | 8.0 |
| cell | | | 69.12 x 35.52 | | | 2455.1 | 1018.6 | 100.0 |

Rows are counted from the bottom. Rows 1 and 2 are the PMOS rows in the n-well ring and rows 3 to 8 the NMOS rows in the p-substrate ring. A row's unit box is the sum of its unit widths from `hohgrid.tech.mos.plan` times the row height, dummies included. The empty end is the part of the block width that a shorter row leaves, so each row's area is one full-width stripe of the block. The gap holds the two ring bands between the PMOS and NMOS rows, and the outer ring bands are the 0.96 um band around the block. Gate area is W x L of the sized units.

So the gates take 41 % of the cell. The correlator rows 3 and 4 are the largest at 29 %, the empty ends of the shorter rows add up to 158 um2, and the rings with the gap take 326 um2. The cell fits the area row with 45 um2 to spare, which is 1.8 % of the row. `tests/test_budgets.py` checks that the rows, the gap and the ring bands add up to the boundary, and `tests/test_area.py` draws the cell and compares the drawn figure with the bounding box read back from its GDS with klayout.db, within 0.1 %. Sign-off's own area figure, from `signoff run signoff/similarity.toml --only drawn`, was 2488.3 um2 on the cell before the MIM capacitor, the same as the drawn figure then. On the present cell the sign-off run gives the figure of Similarity cell, section Results on the extracted cell.

## Mirror ratios (design review R8)

`.venv/bin/python benches/study/mirror_ratios.py A B` reads the mirror currents by device name on the schematic at all 45 points, which the dc bench cannot do on an extracted netlist (design review T4). The term is (g - 1) + eb - et, with g = I(MPA)/I(MPD), eb the error of the Ib/2 replica and et that of the tail. Every worst case lies at sf, -40 C, 1.08 V.

| figure | A, m = 1.25 | A, m = 4 | B, m = 1.25 | B, m = 4 |
|---|---|---|---|---|
| g = I(MPA)/I(MPD), worst | 0.9496 | 0.9586 | 0.9482 | 0.9556 |
| I(MT)/(2 I(MBH)), worst | 1.0016 | 1.0018 | 1.0016 | 1.0019 |
| term (%), worst | -5.20 | -4.32 | -5.34 | -4.63 |

So the gain error of the PMOS mirror when cold dominates, as review R8 expected, and the Ib/2 replica adds less than 0.2 %. In variant A the term, weighted by Ib, gives a peak change of -12.0 % at that corner with INN at 0.65 V, and the same study's hand sum of the terms lies within 0.08 points of its Io sweep at every point. In variant B the loop device takes the term back, and the peak change of the same sweep stays between 0.19 % and 0.35 % over all 45 points. Without mismatch, I(ML) lies between 4.42 nA (fs, 85 C, 1.32 V, m = 4) and 5.90 nA (sf, -40 C, 1.08 V, m = 4). Three sigma of mismatch on top of that worst point would bring it to about 8.9 nA, under the 9.0 nA to 10.7 nA that the limit allows at m = 4 over the process corners at 27 C. Mismatch at the cold corners has not been run.

## Budgets that do not close

- The hand budget of the centre offset is 20.4 mV at m = 1.25 and 10.4 mV at m = 4 (mean + 3 sigma) for both variants, while the mc bench gives -9.79 mV to 9.32 mV and -5.88 mV to 6.18 mV for variant B over the 40 samples of the sign-off (section Choice of the sum). The top sources dominate the hand budget with 6.45 mV of sigma at m = 1.25. The sensitivity study gives the top-source mirror 3.0 mV of centre sigma at m = 1.25 and 1.39 mV at m = 4, against 3.14 mV in the hand budget at m = 4, so the hand budget overstates that term by about 2.3 times. The budget takes the gm of a top source equal to that of an input device at the same current, which would hold in weak inversion. We have not checked how far from weak inversion the 2/20 pfets run at 11 nA. The sum of single offsets, 3.73 mV at m = 1.25, agrees with the Monte Carlo sigma of 3.19 mV within 17 %.
- The width ratio of variant B keeps 0.1 % of margin at sf, -40 C, 1.08 V with INN at 0.70 V, and 1.2 % at INN 0.65 V (3.0373). `benches/study/width_ratio.py` showed on the earlier sizes that the input pair and the fold lose most of the ratio against the ideal 3.59 and the correlator almost none. At that corner the top-source output conductance sets the loss, and the loop does not. The architecture's fallback, if extraction takes the ratio under 3, is a widest setting of m = 1.1, which must then pass the offset row again.
- The peak spread of variant B misses the stretch row `peak_error_mc`, and closing it would cost more area than the area row leaves (section Peak spread by device group).
- The drawn cell of variant B takes 2455 um2 against the 2500 um2 of the area row, which is 1.8 times its device budget of 1386 um2 at rule pitches (section Area). That leaves 45 um2, far short of the about 1400 um2 of devices that closing the peak spread would add (section Peak spread by device group).
