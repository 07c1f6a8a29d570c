# The LDO

The LDO turns VIN between 1.6 V and 1.95 V into 1.2 V for loads from 0 to 5 mA, with 100 pF on chip at
its output and no other capacitor. It is a three-stage regulator: a folded-cascode error amplifier
with a `pfet_01v8_lvt` input pair (n1), a second stage that drives the pass gate (n2), and the pass
device MPO (`pfet_01v8`, W 560 um, L 0.18 um) at VOUT. VREF is 0.5 V and the divider
(`res_high_po`, 280 kohm over 200 kohm) divides VOUT by 2.4. Nodes and devices are named as in
"Enhanced active feedback technique with dynamic compensation for low-dropout voltage regulator"
(sections 3.1 and 3.2), and the circuit keeps every element of that paper: the folded-cascode first
stage (M1 to M8), the second stage (M9 to M12), MPO, the EAF branch (MK1, MK2, Ck and Rk), Cm with
MF, and Ct1 with Mt1. What we add to it (a source beside R2, the resistor Rs into MK1, a
hold-off switch and a transient path) sits beside those elements, never in their place.

The loop was designed first on macromodels around the kit pass device (`xschem/study/`), whose
figures come from `make loopstudy` and its report `doc/ldo_loop_study.md`. The circuit is now drawn
at transistor level in `xschem/ldo.sch`. The next section describes that schematic and what
`signoff` measured on it, and the sections after it keep the macromodel study of strategy (d),
which set its targets.

## The transistor-level schematic

`make ldo` netlists `xschem/ldo.sch` with xschem into `build/ldo/ldo.spice`, netlists the
testbenches `dc`, `reg`, `dropout`, `loop`, `psrr`, `startup`, `load_step`, `line_step`,
`small_step` and `noise` of `xschem/tb/`, and runs `signoff run signoff/ldo.toml`. Until
the layout exists, `signoff` holds the schematic to every row through the row's `schematic` item,
and the rows themselves stand in `signoff/pending`. Each bench feeds IBIAS from the corner's own
source (`xschem/tb/ibias_source.sch`), 0.48 V over 480 kohm of `res_xhigh_po` with the kit's
declared coefficient applied. The LDO needs an IBIAS of this kind, one that tracks `res_xhigh_po`
over process and temperature: with a fixed 1 uA it fails `pm` at ss_cold and sf_cold and `psrr_10k`
at ff_hot.

### Elements

Every device carries the paper's name where the paper has one. Currents are at IBIAS 1 uA, and the
PMOS and NMOS current sources are units of W 1 um, L 4 um that carry 0.25 uA each.

| element | devices | sizes and values |
| --- | --- | --- |
| input pair | M1, M2 (`pfet_01v8_lvt`, own n-well tied to cs) | W 24 um, L 1 um, 0.36 uA each |
| tail | MT | three units, 0.75 uA |
| folding sinks, cascodes | M7, M8 and M5, M6 (gate vcn) | three units each, 0.75 uA; W 2 um, L 0.5 um |
| PMOS load | M3, M4 | W 2 um, L 4 um |
| Ct1 with Mt1 | Ct1 (MIM), Mt1 (`nfet_01v8`, gate on vcn) | 33 units of 20 um by 20 um, 26.8 pF; W 0.46 um, L 3 um |
| second stage | M9, cascode M10 (gate vcn), R2, M11 | W 4 um, L 1 um; W 10 um, L 0.5 um; 597 um of `res_high_po` (595 kohm); eight units, 2 uA |
| cascode bias | M12, fed by MB3 | W 0.42 um, L 8 um at 0.5 uA |
| pass device | MPO | `pfet_01v8`, 80 fingers of W 7 um, L 0.18 um (the sweep's `mpo_ldo`) |
| fast path and feedforward | Cm, MF | 2 MIM units of 17.75 um by 17.75 um, 1.28 pF; W 4.8 um, L 1 um |
| EAF branch | MK2, MK1, MKB, Rs, Rok, Rk, Ck | 15 units of W 2 um, L 8 um; `pfet_01v8_lvt` W 4 um, L 1 um; diode W 0.42 um, L 4 um; 1000, 110 and 30 um of `res_high_po`; 14 MIM units, 11.4 pF |
| divider | Rf1, Rf2 | 7 and 5 segments of `res_high_po`, W 0.35 um, L 40 um, 480 kohm in all |
| bias | MB0 (IBIAS diode), MB1 with cascode MB1C, MB2 (pb), MB4 with cascode MB4C (pk) | |
| bias start-up | MSU, MSD, MSP | W 1 um, L 0.5 um; W 0.42 um, L 4 um; W 0.42 um, L 20 um |
| hold-off switch | MHOLD, driven by MWA, MNA, MIP and MIN | W 1 um, L 0.5 um from VIN to n2 |
| transient path | Ctra, Ctrb, MAR, MSAR, MA, MSA, MTN, MTNL, MBR, MSBR, MB, MSB, MTP, MTPL | 1 MIM unit each; MTP at L 0.35 um |

The hold-off switch MHOLD pulls n2 to VIN whenever no bias flows. Its gate hg is the output of the
inverter MIP and MIN, whose input a is pulled up by the weak MWA (W 0.42 um, L 20 um) and pulled
down by MNA from the IBIAS mirror. At start-up, before IBIAS flows, a sits at VIN and hg at VSS, so
the switch holds the pass device off. Once IBIAS flows, MNA wins (53 nA against MWA at tt), hg rises
to VIN and the switch turns off. This state is for start-up only. The LDO has no power-down input,
and once IBIAS has started it must flow for as long as VIN is up: with IBIAS removed, and for a
moment after VIN returns from a short drop of VIN, IBIAS and VREF together, gb sits below VSS and
MB and MSBR carry more than the rating of the kit's 1.8 V devices.

The bias loop needs a start-up device. MB1 sinks its share of IBIAS from the PMOS diode MB2
through the cascode MB1C, whose gate is vcn, and vcn comes from MB3, which pb drives. That loop
has a second stable state with no current in it: pb at VIN, vcn near 0.2 V and MB1C off. The first
schematic stayed there for 400 us after a VIN ramp at tt, and at tt and -40 C the `dc` and `loop`
benches found it without a nodeset (VOUT at 0.457 V and 0.776 V). MSU now bypasses MB1C from pb
to pbc while vcn is low. Its gate su is pulled up by MSP, a W 0.42 um, L 20 um PMOS whose gate is
vcn, and pulled down by MSD, whose gate is vcn too. With the bias off, vcn sits low, MSP wins, su
rises and MSU passes MB1's current into the pb diode, which starts MB3 and lifts vcn. Once vcn is
up, MSD holds su within 10 mV of VSS and MSU carries at most 0.04 pA, so it takes no part in the
running circuit. The start-up costs MSP's current, 38 nA at sf_hot and 66 nA at ff_hot (7 nA at
tt). MSU draws from MB1, so without IBIAS it injects nothing and the hold-off switch stays in
charge. The planted `startup_off` fault ties MSU's gate to VSS, and the unit test
`startpoint-ramp` must then fail.

The transient path senses VOUT through Ctra and Ctrb. Their far plates ga and gb are biased by the
diodes MAR and MBR at 0.25 uA, so the coupling holds for events shorter than a few hundred
nanoseconds. MA copies MAR three times (0.75 uA) against a sink MSA of 1.5 uA, so hn idles a few
tens of millivolts above VSS and the pull-down MTN is off. When VOUT falls by some tens of
millivolts, MA outgrows its sink, hn rises and MTN pulls n2 down through MTNL, which limits the
current. The pull-up side (MB, MSB, MTP, MTPL) mirrors it for a rising VOUT. At idle both output
devices carry femtoamperes, so the path takes no part in the small-signal loop.

### Departures from strategy (d)

- **The divider, Rs and Rok are `res_high_po`, not `res_xhigh_po`.** The kit's `res_xhigh_po` model
  has a body voltage coefficient whose resistance falls with the voltage across a segment and turns
  negative beyond about 35 V. With it in the divider, ngspice's operating point landed on
  nonphysical solutions, with divider nodes at hundreds of volts and VOUT between 1.5 and 1.9 V, at
  up to 20 of the 45 corner and load points. Nodesets on VOUT and vfb, skipping the first
  iteration, gmin and source stepping, and ngspice's transient operating point (`optran`) each
  moved the failures around without removing them, and source stepping hung at some points. With
  `res_high_po` every point converges with a plain operating point. Its temperature coefficients
  stay in ngspice, so the `dc` bench needs no correction of the divider current (T5), and
  `tests/cases/dcbench.test` checks the divider current at -40 and 125 C against the kit's declared
  body coefficients. The bench IBIAS source keeps `res_xhigh_po`, driven from a fixed 0.48 V.
- **MK1 and its bias diode MKB are `pfet_01v8_lvt`.** With `pfet_01v8` the diode needed 1.44 V of
  VSG at ss_hot, which left pk at 0.16 V and its current sink out of saturation at VIN 1.6 V. x now
  sits between 0.27 and 0.46 V below VIN over the corners and loads.
- **The sinks that feed the PMOS diodes are cascoded (MB1C, MB4C).** Without them pb moved 5.8 mV
  for each volt of VIN, so MK2's current carried the ripple into nk, and the EAF loop returns nk's
  error to n2 multiplied by the inverse of its gain (0.2). The cascodes gained about 5 dB of supply
  rejection, and MK2 at L 8 um about 2 dB more.
- **The first stage runs at three times (d)'s tail current** (0.75 uA, pair W 24 um). gmI is 6.6 uS
  against (d)'s 3.7 uS. At (d)'s current the supply rejection missed the row by up to 9 dB,
  because the transistor stage gives less loop gain at 10 kHz than the macromodel did.
- **Ct1 is 26.8 pF and Mt1's gate sits on vcn.** With its gate on VIN, Mt1 went from 84 to 271 kohm
  over the corners (L 15 um), and the hot corners at 10 and 100 uA wanted it lower. On vcn its
  resistance falls relative to the cold corners when hot, and a larger Ct1 recovered the margin
  at 10 uA that the Monte Carlo samples needed.
- **MK2 carries about twice (d)'s current, and Rok is 110 kohm (U2).** At (d)'s 1.6 uA, Rs took
  almost all of MK2's current at the cold corners and 5 mA, and MK1 starved. MK2 at 15 units keeps
  MK1 alive at every corner, and the lower Rok, with Ct1 at 33 units, Rk at 30 um and the smaller
  Cm units, gives back the supply rejection and phase margin that the stronger EAF branch took
  (attempt 19).
- **The transient path has current limits (MTNL, MTPL).** Without them the first version drove n2
  rail to rail and VOUT oscillated between 0.87 and 1.75 V after a load step.

### Results on the schematic

From `make ldo` on this schematic (SIGNOFF FAIL until `signoff/pending` named the four rows that
the schematic misses, then OPEN). It took about 3.1 minutes on 8 cores and 13.8 CPU-minutes (user
and system), the three faults included.

| row | worst on the schematic | limit | margin | where |
| --- | --- | --- | --- | --- |
| iq | 23.87 uA | 30 uA at most | 6.1 uA | sf_hot, zero load |
| vout | 1.1993 V | 1.164 to 1.236 V | 35 mV | sf_cold, 5 mA |
| vout_mc | 1.1763 V | 1.164 to 1.236 V | 12 mV | tt, 5 mA, sample 8 |
| pm | 46.9 deg | 45 deg at least | 1.9 deg | sf_hot, zero load |
| pm between the sign-off loads | least near 40 uA; with the drawn pass array in place of MPO it fails | 45 deg at least | almost none on the schematic | sf_hot, near 40 uA |
| pm_mc | 47.3 deg | 45 deg at least | 2.3 deg | tt, 10 uA, sample 23 |
| gm | 17.4 dB | 10 dB at least | 7.4 dB | sf_hot, 100 uA |
| psrr_10k | -41.1 dB | -40 dB at most | 1.1 dB | sf_cold, 5 mA |
| psrr_10k_mc | -45.1 dB | -40 dB at most | 5.1 dB | tt, zero load, sample 15 |
| dropout | 159.8 mV | 250 mV at most | 90 mV | sf_cold |
| load_reg | 0.0154 mV/mA | 1 mV/mA at most | 0.98 mV/mA | fs_hot |
| undershoot | 401.7 mV | 150 mV at most | missed by 252 mV | fs_hot |
| overshoot | 230.2 mV | 150 mV at most | missed by 80 mV | fs_hot |
| startup_settle | 81.7 us | 50 us at most | missed by 32 us | fs_cold, zero load |
| startup_peak | 1.488 V | 1.32 V at most | missed by 168 mV | ff_cold, zero load, bias 100 us late |
| ring_ratio (our own) | 0 | 0.5 at most | 0.5 | every corner and load |
| ring_ratio_mc (our own) | 0 | 0.5 at most | 0.5 | every sample |
| line_reg (stretch) | 2.25 mV/V | 5 mV/V at most | 2.75 mV/V | sf_cold |
| psrr_1m (stretch) | -0.22 dB | -20 dB at most | missed by 20 dB | sf_cold, 5 mA |
| noise_100hz (stretch) | 4.77 uV/sqrt(Hz) | 3.24 uV/sqrt(Hz) at most | missed by 1.5 uV/sqrt(Hz) | fs_cold |
| noise_rms (stretch) | 321 uV | 100 uV at most | missed by 221 uV | ss_hot |
| line_step (stretch) | 361 mV | 50 mV at most | missed by 311 mV | fs_hot, rising VIN |

`signoff` does not measure the stretch row `line_step`. Its deck steps VIN between 1.6 V and
1.95 V, as the row says, and never uses the corner's VIN, which `signoff` refuses for a row that
has no reason to say so, and the locked row cannot be given one. Its figure comes from `signoff
sim` runs of the bench on a scratch configuration with a row of its own, and
`tests/cases/stepbench.test` checks the bench on stand-ins.

The planted `ck_fifth` fault (Ck's units cut to 8.9 um by 8.9 um, a fifth of their value) is caught
by the `pm` row, at 24.9 degrees (sf_hot, zero load). The `startup_off` fault is caught by the unit
test `startpoint-ramp`. The planted `pass_halved` fault (MPO with 40
of its 80 fingers) is not caught on the schematic. Its worst dropout is 217.2 mV against 159.8 mV
for the whole device, both at sf_cold, so the halved device still meets the 250 mV row. We do not
make the pass device smaller to catch the fault. The layout's wiring from VIN through the pass array to VOUT adds to both figures, and
the fault stays an open row (`ldo:faults:pass_halved`) until it is judged on the extracted LDO.

The `reg` bench solves six operating points afresh: zero load and 5 mA at the corner VIN, then VIN
at 1.6 V and 1.95 V at zero load and at 5 mA. It prints `load_reg_mv_per_ma` and two values of
`line_reg_mv_per_v`, one for each load, and each printed value is judged. The load regulation is
tens of microvolts for each milliampere, because the loop gain at DC is about 1e5, so the bench is
listed with `as_printed` for that figure. The `dropout` bench takes VOUT at the corner VIN and
5 mA, lowers VIN in 20 mV steps until VOUT falls 1 % below that value, and then halves the last
step 12 times. In a tuning run a plain DC sweep gave the same figures within 0.02 mV, but it
needed gmin stepping at most of its 800 points and took about 110 s a corner, against 7 s for the
search.
`tests/cases/regbench.test` runs both benches on stand-in LDOs with a known output resistance,
line slope and dropout, with VOUT rising and falling, and on one that never drops out, which must
print no figure.

### Start-up, transient and noise benches

Each of these benches is drawn in `xschem/tb/`, netlisted by `make benches` and run by `make ldo`
at the nine corners. Their stand-in tests (`tests/cases/startbench.test`, `stepbench.test`,
`smallstep.test` and `noisebench.test`) run in `make unit`. The figures below come from the
`make ldo` run of the results table, except the line step's.

#### Start-up

The `startup` bench (`xschem/tb/startup.sch`) ramps VIN from 0 V to the corner's VIN in 10 us with
`uic` on the transient, so every node and capacitor starts at 0 V, and no `.ic` or `.nodeset`
touches the LDO. VREF and IBIAS rise from zero to their value over 1 us at the time `late`. In the
first run they are present from the start, and in three more they arrive 10, 50 and 100 us after
the ramp began. IBIAS is the corner's own source, whose current passes through a 0 V source and
is copied by a B source that applies the same scale. The load is a resistor of 1.2 V over the load
current, because an ideal 5 mA source would pull a discharged output below ground before the pass
device turns on. The deck runs all four cases at zero load and at 5 mA.

VIN reaches 90 % at 9 us, so the first run ends at 109 us, twice the 50 us limit past that point.
Its final value is the mean of VOUT over the last 10 us. `settle_us` is the last time VOUT lies
outside 2 % of that value, interpolated to the band's edge and counted from VIN at 90 %. It is
printed only when the final value lies within 3 % of 1.2 V and VOUT moves less than 0.5 % over the
last 10 us. Each late run lasts 50 us past the bias arrival and prints only its own `peak_v`. A
run in which VOUT never reaches 97 % of 1.2 V prints no peak, because the peak of that start lies
beyond its window, so a start that is too slow fails the row instead of passing it with the low
peak of an output that has not started. No measure carries a figure's name, because `signoff`
reads a measure's own printout as a figure too.

`tests/cases/startbench.test` runs the bench on stand-ins. A clean first-order start (4 us from
12 us) prints its settle time of 18.65 us within 1 %, and an output stuck at 0 V prints neither
figure. The third review's exponential, 1.2 V (1 - exp(-t/10 us)) from the start of the ramp, now
reads its final value within 0.01 % and prints its true settle time, 30.1 us. An output that ends
within 3 % of 1.2 V but still moves 0.56 % over the last 10 us prints no settle time, and one that
moves 0.45 % does. Final values 2.9 % above and below 1.2 V are settled, and 3.1 % are not. A
stand-in whose VOUT gets a kick of 1 mV for each microsecond that the bias was late gives each of
the four runs its own peak, and one that stays below 97 % of 1.2 V prints no peak at all.

| corner | settle_us, 0 / 5 mA | peak_v with the bias valid, 0 / 5 mA | highest late peak, 0 / 5 mA |
| --- | --- | --- | --- |
| tt | 47.5 / 40.1 | 1.468 / 1.289 | 1.461 / 1.276 |
| ss_cold | 79.0 / 74.5 | 1.487 / 1.381 | none / none |
| ss_hot | 35.7 / 32.7 | 1.368 / 1.200 | 1.382 / 1.200 |
| ff_cold | 44.4 / 41.0 | 1.445 / 1.451 | 1.488 / 1.452 |
| ff_hot | 17.9 / 17.6 | 1.266 / 1.201 | 1.289 / 1.201 |
| sf_cold | 74.8 / 71.7 | 1.451 / 1.384 | none / none |
| fs_cold | 81.7 / 74.7 | 1.487 / 1.374 | none / none |
| sf_hot | 19.2 / 17.5 | 1.352 / 1.200 | 1.326 / 1.200 |
| fs_hot | 23.7 / 20.0 | 1.312 / 1.201 | 1.308 / 1.201 |

Every start ends regulated, at every corner and also at tt and -40 C (settle 61.0 and 56.7 us at
VIN 1.6 V, 60.7 and 55.0 us at 1.95 V, from the unit test `startpoint`). Both rows miss, for one
reason. With VOUT at 0 V the input pair steers all of the tail into M2, and n1 rises only on M4's
0.75 uA into about 38 pF (Ck and Ct1), so M9 turns on and n2 falls about 30 us after the bias is
valid at tt and about 45 us at the cold corners, where IBIAS is 0.73 uA. Then MPO turns on hard and
VOUT passes 1.2 V within a few hundred nanoseconds, long before n1 can slew back, so it overshoots
to about 1.49 V. At zero load only the divider and MF pull it back, which takes tens of
microseconds, and at ss_cold, sf_cold and fs_cold a late bias leaves VOUT below 97 % of 1.2 V
50 us after its arrival. A boost that sources current into n1 while VOUT lies far below its target
would cut the delay, and the transient path that is designed next is meant to catch the overshoot.

#### Load step

The `load_step` bench (`xschem/tb/load_step.sch`) holds VIN at the corner's value and steps the
load from 0 to 5 mA at 1 us and back at 26 us, each edge taking 200 ns. The undershoot is the mean
of VOUT over the 500 ns before the rising edge less the lowest VOUT while the load is on. The
overshoot is the highest VOUT after the falling edge less the mean over the 500 ns before that
edge. On the schematic VOUT comes within 0.5 mV of its final value within 20 us of either edge at
the slowest corner, which sets the hold of 25 us, and its highest point after the falling edge
comes within 2.1 us, so the run ends 8 us after that edge. We trust a level only while VOUT moves
by at most 0.5 mV over its 500 ns. Otherwise the bench prints no figure for that edge and says
why, and the row fails. VOUT rings within tens of nanoseconds of each edge, and a coarse time step
misses that ringing or even follows another path after the falling edge (at fs_hot a 40 ns step
gave 323 mV of undershoot, a 20 ns step 468 mV and a 0.625 ns step 403 mV). Two pacing sources
that drive nothing therefore place a breakpoint every 2.5 ns for the first microsecond after each
edge, which holds the step near 1 ns there, and the step stays below 20 ns elsewhere. Halving both
moves no figure by more than 0.7 %.

`tests/cases/stepbench.test` runs the bench on a stand-in whose VOUT is 1.2 V less a gain times the
load current through a 30 ns high-pass, with one gain for a rising load and another for a falling
one. The dip of 50 mV and the rise of 25 mV, and the reverse, come out within 1 %, so a factor of 2
or a swapped edge fails. A level that moves 0.55 mV before an edge drops that edge's figure, and
one that moves 0.45 mV does not.

| corner | undershoot_mv | overshoot_mv |
| --- | --- | --- |
| tt | 297.9 | 191.4 |
| ss_cold | 265.5 | 170.0 |
| ss_hot | 356.8 | 225.9 |
| ff_cold | 237.7 | 142.5 |
| ff_hot | 329.3 | 217.8 |
| sf_cold | 262.5 | 168.8 |
| fs_cold | 265.3 | 182.7 |
| sf_hot | 327.2 | 202.7 |
| fs_hot | 401.7 | 230.2 |

Both rows miss at every corner, except the overshoot at ff_cold (142.5 mV). The transient path
is redesigned next for them.

#### Line step

The `line_step` bench (`xschem/tb/line_step.sch`) draws 5 mA and steps VIN from 1.6 V to 1.95 V at
1 us and back at 17 us, with 200 ns edges. It does not use the corner's VIN, because the row
covers both ends of the range. It prints `dv_mv` twice, first for the rising and then for the
falling edge, each the largest change of VOUT either way from its mean over the 500 ns before that
edge. VOUT comes within 0.5 mV of its final value within 13 us of either edge at the slowest corner,
which sets the hold of 16 us, and the run ends 8 us after the falling edge. The check of each level
and the control of the time step are those of the load step bench. The stand-in tests answer the
rising and the falling VIN edge with different changes, in both orders and with the sign inverted,
and a stand-in that does not draw 5 mA gets other figures.

| corner | dv_mv, rising VIN | dv_mv, falling VIN |
| --- | --- | --- |
| tt | 272.0 | 215.3 |
| ss_cold | 251.4 | 236.6 |
| ss_hot | 302.1 | 226.4 |
| ff_cold | 247.4 | 203.7 |
| ff_hot | 328.2 | 191.3 |
| sf_cold | 226.6 | 255.4 |
| fs_cold | 235.9 | 245.0 |
| sf_hot | 345.7 | 179.7 |
| fs_hot | 360.7 | 188.2 |

These figures come from `signoff sim` runs of the bench on the schematic with a scratch
configuration, not from `make ldo`, which does not measure this row. The stretch row asks for
50 mV. On the rising VIN edge VOUT swings at about 20 MHz between 0.94 V and 1.56 V at every
corner, and at the cold corners it rings for about 1.2 us. A global step of 0.625 ns gives the same
waveform, so this is the circuit. The fall detector of today's transient path is referred to VIN,
so a rising VIN looks to it like a falling VOUT (the fifth review's V4), which the next design of
the path removes.

#### Small step

The `small_step` bench (`xschem/tb/small_step.sch`) judges the inner loops (the EAF branch, Cm and
the transient path), which the Tian probe of the `loop` bench leaves closed. The load steps up by a
tenth of the row's load (10 uA at zero load) with a 200 ns edge at 1 us, holds for 10 us and steps
back the same way. For each window, from the edge's end to 10 us later, the bench prints `dip_mv`,
the largest excursion of VOUT from its level at the start of the edge, and `ring_ratio`. To find
the ratio we take the turning points of VOUT with a hysteresis of 1e-3 of the window's range. The
first turning point is the bottom of the dip, or the window's first point when VOUT is already
recovering at the edge's end. The second and third are each measured from the mean of their two
neighbours, and the ratio is the third's excursion over the second's. Taking each turn against its
neighbours removes the slow recovery of the main loop, which filled the first window of an earlier
peak-to-peak measure and let a loop with 9 degrees of margin pass. A window with fewer than four
turning points has no second swing and prints a ratio of 0.

For a two-pole loop the ratio is exp(-pi zeta/sqrt(1 - zeta^2)), which is 0.42 at 30 degrees of
phase margin, 0.50 at 24.3 degrees and 0.57 at 20 degrees, and our rows allow 0.5 at most at every
corner and load and in each of 30 mismatch samples at tt. `tests/cases/smallstep.test` runs the
bench on two-pole stand-ins with a 1 MHz crossover:

| phase margin | analytic ratio | measured, both windows | row |
| --- | --- | --- | --- |
| 45 deg | 0.233 | 0.235 | met |
| 30 deg | 0.416 | 0.419 | met |
| 24.94 deg | 0.490 | 0.488 | met |
| 23.65 deg | 0.510 | 0.510 | missed |
| 20 deg | 0.569 | 0.571 | missed |
| 10 deg | 0.759 | 0.758 | missed |

A ramp of 1 mV/us under the 30 degree loop moves its ratio by less than 0.01, and a slow tail of
10 mV by less than 0.03. A loop with 0.01 degree of margin gives 0.9997, and a transient that stops
before a window ends prints no figure. A 60 degree loop turns only three times above the
hysteresis, so its ratio of 0.088 reads as 0, which is harmless against a limit of 0.5.

On the schematic every window turns at most three times, at the nine corners and five loads and in
all 30 samples, so every ratio is 0. The largest dip is 42.4 mV at ss_hot and zero load, and 11 to
16 mV at 5 mA.

#### Noise

The `noise` bench (`xschem/tb/noise.sch`) runs ngspice's noise analysis at VOUT with 5 mA of load,
from 10 Hz to 100 kHz at 50 points a decade. It prints the density at 100 Hz (`vn_100hz_uv`) and
the integral over that band (`vn_rms_uv`). ngspice integrates each interval between adjacent points
as a power law, so its total covers exactly the swept band, and the bench prints no figure for any
other band. VREF is an ideal source. IBIAS must carry the corner's value, but the bias block would
pass the noise of its resistor into IBIAS through its B source. The block therefore drives only a
0 V source, and an ideal source is set to the current found there before the noise run. The bench
selects ngspice's sparse solver itself, because the noise analysis does not run with KLU.
`tests/cases/noisebench.test` runs the bench on stand-ins with a thermal and a flicker output noise
that must be met within 1 %, and on one whose output follows its IBIAS current, which must stay as
quiet as without it.

`make ldo-noise` (`analysis/ldo_noise.tcl`) writes the hand estimate `doc/ldo_noise_hand.md`. It
takes the drain-current noise at 100 Hz of each first-stage device from a run of that device alone
at its operating point, and refers it by hand to n1, to vfb through the pair's transconductance and
to VOUT through VOUT/vfb (2.4), where the loop gain is 26000. The cascodes pass 0.974 of a current
at their sources and 0.026 of their own noise. At tt the estimate is 4.406 uV/sqrt(Hz) against
4.407 uV/sqrt(Hz) on the bench, and each term lies within 0.1 % of its share in ngspice's noise
summary. The flicker noise of the folding sinks M7 and M8 carries 90 % of the power, M3 and M4 7 %
and the input pair 3 %. The unit test fails when the estimate lies more than 10 % from the bench.

| corner | vn_100hz_uv | vn_rms_uv |
| --- | --- | --- |
| tt | 4.41 | 274 |
| ss_cold | 4.72 | 290 |
| ss_hot | 4.46 | 321 |
| ff_cold | 4.35 | 235 |
| ff_hot | 4.18 | 251 |
| sf_cold | 4.62 | 298 |
| fs_cold | 4.77 | 288 |
| sf_hot | 4.16 | 252 |
| fs_hot | 4.25 | 252 |

The schematic misses both stretch rows at every corner, by 28 % to 47 % on the density (against
3.24 uV/sqrt(Hz)) and by 2.4 to 3.2 times on the integral (against 100 uV). Over the whole band at
tt the folding sinks carry about half of the power, the bias chain MB0, MB1 and MB2 30 % and M9
10 %, because above a few kilohertz the first stage's gain falls and the noise of the bias lines and
the second stage reaches VOUT with less attenuation. Folding sinks of a larger gate area and a lower
gm are the first place to look.

### Operating point

`make ldo-op` writes `doc/ldo_op.md`: the region, current, gm and gds of every device at tt at zero
load and 5 mA beside (d)'s targets, and at all nine corners the ranges of n1, n2 and nk, the share
of the VIN ripple on n2 at 10 kHz, the folding current at 5 mA and gm(MK1) at both loads. In short:

- n1 stays between 0.57 and 0.73 V, n2 between 0.37 and 1.73 V, nk between 0.05 and 0.38 V.
- n2 carries between 1.044 and 1.084 of a VIN ripple at 10 kHz, above the 0.9 that U4 asks for.
- The folding branches keep 265 to 546 nA at 5 mA.
- Every device on the report's saturation list stays saturated at every corner and load. M11 has
  the least headroom, 4 mV at fs_hot with zero load, and M9 39 mV at sf_cold and 5 mA.
- gm(MK1) moves by 1.24 between zero load and 5 mA at tt and by 1.70 at most (ss_cold), within
  the factor of 2 of U2. Before attempt 19 it moved by up to 106 (ss_cold), because at the cold
  corners and 5 mA n2 sits near 0.4 V and Rs took almost all of MK2's current from x.

### Attempts

Each attempt was run at the nine corners on the `loop` and `psrr` benches (and the operating
point) in tuning runs of scratch netlists with `tools/spicerun.tcl`. Those runs are not a committed
command, and the figures are worst over the corners and loads.

| attempt | change | worst pm (deg) | worst psrr_10k (dB) |
| --- | --- | --- | --- |
| 1 | (d)'s values at transistor level, `res_xhigh_po` divider | no result | op failed at up to 20 of 45 points |
| 2 | divider, Rs and Rok in `res_high_po` | 46.4 | -23.2 |
| 3 | cascoded bias sinks, MK1 and MKB in `pfet_01v8_lvt`, M10 W 10 um | 46.3 | -31.3 |
| 4 | Rok 400 kohm and half of Ck | 44.4 | -31.8 |
| 5 | tail 0.5 uA, pair W 16 um | 45.3 | -37.3 |
| 6 | tail and sinks 0.75 uA | 35.4 | -40.2 |
| 7 | Ct1 10.8 pF, Mt1 L 3 um on vcn, pair W 24 um | 44.95 | -39.97 |
| 8 | MK2 at L 8 um, Ct1 11.6 pF | 45.5 | -42.0 |
| 9 | Ct1 16.6 pF, current limits in the transient path | 48.2 | -41.6 |
| 10 | MK2 at 12 units, for U2 | 47.2 | -39.8 |
| 11 | MK2 at 16 units, for U2 | 45.3 | -39.1 |
| 12 | MK2 at 12 units with Rs 1.5 Mohm and Rok 300 kohm, for U2 | 39.9 | -39.1 |
| 19 | MK2 at 15 units, Rok 110 kohm, Rk 30 um, Ct1 at 33 units, Mt1 W 0.46 um, Cm units of 17.75 um (this schematic) | 46.9 | -41.1 |

Attempt 7's figures are those of the xschem netlist, whose junction areas cost about half a degree
against the scratch netlist. Attempts 10 to 12 feed MK1 enough at the cold corners (nk at least
41 mV at 5 mA) but each misses `psrr_10k` or `pm`. Attempts 13 to 18 are the second attempts
below. Attempt 19 meets U2 and every judged row, with less margin than attempt 9 (1.9 degrees of
`pm` against 3.2, and 1.1 dB of `psrr_10k` against 1.6), and the schematic now carries it.

### Hand analysis

`make ldo-hand` (`analysis/ldo_hand.tcl`) writes `doc/ldo_hand_analysis.md`, and `make test` runs
it. It reads gm, gds and the BSIM capacitances of every MOS, the MIM capacitances and the resistor
currents from an ngspice operating point at tt, zero load and 5 mA, and evaluates equations (4) to
(10) of the paper. Our circuit has no second EAF gain stage, so gmk1 is the branch's
transconductance from n2 into nk, 1/(Rs + 1/gm(MK1)), and gmk2 is the conductance at nk (1/Rok).
The output pole is (gmp + gmf) Cm / ((Cm + Cgg) Cop), with Cop the 100 pF load plus the devices on
VOUT. The hand crossover is where the magnitude of equation (3), with that output pole and with n1
as it is, falls through 1. The figures below come from the committed report.

| figure at tt | hand, zero load | loop bench, zero load | hand, 5 mA | loop bench, 5 mA |
| --- | --- | --- | --- | --- |
| A_DC, equation (4) | 1.48e5 | 1.37e5 | 2.44e5 | 2.32e5 |
| P1, equation (5) | 31.5 Hz | | 24.5 Hz | |
| P1 with n1 as it is | 12.4 Hz | 12.6 Hz | 11.1 Hz | 11.3 Hz |
| UGF, equation (10) | 4.67 MHz | | 5.97 MHz | |
| UGF of equation (3) with n1 as it is and the output pole | 404 kHz | 212 kHz | 1.12 MHz | 1.34 MHz |

Equation (5) multiplies Ck by the EAF loop's gain, gmII Ro2 gmk1 Rok, which is right only when that
gain is large. Here it is 2.2 at zero load (20.6 from n1 to n2 and 0.11 from n2 to nk), so n1 sees
Ck times 3.2, plus Ct1 (26.8 pF), which the equation leaves out. With that, n1 carries 63 pF over
203 Mohm and P1 agrees with the bench within 2 % at both loads. The rule of the plan is 40 %.

The crossover agrees at 5 mA (16 % low) but not at zero load, which is a listed miss. At zero load
the output pole (222 kHz) sits at the crossover, so every pole and zero near 200 kHz counts.
Equation (8), with gmk2 read as 1/Rok, puts Z1 at 113 kHz, where it lifts the hand gain near
200 kHz about twofold. In our circuit nk is driven through Rok, and the zero of Ck and Rk lies near
1/(2 pi Ck Rk), 454 kHz. With Z1 there the same model crosses at 258 kHz at zero load, within 22 %
of the bench, but at 405 kHz against 1.34 MHz at 5 mA. No single reading of Z1 fits both loads,
because equations (6) to (8) are written for a second EAF gain stage, which this branch does not
have. The report prints both crossovers. Equation (10) is A_DC times equation (5), so it shares
that equation's reading of n1 and leaves out every pole above P1. It gives 4.7 and 6.0 MHz.

The hand analysis also judges, at every corner, the region of MK1, MK2 and MF and the spread of
gm(MK1) between zero load and 5 mA. Every one of the three devices stays in saturation or weak
inversion everywhere, and the gm(MK1) spread is 1.70 at most (ss_cold). On attempt 9 the spread
reached 106 at ss_cold, which the hand analysis failed at the four cold corners.

ngspice's pole search of the loop opened at VSENSE (`xschem/tb/pz.sch`, with the study's DC tie)
runs at the nine corners and five loads and does not decide on this netlist. At every point the
last search tried either gives up, finds another number of poles than the 308 that most first
searches find on the schematic with its start-up device (292 before it), returns one complex root
many times, or returns 89 to 236 roots in the right half-plane (89 at tt and zero load). None of
those roots shows in the loop,
supply-rejection or DC benches, so we read them as a failure of the search, not of the circuit, but
the check cannot say so. It therefore fails at all 45 points, and the failure is a listed miss.
The same deck finds the single pole of a stand-in, and its right-half-plane twin, in
`tests/cases/ldohand.test`. On attempt 9's schematic the first real poles that the search returned
before it failed were plausible: at tt and zero load it found -69 rad/s (11 Hz, the loop bench's
dominant pole there), then -6.2e4, -4.9e5, -2.7e6 and -5.9e6 rad/s. As a second attempt we
replaced every device of that schematic by its small-signal equivalent at the tt operating point
(gm, gds, gmbs, the gate capacitances and the junctions, each resistor at its resistance and each
MIM array at its value, held at VSENSE), a linear network of 39 poles, in a one-off script outside
the repository. The search found the same five real poles and then returned one complex root,
-3.6e6 rad/s at 1e8 rad/s, 17 times with its conjugate, so a smaller network does not help.
Stability of the EAF, Cm and boost loops on the schematic is still judged by no decided check. The
small-step bench of the plan, which looks at the ringing of every loop together, is the next
candidate for that.

### Second attempts

Each row that the schematic of attempt 9 missed got a second attempt in tuning runs of scratch
netlists with `tools/spicerun.tcl` at the nine corners (not a committed command). None of attempts
13 to 18 met every row. A third attempt at U2 (attempt 19) did, and the schematic now carries it.

For U2 (gm(MK1) spread) the starving comes from Rs. It draws (x - n2)/Rs from x, which grows by
about 0.4 uA from zero load to 5 mA at every corner. At the cold corners MK2 gives only 0.63 to
0.74 uA while Rs takes 0.87 to 0.91 uA at 5 mA. Reviving MK1 costs loop gain at 10 kHz at heavy load
(a diagnostic with an ideal 0.6 uA into x dropped it from 51.3 to 42.7 dB at sf_cold and 5 mA),
which is why attempts 10 to 12 lost `psrr_10k`. The second attempt therefore added gain at 5 mA
through a longer pass device.

| attempt | change | worst pm (deg) | worst psrr_10k (dB) | worst psrr_1m (dB) | worst gm(MK1) spread |
| --- | --- | --- | --- | --- | --- |
| 9 | | 48.2 | -41.6 | -1.15 | 106 (ss_cold) |
| 13 | MK2 at 16 units, MPO at L 0.25 um and W 9.72 um a finger | 41.3 | -41.9 | +0.06 | 1.63 |
| 14 | 13 with Ct1 at 30 units and Mt1 at L 2 um | 43.8 | -41.2 | +0.60 | 1.63 |
| 15 | 14 with MPO at L 0.22 um and W 8.56 um a finger | 44.9 (ff_hot, zero load) | -41.3 | +0.58 | 1.62 |

Attempt 15 meets U2 and every judged row except `pm`, by 0.1 degree at ff_hot and zero load. The
longer MPO raises its zero-load gm and the crossover there (MPO alone at L 0.25 um took 7 degrees at
that point), while MK2 at 16 units alone cost nothing.

The third attempt kept MPO as it is, because the pass array is a drawn primitive. A smaller or
larger MF and a wider input pair did not help, and a fourth tail unit gained 2 dB of `psrr_10k` for
3 to 6 degrees of `pm`. What worked was to weaken the EAF gain from n2 to nk with a lower Rok, which
gives back the supply rejection that MK2 at 15 units took, and to buy the phase margin back with a
larger Ct1 (about 0.06 dB of `psrr_10k` for each unit), with Rk, Mt1 and Cm evening it out between
zero load, 10 uA and 100 uA at sf_hot. `psrr_10k` at sf_cold and 5 mA and `pm` at sf_hot pull
against each other, and the probes found no point better than about 46.9 degrees with -41.1 dB.
Attempt 19 costs 1.9 uA of zero-load `iq`, 13 MIM units on Ct1, and moves `psrr_1m` from -1.15 to
-0.40 dB. Its Monte Carlo figures are those of the results table above.

The stretch row `psrr_1m` looks out of reach for this architecture at 5 mA. Even with n2 following
VIN exactly, MPO's gds (1.8 to 3 mS at 5 mA) passes the ripple against the 0.63 mS of the 100 pF at
1 MHz, about 0 dB before the loop acts, and the crossover at 5 mA is only 0.9 to 1.8 MHz. At ss_hot
the loop gain at 1 MHz is +1.1 dB. Reaching -20 dB needs a crossover near 10 MHz at full load. The
longer pass device of attempts 13 to 15 made the row worse.

For the load step, probes of n2, hn, hp, n1 and nk showed three limits. The pull-down arrives late,
because ga must fall about 150 mV before MA outgrows its sink (MTN carries 0.03 uA 40 ns into the
edge at tt, 21 uA at 60 ns, and VOUT bottoms at 55 ns). After the path has moved n2 by about 0.5 V,
the EAF branch pushes n1 the wrong way (15 to 35 mV at tt), and n1 takes 1 to 1.5 us to slew back
on the first stage's 0.75 uA, while the sense capacitors have forgotten the event. And with more
current the path rings between pull-down and pull-up with a period of about 40 ns.

| attempt | change | worst undershoot (mV) | worst overshoot (mV) | worst pm (deg) |
| --- | --- | --- | --- | --- |
| 9 | | 360 (ss_hot) | 242 (ss_hot) | 48.2 |
| 16 | MAR, MA, MBR, MB at W 4 um, L 1 um; MSA and MSB at 5 units; Ctra and Ctrb at 2 units; MTNL and MTPL at W 40 um | 393 (fs_hot) | 226 (fs_hot) | 46.5 |
| 17 | 16 with MTNL and MTPL back at W 20 um | 325 (fs_hot) | 223 (fs_hot) | 46.2 |
| 18 | 17 with the sense diodes behind `nfet_01v8` W 0.42 um, L 20 um, for a longer memory | 488 (fs_hot) | 583 (ff_hot) | 44.2 |

Attempt 17 cut the early part of each excursion (the first 0.5 us) to 160 to 325 mV and 76 to
116 mV, but the late part, while n1 recovers, stays above 150 mV. Attempt 18 shows that holding the
path through that recovery removes the late part (82 to 131 mV at tt and the cold corners), but it
found no operating point at the ss corners and settled into a limit cycle at the hot ones. Sizing
the present path will not reach 150 mV. It needs a memory of 1 to 2 us with a gain low enough to
stay stable hot, or a first stage whose n1 follows the load, as the replica bias of strategy (b)
would give.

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
and tries again with other time constants of the deck's DC tie. Since the benches are netlisted
from xschem, whose IBIAS source is a slightly different network for the search, five points of
(a), (b) and (c) stay undecided. Every point of (d) decides.

## Open items

- There is no layout yet, so every binding row stands in `signoff/pending`. At the nine corners and
  the sign-off loads the schematic's margins are narrow (1.1 dB of `psrr_10k`, 1.9 degrees of `pm`),
  and beyond them they run out: `psrr_10k` fails at ff_hot with the res/cap corner high at zero
  load, and the `pm` margin is least between the sign-off loads, near 40 uA at sf_hot, where the
  schematic has almost none and the drawn pass array in place of MPO fails the row. The layout's
  parasitics will take from what is left.
- The transient path misses `undershoot` (237.7 to 401.7 mV) and `overshoot` (142.5 to 230.2 mV),
  and on a rising VIN it oscillates near 20 MHz, which gives 180 to 361 mV on the stretch row
  `line_step`.
- The start-up rows miss: `startup_settle` by up to 32 us (fs_cold) and `startup_peak` by up to
  168 mV (ff_cold), and at the cold corners a late bias leaves VOUT unstarted 50 us after it
  arrives. Both come from n1's slow charge and the overshoot that follows it.
- `signoff` does not measure the stretch row `line_step`, whose deck rightly never uses the corner's
  VIN.
- The stretch rows `psrr_1m` (-0.22 dB at sf_cold and 5 mA), `noise_100hz` (4.77 uV/sqrt(Hz) at
  fs_cold) and `noise_rms` (321 uV at ss_hot) are missed.
- The `pass_halved` fault is not caught on the schematic (217.2 mV against the 250 mV row).
- The pole search of the loop opened at VSENSE does not decide on the schematic at any of the 45
  points, and the hand crossover at zero load is 1.9 times the bench's. Both are listed misses of
  the hand analysis. The small-step rows now judge the inner loops on the schematic, and every
  window there turns three times at most.
- The macromodel study below still has ideal capacitors and no mismatch. The schematic has both.
