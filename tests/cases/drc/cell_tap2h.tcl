# cell_tap2h: stand-in "tap2h" for the array test, 0.46 x 5.44: the three met1/li1 rails only.
source [file join [file dirname [info script]] common.tcl]
case_begin
foreach y {0 2.72 5.44} {
    r locali 0 [expr {$y-0.085}] 0.46 [expr {$y+0.085}]
    r metal1 0 [expr {$y-0.24}] 0.46 [expr {$y+0.24}]
    r mcon 0.145 [expr {$y-0.085}] 0.315 [expr {$y+0.085}]
}
case_abut 0.46 5.44
case_end
