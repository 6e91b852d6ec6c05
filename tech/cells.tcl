# The library's cells: one line each, the single source for the Makefile
# (tclsh tech/cells.tcl -list), the harness, the LEF writer and the benches.
#   name  {class  {subckt ports in the kit's order: inputs, supplies, outputs}  {outputs}}
# classes: tap, fill, tie, adder (3-input full adder), comb (other combinational), flop
namespace eval tr {
    variable cellinfo {
        tap2h      {tap     {VGND VPWR}                              {}}
        fill2h_1   {fill    {VGND VNB VPB VPWR}                      {}}
        fill2h_2   {fill    {VGND VNB VPB VPWR}                      {}}
        fill2h_4   {fill    {VGND VNB VPB VPWR}                      {}}
        tie2h      {tie     {VGND VNB VPB VPWR HI LO}                {HI LO}}
        fa28_1     {adder   {A B CIN VGND VNB VPB VPWR COUT SUM}     {COUT SUM}}
        fa28_2     {adder   {A B CIN VGND VNB VPB VPWR COUT SUM}     {COUT SUM}}
        fa28_4     {adder   {A B CIN VGND VNB VPB VPWR COUT SUM}     {COUT SUM}}
        facpl_1    {adder   {A B CIN VGND VNB VPB VPWR COUT SUM}     {COUT SUM}}
        facpl_2    {adder   {A B CIN VGND VNB VPB VPWR COUT SUM}     {COUT SUM}}
        ha_1       {comb    {A B VGND VNB VPB VPWR COUT SUM}         {COUT SUM}}
        ha_2       {comb    {A B VGND VNB VPB VPWR COUT SUM}         {COUT SUM}}
        sdff_1     {flop    {CLK D SCD SCE VGND VNB VPB VPWR Q}      {Q}}
        sdff_2     {flop    {CLK D SCD SCE VGND VNB VPB VPWR Q}      {Q}}
        sdffr_1    {flop    {CLK D RESET_B SCD SCE VGND VNB VPB VPWR Q} {Q}}
        edff_1     {flop    {CLK D DE VGND VNB VPB VPWR Q}           {Q}}
        sedff_1    {flop    {CLK D DE SCD SCE VGND VNB VPB VPWR Q}   {Q}}
        accbit_1   {flop    {A B CIN CLK SCD SCE VGND VNB VPB VPWR COUT Q} {COUT Q}}
        accbit_2   {flop    {A B CIN CLK SCD SCE VGND VNB VPB VPWR COUT Q} {COUT Q}}
    }
    variable supplies {VGND VNB VPB VPWR}
    variable cells [dict keys $cellinfo]
}
proc tr::cell_check {c} {
    variable cellinfo
    if {![dict exists $cellinfo $c]} { error "unknown cell '$c' (known: $::tr::cells)" }
}
proc tr::cell_class {c} { cell_check $c; return [lindex [dict get $::tr::cellinfo $c] 0] }
proc tr::cell_ports {c} { cell_check $c; return [lindex [dict get $::tr::cellinfo $c] 1] }
# signal pins in port order with their direction: name input|output ...
proc tr::cell_signals {c} {
    cell_check $c
    lassign [dict get $::tr::cellinfo $c] class ports outs
    set l {}
    foreach p $ports {
        if {$p in $::tr::supplies} continue
        lappend l $p [expr {$p in $outs ? "output" : "input"}]
    }
    return $l
}
if {[info exists argv] && [lsearch $argv -list] >= 0} { puts $::tr::cells }
if {[info exists argv] && [set i [lsearch $argv -ports]] >= 0} { puts [tr::cell_ports [lindex $argv [expr {$i+1}]]] }
if {[info exists argv] && [lsearch $argv -withdevices] >= 0} {
    set l {}; foreach c $::tr::cells { if {[tr::cell_class $c] ni {tap fill}} { lappend l $c } }; puts $l
}
