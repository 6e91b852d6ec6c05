# block/signoff/metrics.tcl -- the comparison figures of one routed flavor (OpenROAD).
#
#   ODB=<6_final.odb> SDC=<6_final.sdc> SPEF=<6_final.spef> LIBS="<liberty> ..." OUT=<file> \
#   openroad -no_init -exit block/signoff/metrics.tcl
#
# Writes OUT as "name value" lines:
#   core_area die_area (um^2), cell_area (um^2, logic + buffers + ties: every instance that is not
#   a filler or a well tap), buffer_area (the kit buffers, inverters and delay cells the flow adds:
#   port buffers, clock tree, resizer), logic_area (cell_area - buffer_area), tap_area, fill_area, utilization (cell_area / core_area),
#   instances, clock_period (ns), wns_setup / wns_hold (ns, worst slack, parasitics from the SPEF),
#   power_total / power_internal / power_switching / power_leakage (W) at the clock of the SDC,
#   input activity 0.1 per clock (set_power_activity -input -activity 0.1), typical corner.
proc bad {msg} { puts "FAIL metrics bad input: $msg"; exit 2 }
foreach v {ODB SDC SPEF LIBS OUT} { if {![info exists ::env($v)] || $::env($v) eq ""} { bad "env $v not set" } }
foreach f [concat $::env(ODB) $::env(SDC) $::env(SPEF) $::env(LIBS)] { if {![file readable $f]} { bad "$f not found" } }
foreach l $::env(LIBS) { read_liberty $l }
read_db $::env(ODB)
read_sdc $::env(SDC)
read_spef $::env(SPEF)
set_propagated_clock [all_clocks]
set block [ord::get_db_block]
set dbu [expr {double([$block getDbUnitsPerMicron])}]
proc area {r} { global dbu; expr {([$r xMax] - [$r xMin]) * ([$r yMax] - [$r yMin]) / $dbu / $dbu} }
set m [dict create core_area [area [$block getCoreArea]] die_area [area [$block getDieArea]] \
       cell_area 0.0 buffer_area 0.0 tap_area 0.0 fill_area 0.0 instances 0]
set flowkit {^sky130_fd_sc_hd__(buf|bufbuf|inv|clkbuf|clkinv|clkinvlp|clkdlybuf4s\d+|dlygate4sd\d|dlymetal6s\d+s|dlybuf4s\d+)_\d+$}
foreach i [$block getInsts] {
    set ms [$i getMaster]
    set a [expr {[$ms getWidth] * [$ms getHeight] / $dbu / $dbu}]
    switch -- [$ms getType] {
        CORE_WELLTAP { dict set m tap_area [expr {[dict get $m tap_area] + $a}] }
        CORE_SPACER { dict set m fill_area [expr {[dict get $m fill_area] + $a}] }
        default {
            dict set m cell_area [expr {[dict get $m cell_area] + $a}]; dict incr m instances
            if {[regexp $flowkit [$ms getName]]} { dict set m buffer_area [expr {[dict get $m buffer_area] + $a}] }
        }
    }
}
dict set m logic_area [expr {[dict get $m cell_area] - [dict get $m buffer_area]}]
dict set m utilization [expr {[dict get $m cell_area] / [dict get $m core_area]}]
dict set m clock_period [get_property [lindex [all_clocks] 0] period]
dict set m wns_setup [sta::worst_slack_cmd max]
dict set m wns_hold [sta::worst_slack_cmd min]
set_power_activity -input -activity 0.1
lassign [sta::design_power [sta::cmd_scene]] pi ps pl pt
dict set m power_internal $pi
dict set m power_switching $ps
dict set m power_leakage $pl
dict set m power_total $pt
set f [open $::env(OUT).tmp w]
dict for {k v} $m { puts $f "$k $v" }
close $f
file rename -force $::env(OUT).tmp $::env(OUT)
dict for {k v} $m { puts "metrics $k $v" }
