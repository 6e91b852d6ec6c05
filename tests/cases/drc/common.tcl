# tests/cases/drc/common.tcl -- helpers for the small DRC test layouts (sourced by each case).
# Each case is run as   OUT=<dir> NAME=<cell> magic -dnull -noconsole -rcfile <kit magicrc> <case>.tcl
# and writes <dir>/<cell>.mag and <dir>/<cell>.gds.  Units: micrometres.
proc r {layer x0 y0 x1 y1} { box ${x0}um ${y0}um ${x1}um ${y1}um; paint $layer }
proc case_begin {} {
    global env out name
    foreach v {OUT NAME} { if {![info exists env($v)] || $env($v) eq ""} { puts "CASE FAIL env $v not set"; exit 1 } }
    set out [file normalize $env(OUT)]
    set name $env(NAME)
    file mkdir $out
    cd $out
    load $name -silent
}
# abutment box for cells used in test arrays (property value in half internal units, see notes)
proc case_abut {w_um h_um} {
    set w [expr {round($w_um * 100)}]; set h [expr {round($h_um * 100)}]
    property FIXED_BBOX "0 0 $w $h"
}
proc case_end {} {
    global out name
    save $name
    gds write $name
    if {![file exists $out/$name.mag] || ![file exists $out/$name.gds]} { puts "CASE FAIL $name not written"; exit 1 }
    puts "CASE OK $out/$name"
    quit -noprompt
}
