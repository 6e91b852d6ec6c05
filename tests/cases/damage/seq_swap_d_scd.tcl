# Damage a copy of a built scan flop (Magic Tcl): exchange the D and SCD pin
# labels, so the D pin lands on the scan-data net and SCD on the data net.
# The function test (checks/sim/func_seq.tcl) and LVS of the copy must FAIL.
#
# env:
#   SRC   built .mag (e.g. build/cells/sdff_1/sky130_tallrow__sdff_1.mag)
#   OUT   output directory for the damaged copy (.mag + .gds, same cell name)
#   PINS  optional: the two pin names to exchange (default "D SCD")
# Run: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#        tests/cases/damage/seq_swap_d_scd.tcl
# Exit 2 (nothing written) when SRC is missing or lacks either pin label.

# plain exit keeps the status (magic's quit exits 0)
proc bad {msg} { puts stderr "seq_swap_d_scd: FAIL $msg"; exit 2 }
foreach v {SRC OUT} { if {![info exists ::env($v)] || $::env($v) eq ""} { bad "environment variable $v not set" } }
set src [file normalize $::env(SRC)]
set out [file normalize $::env(OUT)]
set pins {D SCD}
if {[info exists ::env(PINS)] && $::env(PINS) ne ""} { set pins $::env(PINS) }
if {[llength $pins] != 2} { bad "PINS must name two pins, got '$pins'" }
lassign $pins pa pb
if {![file readable $src]} { bad "no layout $src" }
set cell [file rootname [file tail $src]]
units internal
# no file lock: make test runs Magic steps side by side on the same build/ layouts, and a
# locked .mag would open read-only (not editable); nothing here writes the source layout back
locking disable
path search [concat [file dirname $src] [path search]]
load $cell -silent
if {[cellname list self] ne $cell} { bad "could not load $cell from $src" }
select top cell
set bbox [box values]
select clear

# How many labels of the cell carry text $name (all labels selected over the cell)
proc count_labels {name} {
    global bbox
    box values {*}$bbox
    select clear
    select area label
    set n 0
    foreach l [lindex [what -list] 1] { if {[lindex $l 0] eq $name} { incr n } }
    select clear
    return $n
}
# Rename every label whose text is $from to $to; returns how many.
# findlabel puts the box on the first label of that text; only that label
# may fall in the selection (refuse rather than rename a neighbour).
proc rename_all {from to} {
    set n [count_labels $from]
    for {set i 0} {$i < $n} {incr i} {
        findlabel $from
        set here [box values]
        select clear
        select area label
        set texts [lsort -unique [lmap l [lindex [what -list] 1] {lindex $l 0}]]
        if {$texts ne [list $from]} {
            bad "label $from at {$here} overlaps other labels ($texts); cannot rename it alone"
        }
        setlabel text $to
        select clear
    }
    if {[count_labels $from] != 0} { bad "label $from: [count_labels $from] left after renaming" }
    return $n
}
set tmp "__swap_tmp__"
set na [rename_all $pa $tmp]
if {$na == 0} { bad "$cell has no label $pa" }
set nb [rename_all $pb $pa]
if {$nb == 0} { bad "$cell has no label $pb" }
if {[rename_all $tmp $pb] != $na} { bad "label count changed while swapping" }
puts "seq_swap_d_scd: $cell: $na $pa label(s) renamed $pb, $nb $pb label(s) renamed $pa"

file mkdir $out
cd $out
select top cell
save $cell
gds write $cell
if {![file exists $out/$cell.mag] || ![file exists $out/$cell.gds]} { bad "could not write $out/$cell.{mag,gds}" }
puts "seq_swap_d_scd: OK -> $out/$cell.mag"
quit -noprompt
