# tests/cases/lef/damage.tcl -- the LEF pin-on-shape check must catch a pin
# shape moved off its layout shape.
#
#   tclsh tests/cases/lef/damage.tcl            (env CELL=fa28_1 BUILD=build LEF=lib/lef/<name>.lef)
#
# 1. the undamaged LEF must pass checks/lef_check.py (otherwise the test says
#    nothing);  2. a copy with the first RECT of the first signal pin (first pin
#    of any kind for power-only cells) moved one cell width plus 1 um to the right
#    must fail, and the failure must name that pin and the damaged file;
#    3. where two signal pins share a layer, one pin's RECT swapped for the
#    other's (real metal, wrong net) must fail too.
# Prints "PASS lef-damage pin-moved-caught" or FAIL lines; exit 1 on FAIL.

proc env_or {k d} { expr {[info exists ::env($k)] && $::env($k) ne "" ? $::env($k) : $d} }
proc fail {msg} { puts "FAIL lef-damage $msg"; exit 1 }

set root  [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]
set cell  [env_or CELL fa28_1]
set build [env_or BUILD [file join $root build]]
set name  sky130_tallrow__$cell
set lef   [env_or LEF [file join $root lib lef $name.lef]]
set check [file join $root checks lef_check.py]
if {![file readable $lef]} { fail "$cell: LEF not found: $lef" }
if {[auto_execok klayout] eq ""} { fail "klayout not on PATH" }

set work [file join $root build tests lef $cell]
file mkdir $work

proc run_check {cell build lef} {
    set rc [catch {exec klayout -b -r $::check -rd cell=$cell -rd build=$build -rd lef=$lef 2>@1} out]
    return [list $rc $out]
}

# 1. baseline
set good [file join $work $name.good.lef]
file copy -force $lef $good
lassign [run_check $cell $build $good] rc out
if {$rc || ![string match "PASS lef-pins*" $out]} {
    fail "$cell: baseline (undamaged) LEF does not pass, test is void:\n$out"
}

# 2. damage: find the pin, its first RECT, and the cell width
set h [open $good]; set lines [split [read $h] \n]; close $h
set width ""; set pin ""; set sig ""; set cur ""; set target -1; set fallback -1; set fbpin ""
for {set i 0} {$i < [llength $lines]} {incr i} {
    set t [string trim [lindex $lines $i]]
    if {[regexp {^SIZE\s+(\S+)\s+BY} $t -> w]} { set width $w }
    if {[regexp {^PIN\s+(\S+)$} $t -> cur]} { set sig 0; continue }
    if {$cur ne "" && [regexp {^USE\s+SIGNAL} $t]} { set sig 1 }
    if {$cur ne "" && [regexp {^END\s+(\S+)$} $t -> e] && $e eq $cur} { set cur ""; continue }
    if {$cur ne "" && [string match "RECT *" $t]} {
        if {$sig && $target < 0} { set target $i; set pin $cur }
        if {$fallback < 0} { set fallback $i; set fbpin $cur }
    }
}
if {$target < 0} { set target $fallback; set pin $fbpin }
if {$target < 0 || $width eq ""} { fail "$cell: no pin RECT / SIZE found in $good" }
set dx [expr {$width + 1.0}]
set old [lindex $lines $target]
if {![regexp {^(\s*RECT\s+)(\S+)\s+(\S+)\s+(\S+)\s+(\S+)(\s*;.*)$} $old -> pre x1 y1 x2 y2 post]} {
    fail "$cell: cannot parse '$old'"
}
set new [format "%s%.3f %.3f %.3f %.3f%s" $pre [expr {$x1+$dx}] $y1 [expr {$x2+$dx}] $y2 $post]
set bad [file join $work $name.pin-moved.lef]
set o [open $bad w]; puts -nonewline $o [join [lreplace $lines $target $target $new] \n]; close $o

lassign [run_check $cell $build $bad] rc out
if {!$rc} { fail "pin-moved-not-caught: $cell pin $pin '$old' -> '[string trim $new]' passed:\n$out" }
if {![regexp "pin $pin " $out] || [string first $bad $out] < 0} {
    fail "pin-moved: $cell checker failed but does not name pin $pin and $bad:\n$out"
}
puts "PASS lef-damage pin-moved-caught ($cell pin $pin: [string trim $old] -> [string trim $new])"

# 3. (cells with two signal pins on one layer) the first RECT of one signal pin
#    replaced by a RECT of another signal pin: on real metal, but the wrong net.
set cur ""; set layer ""; set firsts {}
for {set i 0} {$i < [llength $lines]} {incr i} {
    set t [string trim [lindex $lines $i]]
    if {[regexp {^PIN\s+(\S+)$} $t -> cur]} { set sig 0; continue }
    if {$cur ne "" && [regexp {^USE\s+SIGNAL} $t]} { set sig 1 }
    if {$cur ne "" && [regexp {^LAYER\s+(\S+)} $t -> layer]} continue
    if {$cur ne "" && [regexp {^END\s+(\S+)$} $t -> e] && $e eq $cur} { set cur ""; continue }
    if {$cur ne "" && $sig && [string match "RECT *" $t] && ![dict exists $firsts $cur]} {
        dict set firsts $cur [list $i $layer $t]
    }
}
set pair {}
foreach p1 [dict keys $firsts] {
    foreach p2 [dict keys $firsts] {
        if {$p1 ne $p2 && [lindex [dict get $firsts $p1] 1] eq [lindex [dict get $firsts $p2] 1] && ![llength $pair]} {
            set pair [list $p1 $p2]
        }
    }
}
if {[llength $pair]} {
    lassign $pair p1 p2
    lassign [dict get $firsts $p1] i1 l1 t1
    set t2 [lindex [dict get $firsts $p2] 2]
    set bad2 [file join $work $name.pin-other-net.lef]
    set o [open $bad2 w]
    puts -nonewline $o [join [lreplace $lines $i1 $i1 "        $t2"] \n]; close $o
    lassign [run_check $cell $build $bad2] rc out
    if {!$rc} { fail "pin-on-other-net-not-caught: $cell pin $p1 given $p2's '$t2' passed:\n$out" }
    if {![regexp "pin $p1 " $out]} { fail "pin-on-other-net: $cell checker failed but does not name pin $p1:\n$out" }
    puts "PASS lef-damage pin-on-other-net-caught ($cell pin $p1 given $p2's $t2)"
}
