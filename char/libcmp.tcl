# char/libcmp.tcl -- the committed Liberty file must equal the regenerated one.
#
#   tclsh char/libcmp.tcl COMMITTED.lib REGENERATED.lib
#
# char/char.tcl prints every number rounded to ch::sig significant digits
# and writes cells, pins and groups in a fixed order, so "equal when rounded
# to the printed digits" is equality of the text.  On a difference: the
# number of differing lines, and the first few with their place (cell, pin,
# group) and both values; exit 1.  Exit 2 on bad input.

source [file join [file dirname [info script]] core.tcl]
if {[llength $argv] != 2} { ch::bad "usage: tclsh char/libcmp.tcl COMMITTED.lib REGENERATED.lib" }
lassign $argv a b
foreach f [list $a $b] { if {![file readable $f]} { ch::bad "Liberty file $f not readable" } }
set fh [open $a]; set ta [split [read $fh] \n]; close $fh
set fh [open $b]; set tb [split [read $fh] \n]; close $fh
set name [file tail $a]
# place of line i: innermost named groups (cell, pin, timing related_pin)
proc place {lines i} {
    set cell "" ; set pin "" ; set grp ""
    for {set k $i} {$k >= 0} {incr k -1} {
        set l [lindex $lines $k]
        if {$grp eq "" && [regexp {^\s+(cell_rise|cell_fall|rise_transition|fall_transition|rise_power|fall_power|rise_constraint|fall_constraint|leakage_power|internal_power|timing)\s*\(} $l -> g]} { set grp $g }
        if {$pin eq "" && [regexp {^\s+pin \("([^"]+)"\)} $l -> p]} { set pin $p }
        if {[regexp {^\s+cell \("([^"]+)"\)} $l -> c]} { set cell $c; break }
    }
    return "cell $cell pin $pin $grp"
}
set n [expr {max([llength $ta], [llength $tb])}]
set diffs {}
for {set i 0} {$i < $n} {incr i} {
    if {[lindex $ta $i] ne [lindex $tb $i]} { lappend diffs $i }
}
if {![llength $diffs]} {
    puts "PASS libcmp $name: committed = regenerated ([llength $ta] lines)"
    exit 0
}
if {[llength $ta] != [llength $tb]} {
    puts "FAIL libcmp $name: [llength $ta] lines committed, [llength $tb] regenerated; first difference at line [expr {[lindex $diffs 0] + 1}] ([place $ta [lindex $diffs 0]])"
} else {
    puts "FAIL libcmp $name: [llength $diffs] of [llength $ta] lines differ"
}
foreach i [lrange $diffs 0 4] {
    puts "    line [expr {$i + 1}] ([place $ta $i]):"
    puts "      committed:   [string trim [lindex $ta $i]]"
    puts "      regenerated: [string trim [lindex $tb $i]]"
}
puts "    (make liberty rewrites lib/ from today's netlists; review and commit)"
exit 1
