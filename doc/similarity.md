# Similarity cell

The cell `similarity` is variant B of the sizing study, the held sum (`doc/sizing.md` explains the choice). An NMOS pair splits Ib, the PMOS mirror adds (Ib + Ix)/2 on each side, the folding devices pass IL and IR into the two correlator diodes, and the quad gives Io = Ix (1 - m^2 tanh^2(kappa Vin / 2VT)) with m = Ib/Ix. Half-width copies of the correlator diodes compare IL + IR with Ix at node NS, and NS drives the loop device ML, which sets the Ix/2 part of the PREF sink. The parameter set is `hohgrid/sizing/variant_b.toml`, its netlist `netlist/similarity.spice` and its schematic `xschem/similarity.sch`. The layout is not drawn yet.

## Ports

| port | kind | range | use in the testbenches |
|---|---|---|---|
| VDD | supply | 1.08 V to 1.32 V | 1.08, 1.2 and 1.32 V |
| VSS | ground | 0 V, also the substrate tie | 0 V |
| INP | voltage input | INN - 200 mV to INN + 200 mV | swept over INN +-230 mV at m = 1.25 and 2 and INN +-236 mV at m = 4 |
| INN | voltage input, sets the centre | 0.46 V to 0.70 V | 0.65 V, and 0.46 V and 0.70 V for the ends of the range |
| IB | current input, sunk by an NMOS diode | 12.5 nA to 40 nA (m = 1.25 to 4) | 12.5, 20 and 40 nA, fed from VDD |
| IX | current input, sunk by an NMOS diode | 10 nA | 10 nA, fed from VDD |
| IOUT | current output, sinks Io | 0.35 V to VDD | held at 0.6 V, and at 0.35 V and VDD for the compliance row |

The INN range comes from the dc testbench on the schematic. `benches/study/inn_range.sh` ran it with other ends of the range at the 15 points of 1.08 V, and the committed bench then ran 0.46 V and 0.70 V at all 45 points (`make variants`, then `signoff sim benches/study/variants/variants.toml dc --schematic -D variant=b`), where every binding row and the tail row hold. At the bottom the tail device leaves saturation when INP is 200 mV below INN. At 0.45 V the width ratio falls to 2.97 at fs, -40 C, 1.08 V, and at 0.40 V the tail at m = 1.25 reaches 36 % of the peak at ss, -40 C. At the top the top sources run out of headroom when INP is 200 mV above INN, since the tail node and with it their drains follow INP. The width ratio at sf, -40 C, 1.08 V is 3.0035 at 0.70 V, 3.0001 at 0.71 V and 2.98 at 0.72 V, so the top end has almost no margin on the schematic. `doc/sizing.md` gives the runs.

## Testbenches

Both decks instantiate the cell by name and read only its ports, apart from V(NS) in the mc deck, so they run unchanged on the extracted netlist as long as the layout labels NS in its top cell. Vin follows an index through a piecewise-linear source, so that one dc sweep takes 20 mV steps in the tails and fine steps over the peak and the half-maximum crossings (2 mV over +-110 mV at m = 1.25, 2 mV over +-70 mV at m = 2, 1 mV over +-36 mV at m = 4). On an ideal curve a 1 mV step at m = 4 puts the width 0.12 % off, well inside the 0.5 % that the rows need to resolve.

| bench | runs | prints |
|---|---|---|
| `benches/dc.sp` | 45 corners, with INN at 0.65, 0.46 and 0.70 V in one run | `peak_error_pct` at m = 1.25, 2 and 4, `width_ratio` (m = 1.25 against 4), `peak_change_pct` at m = 2 and 4 against 1.25, `tail_pct` at each setting, `supply_na` at m = 4, for each INN; `compliance_error_pct` at IOUT = 0.35 V and VDD, m = 1.25 and 4 |
| `benches/mc.sp` | 40 mismatch samples at tt | `centre_offset_wide_mv`, `centre_offset_narrow_mv`, `peak_error_pct` (m = 4), `peak_change_pct` (m = 4 against 1.25), `width_ratio`, and `loop_wide_v`, `loop_narrow_v`, the loop's control voltage V(NS) at Vin = 0 |

`python -m hohgrid.measure dc` and `mc` turn the written sweeps into these figures. The peak is the largest sample refined by a parabola, the half-maximum crossings are interpolated linearly, the centre is their midpoint, and the tail is the larger of Io at the centre -200 mV and +200 mV over the peak. A sweep that never falls to half on one side prints no width, centre or tail for it, and the post script then fails the run, so that a row cannot lose the point unseen. A missing or garbled table prints nothing and fails.

`compliance_error_pct` compares the peak with Ix, as the specification's compliance row says. The peak at 0.35 V and at VDD against the peak at 0.6 V can be read from the same run as the difference to `peak_error_pct` at that corner.
