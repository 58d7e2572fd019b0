# notad2: what users type. CORNER and TEMP pick a locked corner (default tt).
SHELL := /bin/bash
CORNER ?= tt
TEMP ?=
CELLS := swtg outinv ota1 ota2 bias comp clkgen daclogic
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PY ?= python3
CONFIG := signoff/notad2.toml

.PHONY: cells schematics sim test budget layout model decim datasheet clean

# The .sch files are generated from the device tables in cells/src (tools/mksch.py).
schematics:
	$(PY) tools/mksch.py $(CELLS)

# SPICE netlists of the leaf cells, exported by xschem from the schematics.
cells: $(CELLS:%=build/cells/%.spice)
build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/cells -N $*.spice $< >build/cells/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem did not export $*"; cat build/cells/$*.log; exit 1; }

clean:
	rm -rf build
