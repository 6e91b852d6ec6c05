# cell_edgeli: 0.92 x 5.44 cell, rails as cell_tap2h, plus li1 bars 0.05um inside the left and
# right edges.  Clean alone and beside cell_tap2h; placed beside itself (or mirrored) the bars
# are 0.10um apart: only the abutment array can catch it (li.3).
source [file join [file dirname [info script]] common.tcl]
case_begin
foreach y {0 2.72 5.44} {
    r locali 0 [expr {$y-0.085}] 0.92 [expr {$y+0.085}]
    r metal1 0 [expr {$y-0.24}] 0.92 [expr {$y+0.24}]
    r mcon 0.145 [expr {$y-0.085}] 0.315 [expr {$y+0.085}]
    r mcon 0.605 [expr {$y-0.085}] 0.775 [expr {$y+0.085}]
}
r locali 0.05 1.0 0.22 1.8
r locali 0.70 3.6 0.87 4.4
case_abut 0.92 5.44
case_end
