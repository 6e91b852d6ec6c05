# block/cellmap.tcl -- which library cell stands behind each cell role of the proof block.
#
#   tclsh block/cellmap.tcl -flavor tallrow|kit -lib <liberty> -vh <out.vh> [-standins <out.txt>]
#   tclsh block/cellmap.tcl -flavor tallrow -lib <liberty> -available     (prints our usable cells)
#
# A role is named after one of our cells (fa28_2, sdff_1, ...).  The RTL (block/rtl/acc8.v)
# instantiates `TR_<role>; this script writes the `define for each role:
#   flavor tallrow: our cell sky130_tallrow__<role> when it has landed (listed in tech/cells.tcl,
#                   LEF in lib/lef, cell in the Liberty with the expected pins), otherwise the
#                   nearest cell that has landed, otherwise a kit cell (a "stand-in", listed in
#                   -standins so the cell-use check can name it).
#   flavor kit:     the kit's own cell of the same function (the comparison run).
# `TR_HAVE_<role> is defined for merged cells (accbit_*) only when our cell is used.
# Exits 1 with a message on bad input or when a cell the block cannot do without is missing.
set repo [file normalize [file join [file dirname [info script]] ..]]
source [file join $repo tech cells.tcl]

proc die {msg} { puts stderr "cellmap: $msg"; exit 1 }
set kit sky130_fd_sc_hd__
# role  {expected pins}  {tallrow fallbacks, first landed wins}  kit-equivalent  required?
set roles {
    fa28_1  {A B CIN COUT SUM}             {kit:fa_1}                  fa_1      0
    fa28_2  {A B CIN COUT SUM}             {fa28_1 kit:fa_2}           fa_2      0
    fa28_4  {A B CIN COUT SUM}             {fa28_2 fa28_1 kit:fa_4}    fa_4      0
    facpl_1 {A B CIN COUT SUM}             {fa28_1 kit:fa_1}           fa_1      0
    facpl_2 {A B CIN COUT SUM}             {facpl_1 fa28_2 fa28_1 kit:fa_2} fa_2      0
    ha_1    {A B COUT SUM}                 {kit:ha_1}                  ha_1      0
    ha_2    {A B COUT SUM}                 {ha_1 kit:ha_2}             ha_2      0
    sdff_1  {CLK D Q SCD SCE}              {kit:sdfxtp_1}              sdfxtp_1  0
    sdff_2  {CLK D Q SCD SCE}              {sdff_1 kit:sdfxtp_2}       sdfxtp_2  0
    sdffr_1 {CLK D Q RESET_B SCD SCE}      {kit:sdfrtp_1}              sdfrtp_1  0
    sedff_1 {CLK D DE Q SCD SCE}           {kit:sedfxtp_1}             sedfxtp_1 0
    edff_1  {CLK D DE Q}                   {kit:edfxtp_1}              edfxtp_1  0
    accbit_1 {A B CIN CLK COUT Q SCD SCE}  {}                          {}        0
    accbit_2 {A B CIN CLK COUT Q SCD SCE}  {}                          {}        0
}
set rolepins {}
foreach {r pins fb kiteq req} $roles { dict set rolepins $r $pins }
# physical / flow cells: no role in the RTL, used through config.mk
set flowcells {tap2h 1 tie2h 1 fill2h_1 0 fill2h_2 0 fill2h_4 0}

# liberty: cell -> sorted list of pin names (pg_pin excluded); a plain brace-depth reader
proc lib_cells {path} {
    if {![file readable $path]} { die "Liberty $path not found" }
    set f [open $path]; set t [read $f]; close $f
    regsub -all {/\*.*?\*/} $t {} t
    set cells {}; set depth 0; set cur ""; set cdepth -1
    foreach tok [regexp -all -inline {cell\s*\(\s*"?[A-Za-z0-9_]+"?\s*\)|\ypin\s*\(\s*"?[A-Za-z0-9_]+"?\s*\)|bus\s*\(|[{}]} $t] {
        if {$tok eq "\{"} { incr depth; continue }
        if {$tok eq "\}"} { incr depth -1; if {$depth == $cdepth} { set cur ""; set cdepth -1 }; continue }
        if {[regexp {^cell\s*\(\s*"?([A-Za-z0-9_]+)} $tok -> n]} { set cur $n; set cdepth $depth; dict set cells $n {}; continue }
        if {$cur ne "" && $depth == $cdepth + 1 && [regexp {^pin\s*\(\s*"?([A-Za-z0-9_]+)} $tok -> p]} {
            dict lappend cells $cur $p
        }
    }
    if {[dict size $cells] == 0} { die "Liberty $path has no cell groups" }
    dict map {k v} $cells { lsort $v }
}

# our cell c has landed: in the cell table, LEF committed, (needlib) in the Liberty with the pins wanted
proc landed {c pins {needlib 1}} {
    global repo libcells
    if {$c ni $::tr::cells} { return 0 }
    if {$c in $::exclude} { return 0 }
    if {![file exists [file join $repo lib lef sky130_tallrow__$c.lef]]} { return 0 }
    set n sky130_tallrow__$c
    if {!$needlib} { return 1 }
    if {![dict exists $libcells $n]} { return 0 }
    if {$pins ne "" && [dict get $libcells $n] ne [lsort $pins]} {
        puts stderr "cellmap: WARNING $n pins {[dict get $libcells $n]} are not the expected {[lsort $pins]}; not used"
        return 0
    }
    return 1
}

# TR_EXCLUDE="cell ...": treat these as not landed (development runs around a known defect;
# the stand-ins are listed and the cell-use check fails for the excluded cells)
set exclude [expr {[info exists ::env(TR_EXCLUDE)] ? $::env(TR_EXCLUDE) : ""}]
foreach c $exclude { if {$c ni $::tr::cells} { die "TR_EXCLUDE: unknown cell '$c'" } }
set flavor ""; set lib ""; set vh ""; set standins ""; set avail 0
for {set i 0} {$i < [llength $argv]} {incr i} {
    set a [lindex $argv $i]
    switch -- $a {
        -flavor { set flavor [lindex $argv [incr i]] }
        -lib { set lib [lindex $argv [incr i]] }
        -vh { set vh [lindex $argv [incr i]] }
        -standins { set standins [lindex $argv [incr i]] }
        -available { set avail 1 }
        default { die "unknown argument '$a'" }
    }
}
if {$flavor ni {tallrow kit}} { die "-flavor must be tallrow or kit (got '$flavor')" }
if {$flavor eq "tallrow" || $avail} {
    if {$lib eq ""} { die "-lib <our Liberty> is required" }
    set libcells [lib_cells $lib]
}

if {$avail} {
    set l {}
    # taps and fillers are physical only: cell table and LEF suffice; the tie needs the Liberty
    foreach {c req} $flowcells {
        if {[landed $c {} [expr {$c eq "tie2h"}]]} { lappend l $c } elseif {$req} { die "flow cell $c has not landed (tech/cells.tcl, lib/lef[expr {$c eq "tie2h" ? ", $lib" : ""}])" }
    }
    foreach {r pins fb kiteq req} $roles { if {[landed $r $pins]} { lappend l $r } }
    puts [lsort $l]; exit 0
}
if {$vh eq ""} { die "-vh <output header> is required" }

set lines [list "// generated by block/cellmap.tcl -flavor $flavor; do not edit" \
                "`ifndef TR_CELLMAP_VH" "`define TR_CELLMAP_VH"]
set si {}
foreach {r pins fb kiteq req} $roles {
    set cell ""; set why ""
    if {$flavor eq "kit"} {
        if {$kiteq ne ""} { set cell $kit$kiteq }
    } elseif {[landed $r $pins]} {
        set cell sky130_tallrow__$r
        if {[string match accbit_* $r]} { lappend lines "`define TR_HAVE_[string toupper $r]" }
    } else {
        foreach f $fb {
            if {[string match kit:* $f]} { set cell $kit[string range $f 4 end]; lappend si "$r $cell"; break }
            if {[landed $f [dict get $rolepins $f]]} { set cell sky130_tallrow__$f; set why " (stands in for $r)"; lappend si "$r $cell"; break }
        }
        if {$cell eq "" && $req} { die "cell $r has not landed (tech/cells.tcl, lib/lef/sky130_tallrow__$r.lef, $lib) and the block needs it" }
    }
    if {$cell ne ""} { lappend lines "`define TR_[string toupper $r] $cell" }
    puts "cellmap $flavor: $r -> [expr {$cell eq {} ? {(not used; split into adder + flop)} : $cell}]$why"
}
lappend lines "`endif"
file mkdir [file dirname $vh]
set tmp $vh.tmp; set f [open $tmp w]; puts $f [join $lines \n]; close $f; file rename -force $tmp $vh
if {$standins ne ""} { set f [open $standins.tmp w]; puts $f [join $si \n]; close $f; file rename -force $standins.tmp $standins }
