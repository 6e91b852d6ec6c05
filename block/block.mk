# block/block.mk -- the proof block (issue 6); included by the top Makefile:
#     include block/block.mk
#
#   make block     both flavors (our cells; the kit's cells only) from RTL to signed-off GDS,
#                  then reports/block.md and reports/block_{tallrow,kit}.png   (block/run.sh all)
#
# Needs the cells' GDS (make layout) and our Liberty: TALLROW_LIB, default
# lib/sky130_tallrow__tt_025C_1v80.lib.  NUM_CORES (default 2) is passed to ORFS.
.PHONY: block
block: layout
	@NUM_CORES=$${NUM_CORES:-2} BLOCK_WORK=$(abspath $(BUILD))/block bash block/run.sh all
