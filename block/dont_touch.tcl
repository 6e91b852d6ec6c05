# block/dont_touch.tcl -- ORFS hooks, both flavors (sourced by OpenROAD), dt_mode:
#   hold     PRE_FLOORPLAN_TCL, POST_PDN_TCL, POST_CTS_TCL (the default)
#   release  PRE_PDN_TCL  (block/dont_touch_pdn.tcl): pdngen's global_connect must reach
#            the power pins, and ODB refuses to connect terms of dont_touch instances
#   clock    PRE_CTS_TCL  (block/dont_touch_cts.tcl): CTS must reconnect the flops' CLK
#            pins, so the clocked instances are released; their cell families become
#            dont_use for this stage, so CTS's repair_timing cannot swap them either
# The RTL (block/rtl/acc8.v) places each library cell on purpose: its structural
# instances (u_*) keep the cell the RTL names.  Without this, repair_timing sizes fa28_1
# up to fa28_2, accbit_1 up to accbit_2 and swaps facpl_1 for fa28_2 (same function), and
# the block no longer shows that every cell works.  Nets stay free: the resizer may still
# buffer them; instances may move; they are neither resized, swapped nor removed.
# The cell-use check on the final netlist shows whether anything was swapped anyway.
if {![info exists dt_mode]} { set dt_mode hold }
if {$dt_mode ni {hold release clock}} { error "block/dont_touch.tcl: unknown dt_mode '$dt_mode'" }
set dt_insts {}
foreach inst [[ord::get_db_block] getInsts] {
    if {[string match {u_*} [$inst getName]]} { lappend dt_insts $inst }
}
if {![llength $dt_insts]} { error "block/dont_touch.tcl: no u_* instance in the design (RTL instance names changed?)" }
set n 0
foreach inst $dt_insts {
    set cell [get_cells [$inst getName]]
    switch $dt_mode {
        hold    { set_dont_touch $cell; incr n }
        release { unset_dont_touch $cell; incr n }
        clock {
            set master [[$inst getMaster] getName]
            set clk [[$inst getMaster] findMTerm CLK]
            if {$clk ne "" && $clk ne "NULL"} {
                unset_dont_touch $cell
                # the family: the master's name without its drive suffix, e.g. sky130_tallrow__accbit_*
                set_dont_use [get_lib_cells [regsub {_[0-9]+$} $master {_*}]]
                incr n
            }
        }
    }
}
puts "dont_touch ($dt_mode): $n of [llength $dt_insts] structural instances of block/rtl/acc8.v"
unset dt_mode dt_insts n
