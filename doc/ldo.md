# The LDO

The LDO turns VIN between 1.6 V and 1.95 V into 1.2 V for loads from 0 to 5 mA, with 100 pF on chip at
its output and no other capacitor. It is a three-stage regulator: a folded-cascode error amplifier
with a `pfet_01v8_lvt` input pair (n1), a second stage that drives the pass gate (n2), and the pass
device MPO (`pfet_01v8`, W 560 um, L 0.18 um) at VOUT. VREF is 0.5 V and the divider
(`res_xhigh_po`, 280 kohm over 200 kohm) divides VOUT by 2.4. Nodes and devices are named as in
"Enhanced active feedback technique with dynamic compensation for low-dropout voltage regulator"
(sections 3.1 and 3.2), and the circuit keeps every element of that paper: the folded-cascode first
stage (M1 to M8), the second stage (M9 to M12), MPO, the EAF branch (MK1, MK2, Ck and Rk), Cm with
MF, and Ct1 with Mt1. What we add to it (a source beside R2, the resistor Rs into MK1, and a
transient path) sits beside those elements, never in their place.

So far only the loop has been designed, on macromodels around the kit pass device
(`xschem/study/`). Every figure below comes from `make loopstudy`, whose report is
`doc/ldo_loop_study.md`, unless the text names another run.

## Compensation

### The problem

Equations (4) to (10) of the paper leave out the load capacitance. With 100 pF the output pole
moves by three decades over our load range. At zero load the pass device carries only the divider
current and the MF sink, and at tt its gm is about 98 uS with Rop at 135 kohm, which puts the output
pole near 12 kHz. At 5 mA gm is 40 mS, Rop 405 ohm and the pole near 4 MHz.

The supply rejection sets how much loop gain we need. When n2 follows VIN, the ripple reaches VOUT
only through the gds of the pass device, so the rejection is gds Rop over the loop gain. At 5 mA
gds Rop is about 1, so the `psrr_10k` row needs a loop gain of about 100 at 10 kHz. At zero load
gds Rop with the output pole gives about -11 dB at 10 kHz, so a loop gain of about 30 is enough.

### The strategies compared

The study runs four strategies on the same benches, each at all nine corners of the
specification and at iload 0, 10 uA, 100 uA, 1 mA and 5 mA.

| strategy | idea | worst pm (deg) | worst psrr_10k (dB) | worst step (mV) |
| --- | --- | --- | --- | --- |
| (a) | the paper's fixed EAF compensation, MK1 and MF coupled from n2 through capacitors | 44.3, ff_cold at 100 uA | -49.5 | 78 / 91 |
| (b) | (a) with the first stage and the EAF branch biased from a replica of MPO | 45.4, ff_cold at 100 uA | -52.1 | 78 / 90 |
| (c) | VOUT dominant at light load, no EAF branch and no Cm | 53.0, ff_cold at 10 uA | -43.3 | 92 / 97 |
| (d) | every element of the paper, under the fourth review's five rules | 51.6, ff_cold at 100 uA | -40.6 | 102 / 79 |

We build strategy (d). Strategies (a) and (b) couple MK1 and MF through a capacitor and a gigohm,
which the fourth review ruled out (U2), and (b) meets `pm` with 0.4 degrees to spare before any of
the review's idealisations is made real. Strategy (c) leaves out Ck, so the planted Ck-fifth fault
could not fail it, and the specification names the EAF branch and Cm as parts of the circuit. It
stays in the report as a comparison and is not built.

### Strategy (d)

The macromodel of (d) is `xschem/study/macro_d.spice` with the values in
`xschem/study/ldo_d.spice`. Its transconductors work in weak inversion with gm = I/(n Ut) at the
current their branch really carries, and R2 and Rk are kit `res_high_po` segments, so the hot and
cold corners see their real values.

**First stage.** A folded cascode with a 0.25 uA tail and 0.6 uA folding sinks at IBIAS 1 uA, so each
cascode branch carries 0.475 uA. gmI is 3.7 uS and the output resistance at n1 137 Mohm at tt. n1
carries 250 fF besides Ck and Ct1 (the fourth review's rule U1). The tail is not boosted from a
replica in this strategy (na = 0). The macromodel raises each folding sink by half of any tail
boost (U5), which keeps the cascode branches at their zero-load current, but with no boost that
rule has nothing to do yet.

**Second stage.** M9 pulls n2 down through its cascode M10, and R2 (600 kohm of `res_high_po`)
returns n2 to VIN. The pull-down's own output resistance is far above R2, so n2 follows a VIN ripple
(U4). A PMOS source M11 of 2 uA at IBIAS 1 uA sits beside R2. Without it, at the hot corners and
zero load n2 sits near VIN, R2 carries only about a quarter of a microampere, and M9 with its gmII
almost turns off. Attempt 2 in the report shows the loop falling to 26 degrees there. With M11, M9 carries 3.2 uA at zero
load and 4.5 uA at 5 mA at tt, and gmII moves from 95 to 133 uS.

**EAF branch.** MK1 is a PMOS common-gate device. Its source x is held about 0.3 V below VIN by its
gate bias, and MK2 feeds x with 1.6 uA at IBIAS 1 uA. Rs (1 Mohm of `res_xhigh_po`) runs from x to
n2, and MK1 passes what Rs leaves into nk, which Rok (200 kohm of `res_xhigh_po`) loads to ground.
nk therefore follows n2 against VIN with the gain Rok/Rs, 0.19, at every load, and carries no VIN
ripple of its own. Rk (a 20 um `res_high_po` segment, about 20 kohm) and Ck (12 pF) close the loop
from nk to n1. The first version of (d) used an NMOS follower from a tap of R2, which also has a
steady gm, but its output carried the VIN ripple into n1 through Ck, and in a tuning run (not part
of `make loopstudy`) it gave -12.8 dB of supply rejection at tt.

**Cm and MF.** Cm (1.5 pF) runs from VOUT to n2 and splits the n2 and output poles. MF is a copy of
M9 at 1.2 times its width, with its gate on n1 and its drain on VOUT. Its current (3.8 uA at zero
load, tt) keeps the pass device's gm up at zero load, where the output pole is lowest, and its
signal from n1 opposes the main path, as the minus sign of the gmf term in equation (6) has it.
At zero load and tt the main path's transconductance from n1 to VOUT (gmII times R2 in parallel
with Rs times gmp, 3.5 mS) is 30 times gmf, and at 5 mA far more.

**Ct1 and Mt1.** Ct1 (6 pF) in series with Mt1, biased as a 150 kohm resistor, loads n1 above
180 kHz, which holds the crossover down at the middle loads where gmp Rop is largest.

**Transient path.** VOUT drives a gain stage through 1 pF (proportional sense) and through 1 pF
into 60 kohm (sense of its rate of change). The gain stage has a gain of 8 and slews into 100 fF of
output-pair gate on its own 4 uA at IBIAS 1 uA, which is more than the rule's 1.2 uA for every
60 fF (U3). The output pair idles at 50 pA a side and gives at most 40 uA, 98 % into n2 and 2 %
into n1. The idle is that low because the proportional sense otherwise forms a second loop around
MPO. In the tuning runs, at a 2 nA idle it shunted n2 and cut the gain from n1 to n2 from about 15
to about 4 between 100 Hz and 10 kHz. The
pull-up is a PMOS at L 0.35 um, which leaks picoamperes hot where one at L 0.15 um leaks 1.7 uA.
With a fifth of the current into n1 (attempt 7) the path kicks n1 so hard that the undershoot
reaches 540 mV.

### The sense of each loop (R3, R4)

The EAF loop must be negative feedback. When n1 rises, M9 pulls n2 down, more current flows from x
through Rs, MK1 passes less into nk, and nk falls. The path from n1 to nk therefore inverts, and Ck
returns a negative feedback to n1. The pole search of the loop opened at VSENSE finds no
right-half-plane pole of (d) at any of the 45 points.

MK1 senses n2 without following its level. Over the load n2 moves from 1.25 V to 0.76 V at tt (and
from 0.37 V to 1.72 V over all corners), while x moves only by the change of MK1's VSG. MK1 stays
in saturation, because nk sits between 0.14 V and 0.33 V and x near VIN minus 0.3 V. Its current
moves between 1.35 and 0.88 uA at tt, a spread of gm(MK1) of 1.58 at most over the nine corners,
and the branch's transconductance from n2, 1/(Rs + 1/gm(MK1)), moves by 1.6 % at most. R4 asked
for an MK1 gain above 10. That figure belongs to a common-source MK1. In (d) the EAF gain from n2
to nk is 0.19 by design, as it was in (b), and the Miller effect on Ck comes mostly from the second
stage, whose gain (gmII times R2 in parallel with Rs) is 35 at zero load and 50 at 5 mA at tt.

### Against the study's targets

| figure | target | worst of (d) | where |
| --- | --- | --- | --- |
| pm | 50 degrees or more (45 plus 5 held for parasitics) | 51.6 | ff_cold, 100 uA |
| gm | 10 dB or more | 13.0 | ff_cold, 100 uA |
| psrr_10k | -40 dB or better, at 0 and 5 mA | -40.6 | ss_hot, 5 mA |
| undershoot | 150 mV or less | 102.1 | ss_hot |
| overshoot | 150 mV or less | 78.7 | ss_hot |
| mirrored branches at IBIAS 1 uA | 16 uA or less | 11.0 | zero load, tt |

Every target is met, with 0.6 dB of supply rejection to spare at ss_hot and 5 mA. That is the
row to watch at transistor level. The share of the VIN ripple on n2 comes from the transistor-level
second stage (`xschem/study/second_stage.sp`) at each corner at 0 and 5 mA, and its smallest
value is 0.971, at sf_cold and 5 mA. The report's sensitivity table shows that a share of 0.9
would cost about 2 dB at tt. The stretch row `psrr_1m` (-20 dB) is missed at 5 mA, where (d)
gives -2.6 to -11.3 dB.

With Ck cut to a fifth (2.4 pF) and nothing else changed, the worst `pm` falls to 19.3 degrees at
ss_hot and zero load, so the planted `ck_fifth` fault will fail the row.

### Attempts

The report records each attempt as (d) with some values changed, run on the same benches at all
nine corners. The ones that teach something:

| attempt | change from (d) | worst pm (deg) | worst psrr_10k (dB) |
| --- | --- | --- | --- |
| 1 | the values of (b): Cm 0.625 pF, Ct1 1 pF with 1 Mohm, Rk 100 kohm, a 0.4 uA tail, no M11 | -11.5 | -33.2 |
| 2 | no M11 | 25.8 | -25.9 |
| 3 | M11 at 1.5 uA, Ct1 3 pF | 46.2 | -40.4 |
| 4 | MF at half of M9, Ct1 4 pF, MK2 at 1.2 uA | 49.6 | -41.0 |
| 6 | Ck 16 pF | 51.8 | -38.4 |

A larger Ck lowers the crossover at light load, which helps the zero-load margin and costs supply
rejection at ss_hot and 5 mA. Attempt 1 shows that the values of (b) do not carry over to a circuit
with 250 fF on n1 and a second stage whose gm follows the current in R2: it misses every loop row.
At the middle loads the crossover is set by the resistive part of n1's load (Mt1 and the EAF
branch) rather than by Ck, and the output pole, near gmp/CL, follows close above it.

## Values and budgets

| element | value | note |
| --- | --- | --- |
| first stage | 0.25 uA tail, 0.6 uA sinks at IBIAS 1 uA | no replica boost |
| n1 | 250 fF besides Ck and Ct1 | U1 |
| R2 | 600 kohm of `res_high_po`, w 0.35 um | M9 with cascode M10 pulls down |
| M11 | 2 uA at IBIAS 1 uA from VIN into n2 | keeps M9 on at zero load |
| Cm | 1.5 pF MIM | |
| MF | M9's copy at 1.2 times its width, drain on VOUT | 3.8 uA at zero load, tt |
| MK1, MK2 | PMOS common gate, fed with 1.6 uA at IBIAS 1 uA | source about 0.3 V below VIN |
| Rs, Rok | 1 Mohm and 200 kohm of `res_xhigh_po` | EAF gain 0.19 |
| Ck, Rk | 12 pF MIM, 20 um of `res_high_po` | |
| Ct1, Mt1 | 6 pF MIM, Mt1 as 150 kohm | Z2 near 180 kHz |
| transient path | 1 pF and 1 pF into 60 kohm, gain 8, 4 uA into 100 fF, 50 pA idle, 40 uA peak | |

The quiescent budget is 30 uA at zero load with the IBIAS of each corner. At IBIAS 1 uA (d) draws
18.3 uA at zero load and tt, and 11.0 uA of it is mirrored from IBIAS (the limit is 16 uA). The
rest is the divider (2.5 uA), and R2 and MF, whose currents follow the second stage. Even with
every branch grown by the largest IBIAS factor (1.473) the total is 26.9 uA. The targets of every
device group at zero load and 5 mA, MK1, MK2, MF and Mt1 included, are tabled in the report under
"Targets of strategy (d) at tt".

## The macromodel against hand analysis

Equation (10) gives the crossover as gmI gmp Rop beta / (Ck gmk1 Rok). For (d) the report evaluates
it at tt from the macromodel's operating point, with gmk1 Rok the EAF branch's gain from n2 to nk,
and `tests/cases/loopd.test` runs the same comparison.

| load | equation (10) | loop bench | within 40 % |
| --- | --- | --- | --- |
| 5 mA | 1.74 MHz | 1.66 MHz | yes |
| 0 | 1.39 MHz | 0.186 MHz | no, a listed miss |

At 5 mA the output pole lies near 4 MHz, above the crossover, and the equation holds. At zero load
the output pole lies near 12 kHz, far below the crossover, so at the crossover the pass stage gives
gmp / (2 pi f CL) rather than gmp Rop. Taking that into the equation puts the crossover near the
geometric mean of 1.39 MHz and the output pole, about 130 kHz by hand, against 186 kHz from the
bench. This
is the first review's finding R1 again, and the hand analysis must add the output pole, as the plan
says.

The study also compares two figures of strategy (a) at tt with hand analysis. The zero-load VOUT
pole from (gmp + gmf) Cm / ((Cm + Cgg) CL) is 50.2 kHz against 50.3 kHz in the opened loop. The 5 mA
crossover from equation (10) is 5.8 MHz against 2.9 MHz on the bench, which stays the listed miss
`loophand-crossover`: with Rk in series with Ck the EAF loop stops integrating above their zero
(about 160 kHz there), so the equation holds only for a crossover below it.

## Checks of our own measurement

The loop, supply-rejection and pole-zero decks are our own measurements, so `tests/cases/loopmeas.test`
runs them on circuits with an analytic answer. A two-pole loop must give its phase margin within 1
degree and its crossover within 2 %, a three-pole loop its gain margin within 0.5 dB, a loop that
never reaches 0 dB must print no margin at all, and one that rises through 0 dB before it falls is
measured at the falling crossing. Two supply-rejection circuits with opposite slopes check both
frequencies and their order. A deliberately positive local loop gives its right-half-plane pole.
`tests/cases/loopd.test` checks the (d) figures (M9's current, MK1's current and gm, the EAF gain,
R2 and equation (10)) against hand values at one point, and the share and spread helpers on both
orders and on missing or garbled input.

ngspice's pole search is not reliable on these loops. It can give up at its iteration limit, or
return many more roots than the network has. The study therefore accepts a search only when it finds
the strategy's usual number of poles, or when what it found before giving up reaches 1e11 rad/s,
and tries again with other time constants of the deck's DC tie. Six points of (a) and (b) stayed
undecided. Every point of (c) and (d) decided.

## Open items

- Every figure here is the macromodel's. The transistor-level LDO must meet the same rows, and the
  elements above are targets for it, not a design yet. The riskiest are the 0.6 dB of supply
  rejection at ss_hot and 5 mA, and MK1's source holding its level while Rs carries up to
  0.65 uA of the load's change.
- The macromodel's Ck, Cm and Ct1 are ideal capacitors, so the cap corners do not move them yet.
- Mismatch is not in the macromodel, so the `pm_mc` and `psrr_10k_mc` rows are not studied.
- The stretch row `psrr_1m` is missed at 5 mA by every strategy.
- The pole search that decides the right-half-plane question must run on the transistor-level
  netlist, where the study's retry rule may not be enough.
