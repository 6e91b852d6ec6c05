# checks/lvs_extract.tcl -- Magic extraction of one cell for LVS (devices and connectivity only).
# Called by checks/lvs.sh:
#   LAYOUT=<cell .mag> TOP=<cell> OUTDIR=<dir> \
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc checks/lvs_extract.tcl
# Writes OUTDIR/<TOP>.ext (and one .ext per subcell) and OUTDIR/<TOP>.spice.
# Prints "EXTRACT OK <spice>" last; any failure prints "EXTRACT FAIL <why>" and exits 1
# (Magic itself exits 0 on a script error, hence the catch).

proc bad {msg} { puts "EXTRACT FAIL $msg"; exit 1 }

proc main {} {
    global env
    if {[catch {tech name} tn] || $tn ne "sky130A"} { bad "technology is not sky130A (use the kit magicrc)" }
    foreach v {LAYOUT TOP OUTDIR} {
        if {![info exists env($v)] || $env($v) eq ""} { bad "env $v not set" }
    }
    set layout [file normalize $env(LAYOUT)]
    set top $env(TOP)
    set out [file normalize $env(OUTDIR)]
    if {![file readable $layout]} { bad "layout $layout not found" }
    if {[file extension $layout] ne ".mag"} { bad "layout must be a .mag file: $layout" }
    if {[file rootname [file tail $layout]] ne $top} { bad "layout file [file tail $layout] is not cell $top" }
    if {![file isdirectory $out]} { bad "output directory $out missing" }

    # no file lock: make test runs Magic steps side by side on the same build/ layouts, and a
    # locked .mag would open read-only (not editable); nothing here writes the source layout back
    locking disable
    addpath [file dirname $layout]
    cd $out
    load $top -silent
    if {[cellname list window] ne $top} { bad "could not load $top from $layout" }
    # every subcell must have been read (Magic only warns and checks an empty stand-in)
    select top cell
    expand
    foreach c [cellname list allcells] {
        if {[lsearch [cellname list flags $c] not-found] >= 0} { bad "subcell $c of $top could not be read" }
    }
    select top cell
    set bb [box values]
    if {[lindex $bb 0] == [lindex $bb 2]} { bad "$top is empty" }

    # connectivity and devices only: no parasitic R or C
    extract do local
    extract no capacitance
    extract no coupling
    extract no resistance
    extract no adjust
    extract all
    if {![file exists $out/$top.ext]} { bad "extraction wrote no $out/$top.ext" }

    ext2spice lvs
    ext2spice cthresh infinite
    # ports shorted inside the cell (e.g. VNB to VGND in a tap) become 0-ohm resistors, which the
    # CDL must show as well (R<n> VNB VGND 0); otherwise Magic would silently drop one port name
    ext2spice short resistor
    ext2spice -o $out/$top.spice $top
    if {![file exists $out/$top.spice] || [file size $out/$top.spice] == 0} { bad "ext2spice wrote no $out/$top.spice" }
    puts "EXTRACT OK $out/$top.spice"
}

if {[catch {main} err]} { bad "script error: $err" }
quit -noprompt
