# matched-tiles

matched-tiles is `mat`, a Tcl library of matched layout primitives for Magic on
sky130A, and the analog blocks drawn with it. The first block will be a
capacitor-less 1.2 V LDO with enhanced active feedback compensation, then the
current-mode bandgap that feeds it. Each primitive draws one cell from the kit's
own device generators and our wiring, labels its ports on metal, writes a SPICE
view of the devices it meant to draw and returns a dict of its geometry, ports and
device centroids. The library is described in `doc/mat.md`.

Every layout is built from source and judged by `signoff`, the installed sign-off
command, which runs the kit's DRC, extracts the layout, checks LVS and simulates
the benches on the extracted netlist at every corner of the specification. Only a
last line of `SIGNOFF PASS` is signed off. `signoff/pending` lists what is not met
or not built yet.

The LDO's loop was settled first on a macromodel (`xschem/study/`), and the LDO
is now drawn at transistor level in `xschem/ldo.sch`, with the
testbenches that the LDO itself will use. They are drawn in xschem under
`xschem/tb/`, and `make benches` netlists them into `build/ldo/tb/`. `make loopstudy`
runs that study and writes `doc/ldo_loop_study.md`, and `doc/ldo.md` is the
LDO's design description.

## Tools

Magic, Netgen, KLayout, xschem and ngspice with the sky130A kit under `$PDK_ROOT`,
tclsh with tcltest and tcllib's json, Python 3 with the `klayout` module, GNU
make, and `signoff`. `.ci/run` installs the Debian packages of any that are
missing, and the `klayout` module from PyPI; `signoff` and the kit come with the
machine.
The loop study also needs gnuplot for its plots (Debian's `gnuplot-nox`), which
`make loopstudy` installs when it is missing.

## Commands

On a fresh machine, from the repository root:

    make ldo      # the main job: netlist the LDO schematic and its testbenches and sign the LDO off
    make test     # unit tests, the primitive sweep, the LDO, their sign-offs and the hand analysis; this is what CI runs

`make prims` draws every primitive sweep case, checks its guard rings and signs
them off. `make ldo-op` writes the LDO's operating-point report `doc/ldo_op.md`.
`make ldo-hand` writes the hand analysis `doc/ldo_hand_analysis.md` (equations (4)
to (10) of the paper beside the loop bench, and the pole search and EAF branch at
every corner), and fails on any failure that `tests/cases/ldo_hand_misses.txt`
does not list; `make test` runs it. `make ldo-noise` writes `doc/ldo_noise_hand.md`, a hand
estimate of the output noise at 100 Hz beside the noise bench.
`make loopstudy` regenerates the loop study report and its plots; it runs
outside CI, in about five minutes on 8 cores.

`bash .ci/run` does what CI does: it checks the tools, runs `make test` with an
empty HOME (holding only the `.xschem` folder that xschem needs before it will
netlist) and prints `signoff/pending`.
