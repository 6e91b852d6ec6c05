# char/tabdiff.tcl -- how far two Liberty files of the same cells differ, per
# kind of table (used to judge a change of method or step control: the
# README quotes its output).
#
#   tclsh char/tabdiff.tcl A.lib B.lib ?-cells "c1 c2"? ?-detail?
#
# Walks both files line by line (same writer, same structure): for every
# number of a values(...) row, the difference B - A, grouped by the kind of
# its group (cell_rise, rise_transition, rise_constraint, ..., capacitance,
# leakage).  Prints per kind: count, mean and worst |relative| difference
# (relative to max(|A|, floor): floor 0.005 ns for times, 1e-4 pF, 1e-3 pJ)
# and the worst absolute difference with its place.  Exit 2 on bad input;
# otherwise 0 (it measures, it does not judge).

if {[llength $argv] < 2} { puts stderr "usage: tclsh char/tabdiff.tcl A.lib B.lib ?-cells LIST? ?-detail?"; exit 2 }
lassign $argv fa fb
set only {} ; set detail 0
for {set i 2} {$i < [llength $argv]} {incr i} {
    switch -- [lindex $argv $i] {
        -cells { set only [lindex $argv [incr i]] }
        -detail { set detail 1 }
        default { puts stderr "tabdiff: unknown option [lindex $argv $i]"; exit 2 }
    }
}
foreach f [list $fa $fb] { if {![file readable $f]} { puts stderr "FAIL tabdiff: $f not readable"; exit 2 } }
proc cells_of {f} {
    set fh [open $f]; set t [read $fh]; close $fh
    set out {}
    set cur "" ; set body {}
    foreach l [split $t \n] {
        if {[regexp {^\s+cell \("([^"]+)"\)} $l -> c]} {
            if {$cur ne ""} { dict set out $cur $body }
            set cur $c ; set body {}
        }
        if {$cur ne ""} { lappend body $l }
    }
    if {$cur ne ""} { dict set out $cur $body }
    return $out
}
set A [cells_of $fa] ; set B [cells_of $fb]
set stats {}
foreach c [dict keys $A] {
    if {[llength $only] && [lsearch -glob $only *[regsub {^.*__} $c {}]] < 0 && $c ni $only} continue
    if {![dict exists $B $c]} { puts "  $c: only in [file tail $fa]"; continue }
    set la [dict get $A $c] ; set lb [dict get $B $c]
    if {[llength $la] != [llength $lb]} { puts "  $c: [llength $la] vs [llength $lb] lines (structure differs; compared line by line up to the shorter)" }
    set grp "" ; set pin "" ; set rel ""
    set n [expr {min([llength $la], [llength $lb])}]
    for {set i 0} {$i < $n} {incr i} {
        set a [lindex $la $i] ; set b [lindex $lb $i]
        if {[regexp {^\s+pin \("([^"]+)"\)} $a -> p]} { set pin $p }
        if {[regexp {related_pin : "([^"]+)"} $a -> r]} { set rel $r }
        if {[regexp {^\s+(cell_rise|cell_fall|rise_transition|fall_transition|rise_power|fall_power|rise_constraint|fall_constraint)\s*\(} $a -> g]} { set grp $g ; set rel "" }
        set kind ""
        if {[regexp {^\s+(values\(|")} $a]} { set kind $grp }
        if {[regexp {^\s+(capacitance|rise_capacitance|fall_capacitance)\s*:} $a -> k]} { set kind cap }
        if {[regexp {^\s+value\s*:} $a]} { set kind leakage }
        if {[regexp {^\s+(max_capacitance)\s*:} $a]} { set kind max_capacitance }
        if {$kind eq ""} continue
        set na [regexp -all -inline {[-+]?[0-9]*\.[0-9]+(?:[eE][-+]?[0-9]+)?} $a]
        set nb [regexp -all -inline {[-+]?[0-9]*\.[0-9]+(?:[eE][-+]?[0-9]+)?} $b]
        if {[llength $na] != [llength $nb]} continue
        set floor [expr {$kind in {cap max_capacitance} ? 1e-4 : ($kind in {rise_power fall_power leakage} ? 1e-3 : 0.005)}]
        foreach x $na y $nb {
            set d [expr {$y - $x}]
            set r [expr {abs($d) / max(abs($x), $floor)}]
            dict lappend stats $kind [list $r $d "$c $pin $grp rel=$rel: $x -> $y"]
        }
    }
}
puts [format "%-17s %6s %9s %9s %11s  %s" kind n mean|rel| worst|rel| worst|abs| "place of the worst |abs|"]
dict for {k l} $stats {
    set n [llength $l]
    set s 0.0 ; set wr 0.0 ; set wa 0.0 ; set wp ""
    foreach e $l {
        lassign $e r d p
        set s [expr {$s + $r}]
        if {$r > $wr} { set wr $r }
        if {abs($d) > $wa} { set wa [expr {abs($d)}] ; set wp $p }
    }
    puts [format "%-17s %6d %8.3f%% %8.3f%% %11.5f  %s" $k $n [expr {100.0 * $s / $n}] [expr {100.0 * $wr}] $wa $wp]
    if {$detail} {
        foreach e [lrange [lsort -real -decreasing -index 0 $l] 0 4] { puts [format "      %8.3f%%  %s" [expr {100.0 * [lindex $e 0]}] [lindex $e 2]] }
    }
}
