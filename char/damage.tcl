# char/damage.tcl -- make a damaged copy of a Liberty file for the damage test
# of char/resim.tcl: in CELL, the cell_rise table of the arc that resim.tcl
# checks (first output pin by name, its first timing group with cell_rise and
# cell_fall) gets every entry halved.
#
#   tclsh char/damage.tcl IN.lib CELL OUT.lib
#
# Then `tclsh char/resim.tcl -lib OUT.lib -corner C -cells CELL` must FAIL
# (exit 1).  Exit 2 on bad input; the copy is written only when the table
# was found and changed.

source [file join [file dirname [info script]] core.tcl]
if {[llength $argv] != 3} { ch::bad "usage: tclsh char/damage.tcl IN.lib CELL OUT.lib" }
lassign $argv in cell out
if {![file readable $in]} { ch::bad "Liberty file $in not readable" }
set fh [open $in]; set text [read $fh]; close $fh
if {[catch {ch::lib_cell_text $in $cell} ct]} { ch::bad "$cell not in $in" }
set tree [lindex [ch::lib_parse $ct] 0]
set target {}
foreach pin [lsort -index 2 [ch::lg_kids $tree pin]] {
    if {[ch::lg_attr $pin direction] ne "output"} continue
    set k 0
    foreach tm [ch::lg_kids $pin timing] {
        if {[llength [ch::lg_kids $tm cell_rise]] && [llength [ch::lg_kids $tm cell_fall]]} { set target [list [lindex $pin 2] $k]; break }
        incr k
    }
    if {[llength $target]} break
}
if {![llength $target]} { ch::bad "$cell has no delay arc to damage" }
lassign $target pn k
# locate in the text: cell block -> pin block -> k-th timing -> cell_rise values
set c0 [string first "cell (\"$cell\")" $text]
set p0 [string first "pin (\"$pn\")" $text $c0]
set t0 $p0
for {set i 0} {$i <= $k} {incr i} { set t0 [string first "timing ()" $text [expr {$t0 + 1}]] }
set r0 [string first "cell_rise (" $text $t0]
set v0 [string first "values(" $text $r0]
set v1 [string first ");" $text $v0]
if {$c0 < 0 || $p0 < 0 || $t0 < 0 || $r0 < 0 || $v0 < 0 || $v1 < 0} { ch::bad "$cell: could not locate the cell_rise table of pin $pn" }
set vals [string range $text $v0 $v1]
set new [regsub -all -- {-?[0-9]+\.[0-9]+} $vals {[format %.10f [expr {\0 / 2.0}]]}]
set new [subst -novariables -nobackslashes $new]
if {$new eq $vals} { ch::bad "$cell: table unchanged" }
set text [string replace $text $v0 $v1 $new]
file mkdir [file dirname [file normalize $out]]
ch::write $out $text
puts "OK damage: $cell pin $pn timing group $k cell_rise halved -> $out"
