Design review
=============

The LDO turns VIN between 1.6 V and 1.95 V into 1.2 V for a load of 0 to 5 mA with 100 pF on chip.
The plan took its compensation from "Enhanced active feedback technique with dynamic compensation
for low-dropout voltage regulator" (sections 3.1 and 3.2), and the loop study has since chosen a
compensation that follows the load instead (``doc/ldo.md``). The current-mode bandgap that feeds
it follows. The plan for both was put through two rounds of review before any of it was
built. This page records each finding, what we changed or decided, and which part will show that it
holds. The LDO's loop has been settled on a macromodel (``make loopstudy``), but no circuit or layout
of the LDO or the bandgap exists yet, so most findings are carried as rules for parts that still
have an ``unbuilt:`` row in ``signoff/pending``.

First review
------------

The first round looked for failures in ordinary operation, at the limits and in mode changes, and
in the budgets. Each finding was shown on a short ngspice deck with the kit models, a 560 um pass
device at L 0.18 um, 100 pF and a 480 kohm divider. The specification was not eased for any of them.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 25 25

   * - id
     - failing case
     - severity
     - fix, or why there is none
     - what covers it
   * - R1
     - Equations (4) to (10) of the paper (section 3.2) leave out the 100 pF load. At zero load
       the pass device carries only the divider current and its gm is about 40 uS, which puts the
       VOUT pole near 60 kHz (54 kHz at sf, -40 C), while at 5 mA it sits near 55 MHz. Equation
       (10) keeps the crossover almost fixed, so a crossover low enough for 45 degrees at zero load
       gives about -21 dB of PSRR at 10 kHz and 5 mA, and one high enough for PSRR leaves 6 to 25
       degrees at zero load.
     - blocks sign-off
     - The compensation follows the load. The candidates are bias from a pass replica, a zero
       that tracks the output pole, and VOUT as the dominant pole at light load (the case that
       section 3.3 of the paper treats). A macromodel study over 0, 10 uA, 100 uA, 1 mA and 5 mA
       chooses before any device is sized, and the hand analysis adds Cop, Rop and Cgg.
     - Settled on the macromodel, still open at transistor level. ``make loopstudy`` (report in
       ``doc/ldo_loop_study.md``) ran three strategies at all nine corners and five loads. The
       paper's fixed compensation missed 45 degrees at ff_cold (44.3), its load-adaptive version
       held 45.4, and the chosen strategy, with VOUT dominant at light load and a zero that
       follows the output pole, held 53.0 degrees and -43.3 dB at 10 kHz. ``doc/ldo.md`` gives the
       choice. The ``pm`` and ``psrr_10k`` rows judge the transistor-level LDO once it exists.
   * - R2
     - A class-A second stage cannot pull the pass gate down in time on a 0 to 5 mA step with a
       200 ns edge. The gate must fall 0.39 V at tt and 0.66 V at ff_hot and fs_hot within about
       35 ns. An ideal driver limited to 6 uA gave 351 mV of undershoot at tt and 446 mV at ff_hot
       with Cm = 3 pF, and a 6 uA pull-up already gave 150 mV of overshoot at ff_hot.
     - misses a row
     - A transient path from VOUT to the pass gate bypasses n1 in both directions. It idles at
       1 uA or less and gives at least 40 uA for 50 ns at ff_hot and fs_hot. Cm stays near 1 pF.
     - Settled on the macromodel, still open at transistor level. The loop study's transient path
       senses VOUT proportionally and by its rate of change, idles at 2 nA a side and gives up to
       40 uA into n2 and n1. With it the ``load_step`` bench gave at most 92 mV of undershoot and
       97 mV of overshoot at the nine corners. The same bench judges the transistor-level LDO.
   * - R3
     - Read literally, the local loop through Ck is positive feedback. With an inverting MK1 after
       the common-source second stage, the path from n1 to nk does not invert, and a linear model
       placed poles at +62 rad/s and +5.8e7 rad/s. The Tian probe at VSENSE cannot see them,
       because that loop never passes through VSENSE.
     - blocks sign-off
     - The path from n1 to nk inverts overall. The hand analysis runs ``pz`` on the loop opened at
       VSENSE and fails on any pole in the right half-plane.
     - The chosen compensation has no Ck loop. The loop study runs ``pz`` on the loop opened at
       VSENSE at every corner and load, and ``tests/cases/loopmeas.test`` has the case with a
       deliberately positive loop. ngspice's pole search is unreliable on this loop, so the study
       accepts a search only when it finds the network's usual number of poles, and six points of
       the two EAF strategies stayed undecided. The transistor-level check is still open in the
       hand analysis (``unbuilt:ldo:hand_analysis``).
   * - R4
     - An MK1 driven from n2 leaves saturation. n2 moves from 0.20 V at the dropout point (sf,
       -40 C) through 0.76 V (5 mA, tt) and 1.30 V (zero load, tt) to 1.79 V (zero load, fs,
       125 C), and a common-source MK1 keeps a gain above 3 only for n2 between 0.568 V and
       0.597 V.
     - blocks sign-off
     - MK1 senses a node whose DC level does not follow the load, or it is AC-coupled with a bias
       of its own. Its gain stays above 10 everywhere.
     - The chosen compensation has no MK1 and nothing senses the DC level of n2. In the study's
       EAF strategies MK1 is a PMOS with its source at VIN, AC-coupled from n2. The hand analysis
       still prints n2 and the region of every device of the transistor-level loop.
   * - R5
     - One deck cannot serve both ``signoff`` and CACE. ``signoff`` supplies the models,
       temperature and parameters, but CACE replaces only its own tokens. A deck with defaults
       therefore runs all 45 CACE conditions at one VIN and one temperature and prints the same
       figures for each, and CACE falls back to the schematic when there is no GDS.
     - weakens a check
     - Each bench is a plain body with no models, temperature or defaults. A thin CACE header per
       bench sets them from CACE tokens and includes the netlist that ``signoff`` extracted.
     - Still open. The CACE work (``unbuilt:ldo:cace``) adds a test that fails when two
       conditions that differ in VIN or temperature print identical figures, and the datasheet
       names its netlist.
   * - R6
     - A row with samples is judged at the typical corner only. With ``samples = 30`` on
       ``vout``, ``pm`` and ``psrr_10k``, a design with 30 degrees of phase margin at fs_hot would
       have passed.
     - weakens a check
     - The locked specification has twin rows. ``vout``, ``pm`` and ``psrr_10k`` hold at all
       nine corners, and ``vout_mc``, ``pm_mc`` and ``psrr_10k_mc`` hold over 30 samples at tt.
     - Fixed in the locked specification. ``signoff run`` will list 45 ``loop`` runs at the nine
       corners and 150 sampled runs at tt once the loop bench exists.
   * - R7
     - A guard ring that is left out passes. With the ring call deleted no record is written, so
       ringcheck has nothing to compare, LVS treats the ptap as a wire and extraction cannot see
       it. A ring drawn around a stale box also passed, because the enclosed box came from the
       record itself.
     - weakens a check
     - Each block commits its list of rings and enclosed instances apart from the drawing script.
       ringcheck fails on no records and on a missing or extra record, and takes the enclosed
       boxes from the GDS. A second planted patch leaves a ring out.
     - Still open. ``unbuilt:mat:guardring`` and ``unbuilt:mat:closure_check`` bring the record
       and its check with a case for each of these, and ``unbuilt:fault:ring_gap`` and
       ``unbuilt:fault:ring_removed`` are the planted patches.
   * - R8
     - ``mat::mirror -ratio {1 4} -centroid`` cannot be common-centroid on two rows with whole
       units, because five units leave the reference half a row off the centre. DRC, LVS and the
       sweep would all pass it.
     - weakens a check
     - With an odd unit count every unit is split into two fingers of half width while that width
       stays legal, and otherwise the command refuses and names ``-ratio``. Every primitive returns
       its device centroids and the sweep asserts that they coincide.
     - Still open. The ``{1 4} -centroid`` case in the sweep of ``unbuilt:mat:mirror`` covers it.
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
     - Still open. The ``dropout`` row on the RC-extracted layout covers the wiring once the
       layout and the dropout bench exist, and ``unbuilt:doc:ci_budget`` records the measured
       budget. The pass array alone is already judged this way: the ``pass_drop`` row of
       ``signoff/prims.toml`` simulates the RC-extracted ``mpo_ldo`` at 5 mA with its gate at
       0.15 V and VIN 1.44 V, and gave 144.5 mV at sf_cold (``make prims``).

Second review
-------------

The second round filed four cases. For each we ran the shortest simulation that shows it, one block
at one corner where that was enough, and wrote the rule that the unbuilt part must follow. The decks
are in ``analysis/review/``. Every figure in this section comes from ``sh analysis/review/run.sh``,
which runs each deck in a temporary folder of its own with one ngspice thread and the combined
``sky130.lib.spice``. It takes about 20 s and exits non-zero when a run fails or a figure is
missing.

The transistor corners are the process sections of that library. The kit pairs its resistor
corners with typical transistors only, in the sections ``ll`` (low res, low cap) and ``hh`` (high
res, high cap), and ``signoff`` builds ``res = "low"`` and ``res = "high"`` by swapping the low or
high resistor parameter file into the process section instead. The ``res_xhigh_po`` model takes
nothing from the transistor section that changes its value, so we used ``ll`` and ``hh`` for the
resistor runs.

Case 1, start-up with an undriven pass gate
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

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

Case 2, settle time of an output stuck at 0 V
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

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

Case 4, ``res_xhigh_po`` over the corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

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

Cases and rules
~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 20 30 38 12

   * - case
     - what the shortest simulation showed
     - rule for the unbuilt part
     - status
   * - 1. Before the error amplifier is biased, only Cm and leakage hold the pass gate, so the pass
       device may charge VOUT past the 1.32 V ``startup_peak`` limit during the VIN ramp.
     - The case holds. At fs_hot VOUT peaks at 1.558 V with the leak to ground and 1.545 V with the
       leak to VIN, and passes 1.32 V at 9.4 us in both. A hold-off switch keeps VOUT at 0.117 V.
     - The LDO holds n2 at VIN through a PMOS switch from VIN to n2 until IBIAS and VREF are valid
       and the second stage can drive n2. The switch is on by default, so its gate sits at VSS
       whenever no bias current flows. The start-up bench ramps IBIAS and VREF a few microseconds
       after VIN, so that the window without bias is exercised, and ``startup_peak`` holds at all
       nine corners.
     - not built yet
   * - 2. A settle time taken as the time until the output stays within 1 % (bandgap) or 2 %
       (LDO) of its final value reads about 0 for an output stuck at 0 V, so a dead bandgap or a
       regulator that never starts would pass ``startup_settle``.
     - The case holds. The naive figure is 0 us for the dead reference and 38.9 us for the live
       one. The guarded figure is 38.9 us for the live one and is not printed for the dead one.
     - The start-up benches of the LDO and the bandgap print their settle figure only when the
       final value lies within 3 % of its target (0.5 V for VREF, 1.2 V for VOUT). Otherwise they
       print the final value and no settle figure, so the row fails. Every start-up run begins
       fully discharged, with VIN from 0 V, ``uic`` on the transient, every capacitor at 0 V and no
       ``.ic`` or ``.nodeset``.
     - not built yet
   * - 3. The Tian probe at VSENSE opens only the main loop. A right-half-plane pole or a poorly
       damped local loop (EAF or Cm) at one corner and load can hide from the ``pm`` and ``gm``
       rows, and section 3.3 of the paper warns of ringing at start-up and on transients.
     - Not simulated. It cannot be shown without the LDO, and none of the LDO is built.
     - The hand analysis runs ``pz`` on the transistor-level loop opened at VSENSE at all nine
       corners and at iload 0, 10u, 100u, 1m and 5m, and fails on any pole with a positive real
       part. A load-step bench on the extracted LDO, with VSENSE tied to VOUT, steps the load by
       10 % of the load current of each point (at least 1 uA) at the same 45 points. It fails unless the
       peak-to-peak VOUT in the last 2 us of a 10 us window is below a quarter of that in the
       first 2 us after the edge. Scaled from the 217 s that a 12 us step took on the proxy of the
       extracted LDO, these 45 runs take about 135 CPU-minutes, more than the 80 that the CI
       budget gives the whole LDO, so ``doc/ci_budget.md`` must carry them.
     - still open
   * - 4. The output current of the bandgap goes as 1/R of ``res_xhigh_po``, so IBIAS and every branch
       mirrored from it grow at the hot, low-resistance corners, where the divider current is
       also largest.
     - The case holds. With the declared coefficients IBIAS spans 0.732 to 1.474 uA and the
       worst zero-load current is 31.68 uA against 30 uA. ngspice shows a flat resistor and
       25.19 uA, so the ``iq`` row would pass a design that the kit's own coefficients put over the
       limit.
     - The mirrored branches total no more than 17.86 uA at IBIAS = 1 uA (16 uA leaves margin),
       unless the LDO takes a bias that does not follow 1/R. The hand analysis budgets ``iq``
       with the declared coefficients, because ngspice shows the divider 0.76 uA low at the hot
       low-res corners. Every LDO bench feeds IBIAS from 0.48 V across a 480 kohm
       ``res_xhigh_po`` string with the declared body coefficient applied through ``temper``, so
       IBIAS follows the resistance and temperature of each corner. The loop and load-step rows also
       hold at the 0.732 uA of ss_cold, sf_cold and fs_cold.
     - not built yet
