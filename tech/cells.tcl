# The library's cells: one line each, read by the Makefile (tclsh tech/cells.tcl -list),
# the harness and the view writers.
#   name       class     subckt port order (as the kit: inputs, supplies, outputs)
namespace eval tr {
    variable cellinfo {
        tap2h      {tap     {VGND VPWR}}
        fill2h_1   {fill    {VGND VNB VPB VPWR}}
        fill2h_2   {fill    {VGND VNB VPB VPWR}}
        fill2h_4   {fill    {VGND VNB VPB VPWR}}
        tie2h      {tie     {VGND VNB VPB VPWR HI LO}}
        fa28_1     {adder   {A B CIN VGND VNB VPB VPWR COUT SUM}}
    }
    variable cells [dict keys $cellinfo]
}
proc tr::cell_check {c} {
    variable cellinfo
    if {![dict exists $cellinfo $c]} { error "unknown cell '$c' (known: $::tr::cells)" }
}
proc tr::cell_class {c} { cell_check $c; return [lindex [dict get $::tr::cellinfo $c] 0] }
proc tr::cell_ports {c} { cell_check $c; return [lindex [dict get $::tr::cellinfo $c] 1] }
if {[info exists argv] && [lsearch $argv -list] >= 0} { puts $::tr::cells }
if {[info exists argv] && [set i [lsearch $argv -ports]] >= 0} { puts [tr::cell_ports [lindex $argv [expr {$i+1}]]] }
if {[info exists argv] && [lsearch $argv -withdevices] >= 0} {
    set l {}; foreach c $::tr::cells { if {[tr::cell_class $c] ni {tap fill}} { lappend l $c } }; puts $l
}
