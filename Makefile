# notad2: what users type. See README.md.
#   make sim [CORNER=tt|ss|ff|NAME] [TEMP=..] [VDD=..]   corner benches through `signoff sim`
#   make crossings                                     the crossing corners of sim/crossings.toml
#   make test                                          pytest on the project's scripts, then signoff run
#   make datasheet [RUNS=folder ...] [DATASHEET_FLAGS=--no-model]   doc/datasheet.md from signoff runs
SHELL := /bin/bash
CORNER ?= tt
TEMP ?=
VDD ?=
PY ?= python3
empty :=
space := $(empty) $(empty)
comma := ,
CONFIG := signoff/notad2.toml
CELLS := swtg outinv ota1 ota2 bias comp clkgen daclogic
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
BENCHES := ota_dc stab settle startup mod_dc
RUNS ?= build/signoff/notad2
DATASHEET_FLAGS ?=
BLOCK_BENCHES := clkgen comp daclogic outinv
MODEL_BENCHES := model agreement

# CORNER and TEMP pick a locked corner (signoff/notad2.limits.toml) or a corner of sim/crossings.toml.
# Elsewhere `make sim` starts from the nearest locked corner and moves its temperature and supply
# with `signoff sim --at`; at a locked corner it passes no --at.
CROSSINGS := sim/crossings.toml
OWN_CORNERS := $(shell sed -n 's/^name = "\(.*\)"$$/\1/p' $(CROSSINGS))
LOCKED_AT.tt := 27 3.3
LOCKED_AT.ss_cold := -40 3.0
LOCKED_AT.ss_hot := 85 3.0
LOCKED_AT.ff_cold := -40 3.6
SS_NEAR := $(shell awk 'BEGIN { t = "$(TEMP)"; if (t != "") print (t + 0 > 22.5 ? "ss_hot" : "ss_cold") }')
BASE := $(strip $(if $(filter tt ss_cold ss_hot ff_cold $(OWN_CORNERS),$(CORNER)),$(CORNER),\
  $(if $(filter ss,$(CORNER)),$(SS_NEAR),$(if $(filter ff,$(CORNER)),ff_cold))))
SIM_CONFIG := $(if $(filter $(OWN_CORNERS),$(BASE)),$(CROSSINGS),$(CONFIG))
AT := $(strip $(if $(filter-out $(word 1,$(LOCKED_AT.$(BASE))),$(TEMP)),--at temp=$(TEMP)) \
  $(if $(filter-out $(word 2,$(LOCKED_AT.$(BASE))),$(VDD)),--at vdd=$(VDD)))
SIM_DIR := build/sim/$(BASE)$(subst =,,$(subst $(space),,$(subst --at ,_,$(AT))))

# The crossings (outside CI): ss_cold is locked, the others are sim/crossings.toml's own corners.
CROSSING_CORNERS := ss_cold $(OWN_CORNERS)
CROSSING_BENCHES := ota_dc stab settle blk_clkgen blk_comp blk_daclogic blk_outinv

.PHONY: all cells sim crossings blocks test pytest signoff budget layout model decim datasheet clean

all: cells

# SPICE netlists of the leaf cells, exported by xschem from the committed schematics.
cells: $(CELLS:%=build/cells/%.spice)
build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/cells -N $*.spice $< >build/cells/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem did not export $*"; cat build/cells/$*.log; exit 1; }

# One corner's benches, each through `signoff sim`, side by side (one thread each).
sim: cells layout
	@if [ -z "$(BASE)" ]; then echo "no corner for CORNER=$(CORNER) TEMP=$(TEMP):" \
	  "tt, ss with TEMP, ff, a locked corner or one of $(CROSSINGS)"; exit 2; fi
	@echo "corner $(BASE)$(if $(AT), $(AT)): $(BENCHES)"
	@mkdir -p $(SIM_DIR)
	@pids=(); for b in $(BENCHES); do \
	  signoff sim $(SIM_CONFIG) $$b --corner $(BASE) $(AT) >$(SIM_DIR)/$$b.txt 2>&1 & pids+=($$!); done; \
	  rc=0; for p in $${pids[@]}; do wait $$p || rc=1; done; \
	  for b in $(BENCHES); do echo "== $$b"; cat $(SIM_DIR)/$$b.txt; done; exit $$rc

# Each block's shortest bench at every crossing, three runs at a time; the table gives each
# figure, signoff's verdict on its row, and a run that failed or a figure not printed as such.
crossings: cells layout
	@mkdir -p build/crossings
	@signoff sim $(CROSSINGS) $(CROSSING_BENCHES) --corner $(subst $(space),$(comma),$(CROSSING_CORNERS)) \
	  -j 3 --out build/crossings/runs >build/crossings/sim.txt 2>&1; \
	  $(PY) tools/crossings_table.py $(CROSSINGS) build/crossings \
	  $(subst $(space),$(comma),$(CROSSING_CORNERS)) $(subst $(space),$(comma),$(CROSSING_BENCHES)) \
	  >build/crossings/table.md; rc=$$?; cat build/crossings/table.md; exit $$rc

# The block benches of the leaf cells (clkgen, comp, daclogic, outinv) at one corner.
blocks: cells
	@for b in $(BLOCK_BENCHES); do signoff sim $(SIM_CONFIG) blk_$$b --corner $(or $(BASE),tt) $(AT) || exit 1; done

test: pytest signoff

pytest:
	$(PY) -m pytest -q tests

# signoff run on every configuration in signoff/ (the locked limits file is included, not run).
# The other configurations (integ1's) run on two cores beside notad2's, whose long runs set the time.
OTHER_CONFIGS := $(filter-out $(CONFIG) %.limits.toml,$(wildcard signoff/*.toml))
signoff: cells layout
	@mkdir -p build
	@rc=0; pids=(); for cfg in $(OTHER_CONFIGS); do \
	  signoff run $$cfg -j 2 >build/$$(basename $$cfg .toml).signoff.txt 2>&1 & pids+=($$!); done; \
	  signoff run $(CONFIG) || rc=1; \
	  for p in $${pids[@]}; do wait $$p || rc=1; done; \
	  for cfg in $(OTHER_CONFIGS); do cat build/$$(basename $$cfg .toml).signoff.txt; done; exit $$rc

# integ1 drawn by one Magic script on the kit's generators; the layer fix adds what Magic leaves off rhigh.
# Its extraction for simulation, with parallel transistors merged, is what the benches run.
layout: build/layout/integ1.gds build/layout/integ1_merged.spice
build/layout/integ1.gds: layout/integ1.tcl tools/fix_rhigh.py
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/integ1.tcl >build/layout/integ1.log 2>&1 \
	  || { cat build/layout/integ1.log; exit 1; }
	@grep -q '^integ1 ' build/layout/integ1.log || { cat build/layout/integ1.log; echo "magic stopped early"; exit 1; }
	$(PY) tools/fix_rhigh.py build/layout/integ1_magic.gds $@

build/layout/integ1_merged.spice: build/layout/integ1.gds layout/extract.tcl tools/merge_extraction.py netlist/integ1.spice
	@rm -f build/layout/integ1_flat.spice
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/extract.tcl >build/layout/extract.log 2>&1 \
	  || { cat build/layout/extract.log; exit 1; }
	@test -s build/layout/integ1_flat.spice || { cat build/layout/extract.log; echo "magic extracted nothing"; exit 1; }
	$(PY) tools/merge_extraction.py build/layout/integ1_flat.spice netlist/integ1.spice integ1 $@

# The error budget at the design point (tt); `signoff sim signoff/notad2.toml budget` checks it.
budget:
	$(PY) budget/budget.py

# The sinc3 decimator: its Icarus bench and reset test, then its stock OpenROAD flow (about 3 min).
decim:
	signoff sim $(CONFIG) decim_tb decim_reset decim_flow

# The model and agreement benches at one corner, side by side, as for `make sim`. The model
# bench's records (parameters, spectrum, level sweep) and the agreement bench's agreement.csv go
# to build/model.
model: cells layout
	@if [ -z "$(BASE)" ]; then echo "no corner for CORNER=$(CORNER) TEMP=$(TEMP)"; exit 2; fi
	@mkdir -p build/model
	@pids=(); for b in $(MODEL_BENCHES); do \
	  signoff sim $(SIM_CONFIG) $$b --corner $(BASE) $(AT) >build/model/$(BASE).$$b.txt 2>&1 & pids+=($$!); done; \
	  rc=0; for p in $${pids[@]}; do wait $$p || rc=1; done; \
	  for b in $(MODEL_BENCHES); do echo "== $$b"; cat build/model/$(BASE).$$b.txt; done; exit $$rc
	@sim=build/signoff/$(basename $(notdir $(SIM_CONFIG))).sim; \
	  copy() { run=$$(ls -d $$sim.$$1/spec/$$1/*/ | head -1); shift; \
	    for f in "$$@"; do test -s "$$run/$$f" || { echo "model: no $$f in $$run"; exit 1; }; cp $$run/$$f build/model/; done; }; \
	  copy model model.par spectrum.csv levels.csv; copy agreement agreement.csv; \
	  echo "records in build/model: model.par spectrum.csv levels.csv agreement.csv"

# The datasheet and its plots from the last `signoff run` (or `signoff sim` folders in RUNS).
datasheet:
	$(PY) tools/datasheet.py $(foreach run,$(RUNS),--run $(run)) $(DATASHEET_FLAGS)

clean:
	rm -rf build
