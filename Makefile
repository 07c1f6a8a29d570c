# matched-tiles build and test targets

ifndef PDK_ROOT
$(error PDK_ROOT must name the folder that holds sky130A)
endif
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
SWEEPS := tests/cases/pair.tcl tests/cases/passarray.tcl tests/cases/mirror.tcl \
    tests/cases/caparray.tcl tests/cases/resarray.tcl tests/cases/guardring.tcl

.PHONY: all prims draw rings unit review loopstudy test clean

all: prims

# Draw every primitive sweep case and sign the sweep off.  signoff calls a
# run OPEN when every failure is listed in signoff/pending, so OPEN is taken
# only while a prims row of that list names the miss, and anything else
# short of PASS fails.
prims: draw
	$(MAKE) --no-print-directory rings
	signoff run signoff/prims.toml | tee build/prims/signoff.txt
	@verdict=$$(tail -n 1 build/prims/signoff.txt); \
	case "$$verdict" in \
	"SIGNOFF PASS"*) ;; \
	"SIGNOFF OPEN"*) grep -q '^prims:[^*]' signoff/pending || { echo "prims: $$verdict, but no prims miss is listed under its own key"; exit 1; } ;; \
	*) echo "prims: $$verdict"; exit 1 ;; \
	esac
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

unit:
	$(MAGIC) tools/unit.tcl </dev/null

# The second review's study decks, and a missing kit that must fail them
review:
	sh analysis/review/run.sh
	! env PDK_ROOT=/nonexistent sh analysis/review/run.sh 2>/dev/null

# The macromodel study of the LDO loop, its report and plots (outside CI)
loopstudy:
	command -v gnuplot >/dev/null 2>&1 || { apt-get update && DEBIAN_FRONTEND=noninteractive apt-get install -y gnuplot-nox; }
	tclsh tools/loopstudy.tcl

test: unit prims review

clean:
	rm -rf build
