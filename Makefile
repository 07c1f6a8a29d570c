# matched-tiles build and test targets

ifndef PDK_ROOT
$(error PDK_ROOT must name the folder that holds sky130A)
endif
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
XSCHEM := xschem -q -x -n -s --rcfile xschem/xschemrc
SWEEPS := tests/cases/pair.tcl tests/cases/passarray.tcl tests/cases/mirror.tcl \
    tests/cases/caparray.tcl tests/cases/resarray.tcl tests/cases/guardring.tcl

LDO_BENCHES := dc reg dropout loop psrr startup load_step line_step small_step noise
BENCH_NETLISTS := $(LDO_BENCHES:%=build/ldo/tb/%.spice) build/ldo/tb/pz.spice build/ldo/tb/ibias_source.spice
BENCH_SOURCES := xschem/xschemrc xschem/ldo.sym $(wildcard xschem/tb/*.sch xschem/tb/*.sym)

.PHONY: all prims draw rings unit review loopstudy ldo ldo-op ldo-hand ldo-noise benches test clean
.DELETE_ON_ERROR:

# The last line of a block's sign-off.  signoff calls a run OPEN when every
# failure is listed in signoff/pending, so OPEN is taken only while a row of
# that list names one of the block's misses, and anything short of PASS fails.
define verdict
@verdict=$$(tail -n 1 build/$(1)/signoff.txt); \
case "$$verdict" in \
"SIGNOFF PASS"*) ;; \
"SIGNOFF OPEN"*) grep -q '^$(1):[^*]' signoff/pending || { echo "$(1): $$verdict, but no $(1) miss is listed under its own key"; exit 1; } ;; \
*) echo "$(1): $$verdict"; exit 1 ;; \
esac
endef

all: ldo

# Draw every primitive sweep case and sign the sweep off
prims: draw
	$(MAKE) --no-print-directory rings
	signoff run signoff/prims.toml | tee build/prims/signoff.txt
	$(call verdict,prims)
	tclsh tools/wireres.tcl build/signoff/prims/netlists/mpo_ldo.spice S D \
	    --estimate build/prims/results/mpo_ldo.dict
	MAT_CELLS="gr_two" $(MAGIC) tools/checkcell.tcl </dev/null

draw:
	rm -rf build/prims
	MAT_CASES="$(SWEEPS)" $(MAGIC) tools/draw.tcl </dev/null
	tclsh tools/cellcheck.tcl signoff/prims.toml build/prims/cells.txt

# Every guard ring of the sweep against its list and the drawn GDS
rings:
	tools/ringcheck tests/cases/guardring.rings build/prims/rings 'build/prims/gds/{cell}.gds'

# Netlist the LDO and its testbenches and sign the LDO off
ldo: build/ldo/ldo.spice benches
	signoff run signoff/ldo.toml | tee build/ldo/signoff.txt
	$(call verdict,ldo)

# The LDO as a subcircuit, its ports in the order of xschem/ldo.sym
build/ldo/ldo.spice: xschem/ldo.sch xschem/ldo.sym xschem/xschemrc
	mkdir -p $(@D)
	rm -f $@
	$(XSCHEM) --tcl 'set undo_type memory; set top_is_subckt 1' -o $(CURDIR)/$(@D) -N $(@F) $<
	grep -Eq '^\.subckt ldo VIN VSS VREF IBIAS VOUT VSENSE *$$' $@ || \
	    { echo "$@: the subcircuit does not have the ports VIN VSS VREF IBIAS VOUT VSENSE in that order"; exit 1; }

benches: $(BENCH_NETLISTS)

# Testbenches leave the ldo subcircuit out, because signoff and the loop
# study supply the one under test
build/ldo/tb/%.spice: xschem/tb/%.sch $(BENCH_SOURCES)
	mkdir -p $(@D)
	rm -f $@
	$(XSCHEM) --tcl 'set undo_type memory; set xschem_libs {{/xschem/ldo\.sym$$}}' -o $(CURDIR)/$(@D) -N $(@F) $<
	test -s $@

# The IBIAS source on its own, for the study decks that include it
build/ldo/tb/ibias_source.spice: xschem/tb/ibias_source.sch $(BENCH_SOURCES)
	mkdir -p $(@D)
	rm -f $@
	$(XSCHEM) --tcl 'set undo_type memory; set top_is_subckt 1' -o $(CURDIR)/$(@D) -N $(@F) $<
	test -s $@

unit: build/ldo/ldo.spice benches
	$(MAGIC) tools/unit.tcl </dev/null

# The second review's study decks, and a missing kit that must fail them
review:
	sh analysis/review/run.sh
	! env PDK_ROOT=/nonexistent sh analysis/review/run.sh 2>/dev/null

# Operating point of the transistor-level LDO at every corner, written to
# doc/ldo_op.md
ldo-op: build/ldo/ldo.spice benches
	tclsh tools/ldo_op.tcl

# Equations (4) to (10) at tt beside the loop bench, and the pole search and
# the EAF branch at every corner, written to doc/ldo_hand_analysis.md
ldo-hand: build/ldo/ldo.spice benches
	tclsh analysis/ldo_hand.tcl

# Hand estimate of the output noise at 100 Hz, tt and 5 mA beside the noise
# bench, written to doc/ldo_noise_hand.md
ldo-noise: build/ldo/ldo.spice benches
	tclsh analysis/ldo_noise.tcl

# The macromodel study of the LDO loop, its report and plots (outside CI)
loopstudy: benches
	command -v gnuplot >/dev/null 2>&1 || { apt-get update && DEBIAN_FRONTEND=noninteractive apt-get install -y gnuplot-nox; }
	tclsh tools/loopstudy.tcl

test: unit prims review ldo ldo-hand

clean:
	rm -rf build
