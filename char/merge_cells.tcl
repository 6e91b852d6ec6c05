# char/merge_cells.tcl -- put the cells of one Liberty file written by
# char/char.tcl into another of the same corner (replacing cells of the same
# name), in the order char.tcl writes them (sorted by name).  Cell blocks
# are independent of each other in char.tcl's output, so the result is the
# file a full run over the union of cells writes, byte for byte.
#
#   tclsh char/merge_cells.tcl BASE.lib ADD.lib OUT.lib
# Exit 2 on bad input (different headers, missing files).

source [file join [file dirname [info script]] core.tcl]
if {[llength $argv] != 3} { ch::bad "usage: tclsh char/merge_cells.tcl BASE.lib ADD.lib OUT.lib" }
lassign $argv base add out
proc split_lib {f} {
    if {![file readable $f]} { ch::bad "$f not readable" }
    set fh [open $f]; set t [read $fh]; close $fh
    set i [string first "\n    cell (\"" $t]
    if {$i < 0} { ch::bad "$f: no cell" }
    set head [string range $t 0 $i-1]
    set body [string range $t $i end]
    if {![string match "*\n\}\n" $body]} { ch::bad "$f: does not end as char.tcl writes" }
    set body [string range $body 0 end-2]
    set cells {}
    foreach blk [lrange [split [string map [list "\n    cell (\"" \x01] $body] \x01] 1 end] {
        regexp {^([^"]+)"} $blk -> name
        dict set cells $name "\n    cell (\"$blk"
    }
    return [list $head $cells]
}
lassign [split_lib $base] h1 c1
lassign [split_lib $add] h2 c2
# the library name line may differ (-name); everything else must match
regsub {library \("[^"]*"\)} $h1 {} x1
regsub {library \("[^"]*"\)} $h2 {} x2
if {$x1 ne $x2} { ch::bad "headers of $base and $add differ (corner or version)" }
set all [dict merge $c1 $c2]
set t $h1
foreach name [lsort [dict keys $all]] { append t [dict get $all $name] }
append t "\}\n"
ch::write $out.tmp $t
file rename -force $out.tmp $out
puts "OK merge: [dict size $c1] + [dict size $c2] -> [dict size $all] cells -> $out"
