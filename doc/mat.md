# The mat layout library

`mat` draws matched device groups for Magic on sky130A. Every device in a cell
comes from the kit's own generator (`magic::gencell_makecell` on the
`sky130::sky130_fd_pr__*` procedures), one generated cell for each group of
fingers, and `mat` adds the wiring, taps, wells and port labels in the parent
cell. After drawing, each command writes a SPICE view of the devices it meant to
draw to `build/<block>/spice/<cell>.spice` and returns a dict. `signoff` then
judges the drawn cell against that view, so a wiring mistake in `mat` shows up as
an LVS failure and not as a silent change of circuit.

The package loads inside Magic after the sky130A rcfile:

    magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
    % lappend auto_path /path/to/matched-tiles/mat
    % package require mat
    % mat::pair -name inp -dev nfet_01v8 -w 2 -l 1 -nf 4 -pattern ABBA -dummies 1

`mat::setup -build DIR -block NAME` chooses where the views go (default `build`
and `prims`).

## Conventions

Lengths are in microns and every coordinate is on the 5 nm grid. `-w` is the
width of one finger, as in the kit's generator, so a device of `-w 2 -nf 4` has
8 um of gate width. Kit rules, the minimum W and L of each flavour (read from the
kit's generator defaults) and the electromigration table live in `mat/rules.tcl`
only.

Every command checks all its options before it creates anything. An unknown
option, a missing required option, a device the kit lacks, a kit device that is
not a 1.8 V MOS (`nfet_01v8`, `nfet_01v8_lvt`, `pfet_01v8`, `pfet_01v8_lvt`,
`pfet_01v8_hvt`), a W or L below the kit minimum, or a value the command cannot
read is refused with an error that names the option, and no cell is left behind.
The kit's MOS generator centres each device on its origin and draws W and L only
in steps of 0.01 um. A W or L off that step is refused with the nearest values
that work (1 and 1.01 um for `-w 1.005`). The command's own limits on W are
checked first, so the values named lie within them. Counts such as `-nf` must be
plain decimal digits, because Tcl would also read `0x17` or ` 23` as a number.

The returned dict always holds `cell`, `bbox` (um), `ports` (each with its metal
layer and rectangle), `centroids` (the mean centre of each device's units, um,
dummies left out), `common_centroid` (1 when the arrangement was asked to give
every device the same centroid) and `spice` (the view's path), plus the fields of
each command below. The sweep fails a case whose result asks for a common centroid
when two device centroids differ by more than one grid step.

## mat::pair

    mat::pair -name NAME -dev DEV -w W -l L -nf NF [-pattern ABBA] [-dummies 1]

Two matched devices A and B of NF fingers each. Each letter of the pattern is one
group of fingers, so `-nf 4 -pattern ABBA` gives groups of two fingers, and a
pattern that does not split NF evenly for both devices, or that holds a letter
other than A and B, is refused. The groups stand in one row with equal gaps,
`-dummies` fingers at each end of the row, and gates contacted on top.

| port | layer | place |
| --- | --- | --- |
| DA, DB, SA, SB | metal2 | rails below the row, in that order from the devices down |
| GA, GB | metal2 | rails above the row |
| B | metal1 | body tap strip below the rails |

Source and drain columns run down on metal1 to their own rail. Because the only
body tap lies below the rails, a finger may be at most 11.2 um wide, which keeps
every diffusion within the kit's 15 um latch-up distance of it. Every terminal
of a dummy goes to B. A PMOS pair sits in one n-well that also holds its tap, so
B is the well (the LDO ties the input pair's well to its common source). A pattern
that reads the same backwards (ABBA, ABBAABBA) puts both centroids on the centre
of the array, and the result says so with `symmetric 1`. The sweep asserts the
centroids coincide for every such case.

## mat::mirror

    mat::mirror -name NAME -dev DEV -ratio {R0 R1 ...} -l L [-w 1] [-centroid]

A current mirror of equal unit devices, each one finger of W. The first ratio
entry is the reference and the rest are outputs, so `-ratio {1 4}` draws one
reference unit and four output units. Every row has one dummy unit at each end,
and all its gates are contacted on the side away from the rails.

Without `-centroid` the units stand in one row, above the drain rails and the
source rail, with the gate rail and the body tap above them. Where at most one
count is odd the row reads the same backwards, so `{1 4}` gives O O R O O and the
devices share a centroid along the row, but the result only promises a common
centroid when `-centroid` is given.

With `-centroid` the units stand on two rows around the rails, the lower row
holding the upper row's units in reverse order. Every device then has the same
centroid, the array's centre, but only when each device has an even number of
units. When a count is odd, as in `{1 4}`, every unit is split into two fingers of
W/2 and the counts double, so `{1 4}` becomes 2 and 8 fingers of half width, five
a row. A W whose half falls below the kit minimum is refused with a message that
names `-ratio`. The kit's generator centres each device on its origin, so it
draws a finger W only in whole steps of 0.01 um. A W whose half is off that step,
such as 6.83 um with `{7 1}`, is refused before anything is drawn, and the
message names the nearest `-w` that works (here both neighbours, 6.82 and 6.84
um, because they are equally near). Even counts keep such a W whole, so
`{14 2}` draws it. The rails below the upper row carry
the drains and the sources, the lower row has drain rails of its own in mirror
order under the shared source rail, and metal1 straps at both ends of the array
join the two rails of each drain, the two gate rails and the two taps.

| port | layer | place |
| --- | --- | --- |
| D0, D1, ... | metal2 | drain rails below the upper row, in that order from the devices down |
| G | metal2 | gate rail above the upper row |
| S | metal2 | source rail below the drain rails |
| B | metal1 | body tap strip above the gate rail |

The reference's drain D0 is a port of its own and is not tied to G inside the
cell. The level above ties D0 to G for a simple mirror, or G to a cascode's drain
for a cascoded one, and `signoff` refuses a cell whose ports are shorted. Every
terminal of a dummy goes to B. A PMOS mirror sits in one n-well with its taps. A
unit may be at most 12.7 um wide, which keeps every diffusion within the kit's
15 um latch-up distance of its row's tap, and a unit W off the generator's step is
refused in the same way as a split one. The result gives `rows` (the device
index of every unit along each row), `split` and `finger_w`.

## mat::caparray

    mat::caparray -name NAME -dev DEV -units {N0 N1 ...} [-w 5] [-l 5] [-dummies ring]

Two or more capacitors built from equal MIM units of the kit, each W by L um, of
`cap_mim_m3_1` (bottom plate on metal3, top plate on metal4) or `cap_mim_m3_2`
(metal4 and metal5). Capacitor k gets Nk units on one grid, and a unit and its
mirror about the array's centre always belong to the same capacitor, so every
capacitor has its centroid on the centre. An odd count needs the centre cell,
which only a grid with both sides odd has, or three cells whose offsets from the
centre sum to zero, and two odd counts share such a triple and its mirror. So
`{2 1}` gives the row 0 1 0, and `{3 5}` fills a 3 by 3 grid with the centre left
spare. Two capacitors of a single unit each cannot share a centroid and are
refused. We take the cheapest grid that fits, counting a spare cell twice and
each cell of difference between the sides once. The capacitor furthest behind its
share then takes the mirror pair that its own units crowd least, which spreads
every capacitor over the array and gives two equal capacitors a checkerboard.

With `-dummies ring` a full ring of dummy units surrounds the grid and spare
cells are dummies too, with both plates of every dummy on DUM. With
`-dummies none` spare cells stay empty and there is no DUM.

Every unit row has a channel of tracks on the bottom-plate metal beside it, one
track for the top and one for the bottom of each capacitor and one for DUM. A
unit reaches its two tracks by straight stubs on the top-plate metal, one from
the middle of its top plate and one from the kit's bottom-plate contact strip.
Rows below the middle of the array use the channel below them, rows above it the
channel above, and the middle row splits at its centre. A unit and its mirror
therefore meet the same track order from opposite sides, and every capacitor
gets the same mean stub length. Trunks at the sides join each net's tracks, and
no stub crosses another unit's plate.

| port | layer | place |
| --- | --- | --- |
| TOP0, TOP1, ... | metal4 (metal5 for cap_mim_m3_2) | trunks left of the array, TOP0 nearest |
| BOT0, BOT1, ... | metal4 (metal5) | trunks right of the array, BOT0 nearest |
| DUM | metal4 (metal5) | outermost trunk on the left, only with dummies |

The ports follow the kit device with the top plate first, in the order TOP0 BOT0
TOP1 BOT1 ... DUM. The SPICE view has one line a capacitor with `m` set to its
unit count, and one line for the dummies with both terminals on DUM, which
`signoff` drops as shorted. W and L must lie within the generator's limits (2 to
30 um) and be whole multiples of 0.01 um, because the generator centres the
plate on its origin. The result gives `grid`, `arrangement` (rows from the top,
with D for a dummy and - for an empty cell), `values` (each capacitor's nominal
capacitance in F from the generator's area and perimeter figures) and `wiring`
(the track pitch and each capacitor's mean top and bottom stub in um). The
combined model library that sign-off simulates with widens each side of the
plate by 0.15 um and has no perimeter term, so a 5 by 5 um unit simulates at
53.0 fF, 1.4 % below the 53.8 fF of `values`.

The ring costs area in small arrays. The LDO case of the sweep (`cap_ldo`,
`-units {10 6 4} -w 10 -l 10`) holds 2,000 um2 of plate in a 9,465 um2 cell,
because 22 of its 42 units are dummies.

## mat::resarray

    mat::resarray -name NAME -dev res_xhigh_po|res_high_po -units {N0 N1 ...} [-w 0.35] [-l 10] [-dummies 1]

Two or more poly resistors built from equal segments of length L in one row.
`-w` must be one of the kit's widths of the device (0.35, 0.69, 1.41, 2.85 and
5.73 um), and each segment is the kit's width-specific device, such as
`sky130_fd_pr__res_xhigh_po_0p35`. All segments come from one generated cell at
the kit's pitch, with `-dummies` segments at each end of the row.

Positions are filled in mirror pairs from the row ends inwards, and each pair
goes to the resistor furthest behind its share of the segments. A resistor with
an odd count takes the centre, so every resistor has its centroid on the row
centre. Only one odd count fits, so with more than one (`-units {3 5}`) every
segment is split into two of half the length. The values stay the same apart
from the extra heads. `arrangement` in the result gives the row, with D for a
dummy. `mat::mirror` orders a single row the same way.

| port | layer | place |
| --- | --- | --- |
| P0, P1, ... | metal2 | left end of the resistor's own track below the row |
| N0, N1, ... | metal2 | right end of the resistor's track, above the row for an odd segment count and below it for an even one |
| B | metal1 | bottom strip of the ptap ring around the array |

The segments of one resistor are joined in series from left to right, top head
to top head and then bottom head to bottom head, on that resistor's metal2
track. Every terminal of a dummy goes to the ring, which is the substrate
terminal of every segment.

A segment must be at least 0.51 um long. The generator draws the body 0.16 um
shorter than L, and the body must stay 0.35 um long, so the generator's own
minimum of 0.5 um fails DRC. L must be a multiple of 0.01 um, and a multiple of
0.02 um when the segments are split. `values` gives each resistor's resistance
at the typical corner and 27 C without bias, worked out from the subcircuits of
the kit's combined model library (`libs.tech/combined/sky130.lib.spice`), which
sign-off simulates with. For 0.35 um `res_xhigh_po` a segment has 7376 ohm for
each um of L beyond 0.059 um, plus 224 ohm in its two heads. The LDO divider case
of the sweep (`res_ldo_fb`, `-units {7 5} -l 5.48`) is split into 14 and 10
segments of 2.74 um and gives 280.0 and 200.0 kohm, 479.9 kohm in all.

ngspice drops the temperature coefficients that the kit declares for the body of
`res_xhigh_po`, because the body's value reads its own voltage, and `values` does
the same. At 27 C the declared coefficients would make the body 0.5 % lower.

In the combined library the width-specific device, such as
`sky130_fd_pr__res_xhigh_po_0p35`, only sets W on the generic
`sky130_fd_pr__res_xhigh_po`, so both give 486.6 kohm at l 66 (tt, 27 C). The
generic device at l 65.43, the IBIAS source of the LDO testbenches, gives 482.4 kohm.
The width-specific models under `libs.tech/ngspice` read about 22 % lower
(377.4 kohm at l 66), so a resistor must not be sized from that library.

`signoff` merges series resistors before LVS, so a segment wired into the wrong
resistor would still match. The unit test `res-extract-chains` therefore
extracts a drawn array with Magic and walks each resistor from P to N.

## mat::passarray

    mat::passarray -name NAME -dev DEV -w W -nf NF [-l L] -imax I

A single wide device for a regulator's pass transistor. The fingers are split into
equal rows (the divisor of NF that gives the squarest array, with rows of at most
25 um so that the taps at both ends keep every diffusion within the latch-up
distance). Each row carries two metal2 straps over its diffusion, source over the
top half and drain over the bottom half, and every column lands on its strap with
a stack of via1 cuts. Metal3 stripes of source and drain alternate across the
rows and join the straps through via2 arrays to a source bar above the array and a
drain bar below it. The gate is contacted on both sides of every row and joined
by a metal1 bus on the left.

| port | layer | place |
| --- | --- | --- |
| D | metal3 | bar below the array |
| G | metal1 | bus on the left |
| S | metal3 | bar above the array |
| B | metal1 | tap strip on the right; the left strip is tied to it on metal2 |

The straps are sized from the kit's DC current limits, which the technology LEF of
`sky130_fd_sc_hd` gives at Tj = 90 C. We derate them to 125 C with Black's
equation, J2/J1 = exp(Ea / (n k) (1/T2 - 1/T1)), with Ea = 0.9 eV and n = 2,
which gives a factor of 0.2825. For the LDO case (`-w 7 -nf 80 -l 0.18 -imax 5m`)
that means 6.8 x 0.2825 = 1.92 mA/um of metal3, so the bars and the stripes of
each net are 2.61 um wide, 2 via1 cuts are needed in each column (0.125 mA) and
19 via2 cuts at each stripe crossing (2.5 mA a row).

A finger must be at least 1.04 um wide to hold both straps, and a row must be wide
enough for one source and one drain stripe. When even a single row of all NF
fingers is too narrow for them (one or two fingers at the minimum gate length),
the count is refused for stripe width. A larger count with no divisor that gives a
row of usable width within 25 um (53 or 89 at the minimum gate length, where a row
holds 3 to 52 fingers) is refused as having no usable row arrangement, and the
message names the nearest counts below and above that draw at the same size and
current.
A current is refused with the name of
the weaker strap when the via1 stacks or the metal1 columns cannot carry it, or
when the metal3 stripes it needs do not fit the row. `straps` in the result gives
the strap widths, the via counts drawn and needed, the column current and
`imax_limit_ma`, the largest current this geometry accepts. `strap_ohm` is a lumped estimate of
our strap metal and vias from S to D, `contact_ohm` adds the kit generator's
diffusion contacts and the mcon cuts over them (585 ohm a p-diffusion contact and
185 ohm an n-diffusion contact in the kit's Magic technology file), and
`path_ohm` is their sum. For the LDO case they are 1.15, 1.47 and 2.62 ohm.

## Blocks, instances and guard rings

A block is a cell that places drawn primitives and wires them. `mat::instance`
places a drawn cell in the cell being edited, with its origin at a point, under
an instance name, and returns the instance's bounding box:

    mat::instance gr_two_inp -name inp -at {0 0}

`mat::guardring` draws a closed tap ring in a cell of its own around named
instances of the block, places it under the ring's name, and labels the ring's
net on its metal1:

    mat::guardring -around {inp ld} -type ptap [-name NAME] [-net NET]

A ptap ring lies in the substrate (net VSS unless `-net` says otherwise). An
ntap ring lies in an n-well of its own (net VDD unless told), which keeps the
kit's well spacing of 1.27 um to the box of the enclosed instances, so it never
merges with their wells. The tap is 0.41 um wide, with local interconnect and
metal1 over contacts on every side, joined at the corners. A ptap ring keeps
0.28 um (the wide-metal1 spacing, which also covers diffusion and n-well) between
its tap and the union box of the instances. A ring can enclose another ring, as
in the double ring of the sweep. Without `-name`, rings are named BLOCK_ring0,
BLOCK_ring1 and so on. The command refuses an empty `-around`, an instance that
the block lacks, an unknown `-type`, a name that a cell or instance already
holds, and a ring that would overlap or come within its clearance of an instance
it does not enclose. An instance that lies clear inside the hole is allowed.

The ring holds no devices, so its SPICE view is an empty subcircuit of its net,
and a block's own view need not place it. A ring with a gap still extracts as
one net, so neither LVS nor extraction can tell it from a closed one. Every ring
therefore writes a closure record, `build/<block>/rings/<ring>.ring`, a Tcl dict:

    cell gr_two_ring block gr_two type ptap net VSS around {inp ld}

## The ring check

Each block commits the rings it needs apart from its drawing script, one line
for each ring with its block and the instances it must enclose
(`tests/cases/guardring.rings` for the sweep, `mag/<block>.rings` for a block):

    gr_two_ring        gr_two      inp ld

`tools/ringcheck LIST RINGS_DIR GDS_PATTERN` (Python with KLayout's module)
holds the list against the records and the block's GDS, where the pattern may
hold `{cell}` for the block's name. A ring passes when its record agrees with
the list and its tap (under its implant, and its n-well for ntap), li1 and met1
each form a closed loop whose hole holds the bounding boxes of the listed
instances. Those boxes come from the GDS, which names each instance in the
property that Magic writes, and never from the record, so a ring drawn around a
stale box fails. The check prints one line for each ring and fails on a missing,
extra or garbled record, no records at all, a missing or garbled list, a record
whose ring cell or listed instance is absent from the GDS, and a missing or
unreadable GDS. `make prims` runs it on every ring of the sweep.

## mat::check

`mat::check CELL` signs off one drawn cell from inside Magic. It writes the
cell's GDS and a copy of its SPICE view to `build/check/CELL/` with a one-cell
configuration, runs `signoff run` on it with `--only drc,lvs,pex` from the
project root, prints the output and returns the verdict line. Because signoff
reports every `--only` run as partial, a clean cell gives
`SIGNOFF PARTIAL check_CELL (not signed off): 3 passed; ...` and a broken one
`SIGNOFF FAIL`. `mat::check_report CELL` returns the status of each check of
the last run. The command refuses a cell that Magic lacks, a cell without a
SPICE view, and a check folder outside the project root. `make prims` runs it on
the sweep block `gr_two` and fails unless its statuses equal the sweep's own.

## Measured on the sweep

`make prims` draws 15 pair cases, 8 pass array cases, 11 mirror cases, 9
capacitor arrays, 10 resistor arrays and 7 guard ring blocks with 8 rings, and
`signoff run signoff/prims.toml` passes DRC and LVS on all 60 and catches all
four planted faults (the two ring faults through `tools/ringcheck`). That run
took 30 s on 8 cores and 111 CPU-seconds, 37 of them for DRC and LVS alone
(measured with `/usr/bin/time` on this machine when the guard rings landed). The
LDO's pass array (`mpo_ldo`) is extracted with wire resistance and simulated at
the LDO's nine corners with its gate at 0.15 V, VIN 1.44 V and 5 mA. Its drop
ranges from 67.1 mV to 144.5 mV (sf_cold), against the 250 mV of the LDO's
dropout row.

`make prims` also reads the extracted netlist of `mpo_ldo` with
`tools/wireres.tcl`, which solves the resistor network of one net with every
device terminal on it drawing an equal share of the current, and reports the
power-equivalent resistance. It gives 1.12 ohm on S and 1.20 ohm on D, 2.32 ohm in
all, against the 2.62 ohm of `path_ohm`, and the build fails when the two differ
by more than a factor of 2.

In simulation the wiring costs more than its resistance times the current. At
sf_cold, `signoff sim signoff/prims.toml pass --corner sf_cold` gives 144.5 mV on
the RC extraction and 125.9 mV with `--schematic`, and a copy of the
configuration with `parasitics = "c"` also gives 125.9 mV. The 18.6 mV that the
wiring adds at 5 mA is 3.7 ohm, against the 2.32 ohm of the network. Part of the
difference is that the drop on the source side also lowers the gate drive of every
finger, which a first-order triode estimate puts near 2 mV; the remaining 5 mV or
so has not been split yet. The LDO's budget of 5 ohm from the VIN pin to the VOUT
pin is therefore checked on the simulated drop of the extracted layout, which is
what the dropout row sees.
