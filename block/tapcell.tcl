# block/tapcell.tcl -- ORFS TAPCELL_TCL for double-height rows (sourced by OpenROAD in the
# floorplan step of flavor tallrow).
#
# Places columns of $TAP_CELL_NAME (sky130_tallrow__tap2h, one unithddbl site wide, 5.44 um
# high) in every double row.  A tap2h ties the n-well of its double row to VPWR and both
# p-wells to VGND, so it taps the kit's single-height rows it spans as well.  The n-well of a
# double row is tapped only by the taps in that double row, so every double row gets
# n = ceil(core width / TAP2H_PITCH) columns with no point farther than D = TAP2H_PITCH/2
# (default 28 um -> 14 um, the sky130hd platform's tapcell distance) from a tap: end gaps
# e <= D, inner gaps <= 2D.  Even double rows use e = D (long end segments), odd ones the
# smallest e (long inner segments), so wide single-height cells find room in both.
# The instances are FIRM: placement and filling leave them where they are.
proc tap2h_fail {msg} { puts "FAIL tapcell: $msg"; exit 1 }
set block [ord::get_db_block]
set db [ord::get_db]
set mname $::env(TAP_CELL_NAME)
set master [$db findMaster $mname]
if {$master eq "NULL" || $master eq ""} { tap2h_fail "tap cell $mname not in the loaded LEFs" }
set pitch [expr {[info exists ::env(TAP2H_PITCH)] ? $::env(TAP2H_PITCH) : 28.0}]
set dbu [$block getDbUnitsPerMicron]
set core [$block getCoreArea]
set cx0 [$core xMin]; set cx1 [$core xMax]
set site [$master getSite]
if {$site eq "NULL"} { tap2h_fail "$mname has no SITE" }
set sw [$site getWidth]
set drows {}
foreach r [$block getRows] {
    if {[[$r getSite] getName] eq [$site getName]} { lappend drows $r }
}
if {[llength $drows] == 0} { tap2h_fail "no rows of site [$site getName] (ADDITIONAL_SITES)" }
set w [expr {double($cx1 - $cx0)}]
set D [expr {$pitch / 2.0 * $dbu}]
set n [expr {max(1, int(ceil($w / (2.0 * $D))))}]
if {$n == 1} {
    set elist [list [expr {min($D, $w / 2.0)}] [expr {max(0.0, $w - $D)}]]
} else {
    set elist [list [expr {min($D, $w / 2.0)}] [expr {max(0.0, ($w - ($n - 1) * 2.0 * $D) / 2.0)}]]
}
set k 0; set j 0
foreach r $drows {
    lassign [$r getOrigin] rx0 ry
    set nsites [$r getSiteCount]
    set e [lindex $elist [expr {$j % 2}]]
    set g [expr {$n > 1 ? ($w - 2.0 * $e) / ($n - 1) : 0.0}]
    for {set i 0} {$i < $n} {incr i} {
        # the tap's centre at x0 + e + i*g, snapped to the row's sites, kept inside the row
        set xc [expr {$cx0 + $e + $i * $g}]
        set s [expr {int(round(($xc - $rx0) / double($sw) - 0.5))}]
        set s [expr {min(max($s, 0), $nsites - [$master getWidth] / $sw)}]
        set inst [odb::dbInst_create $block $master "TAP2H_${k}"]
        $inst setOrient [$r getOrient]
        $inst setLocation [expr {$rx0 + $s * $sw}] $ry
        $inst setPlacementStatus FIRM
        incr k
    }
    incr j
}
puts "tapcell: $k x $mname in [llength $drows] double rows, $n columns (pitch <= $pitch um)"
