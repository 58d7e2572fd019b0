# notad2: what users type. See README.md.
#   make sim [CORNER=tt|ss|ff] [TEMP=27|-40|85]   corner benches through `signoff sim`
#   make test                                      pytest on the project's scripts, then signoff run
SHELL := /bin/bash
CORNER ?= tt
TEMP ?=
PY ?= python3
CONFIG := signoff/notad2.toml
CELLS := swtg outinv ota1 ota2 bias comp clkgen daclogic
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
BENCHES := ota_dc stab settle startup mod_dc
BLOCK_BENCHES := clkgen comp daclogic outinv

# CORNER and TEMP pick one of the locked corners (signoff/notad2.limits.toml).
LOCKED := $(strip $(if $(filter tt,$(CORNER)),tt,\
  $(if $(filter ss,$(CORNER)),$(if $(filter 85,$(TEMP)),ss_hot,$(if $(filter -40,$(TEMP)),ss_cold,)),\
  $(if $(filter ff,$(CORNER)),$(if $(filter-out -40,$(TEMP)),,ff_cold),\
  $(filter ss_cold ss_hot ff_cold,$(CORNER))))))

.PHONY: all schematics cells sim blocks test pytest signoff budget layout model decim datasheet clean

all: cells

# The .sch files are generated from the device tables in cells/src by tools/mksch.py.
schematics:
	$(PY) tools/mksch.py $(CELLS)

# SPICE netlists of the leaf cells, exported by xschem from the committed schematics.
cells: $(CELLS:%=build/cells/%.spice)
build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/cells -N $*.spice $< >build/cells/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem did not export $*"; cat build/cells/$*.log; exit 1; }

# One locked corner's benches, each through `signoff sim`, side by side (one thread each).
sim: cells
	@if [ -z "$(LOCKED)" ]; then echo "no locked corner for CORNER=$(CORNER) TEMP=$(TEMP):" \
	  "tt; ss with TEMP=-40 or 85; ff with TEMP=-40"; exit 2; fi
	@echo "corner $(LOCKED): $(BENCHES)"
	@mkdir -p build/sim/$(LOCKED)
	@pids=(); for b in $(BENCHES); do \
	  signoff sim $(CONFIG) $$b --corner $(LOCKED) >build/sim/$(LOCKED)/$$b.txt 2>&1 & pids+=($$!); done; \
	  rc=0; for p in $${pids[@]}; do wait $$p || rc=1; done; \
	  for b in $(BENCHES); do echo "== $$b"; cat build/sim/$(LOCKED)/$$b.txt; done; exit $$rc

# The block benches of the leaf cells (clkgen, comp, daclogic, outinv) at one corner.
blocks: cells
	@for b in $(BLOCK_BENCHES); do signoff sim signoff/blocks.toml $$b --corner $(or $(LOCKED),tt) || exit 1; done

test: pytest signoff

pytest:
	$(PY) -m pytest -q tests

# signoff run on every configuration in signoff/ (the locked limits file is included, not run).
signoff: cells
	@rc=0; for cfg in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  signoff run $$cfg || rc=1; done; exit $$rc

budget layout model decim datasheet:
	@echo "make $@: not built yet (listed in signoff/pending)"; exit 1

clean:
	rm -rf build
