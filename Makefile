# fulladd-tallrow: double-height arithmetic / scan library for SKY130 (sky130_tallrow)
#
#   make          set up, then build every cell and view (layout GDS, LEF, RC netlists)
#   make test     set up, build, and run every check (prints "N passed, N failed")
#
# Plain stages: setup layout arrays drc lvs extract sim lef lef-update xor compare
SHELL  := /bin/bash
.SHELLFLAGS := -o pipefail -c
BUILD  := build
CELLS  := $(shell tclsh tech/cells.tcl -list)
MAGIC  := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
TECH   := tech/template.tcl tech/painter.tcl tech/build_cell.tcl tech/cells.tcl $(wildcard gen/*.tcl)
GDS    := $(foreach c,$(CELLS),$(BUILD)/cells/$(c)/sky130_tallrow__$(c).gds)
LEFS   := $(foreach c,$(CELLS),$(BUILD)/cells/$(c)/sky130_tallrow__$(c).lef)
RC     := $(foreach c,$(shell tclsh tech/cells.tcl -withdevices),$(BUILD)/cells/$(c)/rc/sky130_tallrow__$(c).rc.spice)

.PHONY: all setup layout arrays drc lvs extract sim lef lef-update xor compare sizing facpl-swing test clean
.DELETE_ON_ERROR:

all: setup layout lef extract

setup:
	@bash tools/setup.sh

# ---- layout: one Magic Tcl script per cell -------------------------------------------------
layout: $(GDS)
$(GDS): | $(BUILD)
$(BUILD):
	@mkdir -p $(BUILD)

# per-cell rules (a pattern rule cannot repeat the stem in the file name)
define cell_rules
$(BUILD)/cells/$(1)/sky130_tallrow__$(1).gds: cells/$(1)/layout.tcl $(TECH)
	@echo "layout $(1)"
	@CELL=$(1) BUILD=$(BUILD) $(MAGIC) tech/build_cell.tcl </dev/null > $(BUILD)/layout.$(1).log 2>&1 || { grep -E "FAIL|rror" $(BUILD)/layout.$(1).log; exit 1; }
	@test -s $$@ || { echo "FAIL layout $(1): no $$@ (see $(BUILD)/layout.$(1).log)"; exit 1; }
$(BUILD)/cells/$(1)/rc/sky130_tallrow__$(1).rc.spice: $(BUILD)/cells/$(1)/sky130_tallrow__$(1).gds checks/extract_rc.tcl
	@echo "extract-rc $(1)"
	@CELL=sky130_tallrow__$(1) LAYOUT=$(BUILD)/cells/$(1)/sky130_tallrow__$(1).mag OUT=$(BUILD)/cells/$(1)/rc \
	  PORTS="$$$$(tclsh tech/cells.tcl -ports $(1))" $(MAGIC) checks/extract_rc.tcl </dev/null > $(BUILD)/extract.$(1).log 2>&1 \
	  || { tail -5 $(BUILD)/extract.$(1).log; exit 1; }
$(BUILD)/cells/$(1)/sky130_tallrow__$(1).lef: $(BUILD)/cells/$(1)/sky130_tallrow__$(1).gds checks/lef_write.tcl
	@echo "lef $(1)"
	@CELL=$(1) BUILD=$(BUILD) $(MAGIC) checks/lef_write.tcl </dev/null > $(BUILD)/lef.$(1).log 2>&1 || { tail -5 $(BUILD)/lef.$(1).log; exit 1; }
endef
$(foreach c,$(CELLS),$(eval $(call cell_rules,$(c))))

arrays: layout
	@BUILD=$(BUILD) CELLS="$(CELLS)" $(MAGIC) checks/arrays.tcl </dev/null | grep -E "^(PASS|FAIL)"

# ---- checks as plain stages (make test runs them all through checks/run_tests.tcl) -------
drc: arrays
	@tclsh checks/run_tests.tcl -only '^drc-'
lvs: layout
	@tclsh checks/run_tests.tcl -only '^lvs '

extract: $(RC)

sim: extract
	@tclsh checks/run_tests.tcl -only '^(func|dc)-'

lef: $(LEFS)

# copy regenerated LEFs over the committed ones (review the diff before committing)
lef-update: lef
	@tclsh checks/lef_write.tcl update $(CELLS)

xor: layout
	@tclsh checks/run_tests.tcl -only '^kit-xor '

# every adder beside its kit full adder -> reports/<cell>_vs_<kit cell>.md (make test writes build/compare/)
compare: extract
	@for p in fa28_1:fa_1 fa28_2:fa_2 fa28_4:fa_4 facpl_1:fa_1 facpl_2:fa_2; do \
	  tclsh checks/sim/compare.tcl $${p%%:*} -ref sky130_fd_sc_hd__$${p##*:} | tail -1 || exit 1; done

# swing of the CPL adders' internal (pass-network) nodes -> reports/facpl_swing.md/.csv (read by the datasheets)
facpl-swing: $(BUILD)/cells/facpl_1/rc/sky130_tallrow__facpl_1.rc.spice $(BUILD)/cells/facpl_2/rc/sky130_tallrow__facpl_2.rc.spice
	@tclsh checks/sim/facpl_swing.tcl

# optimal power-delay curves of the adders (pre- and post-layout) -> reports/sizing*
sizing: setup
	@tclsh sizing/run.tcl -adder all -mode full

# ---- Liberty (issue 5): char/README.md ----------------------------------------------------
# liberty: the CI corners into lib/; corners: all four, the function of every adder at the
# two corners CI does not run, the tools, the facpl swing; datasheets: docs/cells/
CHAR_JOBS   ?= 2
CI_CORNERS  := tt_025C_1v80 ss_125C_1v60
ALL_CORNERS := tt_025C_1v80 ss_n40C_1v60 ss_125C_1v60 ff_n40C_1v95
ADDERS      := $(shell echo 'source tech/cells.tcl; puts [lmap c $$::tr::cells {expr {[tr::cell_class $$c] eq "adder" ? $$c : [continue]}}]' | tclsh)
.PHONY: liberty corners datasheets
liberty: extract
	@tclsh char/char.tcl -corner "$(CI_CORNERS)" -jobs $(CHAR_JOBS)
	@tclsh char/check_cells.tcl $(foreach c,$(CI_CORNERS),lib/sky130_tallrow__$(c).lib)
corners: extract
	@tclsh char/char.tcl -corner "$(ALL_CORNERS)" -jobs $(CHAR_JOBS)
	@tclsh char/check_cells.tcl $(foreach c,$(ALL_CORNERS),lib/sky130_tallrow__$(c).lib)
	@tclsh char/check_tools.tcl $(foreach c,$(ALL_CORNERS),lib/sky130_tallrow__$(c).lib)
	@for c in ss_n40C_1v60 ff_n40C_1v95; do for a in $(ADDERS); do \
	  tclsh checks/sim/func.tcl $$a $$c $(BUILD)/cells/$$a/rc/sky130_tallrow__$$a.rc.spice | tail -1 || exit 1; done; done
	@tclsh checks/sim/facpl_swing.tcl && tclsh char/check_swing.tcl
datasheets: layout
	@tclsh char/datasheet.tcl
# liberty-check: the CI corners regenerated from today's netlists into $(BUILD)/char/regen and compared
# with lib/ (committed = regenerated); too long for make test on 2 cores (char/README.md, run time)
.PHONY: liberty-check
liberty-check: extract
	@rm -rf $(BUILD)/char/regen && tclsh char/char.tcl -corner "$(CI_CORNERS)" -jobs $(CHAR_JOBS) -outdir $(BUILD)/char/regen -work $(BUILD)/char/regen/work
	@for c in $(CI_CORNERS); do tclsh char/libcmp.tcl lib/sky130_tallrow__$$c.lib $(BUILD)/char/regen/sky130_tallrow__$$c.lib || exit 1; done

# the proof block (issue 6): block/block.mk
include block/block.mk

test: setup
	@tclsh checks/run_tests.tcl

clean:
	rm -rf $(BUILD)
