# char/check_swing.tcl -- the facpl internal-node swing measured at each
# corner must reach the swing its datasheet states.
#
#   tclsh char/check_swing.tcl ?-csv reports/facpl_swing.csv? ?-corners "C .."?
#
# Stated swing: char/spec.tcl (ch::facpl_swing: least high level per node
# class and corner, greatest low level), for every cell whose spec says
# 'swing facpl_swing'.  Measured: the CSV written by
# checks/sim/facpl_swing.tcl (columns cell,corner,...,class,net,high_min_V,
# high_max_V,low_max_V,...; corner tt = tt_025C_1v80, ss = ss_125C_1v60).
# Every stated (cell, corner, class) must have at least one measured net, and
# every net of the class must reach the stated high level and stay under
# the stated low level.  -corners limits the corners required (CI: tt and
# ss_125C_1v60; default all four).
# Prints one PASS/FAIL line per cell and corner; exit 1 on a miss, 2 on bad input.

source [file join [file dirname [info script]] core.tcl]
set csv $ch::root/reports/facpl_swing.csv
set corners [ch::corners]
foreach {o v} $argv {
    switch -- $o {
        -csv     { set csv [file normalize $v] }
        -corners { set corners $v }
        default  { ch::bad "usage: tclsh char/check_swing.tcl ?-csv FILE? ?-corners LIST?" }
    }
}
if {[llength $argv] % 2} { ch::bad "usage: tclsh char/check_swing.tcl ?-csv FILE? ?-corners LIST?" }
foreach c $corners { ch::corner $c }
if {![file readable $csv]} { ch::bad "swing CSV $csv not readable (make facpl-swing)" }
set fh [open $csv]; set lines [split [string trim [read $fh]] \n]; close $fh
set head [split [lindex $lines 0] ,]
foreach k {cell corner class net high_min_V low_max_V} {
    if {[lsearch $head $k] < 0} { ch::bad "$csv: no column '$k' (header: [lindex $lines 0])" }
}
set rows {}
foreach l [lrange $lines 1 end] {
    set r {}
    foreach k $head v [split $l ,] { dict set r $k $v }
    set cn [dict get $r corner]
    switch -- $cn { tt { set cn tt_025C_1v80 } ss { set cn ss_125C_1v60 } }
    dict set r corner $cn
    lappend rows $r
}
set st $ch::facpl_swing
set nfail 0 ; set nchk 0
dict for {cell sp} $ch::spec {
    if {![dict exists $sp swing]} continue
    set short [regsub {^sky130_tallrow__} $cell {}]
    foreach corner $corners {
        set msgs {} ; set worst {}
        foreach cls [lsearch -all -inline -not -exact [dict keys $st] low] {
            set want [dict get $st $cls $corner]
            set got [lmap r $rows {expr {[dict get $r cell] eq $short && [dict get $r corner] eq $corner && [dict get $r class] eq $cls ? $r : [continue]}}]
            if {![llength $got]} { lappend msgs "$cls: no measured net"; continue }
            set hmin 1e9 ; set lmax -1e9 ; set hnet "" ; set lnet ""
            foreach r $got {
                if {[dict get $r high_min_V] < $hmin} { set hmin [dict get $r high_min_V]; set hnet [dict get $r net] }
                if {[dict get $r low_max_V] > $lmax} { set lmax [dict get $r low_max_V]; set lnet [dict get $r net] }
            }
            if {$hmin < $want} { lappend msgs "$cls high $hmin V at net $hnet < stated $want V" }
            if {$lmax > [dict get $st low]} { lappend msgs "$cls low $lmax V at net $lnet > stated [dict get $st low] V" }
            lappend worst "$cls high >= $hmin V (stated $want)"
        }
        incr nchk
        if {[llength $msgs]} {
            incr nfail
            puts "FAIL swing $short $corner: [join $msgs {; }] ($csv)"
        } else {
            puts "PASS swing $short $corner: [join $worst {, }]; low <= [dict get $st low] V"
        }
    }
}
if {!$nchk} { ch::bad "no cell with a stated swing in char/spec.tcl" }
if {$nfail} { exit 1 }
