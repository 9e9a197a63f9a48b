Design review
=============

The plan of the similarity cell and its library had one design review before
any design work, and its fifteen findings (R1 to R15) are listed below with the
fix that was made and the test or run that covers each. Their fixes are already
part of the architecture, mostly in the sections Two variants of the sum,
Baseline circuit, Budgets and Verification. A second review of the plan read
the plan and the specification and raised three more cases, entered here as
S1 to S3. A review of the sized design raised four more, T1 to T4. A review
of the plan for the next steps, after the cell met its binding rows, raised
five more, U1 to U5. U1 and U2 belong to the loop's stability, U3 to the
behavioural model, U4 to the square bench and U5 to the PTAT bench.

Some of the tests and runs named here belong to parts that are not built yet.
For those, the state gives the row of the sign-off pending list
(``signoff/pending``) that carries the part until it lands. A state of "built"
means the test exists in the repository. So far that is every primitive of
the library (simple and cascoded mirror, common-centroid pair, correlator quad,
well tap, guard rings and MIM capacitor), the GDS exporter, the schema tests, the test on the
layout of ``tests/``, the GDS read-back test, the guard-ring and dummy check,
signoff drc, lvs, pex and the primitive rows of the locked specification and
the project (among them the MIM capacitance) on the primitives that are
drawn, the similarity cell's layout (``hohgrid/cells/similarity.py``), its
dc, mc, stability, ptat, square and model benches, its eight fault patches
and its Verilog-A model with ``make check-model``, which ``signoff run
signoff/similarity.toml`` runs in CI on the cell's R and C extraction, and the
studies ``make mc500`` and ``make crossings``, which run outside CI.

.. list-table::
   :header-rows: 1
   :widths: 5 8 27 27 18 15

   * - id
     - severity
     - failing case
     - fix
     - test or run
     - state
   * - R1
     - high
     - Mismatch in the Ib/2 replica and in the PMOS mirror is weighted by
       Ib, so IL + IR drifts away from Ix and the peak moves with m on every
       die. The planning run of variant A gave a peak sigma of 21 % of Ix at
       m = 4 and a peak change sigma of 10 %, and no bench printed either.
     - The mc bench prints the peak error, peak change and width ratio of
       every sample, and stretch rows judge them. Variant B, which holds the
       sum with a loop, is carried into the sizing study beside variant A.
     - Stretch rows ``peak_error_mc``, ``peak_change_mc`` and
       ``width_ratio_mc``, ``make mc500``, and the comparison of the two
       variants in the sizing study.
     - The mc bench (``benches/mc.sp``) prints the three figures for every
       sample, and the stretch rows run in CI on the extracted cell over 40
       samples at tt: peak change 3 sigma -0.17 % to +0.68 % is met, peak
       error -20.8 % to +22.7 % and width ratio 2.951 are missed
       (``hohgrid:stretch:mismatch_peak``). These draws changed with the
       simulator mode, with MRZ, and again when the MIM capacitor, MBC and MR
       replaced MCC, since every device draws its own mismatch. On the schematic the same rows
       gave -0.04 % to +0.57 %, -17.8 % to +21.7 % and 3.005 before the
       layout's dummies entered the netlist, which changes the draws of the
       40 samples; the schematic with the dummies gives 2.993. Both variants ran both benches,
       with 100 more samples as a score, and variant B was chosen on them
       (Sizing of the similarity cell, section Choice of the sum). ``make mc500``
       (``benches/study/mc500.py``, ``tests/test_mc500.py``) ran the present
       extracted cell over 500 samples at tt: the peak sigma at m = 4 is
       6.3 % of Ix (6.0 % on the cell before the MIM capacitor, other
       draws), peak error -17.2 % to +20.8 % with 59 samples past +-10 %,
       peak change -0.29 % to +0.85 % with none past +-5 %, and width ratio
       2.971 with no sample below 3 (Similarity cell, section Mismatch over
       500 samples).
   * - R2
     - medium
     - MIR was drawn with two units while it carries the current of a
       four-unit input device. Its VGS sat about 25 mV high, and MBH did not
       see the tail's VDS.
     - MIR is drawn as a full copy of one input device.
     - Sizing test that holds the drain of MBH within 3 mV of the tail at
       m = 1.25 and m = 4, and the row ``peak_change``.
     - Sizing test built (``tests/test_sizing_sim.py``): at tt, 27 C the
       drain of MBH sits 0.68 mV and 1.06 mV from the tail at m = 1.25 and
       m = 4 in variant A. The row ``peak_change`` is met on the extracted
       cell at all 45 points (+0.08 % to +0.37 %).
   * - R3
     - medium
     - The port table promised an IOUT range of 0.35 V to VDD that no bench
       ran. DIBL in the stack devices moves the peak by 11 to 29 points
       across that range.
     - The benches hold IOUT at 0.6 V. The dc bench also prints the peak error
       at 0.35 V and at VDD for a compliance stretch row, and the datasheet
       gives the range that was measured.
     - Stretch row ``compliance`` and the range in the datasheet.
     - The dc bench holds IOUT at 0.35 V and at VDD at m = 1.25 and 4, and
       the stretch row ``compliance`` is met on the schematic of variant B at
       all 45 points (-2.28 % to +5.08 %). It compares the peak with Ix, as
       the locked row says. The datasheet (``doc/datasheet/similarity.md``,
       generated by ``make datasheet``) gives IOUT 0.35 V to VDD from the dc
       deck as it ran, and the compliance row on the extracted cell at
       -2.23 % to +5.13 %.
   * - R4
     - low
     - The supply figure could count the IB and IX references twice, or come
       out negative.
     - The references are fed from the bench's VDD source, and ``supply_na``
       is the current that source delivers, in nA, as a positive number.
     - Row ``supply``, and one comparison at tt with the 125 nA hand budget
       of the architecture, section Budgets.
     - The supply figure and its comparison are built in the sizing code:
       variant A at tt, m = 4 draws 123.6 nA from the VDD source against the
       125 nA budget (``tests/test_sizing_sim.py``, limit 5 %). The row
       ``supply`` reads the current of the bench's VDD source, which feeds IB
       and IX too, and is met on the extracted cell at all 45 points (at
       most 135.5 nA, at sf, 85 C, 1.08 V).
   * - R5
     - low
     - Fault patches were planned under ``tests/faults/``, outside the two
       folders the requirements allow. Extraction would also have defaulted to
       C only, where R and C are both required.
     - Patches go to ``tests/cases/faults/``, and the similarity cell sets
       ``parasitics = "rc"``.
     - A test that fails on any file under ``tests/`` outside
       ``tests/cases/`` and ``tests/fixtures/``. The sign-off report of the
       cell must show an RC extraction.
     - The folder test is built. ``signoff/similarity.toml`` sets
       ``parasitics = "rc"`` on the cell, and every spec row of the cell runs
       on that extraction (2300 resistors and 700 capacitors). The five
       fault patches of the cell are in ``tests/cases/faults/`` and run on
       every landing (R13).
   * - R6
     - high
     - Under a top-source imbalance the centre, taken as the midpoint of the
       half-maximum crossings, moves 1/(1 - 1/(2 m^2)) times as far as the
       peak (1.47 at m = 1.25 and 1.70 at m = 1.1). The offset budget left
       this factor out, so a fallback to m = 1.1 could break ``offset_wide``.
     - The factor is in the offset budget and in the sizing code. The widest
       setting moves to m = 1.1 only after the mc bench shows that the offset
       still fits.
     - Unit test of the relation with a 1 % top-source imbalance, in which
       the midpoint must move 1.47 times as far as the peak at m = 1.25.
       ``make mc500`` at any new widest setting.
     - The unit test is built (``tests/test_relation.py``, 1.49 at
       m = 1.25 against the factor 1.47, with the change of IL + IR that the
       imbalance brings). ``make mc500`` at m = 1.25 gives ``offset_wide``
       at -11.45 mV to +10.98 mV over 500 samples of the extracted cell
       before the MIM capacitor, with none past +-15 mV (worst -11.00 mV).
       On the present cell the 40 samples of CI give -11.47 mV to +11.09 mV,
       and ``make mc500`` gives -10.58 mV to +10.10 mV over 500 samples
       (worst -12.31 mV). The widest setting was run on the extracted cell
       at m = 1.2 and m = 1.1 (``benches/study/widest/``, dc and mc, 40
       samples): offset_wide grows to -12.03 mV to +11.53 mV and -13.56 mV
       to +12.73 mV, and the worst width ratio to 3.16 and 3.56. At m = 1.1
       the tail row fails (14.9 % at sf, 27 C, 1.08 V), so that fallback is
       closed. m = 1.2 holds every binding row and the tail on dc and mc, but
       the cell still runs at m = 1.25, and the step bench, the crossings and
       ``make mc500`` have not run at m = 1.2 (Similarity cell, section
       Widest setting).
   * - R7
     - high
     - The CI budget had no run count, and its own table came to more than
       60 minutes on 2 cores. The rows need about 340 ngspice runs, and each
       spends about 4 s loading the kit models before it simulates.
     - The plan counts the runs and keeps a dc run near 6 s on one core, with
       coarse sweeps refined near the crossings and stretch rows cut to 15
       points. The measured budget must stay below 45 minutes under
       ``taskset -c 0,1``.
     - ``.ci/run`` printing the time of each step, and a timed signoff run on
       2 cores whenever an issue adds runs.
     - Measured for the primitives and the sizing code: a fresh clone at
       the sizing change ran ``.ci/run`` in 171 s under ``taskset -c 0,1``,
       with the 130 primitive runs (mirror 45, cascode 45, pair 40) and the
       sizing tests' own ngspice runs. With the similarity cell's dc and mc
       benches on the schematic, a fresh clone ran ``.ci/run`` in 767 s under
       ``taskset -c 0,1``, and ``signoff run signoff/similarity.toml`` alone
       took 641 s on two other cores of the same machine. On the extracted
       cell one dc run takes about 50 s to 100 s, because under the sign-off's
       HSPICE compatibility mode every dc point starts its operating point
       afresh. The decks' grids were thinned to the windows that hold every
       crossing (469 points a run instead of 1153), the INN ends run two
       settings, and the solver is KLU without the plain Newton start. The
       similarity sign-off then took 485 s on 8 cores, 57 core-minutes of
       ngspice. The sign-off configuration now drops the hs part of ngspice's
       mode (``set ngbehavior=a``), so a dc sweep continues from its last
       point, and the dc figures stay the same at all 45 points. With the
       stability bench and the five cell faults added, the similarity
       sign-off took 8 min 48 s under ``taskset -c 0-4``. The time of the
       whole ``.ci/run`` on 2 cores is in the closing note of the landing
       that added them.
   * - R8
     - high
     - The peak-change budget counted only the Ib/2 replica, but the gain
       error of the PMOS mirror weighs the same, and at sf, -40 C, 1.08 V MPA
       sits 0.3 V to 0.5 V below the diode's VSD. Lowering INN to 0.5 V was
       not taken up because it would leave the tail in triode at ss, -40 C.
     - All three error terms are budgeted, and MPA and MPD must see matched
       VSD. The dc bench prints I(MPA)/I(MPD) and I(MT)/(2 I(MBH)).
     - Those two ratios in a study on the schematic (design review T4), and
       ``make crossings`` at sf, -40 C, 1.08 V.
     - ``benches/study/mirror_ratios.py`` reads both ratios over the 45
       points on the schematic (``tests/test_mirror_ratios.py``). The worst
       g is 0.948 in variant B and 0.950 in variant A, both at sf, -40 C,
       1.08 V and m = 1.25, where I(MT)/(2 I(MBH)) is 1.0016. Variant A's
       peak change follows the term, -12.0 % at that corner, and variant B's
       loop takes it back. ``peak_change`` is met on the schematic of
       variant B at all 45 points. ``make crossings`` ends with the same
       study at -40 C and 1.08 V: at sf, I(MPA)/I(MPD) is 0.9482 at
       m = 1.25 and 0.9556 at m = 4, and I(MT)/(2 I(MBH)) is 1.0016 and
       1.0019, while the peak change there stays between 0.29 % and 0.34 %.
       The dc bench runs on the extracted cell at all 40 crossings of
       process, temperature, supply and passives, and every row holds
       (Similarity cell, sections Corner crossings and Mirror ratios when
       cold).
   * - R9
     - medium
     - Mismatch reaches the peak multiplied by about m + 1, and no bench
       printed it. A behavioural estimate over 3000 dies put the width ratio
       below 3 on about 8 % of them.
     - As for R1.
     - Stretch row ``width_ratio_mc``.
     - The row runs in CI on the extracted cell over 40 samples and misses:
       mean minus 3 sigma 2.95 (``hohgrid:stretch:mismatch_peak``). On the
       schematic of variant B it gave 3.005, with 3.012 over 100 more samples,
       and 2.993 with the samples drawn again once the layout's dummies joined
       the netlist. Variant A gives 2.53 (Sizing of the similarity cell).
   * - R10
     - medium
     - The area estimate of about 1450 um2 was smaller than the gate area it
       contained. From rule pitches the baseline needs about 1750 um2, and
       the cascodes and the loop bring it to 2200 um2 to 2500 um2.
     - The area is budgeted from rule pitches, with the PMOS mirror folded and
       the cascodes and loop included. The sizing code computes area from the
       same pitches.
     - Row ``area`` after each layout change, and the sizing-code area
       against the bounding box of the layout at one point.
     - The cell is drawn at 69.12 um by 36.00 um, and the row ``area`` is met
       at 2488.3 um2 against 2500 um2. The sizing code takes the drawn area
       from the generator's boxes, row by row (``python -m hohgrid.sizing.report
       --area``), and ``tests/test_area.py`` compares it with the bounding box
       of the written GDS within 0.1 %. The device area at rule pitches stays
       as a budget (1509 um2 for variant B).
   * - R11
     - high
     - At fs, 85 C, 1.08 V the VDS of the input devices is the VSG of the
       folding devices, which run about 200 times below the current density
       of MPD. That leaves 0.05 V to 0.09 V at the half-maximum points and a
       width ratio of 2.5 to 3.1.
     - The folding devices are drawn long and narrow (about 1/4) and the top
       sources wider. The sizing code asserts VDS(MI) of at least 4 VT at
       0.15 Ix when hot and VSD(MPA) of at least VDsat + 2 VT when cold.
     - ``make crossings`` printing VDS(MI1) and VSD(MPA) at fs, 85 C, 1.08 V
       and at sf, -40 C, 1.08 V, and the asserts in the sizing code.
     - The headroom asserts are built (``python -m hohgrid.sizing.report``).
       Both variants hold both on the schematic, after the folding devices
       were widened to 1.5/4 (Sizing of the similarity cell). Met on the extracted cell:
       ``make crossings`` runs the asserts on the R and C extraction
       (``python -m hohgrid.sizing.headroom``, ``tests/test_headroom.py``).
       VDS(MI1) at IL = 0.15 Ix is 149.8 mV and 160.1 mV against 123.5 mV at
       fs, 85 C, 1.08 V, and VSD(MPA) is 145.1 mV and 166.6 mV against
       99.5 mV and 119.8 mV at sf, -40 C, 1.08 V. These are the least margins
       of the 40 crossings. A native tail buys no margin, because its diode
       runs in triode at 1 mV to 39 mV of gate voltage
       (``benches/study/native_tail.py``), so the tail stays nfet_01v8_lvt.
   * - R12
     - high
     - laygo2 writes its GDS through gdspy, which drops instance transforms,
       references cells it never writes and skips text, with only a printed
       warning. Mirrored units and vias would come out wrong while the report
       says that laygo2 ran.
     - laygo2 is used for its object model only. The project's own exporter
       in klayout.db writes the GDS, applies every transform and raises on
       any object it cannot resolve. The read-back GDS, not an exception,
       decides when a primitive is drawn directly in klayout.db.
     - A test that reads every primitive's GDS back and fails on an
       unresolved cell, and signoff drc and lvs on every primitive.
     - Built for every primitive. The read-back runs on each drawn cell in
       ``make``, and every test instance passes signoff drc, lvs and pex,
       except that lvs refuses the taps and rings, which hold no device. Those
       have ``tool:`` rows and ``make check-nets`` stands in for them.
   * - R13
     - medium
     - Two faults could not turn a passing row into a failing one. A pair
       primitive with one W for both sides cannot take one device at double W
       as a sizing parameter, and the Ib/2 ratio fault has no passing
       ``peak_change`` row to break while the cold corners miss it.
     - ``pair_double_w`` is a patch to the pair primitive that doubles every
       unit of MI1 in netlist and layout together (about 25 mV of centre
       shift). ``ib_half_ratio`` stays pending until ``peak_change`` passes.
     - Each fault run alone under signoff, and ``signoff run --only drawn``
       on the patched copy.
     - Built, with ``pair_double_w`` as a patch to the cell's parameters
       rather than to the pair primitive: MI1 goes to 4/4 in the parameter
       set, and ``make views`` redraws the cell and its netlist, whose pair
       row then holds 4 um units among 2 um ones. The sign-off's faults check
       runs it on every landing and ``offset_wide`` fails at -39.0 mV to
       -19.2 mV. ``ib_half_ratio`` plants a full Ib replica in place of Ib/2,
       because the loop takes up a small ratio error: with MBH 10 % wide the
       peak change at tt moved only from 0.09 % to 0.36 % up to 0.18 % to
       0.62 % on the schematic. The full replica fails ``peak_change`` at
       56 % to 219 %. ``iout_short`` and ``tail_open`` fail lvs, and
       ``ring_removed`` fails ``make check-layout`` with "is not inside a
       closed p+ tap ring". ``signoff run --only drawn`` on the patched copy
       of ``pair_double_w`` was not run separately; drc, lvs and pex passed
       on that copy when each fault was tried alone.
   * - R14
     - medium
     - Model tracking had no valid tolerance while the peak error stays above
       about 15 %. The planted faults give 0.61 to 0.74 of Ix, which caps the
       tolerance at 0.30, but twice the raw error was 0.28 to 0.36.
     - Kappa and a peak gain are calibrated from the extracted cell, and
       kappa, m and the centre stay absolute. The tolerance lies between twice
       the measured error and half the smallest fault error.
     - A test that fails when that window is empty, and the faults
       ``model_kappa``, ``model_swap`` and ``model_centre``.
     - Built. ``models/similarity.va`` takes kappa (0.7608) from gm VT / Id
       of MI1 on the extracted cell at tt, 27 C, and g and Vc from the mean
       peak and centre at m = 1.25 and 4, in one generated parameter file
       that the model and ``hohgrid.sizing.relation.calibrated_io`` read.
       ``make check-model`` gives 7.0 % to 16.0 % of Ix for the model and
       the relation alike, and the three faults 76.4 % (``model_kappa``),
       101.8 % (``model_centre``) and 404.2 % (``model_swap``), recorded in
       ``models/tracking.txt``. The tolerance is 35 % of Ix, inside the
       window of 32.0 % to 38.2 %, and ``tests/test_model.py`` fails when it
       leaves that window. The sign-off's faults check runs all three. The
       model's error stays near the 15 % that the review expected, because
       the relation with the operating point's kappa is 6 % too wide at
       m = 1.25 and 6 % too narrow at m = 4 (Similarity cell, section
       Behavioural model).
   * - R15
     - low
     - The input pair reaches strong inversion only near 34 uA of Ib, which
       the 1/20 top sources cannot carry at 1.2 V. A cell sized for 10 nA
       will hardly reach the square mode.
     - ``square_error`` stays a measured stretch row, and the square bench
       prints the inversion coefficient of the pair beside the error.
     - Square bench.
     - Confirmed. ``benches/square.sp`` runs in CI on the extracted cell at
       the largest currents that keep its devices saturated at the row's
       corners (Ib = 100 nA, Ix = 25 nA, from
       ``benches/study/square_currents.py``, where MXHC leaves saturation
       first above 125 nA at sf and ss, -40 C). The pair's inversion
       coefficient there is 0.14 to 0.32, so the row is not measured and
       stays pending (``hohgrid:stretch:square_error``). The cell in the
       square mode is a schematic study in Similarity cell, section Square
       mode.
   * - S1
     - not rated
     - The held-sum loop of variant B may oscillate at the planned sizes. By
       a hand estimate its unity-gain frequency lies above the sum of its two
       lag poles, and since every sign-off bench is DC the rows would still
       pass.
     - Variant B gets a compensation capacitor at the loop device's gate,
       budgeted in area, and a transient testbench on the extracted cell over
       the corners and Ib settings that fails on sustained or excessive
       ringing.
     - That transient testbench.
     - Confirmed on the schematic of variant B: without compensation the
       output of the planned circuit swings between 3 nA and 69 nA at tt,
       27 C. Fixed in the cell with CC at NS, a MIM capacitor of the kit
       (cap_mim_m3_2, 23 um by 23 um over the transistor rows, 1.07 pF
       typical and 0.95 pF at the low capacitor corner), whose other plate
       goes to VDD through MRZ, a 1/9 pfet in triode gated by PX that adds a
       zero following the loop's gm, and with MR, a 1/4 nfet in triode on IB,
       which delays the tail's gates as PREF follows Ib. The stability bench
       (``benches/step.sp``, ``tests/test_step_measure.py``) runs in CI on
       the extracted cell at the 45 points of the other rows, with Vin at
       each corner's own half-maximum point and the Ix steps at both Ib
       settings. Both rows are met there: the worst overshoot is 3.50 % (ff,
       85 C, 1.08 V) and every step settles within 0.110 ms. Before, with
       MCC, a pfet MOS capacitor, and without MR, Ix steps overshot by up to
       32 % at -40 C and 1.08 V and Ib falling at the half-maximum point by up
       to 37 % at 85 C. The runs and the variants tried are in Similarity
       cell, section Loop stability.
   * - S2
     - not rated
     - Nothing limits Io far from the centre. In planning, variant B left 6 %
       of Ix at Vin = -200 mV and m = 1.25 (15 % at fs, 85 C), and the rows
       would pass because they look only at the peak and the half-maximum
       crossings.
     - The dc bench prints Io at Vin = -200 mV and +200 mV over the peak at
       every setting and corner. A variant must meet a project limit on that
       figure before it is chosen.
     - The dc bench with that limit, applied in the comparison of the
       variants.
     - Confirmed on the schematic: the planned variant B left 4.3 % of its
       peak at -200 mV (tt, m = 1.25), and a later set with the loop device
       alone at PREF stuck at 93 % at +200 mV (sf, -40 C, 1.08 V). Fixed by a
       limit device under the loop device, after which the largest tail over
       45 corners is 1.5 % (``python -m hohgrid.sizing.corners``). The dc
       bench prints ``tail_pct`` at every setting and INN, and the project's
       row ``tail`` (at most 2 %) runs in CI. Variant B meets it on the
       schematic at all 45 points (at most 1.72 %, at fs, 85 C, 1.08 V), and
       variant A misses it at INN 0.46 V. On the extracted cell the row is met
       at all 45 points (at most 1.82 %, at fs, 85 C, 1.08 V).
   * - S3
     - not rated
     - INN sets the centre, but its range is neither stated nor tested, since
       every bench holds it at 0.65 V. At INN = 0.85 V, sf, -40 C, 1.08 V and
       m = 4 the top sources lose another 0.2 V of VSD, and a 5 % drop in
       their current lowers the peak by 25 % of Ix.
     - The port table states an INN range. The dc bench runs at both ends of
       it over the corners against the same limits, and the datasheet prints
       the range.
     - The dc bench at both ends of the INN range, and the range in the
       datasheet.
     - The port table of Similarity cell gives 0.46 V to 0.70 V, chosen
       from runs of ``benches/study/inn_range.sh``, and the dc bench runs both
       ends at all 45 points against the same rows. At 0.70 V the width ratio
       keeps 0.1 % of margin at sf, -40 C, 1.08 V. The datasheet prints the
       range of 0.46 V to 0.70 V, read from the dc deck of each of the 45
       runs, and ``make check-datasheet`` holds it to the sign-off's run.

   * - T1
     - high
     - The cell cannot be drawn within 2500 um2 from today's primitives. The
       correlator quad measures 1168 um2 for 396 um2 of devices, and the
       blocks of variant B would take about 3200 um2 before rings and routing.
     - Denser primitives where the cell needs them, and the sizing code takes
       the area from the drawn boxes.
     - Row ``area`` on the drawn cell, and the sizing-code area against the
       cell's bounding box at one point.
     - Built. The MOS unit lays the row's net tracks over its diffusion and
       starts the diffusion 270 nm up, so a 2/8 row is 2.88 um tall instead
       of 4.8 um or more (``quad_n`` went from 1168 um2 to 821 um2). Rows of
       the cell carry units of their own size, dummies of the row's W and a
       short L, and one ring per well region. The cell is 2488.3 um2 against
       2500 um2 before the MIM capacitor. The MIM capacitor over the
       transistor rows replaced the MOS capacitor MCC, and the PMOS rows
       merged into two, so the cell is now 2455.1 um2 (69.12 um by 35.52 um),
       which meets the row by 44.9 um2 but misses the 1500 um2 aim and the
       2375 um2 that the margin work aims at. Rows 5 and 7 leave 93.5 um2 and
       32.3 um2 of empty ends, and row 6 grew from 3.36 um to 4.32 um when MBC
       and MR joined it. Both ends lie in rows on the VSS rail, where the
       composer refuses a unit whose source is another net, so MBC and MR
       (sources on NB) cannot simply move there. Even a row 6 back at
       3.36 um would give back only 66 um2, about 14 um2 short of 2375 um2,
       so the aim needs units turned by 90 degrees for the long devices,
       whose overhead then lies along L. Neither has been drawn.
   * - T2
     - high
     - The held-sum loop could steer only about +-2 nA around its nominal
       point, against a mismatch sigma of about 1.2 nA at m = 4, so about
       10 % of dies clipped and the peak moved with m again.
     - The loop range is sized from a mismatch budget, the mc bench prints
       the loop's control voltage, and the peak spread is split by device
       group.
     - Stretch rows ``peak_change_mc`` and ``peak_error_mc``, ``make mc500``
       and the variant table of the sizing notes.
     - Fixed in the parameter set. ML now carries the whole Ix/2 part of the
       PREF sink on a limit of 0.55 Ix + Ib/8. Over 140 samples at tt the
       limit lies 4.8 and 4.9 sigma above the mean current of ML at m = 1.25
       and 4 (``benches/study/loop_range/``), V(NS) stays within 0.317 V to
       0.423 V, and ``peak_change_mc`` is -0.12 % to +0.70 % over the 40
       samples of CI on the extracted cell (before MRZ; now -0.17 % to
       +0.68 %). ``benches/study/sensitivity.py`` splits the peak spread
       (``tests/test_sensitivity.py``). ``peak_error_mc`` is still missed,
       set by the Ix/2 reference of the loop (``hohgrid:stretch:mismatch_peak``).
       Over the 500 samples of ``make mc500`` on the present extracted cell,
       V(NS) at m = 1.25 has a tail on the high side. Ten samples lie more
       than 4 sigma from the median, the worst at 0.556 V against a mean of
       0.373 V, and the two largest peak changes (2.00 % and 1.96 %) are
       among them, which we read as ML at the top of its range on about one
       die in fifty. The cell before the MIM capacitor, with other draws,
       gave a worst peak change of 3.95 %. No sample passes the +-5 % of ``peak_change_mc``, but
       the loop's range is still the tightest part of the held sum. I(ML) is
       not printed, so the limit current itself was not measured.
   * - T3
     - medium
     - The Ix block, with the mirror gates on the middle node NXD of a
       two-diode stack and outputs of different widths, cannot be drawn with
       the cascoded mirror primitive.
     - A stacked-diode form with a width or unit count per output, or sizes
       in whole units of one width, each signed off as a test instance.
     - Primitive test instance under sign-off, and LVS of the cell.
     - Built. The cascoded mirror has a stacked-diode form
       (``cascode_bias = "stacked"``) with a width and a cascode flag per
       output, test instance ``cascode_n_stacked`` under sign-off (drc, lvs,
       pex, and the cascode bench), and the cell draws its Ix block from that
       form's rows. The output of its own width (2.2 um units against 2 um)
       reads up to +1.76 % off its drawn ratio at ss, 27 C, 1.32 V, through
       the kit's W dependence of the threshold, so a stretch row of the
       project (``stacked_width_ratio``) judges it and misses. In the cell that
       output is MLX, the Ix part of the loop limit, which needs no precision.
   * - T4
     - low
     - Mirror diagnostics that read device currents by name would void every
       extracted dc run, since devices are renumbered and any ngspice error
       voids a run.
     - The dc bench reads port voltages and currents only, and the current
       ratios go to a study on the schematic.
     - The dc bench on the extracted cell, and the R8 study.
     - ``benches/dc.sp`` reads only port nodes and the currents of its own
       sources, and the ratios are in ``benches/study/mirror_ratios.py``.
       ``benches/mc.sp`` also reads V(xdut.ns), an inner net that the layout
       must label in the top cell. The layout labels NS on met1, and both
       benches run on the extracted netlist in CI.
   * - U1
     - high
     - The loop is weakest at sf, -40 C, 1.08 V, but the locked corners put
       the capacitors low only at ff, so a MIM capacitor is never stepped at
       its low corner where the loop is weakest. The kit's MIM capacitance
       falls by about 11 % at its low corner.
     - The plate is sized for its value at the low corner, and the step
       bench runs in the crossings study at sf and fs with both passives
       corners, at -40 C and 85 C.
     - The step bench in ``make crossings`` at the passives crossings.
     - Built. The plate was chosen from the step bench on the schematic at
       sf and fs with the passives low (sides of 17, 20, 23 and 26 um, worst
       overshoot 10.74 %, 5.24 %, 3.18 % and 1.82 %), and ``make crossings``
       runs the step bench on the extracted cell at the 40 crossings of
       process, passives, temperature and supply. The results are in
       Similarity cell, section Corner crossings.
   * - U2
     - high
     - The overshoot counted only the excursion past the final value in the
       step's direction. A tail delayed more than PREF first moves Io the
       other way, and no row with a limit would see it.
     - ``overshoot_pct`` takes the larger of the excursion past the final
       value and the excursion past the start against the step, under the
       same 10 % row.
     - Tests of the step measure with a wrong-way excursion in both
       directions.
     - Built. ``python -m hohgrid.measure step`` takes the larger of the two,
       and ``tests/test_step_measure.py`` holds a wrong-way excursion on a
       rising and a falling step, and beside a larger and a smaller one past
       the final value, in both orders. In the tail delay study the variants
       that delay the tail too much (MR with its gate on IX, MR 0.5/4, an
       ideal 10 MOhm resistor) miss the row when cold, and at the worst
       point of each the excursion against the step is the larger term
       (199.7 %, 31.8 % and 47.1 % against 25.1 %, 5.3 % and 3.1 % past the
       final value), so the old figure would have missed only the first.
   * - U3
     - high
     - Io is even in Vin - Vc and the cell's own centre is a fraction of a
       millivolt, so a model centre mirrored about the cell's zero would move
       the curve by less than the model's real error, and the fault could not
       be caught at INN = 0.65 V.
     - The tracking check runs with INN at 0.63 V and at 0.67 V while the
       sweep stays centred on 0.65 V, and the fault ``model_centre`` mirrors
       the centre against INN, so that the bump moves down when INN moves up.
     - ``make check-model`` at both INN values, and the fault
       ``model_centre``.
     - Built. ``python -m hohgrid.model check`` sweeps INP from 0.50 V to
       0.80 V at INN 0.63 V and 0.67 V. Under ``model_centre`` the model's
       bump lies 40 mV from the cell's at both values and its error is
       101.8 % of Ix, against 16.0 % clean and a tolerance of 35 %.
   * - U4
     - medium
     - The weak-inversion curve lies close to its best parabola where Io is
       above zero (about 0.6 % of full scale at m = 4 and 2.3 % at m = 2), so
       a cell that never reaches strong inversion would meet the square row
       and claim a mode it does not have.
     - ``fit_error_pct`` is printed only where the input pair's inversion
       coefficient at Vin = 0 is at least 10, and the coefficient is always
       printed. Below that the row reads not measured and its pending row
       keeps the best coefficient reached.
     - Square bench, and a test with a weak-inversion curve that must print
       no fit error.
     - Built. ``python -m hohgrid.measure square`` prints
       ``inversion_coefficient`` from a replica of one pair unit in the deck
       (within 0.6 % of MI1's own unit on the schematic,
       ``benches/study/square_ic.py``) and ``fit_error_pct`` from 10 up, and
       below it the same error as ``weak_fit_error_pct``, which no row reads.
       ``tests/test_square_measure.py`` holds coefficients of 9.9 and 10.1,
       a weak-inversion curve that prints no fit error, and the failures.
       The relation's own curve lies 0.52 % from its parabola at m = 4 and
       2.32 % at m = 2 (``tests/test_parabola.py``). On the drawn cell the
       coefficient reaches 0.32, the row reads not measured, and the
       weak-inversion curve lies 3.0 % to 12.0 % from its parabola, more
       than the relation because the cut-off of the folded branches is soft.
   * - U5
     - medium
     - With Ib proportional to absolute temperature and the settings fixed at
       27 C, the widest setting falls to m = 0.97 at -40 C and the narrowest
       rises to 47.7 nA at 85 C, outside the stated Ib range. A PTAT
       expression evaluated once at 27 C would print a believable drift and
       pass.
     - The row runs at m = 2 at 27 C (Ib 15.5 nA to 23.9 nA over the range),
       the deck writes Ib at each temperature, and the run fails unless
       Ib(85 C)/Ib(-40 C) is 1.536 within 0.1 %.
     - The ptat bench, and its test with a stuck source.
     - Built. ``benches/ptat.sp`` sets each analysis's temperature with
       ``option temp`` and its source follows ``temper``, and
       ``python -m hohgrid.measure ptat`` holds every table's Ib within 0.1 %
       of its source's value and the ratio within 0.1 % of 1.536.
       ``tests/test_ptat_measure.py`` holds a stuck source, a ratio 0.09 %
       and 0.11 % off, and a constant source that moves. The review's ideal
       drift of about -4.5 % is not what the relation gives with kappa
       constant: +3.3 % at -40 C and -1.4 % at 85 C. On the extracted cell
       the PTAT drift is +10.0 % to +12.3 % at -40 C over the 15 points,
       against -14.8 % to +15.3 % with Ib constant, and the relation with
       kappa from the operating point at each temperature gives +7.3 % at
       tt, 1.2 V, against the bench's +10.6 % (Similarity cell, section
       Temperature).

The second review gave no severities. Cases S1 to S3 have since been
simulated on the schematic of variant B. What is still open stands in the
pending row named in each state, and each one is a rule that the part must
follow when it is built.
