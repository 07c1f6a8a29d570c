# matched-tiles build and test targets

PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
SWEEPS := tests/cases/pair.tcl tests/cases/passarray.tcl

.PHONY: all prims draw unit test clean

all: prims

# Draw every primitive sweep case and sign the sweep off
prims: draw
	signoff run signoff/prims.toml

draw:
	rm -rf build/prims
	MAT_CASES="$(SWEEPS)" $(MAGIC) tools/draw.tcl </dev/null
	tclsh tools/cellcheck.tcl signoff/prims.toml build/prims/cells.txt

unit:
	$(MAGIC) tools/unit.tcl </dev/null

test: unit prims

clean:
	rm -rf build
