# The LDO

The LDO turns VIN between 1.6 V and 1.95 V into 1.2 V for loads from 0 to 5 mA, with 100 pF on chip at
its output and no other capacitor. It is a three-stage regulator: a folded-cascode error amplifier
with a `pfet_01v8_lvt` input pair (n1), a second stage that drives the pass gate (n2), and the pass
device MPO (`pfet_01v8`, W 560 um, L 0.18 um) at VOUT. VREF is 0.5 V and the divider
(`res_xhigh_po`, 280 kohm over 200 kohm) divides VOUT by 2.4. Nodes and devices are named as in
"Enhanced active feedback technique with dynamic compensation for low-dropout voltage regulator"
(sections 3.1 and 3.2).

So far only the loop has been designed, on a macromodel of ideal transconductors around the kit
pass device (`xschem/study/macro.spice`). Every figure below comes from `make loopstudy`, whose
report is `doc/ldo_loop_study.md`, unless the text names another run.

## Compensation

### The problem

Equations (4) to (10) of the paper leave out the load capacitance. With 100 pF the output pole
moves by three decades over our load range. At zero load the pass device carries only the divider
current and the 0.3 uA of the MF sink, its gm is about 46 uS, and Rop (about 220 kohm with the
divider) puts the output pole near 7 kHz. At 5 mA gm is 40 mS, Rop 405 ohm and the pole near
4 MHz. Equation (10) keeps the crossover almost fixed over load, so the paper's analysis alone
cannot place it.

The supply rejection sets how much loop gain we need. When n2 follows VIN, the ripple reaches VOUT
only through the gds of the pass device, so the rejection is gds Rop over the loop gain. At 5 mA
gds Rop is about 1, so the `psrr_10k` row needs a loop gain of about 100 at 10 kHz, which is a
crossover near 1 MHz for a loop that falls at 20 dB a decade. At zero load gds Rop with the output
pole gives -11 dB at 10 kHz, so a loop gain of about 30 is enough there.

### The strategies compared

The study ran three strategies on the same macromodel, each at all nine corners of the
specification and at iload 0, 10 uA, 100 uA, 1 mA and 5 mA.

| strategy | idea | worst pm (deg) | worst psrr_10k (dB) | worst step (mV) |
| --- | --- | --- | --- | --- |
| (a) | the paper's fixed EAF compensation, with Cm, a weak MF and a fixed Ct1 | 44.3, ff_cold at 100 uA | -49.5 | 78 / 91 |
| (b) | (a) with the first stage and the EAF branch biased from a replica of MPO | 45.4, ff_cold at 100 uA | -52.1 | 78 / 90 |
| (c) | VOUT dominant at light load, a zero that follows the output pole | 53.0, ff_cold at 10 uA | -43.3 | 92 / 97 |

Every strategy holds gm above 13.9 dB, and none shows a right-half-plane pole where the pole
search decided. All three use the same transient path, described below.

We build strategy (c). Strategy (a) misses the `pm` row at ff_cold, and strategy (b) meets it with
0.4 degrees to spare, which transistor parasitics and mismatch will take. Strategy (c) leaves 8
degrees. Its supply rejection has less margin (3.3 dB against 12 dB for (b)), and this is the
row to watch at transistor level, because it depends on how closely the pass gate follows VIN (see
below). Strategy (b) stays in the study as the fallback.

### The chosen strategy

The output node of the first stage, n1, carries Ct1 in series with Mt1, a small MOS in weak
inversion that acts as Rt1. The error amplifier therefore has its dominant pole at n1 (R1 with
Ct1, well below 100 Hz) and a zero at 1/(Rt1 Ct1). Mt1 is biased from a replica of the pass
device, so its current is the pass current over 793 plus an 8.55 nA floor, and Rt1 = n Ut / I falls
with load as Rop does. The zero then stays near the output pole 1/(Rop CL) from zero load to 5 mA,
and what is left is a loop with one dominant pole, whose crossover is

    fc = beta gmI A2 gmp Rop / (2 pi Ct1)

with beta = 1/2.4 and A2 the gain of the second stage. Only gmp Rop moves with load, from about 10
at zero load to about 16 at 5 mA, so the crossover stays between 0.57 and 3.1 MHz over every corner
and load. The floor current of Mt1 stands in for the divider, which sets Rop at zero load.

Three further choices keep the remaining poles above the crossover and the rejection in reach.

- The second stage has a low output resistance, 50 kohm at 1 uA, so that the pass gate's 0.35 to
  0.62 pF puts the n2 pole above 3 MHz. A plain common-source stage at 1 uA would have megohms
  there. The stage must therefore be a buffer with local feedback, such as a flipped voltage
  follower, with a gain of about 1.5 from n1.
- That output resistance returns to VIN, so the pass gate follows a VIN ripple and only gds lets
  it through. The study's sensitivity table shows how fast this fails: if n2 carries only 95 % of
  the ripple, the zero-load rejection at tt falls from -47.2 dB to -41.5 dB, and at 90 % it misses
  the row. The second stage must hold n2 to VIN within a few percent at 10 kHz.
- The first stage's tail current rises with load by the pass current over 8000, again from a
  replica. This raises gmI and the crossover at heavy load, where the 10 kHz rejection is
  tightest, and adds nothing at zero load.

The EAF branch (MK1, MK2, Ck and Rk) and Cm are not used. Finding R3 (a Ck loop of the wrong sense)
therefore cannot arise, and since nothing senses the DC level of n2, neither can finding R4 (MK1
out of saturation over the n2 range). MF stays as a 0.3 uA sink at VOUT with no signal on its gate.
It raises the pass device's minimum current, but a gate coupled from n2 would carry the VIN ripple
into VOUT. While strategies (a) and (b) were tuned, lowering MF's bias from 1.6 uA to 0.15 uA took
their worst rejection at tt, sf_cold and fs_hot from about -35 dB to about -50 dB. Those tuning
runs are not part of `make loopstudy`.

### Transient path

A 0 to 5 mA edge of 200 ns into 100 pF drops VOUT by 150 mV after about 35 ns unless the pass
current follows, and a loop with a crossover near 1 MHz cannot. The transient path senses VOUT
directly, bypassing n1 (finding R2). VOUT is coupled through 1 pF to a high-impedance node
(proportional sense) and through another 1 pF into a 30 kohm input (sense of its rate of change,
30 ns). Both drive a gain stage of 4 and a class-AB pair that idles at 2 nA a side and gives up to
40 uA, 80 % into n2 and 20 % into n1. In the tuning runs it delivered its 40 uA within about 15 ns
of the edge.

The derivative sense is what makes the path stable. Without it the driver, the pass gate and the
100 pF form a loop of two integrators, which broke into a large-signal oscillation at the edge. The
share into n1 lets n1 take up the new level on Ct1. Without it, in the tuning runs, VOUT sat about
65 mV low for 11 us while n1 slewed, and with it VOUT recovered in under 4 us. The worst step is 92 mV of undershoot and 97 mV
of overshoot, at the hot corners. After the 5 to 0 mA edge the hot corners show a decaying series
of small kicks for about 15 us, because only the divider and MF discharge the 100 pF.

The peak is set by the hold that follows the edge, not by the edge itself. While n1 is still
moving, the second stage pulls n2 back with its 4 uA limit, and the driver's sinh law needs an
error of about n Ut asinh(5 uA / 4 nA) / 4 to match it. That is 66 mV at tt and 87 mV at fs_hot,
against 66 mV and 92 mV simulated, so the undershoot follows n Ut, which is largest hot.

## Values and budgets

| element | value | note |
| --- | --- | --- |
| Ct1 | 7.5 pF | MIM, about 3,750 um2 |
| Mt1 | n Ut / (8.55 nA + Ipass / 793) | weak inversion, biased from a replica of MPO at 1/793 |
| first stage | 0.375 uA tail at IBIAS 1 uA, plus Ipass / 8000 | gmI 5.6 uS at zero load, 14.9 uS at 5 mA |
| second stage | 1 uA, 50 kohm output resistance, returned to VIN | gain about 1.5 |
| MF | 0.3 uA sink at VOUT | no signal |
| transient path | 1 pF and 1 pF sense, gain 4, 2 nA idle, 40 uA peak | about 0.5 uA for its gain stage |
| Cm, Ck, Rk | not used | |

The targets of every stage at zero load and at 5 mA are tabled in the study report.

The quiescent budget is 30 uA at zero load with the IBIAS of each corner. Every branch mirrored
from IBIAS, and the divider too, goes as 1/R of `res_xhigh_po` and grows by 1.473 at the corner
with the largest IBIAS. The study counts the first stage twice its tail for the folded branches,
each of the second stage and the transient path as a bias branch beside its output, and the
reference mirrors at 1.5 uA. Strategy (c) then draws 7.6 uA at IBIAS 1 uA and 11.1 uA at the
largest IBIAS, well inside the 30 uA row.

## The macromodel against hand analysis

The study compares two figures of strategy (a) at tt with hand analysis.

The zero-load VOUT pole from (gmp + gmf) Cm / ((Cm + Cgg) CL) is 50.2 kHz, and the nearest real pole
of the opened loop is 50.3 kHz.

The crossover at 5 mA from equation (10) is 5.8 MHz, while the loop bench gives 2.9 MHz. This is a
listed miss of the unit test `loophand-crossover`. Equation (10) assumes that the EAF loop still
integrates at the crossover, so that n1 behaves as a virtual ground and the first stage's current
flows through Ck. Rk in series with Ck (160 kohm and 6.25 pF) puts that loop's zero at about
160 kHz. Above it the Ck branch is resistive, the loop gain flattens at beta gmI Rk gmp Rop /
(gmk1 Rok), about 36, and the crossover is set by the output pole (3.9 MHz) and the n2 pole
instead. Equation (10) therefore holds only for a crossover below 1/(2 pi Rk Ck).

## Checks of our own measurement

The loop, supply-rejection and pole-zero decks are our own measurements, so `tests/cases/loopmeas.test`
runs them on circuits with an analytic answer. A two-pole loop must give its phase margin within 1
degree and its crossover within 2 %, a three-pole loop its gain margin within 0.5 dB, a loop that
never reaches 0 dB must print no margin at all, and one that rises through 0 dB before it falls is
measured at the falling crossing. Two supply-rejection circuits with opposite slopes check both
frequencies and their order. A deliberately positive local loop gives its right-half-plane pole.

ngspice's pole search is not reliable on this loop. It can give up at its iteration limit, or
return 56 roots, many of them in the right half-plane, where the network has 19. The study
therefore accepts a search only when it finds the strategy's usual number of poles, or when what
it found before giving up reaches 1e11 rad/s, and tries again with other time constants of the
deck's DC tie. Six points of (a) and (b) stayed undecided. Every point of (c) decided.

## Open items

- Every figure here is the macromodel's. The transistor-level LDO must meet the same rows, and
  the elements above are targets for it, not a design yet. The riskiest are the 50 kohm second
  stage that follows VIN within a few percent, and Mt1's tracking of the output pole.
- Mismatch is not in the macromodel, so the `pm_mc` and `psrr_10k_mc` rows are not studied.
- The stretch row `psrr_1m` (-20 dB) is missed at 5 mA by every strategy: (c) gives -5 to -12 dB.
- The pole search that decides the right-half-plane question must run on the transistor-level
  netlist, where the study's retry rule may not be enough.
