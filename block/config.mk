# block/config.mk -- ORFS design config of the proof block (block/rtl/acc8.v), sky130hd.
#
#   make -f $FLOW_HOME/Makefile DESIGN_CONFIG=$PWD/block/config.mk FLAVOR=tallrow|kit \
#        WORK_HOME=$PWD/build/block CORE_AREA=".." DIE_AREA=".." [TALLROW_LIB=..]
# (block/block.mk runs this with the right arguments; see block/README.md)
#
# FLAVOR tallrow: our cells as additional views (LEF from lib/lef, GDS from build/cells, Liberty
#   $(TALLROW_LIB)), SITE unithddbl added to the floorplan, taps = tap2h columns
#   (block/tapcell.tcl), double-height fillers first (block/fill2h.tcl), then the kit's
#   fill cells for what is left of the single rows, ties = tie2h.  The kit's cells of the same
#   function as ours are dont_use, so the resizer and CTS add only kit buffers and inverters.
# FLAVOR kit: the same RTL, every role mapped to the kit's cell (block/cellmap.tcl), the
#   platform's own taps, fillers and ties.
BLOCK_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
REPO      := $(abspath $(BLOCK_DIR)/..)
FLAVOR    ?= tallrow
ifeq ($(filter $(FLAVOR),tallrow kit),)
  $(error block/config.mk: FLAVOR must be tallrow or kit, not '$(FLAVOR)')
endif

export PLATFORM        = sky130hd
export DESIGN_NAME     = acc8
export DESIGN_NICKNAME = acc8
export FLOW_VARIANT    = $(FLAVOR)
export VERILOG_FILES   = $(BLOCK_DIR)/rtl/acc8.v
# cellmap.vh (block/cellmap.tcl) is written beside the flavor's results by block/block.mk
export VERILOG_INCLUDE_DIRS = $(WORK_HOME)/$(FLAVOR)
export SDC_FILE        = $(BLOCK_DIR)/constraint.sdc
export CORE_AREA
export DIE_AREA
export PLACE_DENSITY  ?= 0.65
# the ports keep the flow's buffers (DONT_BUFFER_PORTS=1 would leave scan_out and cnt[1] one net
# with two ports, which the extracted layout shows as one pin); block/signoff/metrics.tcl
# reports the area of the flow's kit buffers separately
# the structural RTL is kept as written (no flattening surprises: only ties are added)
export ABC_AREA        = 1
# the RTL's structural instances keep their cells (both flavors): block/dont_touch.tcl
export PRE_FLOORPLAN_TCL = $(BLOCK_DIR)/dont_touch.tcl
export PRE_PDN_TCL       = $(BLOCK_DIR)/dont_touch_pdn.tcl
export POST_PDN_TCL      = $(BLOCK_DIR)/dont_touch.tcl
export PRE_CTS_TCL       = $(BLOCK_DIR)/dont_touch_cts.tcl
export POST_CTS_TCL      = $(BLOCK_DIR)/dont_touch.tcl

ifeq ($(FLAVOR),tallrow)
  TALLROW_LIB ?= $(REPO)/lib/sky130_tallrow__tt_025C_1v80.lib
  ifeq ($(wildcard $(TALLROW_LIB)),)
    $(error block/config.mk: our Liberty $(TALLROW_LIB) not found (TALLROW_LIB=...))
  endif
  TR_CELLS := $(shell tclsh $(BLOCK_DIR)/cellmap.tcl -flavor tallrow -lib $(TALLROW_LIB) -available || echo CELLMAP_FAILED)
  ifneq ($(filter CELLMAP_FAILED,$(TR_CELLS)),)
    $(error block/config.mk: block/cellmap.tcl -available failed)
  endif
  export ADDITIONAL_LEFS  = $(foreach c,$(TR_CELLS),$(REPO)/lib/lef/sky130_tallrow__$(c).lef)
  export ADDITIONAL_LIBS  = $(TALLROW_LIB)
  export ADDITIONAL_GDS   = $(foreach c,$(TR_CELLS),$(REPO)/build/cells/$(c)/sky130_tallrow__$(c).gds)
  export ADDITIONAL_SITES = unithddbl
  override export TIEHI_CELL_AND_PORT = sky130_tallrow__tie2h HI
  override export TIELO_CELL_AND_PORT = sky130_tallrow__tie2h LO
  override export TAP_CELL_NAME = sky130_tallrow__tap2h
  export TAPCELL_TCL      = $(BLOCK_DIR)/tapcell.tcl
  export TAP2H_PITCH     ?= 28
  export FILL2H_CELLS     = $(foreach c,$(filter fill2h_%,$(TR_CELLS)),sky130_tallrow__$(c))
  export PRE_FILLCELL_TCL = $(BLOCK_DIR)/fill2h.tcl
  override export REMOVE_CELLS_FOR_LEC = sky130_tallrow__tap2h*
  # kit cells of the functions the library provides: never chosen by synthesis or the resizer
  export DONT_USE_CELLS += sky130_fd_sc_hd__fa_* sky130_fd_sc_hd__ha_* sky130_fd_sc_hd__conb_1 \
                           sky130_fd_sc_hd__tapvpwrvgnd_1 sky130_fd_sc_hd__tap_*
endif
