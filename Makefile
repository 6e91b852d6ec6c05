# fulladd-tallrow: double-height arithmetic / scan library for SKY130 (sky130_tallrow)
#
#   make          set up, then build every cell and view (layout GDS, LEF, RC netlists)
#   make test     set up, build, and run every check (prints "N passed, N failed")
#
# Plain stages: setup layout arrays drc lvs extract sim lef lef-update xor compare
SHELL  := /bin/bash
BUILD  := build
CELLS  := $(shell tclsh tech/cells.tcl -list)
MAGIC  := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
TECH   := tech/template.tcl tech/painter.tcl tech/build_cell.tcl tech/cells.tcl
GDS    := $(foreach c,$(CELLS),$(BUILD)/cells/$(c)/sky130_tallrow__$(c).gds)
LEFS   := $(foreach c,$(CELLS),$(BUILD)/cells/$(c)/sky130_tallrow__$(c).lef)
RC     := $(foreach c,$(CELLS),$(BUILD)/cells/$(c)/rc/sky130_tallrow__$(c).rc.spice)

.PHONY: all setup layout arrays drc lvs extract sim lef lef-update xor compare test clean
.DELETE_ON_ERROR:

all: setup layout lef extract

setup:
	@bash tools/setup.sh

# ---- layout: one Magic Tcl script per cell -------------------------------------------------
layout: $(GDS)
$(BUILD)/cells/%/sky130_tallrow__%.gds: cells/%/layout.tcl $(TECH)
	@echo "layout $*"
	@CELL=$* BUILD=$(BUILD) $(MAGIC) tech/build_cell.tcl </dev/null > $(BUILD)/layout.$*.log 2>&1 || { cat $(BUILD)/layout.$*.log | grep -E "FAIL|rror" ; exit 1; }
	@test -s $@ || { echo "FAIL layout $*: no $@ (see $(BUILD)/layout.$*.log)"; exit 1; }

$(GDS): | $(BUILD)
$(BUILD):
	@mkdir -p $(BUILD)

arrays: layout
	@BUILD=$(BUILD) CELLS="$(CELLS)" $(MAGIC) checks/arrays.tcl </dev/null | grep -E "^(PASS|FAIL)"

# ---- checks as plain stages (make test runs them all through checks/run_tests.tcl) -------
drc: arrays
	@tclsh checks/run_tests.tcl -only '^drc-'
lvs: layout
	@tclsh checks/run_tests.tcl -only '^lvs '

extract: $(RC)
$(BUILD)/cells/%/rc/sky130_tallrow__%.rc.spice: $(BUILD)/cells/%/sky130_tallrow__%.gds
	@echo "extract-rc $*"
	@CELL=sky130_tallrow__$* LAYOUT=$(BUILD)/cells/$*/sky130_tallrow__$*.mag OUT=$(BUILD)/cells/$*/rc \
	  PORTS="$$(tclsh tech/cells.tcl -ports $*)" $(MAGIC) checks/extract_rc.tcl </dev/null > $(BUILD)/extract.$*.log 2>&1 \
	  || { tail -5 $(BUILD)/extract.$*.log; exit 1; }

sim: extract
	@tclsh checks/run_tests.tcl -only '^(func|dc)-'

lef: $(LEFS)
$(BUILD)/cells/%/sky130_tallrow__%.lef: $(BUILD)/cells/%/sky130_tallrow__%.gds checks/lef_write.tcl
	@echo "lef $*"
	@CELL=$* BUILD=$(BUILD) $(MAGIC) checks/lef_write.tcl </dev/null > $(BUILD)/lef.$*.log 2>&1 || { tail -5 $(BUILD)/lef.$*.log; exit 1; }

# copy regenerated LEFs over the committed ones (review the diff before committing)
lef-update: lef
	@tclsh checks/lef_write.tcl update $(CELLS)

xor: layout
	@tclsh checks/run_tests.tcl -only '^kit-xor '

compare: extract
	@tclsh checks/sim/compare.tcl

test: setup
	@tclsh checks/run_tests.tcl

clean:
	rm -rf $(BUILD)
