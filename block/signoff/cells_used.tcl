# block/signoff/cells_used.tcl -- does the routed block use every one of our cells?
#
#   tclsh block/signoff/cells_used.tcl <6_final.def> <standins.txt> [<excluded.txt>]
#
# For each cell of tech/cells.tcl: "PASS cell-used <cell> <n> instances" or
# "FAIL cell-used <cell> no instance in <def>".  Every kit cell in the block must be a buffer,
# inverter, clock buffer, delay cell, filler, decap or antenna diode (added by the flow), or a
# stand-in that block/cellmap.tcl declared for one of our cells that has not landed
# (<standins.txt>: "role kitcell" lines): "PASS kit-cells ..." or "FAIL kit-cells <cell> ...".
# <excluded.txt> ("cell reason" lines, from block/run.sh): why a cell was kept out of the block.
# Exit 0 all pass, 1 any FAIL, 2 bad input.
set repo [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $repo tech cells.tcl]
proc bad {msg} { puts "FAIL cell-used bad input: $msg"; exit 2 }
lassign $argv def standins excluded
if {$def eq "" || $standins eq ""} { bad "usage: cells_used.tcl <def> <standins.txt>" }
foreach f [list $def $standins] { if {![file readable $f]} { bad "$f not found" } }
set f [open $def]; set t [read $f]; close $f
if {![regexp {COMPONENTS\s+\d+\s*;(.*?)END COMPONENTS} $t -> comps]} { bad "$def has no COMPONENTS section" }
set count {}
foreach {- inst master} [regexp -all -inline -- {-\s+(\S+)\s+(\S+)} $comps] { dict incr count $master }
set f [open $standins]; set si {}
foreach line [split [read $f] \n] { if {[llength $line] == 2} { dict lappend si [lindex $line 1] [lindex $line 0] } }
close $f
set why {}
if {$excluded ne ""} {
    if {![file readable $excluded]} { bad "$excluded not found" }
    set f [open $excluded]
    foreach line [split [read $f] \n] { if {[llength $line] >= 2} { dict set why [lindex $line 0] [lrange $line 1 end] } }
    close $f
}
set fails 0; set unused {}
foreach c $::tr::cells {
    set n sky130_tallrow__$c
    if {[dict exists $count $n]} {
        puts "PASS cell-used $c [dict get $count $n] instances"
    } else {
        incr fails
        lappend unused $c
        set by [lmap {k v} $si {expr {$c in $v ? $k : [continue]}}]
        puts "FAIL cell-used $c no instance in $def[expr {[llength $by] ? " (stand-in: [join $by ,])" : ""}][expr {[dict exists $why $c] ? " -- kept out: [dict get $why $c]" : ""}]"
    }
}
# kit cells the flow itself adds
set flowkit {^sky130_fd_sc_hd__(buf|bufbuf|inv|clkbuf|clkinv|clkinvlp|clkdlybuf4s\d+|dlygate4sd\d|dlymetal6s\d+s|dlybuf4s\d+|fill|decap|diode|tapvpwrvgnd)_\d+$}
set other {}
dict for {m k} $count {
    if {![string match sky130_fd_sc_hd__* $m]} continue
    if {[regexp $flowkit $m]} continue
    if {[dict exists $si $m]} continue
    lappend other "$m ($k)"
}
if {[llength $other]} {
    incr fails
    puts "FAIL kit-cells logic cells that are no declared stand-in: [join $other {, }] ($def)"
} else {
    set l {}
    dict for {m roles} $si { if {[dict exists $count $m]} { lappend l "$m for [join [lsort -unique $roles] ,] ([dict get $count $m])" } }
    puts "PASS kit-cells only flow buffers/inverters/fillers[expr {[llength $l] ? " and stand-ins: [join $l {; }]" : ""}]"
}
if {$fails} {
    puts "FAIL cell-use [expr {[llength $unused] ? "no instance of [join $unused {, }]" : ""}][expr {$fails > [llength $unused] ? " undeclared kit logic cells" : ""}] ($def)"
    exit 1
}
puts "PASS cell-use all [llength $::tr::cells] cells used, kit cells only flow cells or declared stand-ins"
exit 0
