# char/check_cells.tcl -- committed Liberty files against the cell table and
# the LEFs (a cheap staleness check; the full one is `make liberty`, which
# regenerates and compares byte for byte).
#
#   tclsh char/check_cells.tcl FILE.lib ...
#
# Each file must hold exactly the cells of tech/cells.tcl (as
# sky130_tallrow__<cell>), each with area = LEF SIZE w x h of lib/lef/, and
# its operating_conditions must be the corner its name says.
# Prints PASS/FAIL cells <file>; exit 1 on a mismatch, 2 on bad input.

source [file join [file dirname [info script]] core.tcl]
source [file join $ch::root tech cells.tcl]
if {![llength $argv]} { ch::bad "usage: tclsh char/check_cells.tcl FILE.lib ..." }
set nfail 0
foreach lib $argv {
    if {![file readable $lib]} { ch::bad "Liberty file $lib not readable" }
    set fh [open $lib]; set text [read $fh]; close $fh
    set msgs {}
    set corner [regsub {^sky130_tallrow__} [file rootname [file tail $lib]] {}]
    if {[catch {ch::corner $corner}]} { lappend msgs "file name does not name a corner" }
    if {![regexp {operating_conditions \("([^"]+)"\)} $text -> oc] || $oc ne $corner} {
        lappend msgs "operating_conditions '[expr {[info exists oc] ? $oc : {}}]' does not match the file name"
    }
    set have [lmap {a b} [regexp -all -inline {cell \("([^"]+)"\)} $text] {set b}]
    set want [lsort [lmap c $::tr::cells {set c sky130_tallrow__$c}]]
    foreach c $want { if {$c ni $have} { lappend msgs "missing cell $c" } }
    foreach c $have { if {$c ni $want} { lappend msgs "cell $c is not in tech/cells.tcl" } }
    foreach c $have {
        if {$c ni $want} continue
        set lef $ch::root/lib/lef/$c.lef
        if {![file readable $lef]} { lappend msgs "$c: no LEF $lef"; continue }
        lassign [ch::lef_size $lef $c] w h
        set i [string first "cell (\"$c\")" $text]
        if {![regexp -start $i {area : ([0-9.]+);} $text -> a]} { lappend msgs "$c: no area"; continue }
        if {abs($a - $w * $h) > 1e-6} { lappend msgs "$c: area $a, LEF SIZE gives [expr {$w * $h}]" }
    }
    if {[llength $msgs]} {
        incr nfail
        puts "FAIL cells [file tail $lib]: [join $msgs {; }] (regenerate: make liberty-update)"
    } else {
        puts "PASS cells [file tail $lib]: [llength $have] cells, areas match lib/lef, corner $corner"
    }
}
if {$nfail} { exit 1 }
