# block/fill2h.tcl -- ORFS PRE_FILLCELL_TCL for flavor tallrow (sourced by OpenROAD).
#
# Fills every gap that is empty in both single rows of a double row with our double-height
# fillers ($FILL2H_CELLS, widest first), before the flow's filler_placement fills what is left
# of the single rows with the kit's fill cells ($FILL_CELLS).
proc fill2h_fail {msg} { puts "FAIL fill2h: $msg"; exit 1 }
set block [ord::get_db_block]
set db [ord::get_db]
set masters {}
foreach c $::env(FILL2H_CELLS) {
    set m [$db findMaster $c]
    if {$m eq "NULL" || $m eq ""} { fill2h_fail "filler $c not in the loaded LEFs" }
    lappend masters $m
}
if {[llength $masters] == 0} { puts "fill2h: no double-height fillers listed"; return }
set masters [lsort -command {apply {{a b} {expr {[$b getWidth] - [$a getWidth]}}}} $masters]
set site [[lindex $masters 0] getSite]
set sw [$site getWidth]
set count {}
set k 0
foreach r [$block getRows] {
    if {[[$r getSite] getName] ne [$site getName]} continue
    lassign [$r getOrigin] rx0 ry0
    set ry1 [expr {$ry0 + [$site getHeight]}]
    set ns [$r getSiteCount]
    set used [lrepeat $ns 0]
    foreach inst [$block getInsts] {
        if {![$inst isPlaced]} continue
        set bb [$inst getBBox]
        if {[$bb yMax] <= $ry0 || [$bb yMin] >= $ry1} continue
        set s0 [expr {max(0, ([$bb xMin] - $rx0) / $sw)}]
        set s1 [expr {min($ns, ([$bb xMax] - $rx0 + $sw - 1) / $sw)}]
        for {set s $s0} {$s < $s1} {incr s} { lset used $s 1 }
    }
    set s 0
    while {$s < $ns} {
        if {[lindex $used $s]} { incr s; continue }
        set e $s
        while {$e < $ns && ![lindex $used $e]} { incr e }
        # gap [s, e): widest fillers first
        while {$s < $e} {
            foreach m $masters {
                set mw [expr {[$m getWidth] / $sw}]
                if {$mw <= $e - $s} break
            }
            if {$mw > $e - $s} break
            set inst [odb::dbInst_create $block $m "FILLER2H_${k}"]
            incr k
            $inst setOrient [$r getOrient]
            $inst setLocation [expr {$rx0 + $s * $sw}] $ry0
            $inst setPlacementStatus PLACED
            dict incr count [$m getName]
            incr s $mw
        }
    }
}
puts "fill2h: $k double-height fillers: $count"
