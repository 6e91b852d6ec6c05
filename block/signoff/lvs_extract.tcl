# block/signoff/lvs_extract.tcl -- Magic extraction of the routed block's merged GDS for LVS
# (devices and connectivity, no parasitics).  Called by block/signoff/lvs.sh:
#   GDS=<6_final.gds> TOP=acc8 OUTDIR=<dir> \
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc block/signoff/lvs_extract.tcl
# Writes OUTDIR/<TOP>.spice (one subcircuit per cell, as laid out, plus the top).
# Prints "EXTRACT OK <spice>" last; a failure prints "EXTRACT FAIL <why>" and exits 1.
proc bad {msg} { puts "EXTRACT FAIL $msg"; exit 1 }
proc main {} {
    global env
    if {[catch {tech name} tn] || $tn ne "sky130A"} { bad "technology is not sky130A (use the kit magicrc)" }
    foreach v {GDS TOP OUTDIR} { if {![info exists env($v)] || $env($v) eq ""} { bad "env $v not set" } }
    set gds [file normalize $env(GDS)]; set top $env(TOP); set out [file normalize $env(OUTDIR)]
    if {![file readable $gds]} { bad "GDS $gds not found" }
    if {![file isdirectory $out]} { bad "output directory $out missing" }
    cd $out
    gds readonly true
    gds flatten false
    gds read $gds
    if {[lsearch -exact [cellname list allcells] $top] < 0} { bad "cell $top not in $gds" }
    load $top -silent
    select top cell
    expand
    foreach c [cellname list allcells] {
        if {[lsearch [cellname list flags $c] not-found] >= 0} { bad "subcell $c of $top could not be read" }
    }
    extract do local
    extract no capacitance
    extract no coupling
    extract no resistance
    extract no adjust
    extract all
    if {![file exists $out/$top.ext]} { bad "extraction wrote no $out/$top.ext" }
    ext2spice lvs
    ext2spice cthresh infinite
    # ports shorted inside a cell (a tap's wells to its supplies) are one node, as in the
    # kit's CDL of a tap (tapvpwrvgnd_1: VGND VPWR only) and ours (tap2h: VGND VPWR)
    ext2spice short none
    ext2spice -o $out/$top.spice $top
    if {![file exists $out/$top.spice] || [file size $out/$top.spice] == 0} { bad "ext2spice wrote no $out/$top.spice" }
    puts "EXTRACT OK $out/$top.spice"
}
if {[catch {main} err]} { bad "script error: $err" }
quit -noprompt
