# Damage a copy of a built flop (Magic Tcl): cut the wire of an internal
# master/slave latch node, by erasing a square of its layer around a point
# the layout recorded.  The function test (checks/sim/func_seq.tcl) and LVS
# of the copy must FAIL.
#
# env:
#   SRC    built .mag (e.g. build/cells/sdff_1/sky130_tallrow__sdff_1.mag)
#   OUT    output directory for the damaged copy (.mag + .gds, same cell name)
#   NODE   point name in <SRC without .mag>.points (written by tr::finish from
#          tr::note); default master_cut.  The layout must note it on a piece
#          of the node's wire that is a bridge: erasing SIZE x SIZE around it
#          splits the node (e.g. the li1 between the transmission-gate
#          drains and the latch inverter's gate).
#   POINT  optional "x y" in um instead of NODE (used to try the test on a kit
#          stand-in layout that has no .points file)
#   LAYER  layer to erase (default locali); SIZE square side in um (default 0.20)
# Exit 2 (nothing written) on a missing layout, point, or when there is no
# LAYER paint at the point (the cut would be a no-op).

# plain exit keeps the status (magic's quit exits 0)
proc bad {msg} { puts stderr "seq_cut_node: FAIL $msg"; exit 2 }
foreach v {SRC OUT} { if {![info exists ::env($v)] || $::env($v) eq ""} { bad "environment variable $v not set" } }
set src [file normalize $::env(SRC)]
set out [file normalize $::env(OUT)]
set node  [expr {[info exists ::env(NODE)]  && $::env(NODE)  ne "" ? $::env(NODE)  : "master_cut"}]
set layer [expr {[info exists ::env(LAYER)] && $::env(LAYER) ne "" ? $::env(LAYER) : "locali"}]
set size  [expr {[info exists ::env(SIZE)]  && $::env(SIZE)  ne "" ? $::env(SIZE)  : 0.20}]
if {![file readable $src]} { bad "no layout $src" }
if {![string is double -strict $size] || $size <= 0 || $size > 1.0} { bad "SIZE '$size' must be a number in (0, 1] um" }

if {[info exists ::env(POINT)] && $::env(POINT) ne ""} {
    set pt $::env(POINT)
    set where "POINT"
} else {
    set pf [file rootname $src].points
    if {![file readable $pf]} { bad "no points file $pf (the layout must tr::note $node x y)" }
    set pts [dict create]
    set f [open $pf]
    foreach line [split [read $f] \n] { if {[llength $line] == 3} { dict set pts [lindex $line 0] [lrange $line 1 2] } }
    close $f
    if {![dict exists $pts $node]} { bad "$pf has no point $node (add tr::note $node x y to the cell's layout.tcl)" }
    set pt [dict get $pts $node]
    set where "$pf $node"
}
if {[llength $pt] != 2 || ![string is double -strict [lindex $pt 0]] || ![string is double -strict [lindex $pt 1]]} {
    bad "point '$pt' ($where) is not 'x y' in um"
}
lassign $pt x y

set cell [file rootname [file tail $src]]
units internal
snap internal
# no file lock: make test runs Magic steps side by side on the same build/ layouts, and a
# locked .mag would open read-only (not editable); nothing here writes the source layout back
locking disable
path search [concat [file dirname $src] [path search]]
load $cell -silent
if {[cellname list self] ne $cell} { bad "could not load $cell from $src" }
select top cell
# internal units: magscale 1 2 in sky130A -> 0.005 um
proc u {v} { return [expr {round($v / 0.005)}] }
set h [expr {$size / 2.0}]
box values [u [expr {$x - $h}]] [u [expr {$y - $h}]] [u [expr {$x + $h}]] [u [expr {$y + $h}]]
select clear
if {[catch {select area $layer} err]} { bad "unknown layer '$layer': $err" }
set found [lindex [what -list] 0]
select clear
if {![llength $found]} { bad "no $layer at ($x, $y) um ($where): the cut would change nothing" }
erase $layer
puts "seq_cut_node: $cell: erased $layer in a ${size} um square at ($x, $y) um ($where)"

file mkdir $out
cd $out
select top cell
save $cell
gds write $cell
if {![file exists $out/$cell.mag] || ![file exists $out/$cell.gds]} { bad "could not write $out/$cell.{mag,gds}" }
puts "seq_cut_node: OK -> $out/$cell.mag"
quit -noprompt
