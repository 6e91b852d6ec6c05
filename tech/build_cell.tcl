# Build one cell's layout: magic -dnull -noconsole -rcfile <sky130A.magicrc> tech/build_cell.tcl
# env CELL = cell directory under cells/ (e.g. fa28_1); env BUILD (default build)
set root [file normalize [file join [file dirname [info script]] ..]]
if {![info exists ::env(CELL)]} { puts stderr "build_cell: set CELL"; quit -noprompt; exit 2 }
set cell $::env(CELL)
set script [file join $root cells $cell layout.tcl]
set build [expr {[info exists ::env(BUILD)] ? $::env(BUILD) : [file join $root build]}]
if {![file exists $script]} { puts stderr "build_cell: unknown cell '$cell' (no $script)"; quit -noprompt; exit 2 }
if {[catch {tech name} tn] || $tn ne "sky130A"} {
    puts stderr "FAIL layout $cell: Magic has no sky130A technology loaded; run magic with -rcfile \$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc"
    quit -noprompt; exit 2
}
units internal
snap internal
if {[catch {
    source [file join $root tech painter.tcl]
    source $script
    tr::finish [file join $build cells $cell]
} err]} {
    puts stderr "FAIL layout $cell: $err (see $script)"
    # never leave a half-written view
    catch {file delete -force [file join $build cells $cell]}
    quit -noprompt
    exit 1
}
quit -noprompt
