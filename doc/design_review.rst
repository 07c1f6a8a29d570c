Design review
=============

The LDO turns VIN between 1.6 V and 1.95 V into 1.2 V for a load of 0 to 5 mA with 100 pF on chip,
and the current-mode bandgap that feeds it follows. Its compensation comes from "Enhanced active
feedback technique with dynamic compensation for low-dropout voltage regulator" (sections 3.1 and
3.2). The plan for both blocks went through five reviews. The first three read it before any of it
was built, the fourth read it again together with the loop study, and the fifth after the first
schematic. This page records each finding, what we changed or decided, and which test or run will
show that it holds.

The loop study (``make loopstudy``) compares four compensation strategies on a macromodel and has
chosen strategy (d). It keeps every element of the paper (the folded-cascode first stage, the second
stage, MPO, the EAF branch with MK1, MK2, Ck and Rk, Cm with MF, and Ct1 with Mt1) and adds load
tracking and a transient path to them. The LDO is drawn at transistor level in ``xschem/ldo.sch``
and judged on that schematic, but neither block has a layout yet, so many findings are carried as
rules for parts that still have an ``unbuilt:`` row in ``signoff/pending``.

The last column of each table says whether the test or run that covers the finding exists in the
repository today. A finding marked "partly" is covered on the macromodel, on a review deck or on a
primitive, while its transistor-level check waits on the ``unbuilt:`` rows named beside it.

First review
------------

The first round looked for failures in ordinary operation, at the limits and in mode changes, and
in the budgets. Each finding was shown on a short ngspice deck with the kit models, a 560 um pass
device at L 0.18 um, 100 pF and a 480 kohm divider. Those decks are not in the repository. The
specification was not eased for any of the findings.

.. list-table::
   :header-rows: 1
   :widths: 4 28 9 24 28 7

   * - id
     - failing case
     - severity
     - fix, or why there is none
     - what covers it
     - exists
   * - R1
     - Equations (4) to (10) of the paper (section 3.2) leave out the 100 pF load. At zero load
       the pass device carries only the divider current and its gm is about 40 uS, which puts the
       VOUT pole near 60 kHz (54 kHz at sf, -40 C), while at 5 mA it sits near 55 MHz. Equation
       (10) keeps the crossover almost fixed, so a crossover low enough for 45 degrees at zero load
       gives about -21 dB of PSRR at 10 kHz and 5 mA, and one high enough for PSRR leaves 6 to 25
       degrees at zero load.
     - blocks sign-off
     - The compensation follows the load, and every element of the paper stays in the circuit.
       The candidates were bias from a pass replica, a zero that tracks the output pole, and VOUT
       as the dominant pole at light load (the case that section 3.3 of the paper treats). A
       macromodel study over 0, 10 uA, 100 uA, 1 mA and 5 mA chooses before any device is sized,
       and the hand analysis adds Cop, Rop and Cgg.
     - ``make loopstudy`` (``tools/loopstudy.tcl``, report in ``doc/ldo_loop_study.md``) runs
       strategies (a) to (d) at all nine corners and five loads. The paper's fixed compensation
       (a) missed 45 degrees at ff_cold (44.3), and its load-adaptive version (b) held 45.4.
       Strategy (c), with VOUT dominant at light load and without the EAF branch and Cm, held
       53.0 degrees and -43.3 dB at 10 kHz. It stays in the report as a comparison only and is
       not built, because the specification names the EAF branch and Cm as parts of the circuit.
       The study chose (d). The ``pm`` and ``psrr_10k`` rows judge the transistor-level LDO, which
       waits on ``unbuilt:ldo:layout``. ``make ldo-hand`` (report ``doc/ldo_hand_analysis.md``)
       compares the hand figures with the loop bench at tt. P1 agrees within 2 % once n1 carries
       Ck times one plus the EAF gain and Ct1, and the crossover within 16 % at 5 mA. At zero load
       the hand crossover is 404 kHz against 212 kHz, a listed miss in
       ``tests/cases/ldo_hand_misses.txt`` that ``doc/ldo.md`` explains.
     - partly
   * - R2
     - A class-A second stage cannot pull the pass gate down in time on a 0 to 5 mA step with a
       200 ns edge. The gate must fall 0.39 V at tt and 0.66 V at ff_hot and fs_hot within about
       35 ns. An ideal driver limited to 6 uA gave 351 mV of undershoot at tt and 446 mV at ff_hot
       with Cm = 3 pF, and a 6 uA pull-up already gave 150 mV of overshoot at ff_hot.
     - misses a row
     - A transient path from VOUT to the pass gate bypasses n1 in both directions. It idles at
       1 uA or less and gives at least 40 uA for 50 ns at ff_hot and fs_hot. Cm stays near 1 pF.
     - The loop study's strategy (d) carries such a path. It senses VOUT proportionally and by its
       rate of change, idles at 50 pA a side, gives up to 40 uA into n2 and n1, and its gain stage
       slews on a bias of its own (U3). The ``load_step`` bench (``benches/ldo/load_step.sp``)
       exists and gives the study its ``undershoot`` and ``overshoot`` figures. The same rows judge
       the transistor-level LDO once ``unbuilt:ldo:schematic`` and ``unbuilt:ldo:layout`` are
       done. The ideal-driver deck that the plan keeps as the hand check of these figures is not
       in the repository, and no ``unbuilt:`` row names it.
     - partly
   * - R3
     - Read literally, the local loop through Ck is positive feedback. With an inverting MK1 after
       the common-source second stage, the path from n1 to nk does not invert, and a linear model
       placed poles at +62 rad/s and +5.8e7 rad/s. The Tian probe at VSENSE cannot see them,
       because that loop never passes through VSENSE.
     - blocks sign-off
     - The path from n1 to nk inverts overall. The hand analysis runs ``pz`` on the loop opened at
       VSENSE and fails on any pole in the right half-plane.
     - In strategy (d) MK1 is a common-gate device, which does not invert, so the path from n1
       through the second stage to nk does. The loop study runs ``pz`` on the loop opened at
       VSENSE (``xschem/study/pz.sp``) for every strategy at every corner and load, and a
       right-half-plane pole disqualifies the strategy. The case with a deliberately positive loop
       exists as ``loopmeas-pz-positive`` in ``tests/cases/loopmeas.test``, on the circuit
       ``tests/cases/loops/positive.spice``. ngspice's pole search is unreliable on these loops,
       so the study accepts a search only when it finds the strategy's usual number of poles or
       reaches 1e11 rad/s, and tries again with other DC ties otherwise. Five points of (a), (b)
       and (c) stay undecided. On the transistor-level schematic the same search
       (``xschem/tb/pz.sch``, run by ``make ldo-hand`` at 45 points) decides at none of them, a
       listed miss, so R3 is not yet shown on the schematic.
     - partly
   * - R4
     - An MK1 driven from n2 leaves saturation. n2 moves from 0.20 V at the dropout point (sf,
       -40 C) through 0.76 V (5 mA, tt) and 1.30 V (zero load, tt) to 1.79 V (zero load, fs,
       125 C), and a common-source MK1 keeps a gain above 3 only for n2 between 0.568 V and
       0.597 V.
     - blocks sign-off
     - MK1 senses a node whose DC level does not follow the load, or it is AC-coupled with a bias
       of its own. Its gain stays above 10 everywhere. The fourth review ruled the AC coupling out
       (U2).
     - In strategy (d) MK1 is a PMOS common-gate device whose source sits a fixed voltage below
       VIN, and n2 reaches that source through the resistor Rs. The source moves by only a few tens
       of millivolts over the load, and the EAF gain is the ratio Rok/Rs. That gain is 0.19 by
       design, as in (b), so the "gain above 10" of this row, written for a common-source MK1,
       does not apply to it, and ``doc/ldo.md`` gives the reasoning. The loop study prints
       n1, n2, nk and gmk1 of (d) at every corner at 0 and 5 mA. The hand analysis
       (``make ldo-hand``) prints n2, nk and the regions of MK1, MK2 and MF of the schematic at
       every corner at 0 and 5 mA, and all three stay in saturation or weak inversion.
     - partly
   * - R5
     - One deck cannot serve both ``signoff`` and CACE. ``signoff`` supplies the models,
       temperature and parameters, but CACE replaces only its own tokens. A deck with defaults
       therefore runs all 45 CACE conditions at one VIN and one temperature and prints the same
       figures for each, and CACE falls back to the schematic when there is no GDS.
     - weakens a check
     - Each bench is a plain body with no models, temperature or defaults. A thin CACE header per
       bench sets them from CACE tokens and includes the netlist that ``signoff`` extracted.
     - Nothing exists yet. The CACE work (``unbuilt:ldo:cace``) adds a test that fails when two
       conditions that differ in VIN or temperature print identical figures, and the datasheet
       names its netlist.
     - no
   * - R6
     - A row with samples is judged at the typical corner only. With ``samples = 30`` on
       ``vout``, ``pm`` and ``psrr_10k``, a design with 30 degrees of phase margin at fs_hot would
       have passed.
     - weakens a check
     - The locked specification has twin rows. ``vout``, ``pm`` and ``psrr_10k`` hold at all
       nine corners, and ``vout_mc``, ``pm_mc`` and ``psrr_10k_mc`` hold over 30 samples at tt.
     - The twin rows are in ``signoff/ldo.limits.toml``, and the ``loop`` bench exists
       (``benches/ldo/loop.sp``). ``signoff run`` will list 45 ``loop`` runs at the nine corners
       and 150 sampled runs at tt once the LDO and its sign-off configuration exist, which waits on
       ``unbuilt:ldo:schematic`` and ``unbuilt:ldo:layout``.
     - partly
   * - R7
     - A guard ring that is left out passes. With the ring call deleted no record is written, so
       ringcheck has nothing to compare, LVS treats the ptap as a wire and extraction cannot see
       it. A ring drawn around a stale box also passed, because the enclosed box came from the
       record itself.
     - weakens a check
     - Each block commits its list of rings and enclosed instances apart from the drawing script.
       ringcheck fails on no records and on a missing or extra record, and takes the enclosed
       boxes from the GDS. A second planted patch leaves a ring out.
     - ``tools/ringcheck`` runs in ``make rings`` (part of ``make prims`` and ``make test``)
       against the committed list ``tests/cases/guardring.rings``. ``tests/cases/ringcheck.test``
       has a case for no records, a missing record, an extra record and an instance outside the
       hole as the GDS places it. The planted patches ``tests/faults/ring_gap.patch`` and
       ``tests/faults/ring_removed.patch`` are listed in ``signoff/prims.toml``. The LDO's own
       ring list comes with its layout (``unbuilt:ldo:layout``).
     - yes
   * - R8
     - ``mat::mirror -ratio {1 4} -centroid`` cannot be common-centroid on two rows with whole
       units, because five units leave the reference half a row off the centre. DRC, LVS and the
       sweep would all pass it.
     - weakens a check
     - With an odd unit count every unit is split into two fingers of half width while that width
       stays legal, and otherwise the command refuses and names ``-ratio``. Every primitive returns
       its device centroids and the sweep asserts that they coincide.
     - The sweep case ``ld`` in ``tests/cases/mirror.tcl`` draws ``-ratio {1 4} -centroid``, and
       ``tools/draw.tcl`` fails every sweep case whose centroids do not coincide.
       ``tests/cases/mirror.test`` checks the split at the kit's minimum width and the refusal by
       ``-ratio`` below it.
     - yes
   * - R9
     - The dropout row cannot see wiring under C-only extraction. A 20 ohm strap, which would give
       311 mV in silicon, passes the 250 mV row because the pass device alone takes 211 mV at sf,
       -40 C. The CI table had no measured basis either. The LDO rows need at least 396 ngspice
       runs and two faults add 159, and one 12 us load step on a proxy of the extracted LDO took
       217 s.
     - weakens a check
     - The LDO is extracted with ``parasitics = "rc"``, the wiring from VIN to VOUT stays below
       5 ohm, and n2 reaches 0.15 V or less at VIN 1.44 V at sf, -40 C. CI is budgeted in
       CPU-minutes, measured on the first extracted netlist, with one run on two cores after each
       layout change.
     - The pass array alone is already judged this way. The ``pass_drop`` row of
       ``signoff/prims.toml`` simulates the RC-extracted ``mpo_ldo`` at 5 mA with its gate at
       0.15 V and VIN 1.44 V, and gave 144.5 mV at sf_cold (``make prims``). The ``dropout`` bench
       exists and gives 159.8 mV at sf_cold on the schematic (``make ldo``). The row on the
       RC-extracted LDO waits on ``unbuilt:ldo:layout``, and the measured budget on
       ``unbuilt:doc:ci_budget``.
     - partly

Second review
-------------

The second round filed four cases (S1 to S4). For each we ran the shortest simulation that shows
it, one block at one corner where that was enough, and wrote the rule that the unbuilt part must
follow. The decks are in ``analysis/review/``. Every figure in this section comes from
``sh analysis/review/run.sh`` (``make review``, part of ``make test``), which runs each deck in a
temporary folder of its own with one ngspice thread and the combined ``sky130.lib.spice``. It takes
about 20 s and exits non-zero when a run fails or a figure is missing. S3 needs the LDO itself and
has no deck.

The transistor corners are the process sections of that library. The kit pairs its resistor
corners with typical transistors only, in the sections ``ll`` (low res, low cap) and ``hh`` (high
res, high cap), and ``signoff`` builds ``res = "low"`` and ``res = "high"`` by swapping the low or
high resistor parameter file into the process section instead. The ``res_xhigh_po`` model takes
nothing from the transistor section that changes its value, so we used ``ll`` and ``hh`` for the
resistor runs.

S1, start-up with an undriven pass gate
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The deck ``startup_peak.sp`` contains the real pass device (``pfet_01v8``, W 7 um with m = 80, L
0.18 um), Cm = 1 pF from VOUT to n2, 100 pF and a 480 kohm divider, at fs_hot (fs, 125 C). VIN
ramps from 0 V to 1.95 V in 10 us. Nothing but Cm, the capacitance of the device and a 1 Gohm leak
holds n2, and we tried the leak to ground and to VIN. The last run adds a PMOS switch (W 1 um, L
0.15 um) from VIN to n2 whose gate is an ideal "bias not valid" signal. The signal stays asserted
for the whole 60 us, because nothing in the deck would drive n2 after its release.

.. list-table::
   :header-rows: 1

   * - run at fs_hot
     - peak VOUT
     - VOUT passes 1.32 V at
   * - n2 leaks to ground
     - 1.558 V
     - 9.44 us
   * - n2 leaks to VIN
     - 1.545 V
     - 9.48 us
   * - hold-off switch on n2
     - 0.117 V
     - never (the pass VSG stays at or below 0.14 V)

S2, settle time of an output stuck at 0 V
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The deck ``settle_zero.sp`` needs no models. A dead reference is held at 0 V, and a live one rises
to 0.5 V through an RC, while VIN ramps from 0 V to 1.8 V in 10 us. The naive figure is the last
time the output lies outside 1 % of its final value, counted from VIN reaching 90 %. The guarded
figure is the same number, printed only when the final value lies within 3 % of 0.5 V.

.. list-table::
   :header-rows: 1

   * - reference
     - final value
     - naive settle
     - guarded settle
   * - dead
     - 0 V
     - 0 us
     - none printed
   * - live
     - 0.498 V
     - 38.9 us
     - 38.9 us

S4, ``res_xhigh_po`` over the corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The deck ``xhigh_corners.sp`` builds the divider as twelve ``res_xhigh_po`` segments (W 0.35 um, L
5.48 um) at VOUT 1.2 V, and a bench IBIAS from a fixed 0.48 V across an identical string. It runs
at ``tt``, ``ll`` and ``hh`` at -40 C, 27 C and 125 C. ngspice drops the temperature coefficients
of a resistor whose value is an expression, which is how the kit writes the body of
``res_xhigh_po``, so in ngspice the resistor is flat over temperature. The deck therefore also
applies the body coefficients that the kit model declares (tc1 of -1.47e-3 - 5e-7 rs, tc2 of 2.7e-6,
at 25 C), both to the resistance and to the bench IBIAS. Ratios are to the typical corner at 27 C,
and IBIAS goes as 1/R with 1 uA at the typical corner.

.. list-table::
   :header-rows: 1

   * - resistor corner
     - corners of the specification
     - ratio in ngspice
     - ratio with the declared coefficients
     - IBIAS with the declared coefficients
   * - low res, -40 C
     - ff_cold
     - 0.850
     - 0.993
     - 1.007 uA
   * - low res, 125 C
     - ff_hot, sf_hot, fs_hot
     - 0.849
     - 0.679
     - 1.474 uA
   * - high res, -40 C
     - ss_cold, sf_cold, fs_cold
     - 1.150
     - 1.365
     - 0.732 uA
   * - high res, 125 C
     - ss_hot
     - 1.149
     - 0.883
     - 1.132 uA

At the worst corner (low res, 125 C) the divider draws 3.685 uA and the 19 uA of mirrored branches
(2, 8, 4, 4 and 1 uA at IBIAS = 1 uA) grow to 28.0 uA, so the zero-load current comes to 31.68 uA
against the 30 uA ``iq`` row. The same arithmetic on what ngspice shows gives a divider current
of 2.929 uA, an IBIAS of 1.172 uA and 25.19 uA in all. The largest mirrored total that meets 30 uA
at the worst corner is 17.86 uA at IBIAS = 1 uA.

Findings of the second review
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 4 28 9 24 28 7

   * - id
     - failing case
     - severity
     - fix
     - what covers it
     - exists
   * - S1
     - Before the error amplifier is biased, only Cm and leakage hold the pass gate, so the pass
       device may charge VOUT past the 1.32 V ``startup_peak`` limit during the VIN ramp. At
       fs_hot VOUT peaks at 1.558 V with the leak to ground and 1.545 V with the leak to VIN, and
       passes 1.32 V at 9.4 us in both. A hold-off switch keeps VOUT at 0.117 V.
     - misses a row
     - The LDO holds n2 at VIN through a PMOS switch from VIN to n2 until IBIAS and VREF are valid
       and the second stage can drive n2. The switch is on by default, so its gate sits at VSS
       whenever no bias current flows. The start-up bench runs once with the bias valid during
       the ramp and again with IBIAS and VREF arriving 10, 50 and 100 us late (T1), and
       ``startup_peak`` holds in every run at all nine corners.
     - The review deck ``analysis/review/startup_peak.sp`` exists and runs in ``make review``.
       The schematic has the switch (MHOLD), and the ``startup`` bench (``xschem/tb/startup.sch``)
       runs the four cases at zero load and 5 mA at the nine corners in ``make ldo``. The
       schematic misses ``startup_peak`` (1.49 V at the cold corners, after the bias has started
       the loop), which stands in ``signoff/pending``, and the row on the extracted LDO waits on
       ``unbuilt:ldo:layout``.
     - partly
   * - S2
     - A settle time taken as the time until the output stays within 1 % (bandgap) or 2 % (LDO) of
       its final value reads about 0 for an output stuck at 0 V, so a dead bandgap or a regulator
       that never starts would pass ``startup_settle``. The naive figure is 0 us for the dead
       reference and 38.9 us for the live one, and the guarded figure is printed for the live one
       only.
     - weakens a check
     - The start-up benches of the LDO and the bandgap print their settle figure only when the
       final value lies within 3 % of its target (0.5 V for VREF, 1.2 V for VOUT). Otherwise they
       print the final value and no settle figure, so the row fails. Every start-up run begins
       fully discharged, with VIN from 0 V, ``uic`` on the transient, every capacitor at 0 V and no
       ``.ic`` or ``.nodeset``. T4 tightens the window and the final value.
     - The review deck ``analysis/review/settle_zero.sp`` exists and runs in ``make review``. The
       LDO's ``startup`` bench follows the rule, and ``tests/cases/startbench.test`` runs it on
       stand-ins: an output stuck at 0 V prints neither figure, and final values 2.9 % and 3.1 %
       above and below 1.2 V are settled and not settled. The bandgap's bench waits on
       ``unbuilt:bgr:benches``.
     - partly
   * - S3
     - The Tian probe at VSENSE opens only the main loop. A right-half-plane pole or a poorly
       damped inner loop (EAF, Cm, the transient path or the adaptive bias) at one corner and load
       can hide from the ``pm`` and ``gm`` rows, and section 3.3 of the paper warns of ringing at
       start-up and on transients. It cannot be simulated without the LDO.
     - blocks sign-off
     - The hand analysis runs ``pz`` on the transistor-level loop opened at VSENSE at all nine
       corners and at iload 0, 10u, 100u, 1m and 5m, and fails on any pole with a positive real
       part. A load-step bench on the extracted LDO, with VSENSE tied to VOUT, steps the load by
       10 % of the load current of each point (at least 1 uA) at the same 45 points. It fails
       unless the peak-to-peak VOUT in the last 2 us of a 10 us window is below a quarter of that
       in the first 2 us after the edge. Scaled from the 217 s that a 12 us step took on the proxy
       of the extracted LDO, these 45 runs take about 135 CPU-minutes, more than the 80 that the CI
       budget gives the whole LDO, so ``doc/ci_budget.md`` must carry them.
     - On the macromodel the loop study's pole search covers every corner and load (R3). The
       schematic ``pz`` check runs in ``make ldo-hand``, but ngspice's search decides at none of
       the 45 points (a listed miss). The ``small_step`` bench runs on the schematic at the 45
       points and over 30 samples at tt in ``make ldo``, and judges ringing by ``ring_ratio``
       (V3). Every window turns three times at most, so every ratio is 0. Its runs on the
       extracted LDO wait on ``unbuilt:ldo:layout`` and their cost on ``unbuilt:doc:ci_budget``.
       The Makefile has no ``stability`` target yet.
     - partly
   * - S4
     - The output current of the bandgap goes as 1/R of ``res_xhigh_po``, so IBIAS and every
       branch mirrored from it grow at the hot, low-resistance corners, where the divider current
       is also largest. With the declared coefficients IBIAS spans 0.732 to 1.474 uA and the worst
       zero-load current is 31.68 uA against 30 uA. ngspice shows a flat resistor and 25.19 uA, so
       the ``iq`` row would pass a design that the kit's own coefficients put over the limit.
     - misses a row
     - The mirrored branches total no more than 17.86 uA at IBIAS = 1 uA (16 uA leaves margin),
       unless the LDO takes a bias that does not follow 1/R. The hand analysis budgets ``iq``
       with the declared coefficients. Every LDO bench feeds IBIAS from 0.48 V across a 480 kohm
       ``res_xhigh_po`` string with the declared body coefficient applied through ``temper``, so
       IBIAS follows the resistance and temperature of each corner. The loop and load-step rows
       also hold at the 0.732 uA of ss_cold, sf_cold and fs_cold.
     - The review deck ``analysis/review/xhigh_corners.sp`` exists and runs in ``make review``.
       The bench IBIAS source (``benches/ldo/ibias_source.spice``) exists, applies the declared
       coefficient through ``temper`` and feeds every corner of the loop study. The ``iq`` row
       waits on the ``dc`` bench (``unbuilt:ldo:bench_dc``), the budget on
       ``unbuilt:ldo:hand_analysis`` and the mirror total on ``unbuilt:ldo:schematic``.
     - partly

Third review
------------

One more reviewer read the plan's changes for the second review, with the requirements and the
whole plan, and looked for faults between the parts. The logs and decks behind the figures below
are not in the repository.

.. list-table::
   :header-rows: 1
   :widths: 4 28 9 24 28 7

   * - id
     - failing case
     - severity
     - fix
     - what covers it
     - exists
   * - T1
     - With IBIAS and VREF arriving 100 us after the VIN ramp, the hold-off switch keeps VOUT near
       0 V until then, so ``settle_us`` is at least 91 us for an ideal LDO and the 50 us row cannot
       pass. A run that ends just past 50 us never sees the bias arrive, so the case that the
       switch exists for is never simulated.
     - blocks sign-off
     - ``settle_us`` comes from the run with the bias valid during the ramp. The late-bias runs
       (10, 50 and 100 us) sit in the same deck, each lasting 50 us past the bias arrival, and
       print ``peak_v`` only.
     - The ``startup`` bench prints ``settle_us`` from the bias-valid run only, and each late run
       lasts 50 us past the bias arrival and prints its own ``peak_v``. A late run in which VOUT
       never reaches 97 % of 1.2 V prints no peak, because the peak of that start lies beyond the
       window. ``tests/cases/startbench.test`` checks on a stand-in whose peak grows with the
       bias delay that the four runs print their four peaks in order.
     - yes
   * - T2
     - ngspice ``pz`` on the RC-extracted pass array with Cm, 100 pF and the divider returns 787
       poles, 536 of them with a positive real part (up to +7.9e9 rad/s), while a 300 us transient
       of the same circuit settles smoothly. A ``pz`` rule on extracted netlists would fail a
       stable LDO at every point.
     - blocks sign-off
     - ``pz`` runs on the schematic netlist only. On the extracted LDO the small load step at the
       stability points judges ringing.
     - The loop study's ``pz`` runs on the macromodel only, and the positive-loop case in
       ``tests/cases/loopmeas.test`` checks the count of right-half-plane poles. The schematic
       check runs in ``make ldo-hand`` and does not decide (a listed miss). The small steps run on
       the schematic in ``make ldo`` (V3), and on the extracted LDO wait on
       ``unbuilt:ldo:layout``.
     - partly
   * - T3
     - The CI budget did not close on 2 cores. With the plan's figures for each run the LDO line
       came to at least 131 CPU-minutes against 80. A 300 us transient of the RC-extracted pass
       array took 229.6 s, against 5.7 s for the schematic device.
     - misses a row (CI within 60 minutes)
     - Every LDO bench runs with ``.option klu``, which took the same transient to 63.4 s with
       the same result, and transient windows stay as short as their figures allow.
       ``doc/ci_budget.md`` records the measured cost of each bench.
     - ``signoff/ldo.toml`` sets ``options = "klu"`` under ``[spice]``, so every LDO run uses
       KLU. ``doc/ci_budget.md`` with its two-core run waits on ``unbuilt:doc:ci_budget``.
     - partly
   * - T4
     - A start-up window that ends just past 50 us lets a slow exponential pass. VOUT =
       1.2 V (1 - exp(-t/10 us)) reads 1.170 V at the window end, inside the 3 % guard, and enters
       2 % of that value at 45.2 us, while it reaches 2 % of its true final value only after
       53.2 us.
     - weakens a check
     - The window runs to twice the limit past VIN at 90 %, the final value is the mean of the
       last 10 us, and ``settle_us`` is printed only when VOUT moves less than 0.5 % over them.
     - The ``startup`` bench runs to 109 us. In ``tests/cases/startbench.test`` that exponential,
       counted from the start of the VIN ramp, now reads its final value within 0.01 % and prints
       its true settle time, 30.1 us after VIN reaches 90 %, rather than an early one. An output
       that ends within 3 % but still moves 0.56 % over the last 10 us prints none, and one that
       moves 0.45 % prints its settle time.
     - yes
   * - T5
     - The divider and Rk lose their temperature coefficients in ngspice as well. At the hot,
       low-res corners the bench's divider draws 2.94 uA against 3.70 uA by the declared
       coefficients, so a design with 17.9 uA mirrored reads 29.4 uA and passes while it draws
       30.2 uA. At the cold corners the zero-load output pole is about 18 % optimistic.
     - weakens a check
     - The ``dc`` bench measures the divider current through VSENSE and adds the difference that
       the declared coefficient makes to ``iq_ua``. The loop study and the hand analysis scale the
       divider and Rk by the declared factors at the hot and cold corners. ``res_high_po`` keeps
       its coefficients in ngspice and can be chosen where that matters.
     - The loop study scales the divider by the IBIAS of each corner, which carries the declared
       coefficient, and scales Rk the same way in strategies (a) to (c). In strategy (d) Rk and R2
       are ``res_high_po``, which keeps its coefficients in ngspice, while the divider, Rs and Rok
       follow the corner's scale. In the schematic the divider, Rs and Rok are ``res_high_po`` too,
       because ngspice finds nonphysical operating points with the ``res_xhigh_po`` model in the
       loop. The ``dc`` bench (``xschem/tb/dc.sch``) therefore needs no correction, and
       ``tests/cases/dcbench.test`` checks the divider current at -40 and 125 C against the kit's
       declared coefficients. The hand analysis waits on ``unbuilt:ldo:hand_analysis``.
     - partly

Fourth review
-------------

The loop study had first chosen strategy (c), which leaves out the EAF branch and Cm that the
specification names, so the plan was changed to keep every element of the paper and to retune
strategy (b) (Ck 12 pF, Rk 100 kohm). One reviewer read the requirements, the revised plan, the
study and its macromodel, and made one idealisation of the macromodel real at a time. The figures
below come from the reviewer's runs on that macromodel and on a kit device deck, which are not in
the repository.

The five rules that followed are built into strategy (d), the macromodel
``xschem/study/macro_d.spice`` with its parameters in ``xschem/study/ldo_d.spice``, which the loop
study now chooses. Each of them is judged again at transistor level once the LDO exists.

.. list-table::
   :header-rows: 1
   :widths: 4 28 9 24 28 7

   * - id
     - failing case
     - severity
     - fix
     - what covers it
     - exists
   * - U1
     - n1 carries the bottom plate of Ck (about 87 fF to substrate for 12 pF over bare field,
       224 fF over met1), the plate of Ct1, the gate of the second stage with its Miller gain and
       the cascode drains, where the study had 50 fF. With 250 fF on n1 the retuned loop had 38.0
       degrees at ss_cold and 5 mA.
     - misses a row
     - The study and the hand analysis carry at least 250 fF on n1, and the compensation is tuned
       with it. Ck stays a MIM over bare field with nothing routed under it.
     - The loop study's strategy (d) carries 250 fF on n1, and its worst ``pm`` over the nine
       corners and five loads is 51.6 degrees (ff_cold, 100 uA, ``make loopstudy``). The ``pm`` row on the extracted LDO
       waits on ``unbuilt:ldo:layout``, where the placement of Ck is drawn too. The hand analysis
       (``make ldo-hand``) keeps n1 at 250 fF or more besides Ck and Ct1, where the schematic's
       devices alone bring 46 fF.
     - partly
   * - U2
     - MK1 and MF were driven through 1 pF and 1 Gohm. n2 moves from 0.44 to 0.63 V between 0 and
       5 mA, which is 14 to 17 nUt, and the coupled gate needs about 2 ms to return. With gmk1
       near zero the zero-load loop has 22 to 36 degrees. Every bench starts from the DC point,
       so none of them sees it.
     - misses a row
     - MK1 and MF sense DC-coupled nodes whose level does not follow the load. The hand analysis
       fails when gmk1 at 0 and at 5 mA differ by more than a factor of 2.
     - The loop study's strategy (d) follows the rule. MK1 senses n2 against VIN through the
       resistor Rs into the source of a PMOS common-gate device whose level does not follow the
       load, so the EAF gain is the resistor ratio Rok/Rs and gmk1 moves little with load. MF is
       a copy of M9 driven from n1, a DC-coupled node. The study prints gmk1 of (d) at 0 and 5 mA
       at every corner and marks a spread above 2. The branch's gmk1 moves by 1.6 % at most, and
       the gm of the MK1 device by a factor of 1.58 at most (``make loopstudy``). On the
       schematic ``make ldo-hand`` fails when gm(MK1) at 0 and 5 mA differ by more than 2 at any
       corner. It failed at the four cold corners (up to 106 at ss_cold) until MK2 went to 15
       units with Rok at 110 kohm (attempt 19 in ``doc/ldo.md``), and now gives 1.70 at most.
     - partly
   * - U3
     - The gain stage of the transient path drives the gates of its output pair. A pull-up PMOS at
       L 0.15 um leaks 1.7 uA at ff, 125 C (W 30 um, VSD 1.45 V), so it must be L 0.35 um or
       longer, and about 25 um wide for its current. With 50 fF of gate and a 0.5 uA stage,
       undershoot reaches 186 to 263 mV.
     - misses a row
     - The pull-up is L 0.35 um or longer, and the gain stage draws at least 1.2 uA at IBIAS 1 uA
       for every 60 fF of gate it drives, which the quiescent budget carries. The study models the
       slew of the stage with the measured gate capacitance.
     - The loop study's strategy (d) lets the gain stage slew into 100 fF of output-pair gate on
       a bias of its own, 4 uA at IBIAS 1 uA, and its worst undershoot is 102 mV (ss_hot,
       ``make loopstudy``). The pull-up length and the measured gate
       capacitance are transistor-level facts that the macromodel cannot show. The ``undershoot``
       row on the extracted LDO waits on ``unbuilt:ldo:schematic`` and ``unbuilt:ldo:layout``.
     - partly
   * - U4
     - A common-source second stage with a mirror load referenced to VIN lets only 0.29 to 0.52
       of the VIN ripple onto n2 at 10 kHz, where the study assumed all of it. With a share of 0.5
       the retuned loop gave -39.3 dB at ss_hot and zero load.
     - misses a row
     - The output resistance of the second stage to VIN is a resistor of about 600 kohm
       (``res_high_po``), with the pull-down at ten times that or more, so that the share is 0.9 or
       more. The study runs with the share measured on the transistor-level stage at every corner,
       at 0 and 5 mA.
     - The transistor-level deck of the second stage exists (``xschem/study/second_stage.sp``,
       M9 with its cascode, R2 as 597 um of ``res_high_po``, the source M11 and Rs to MK1's
       source). The loop study runs it at the nine corners at 0 and 5 mA, measures the share of
       VIN ripple on n2 at 10 kHz and uses it in the runs of strategy (d). The smallest share is
       0.971 (sf_cold, 5 mA), and the worst ``psrr_10k`` of (d) is -40.6 dB (ss_hot, 5 mA). The
       ``psrr_10k`` row on the
       transistor-level LDO waits on ``unbuilt:ldo:schematic`` and ``unbuilt:ldo:layout``, and the
       share in the operating-point table of the hand analysis on ``unbuilt:ldo:hand_analysis``.
     - partly
   * - U5
     - Only the tail of the folded cascode was boosted with load (the pass current over 10,000),
       while the folding sinks stayed at 0.4 uA times IBIAS. At 5 mA each input device carries
       0.45 uA at tt, more than its sink, so the cascode branch empties from about 2.9 mA of load
       at the cold corners.
     - misses a row
     - Each folding sink is raised by half of the tail's replica current, so the cascode branches
       keep their zero-load current at every load.
     - The loop study's strategy (d) raises each folding sink by half of any tail boost and prints
       the folding branch current at 5 mA at every corner. Its tail is not boosted, so the branch
       keeps its zero-load current by construction (0.35 to 0.70 uA over the corners). The operating-point table at 5 mA
       waits on ``unbuilt:ldo:hand_analysis``, and ``load_reg`` and ``pm`` at 5 mA on the
       transistor-level LDO wait on ``unbuilt:ldo:bench_dc``, ``unbuilt:ldo:schematic`` and
       ``unbuilt:ldo:layout``.
     - partly

Fifth review
------------

The plan changed after the first schematic. It gained a current-mode transient path with an n1
boost, a start-up rule for the bias, margins beyond the nine corners, a small-step stability row
and the block-level layout library. One reviewer read the requirements, the whole plan and a
load-step probe of the schematic's netlist, and ran decks on that netlist through ``signoff sim``.
Rows V1, V2 and V4 bind the transient path and are recorded with it. The figures of V3 are the
reviewer's runs.

.. list-table::
   :header-rows: 1
   :widths: 4 28 9 24 28 7

   * - id
     - failing case
     - severity
     - fix
     - what covers it
     - exists
   * - V3
     - A ratio of peak-to-peak values over whole windows passes a loop with 9 degrees of margin
       (sample 3 at 10 uA reads 0.084 and 0.074 against a limit of 0.25), because the slow dip of
       the main loop fills the first window. Only loops under about 5 degrees fail.
     - weakens a check
     - The ``small_step`` bench prints ``ring_ratio``, the second swing of the detrended response
       over the first, with its threshold set on stand-in loops of 30 degrees, which must pass,
       and 20 degrees, which must fail.
     - ``xschem/tb/small_step.sch`` measures each turn against the mean of its two neighbours,
       and our rows allow 0.5 at the nine corners and five loads and over 30 samples at tt.
       ``tests/cases/smallstep.test`` runs it on two-pole stand-ins with a 1 MHz crossover: 30
       degrees gives 0.419 and passes, 20 degrees 0.571 and fails, and the loops just inside
       and just past the limit (24.94 and 23.65 degrees) give 0.488 and 0.510. A ramp of 1 mV/us
       or a slow tail under the 30 degree loop moves its ratio by less than 0.01 and 0.03, a
       sustained oscillation gives 0.9997, and a run that stops early prints no figure. The
       schematic gives 0 everywhere. The rows on the extracted LDO wait on
       ``unbuilt:ldo:layout``.
     - yes
   * - V5
     - Found later: a fixed 1 uA IBIAS, IBIAS removed after regulation, a res/cap crossing and
       loads between sign-off points break rows or ratings the documents called met.
     - misses a row
     - ``doc/ldo.md`` says so.
     - No run of ours yet.
     - no
