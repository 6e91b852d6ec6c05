# checks/drc_magic.tcl -- Magic full DRC of one layout, flattened.
#
# Run:  LAYOUT=build/arrays/sandwich_fa28_1.mag [TOP=sandwich_fa28_1] \
#       magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc checks/drc_magic.tcl
#
# LAYOUT  .mag (its subcells are found beside it or through the paths stored in it) or .gds
# TOP     top cell; default: the file name without extension.
# The layout is flattened into a scratch cell (nothing is saved) and checked with the
# drc(full) style, which includes the latch-up rules LU.2/LU.3 and nwell.4: a cell checked
# alone, without taps beside it, shows those; check it between tap cells (checks/arrays.tcl).
# Prints   PASS drc-magic <top> 0 errors (<t>s)
#     or   FAIL drc-magic <top> N errors (<t>s) <layout>   followed by one line per rule:
#          "  <count> x <rule text>  e.g. at (x0,y0)-(x1,y1) um"
# and exits non-zero on any error or on bad input.  N counts the error boxes of
# `drc listall why` (Magic's `drc listall count` counts tiles differently; both must agree on zero).

# Magic's Tcl has no [clock]; Magic exits 0 on a script error, so the body runs under catch.
proc now_ms {} { return [expr {[exec date +%s%N] / 1000000}] }
set t0 [now_ms]
proc elapsed {} { return [format "%.1fs" [expr {([now_ms] - $::t0) / 1000.0}]] }
set top_shown ?
proc fail_input {msg} {
    puts "FAIL drc-magic $::top_shown bad input: $msg ([elapsed])"
    exit 2
}

proc main {} {
    global env top_shown
    if {[catch {tech name} tn] || $tn ne "sky130A"} {
        fail_input "technology is not sky130A; run magic with -rcfile \$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc"
    }
    if {![info exists env(LAYOUT)] || $env(LAYOUT) eq ""} { fail_input "env LAYOUT (.mag or .gds path) not set" }
    set layout [file normalize $env(LAYOUT)]
    set ext [string tolower [file extension $layout]]
    set top [file rootname [file tail $layout]]
    if {[info exists env(TOP)] && $env(TOP) ne ""} { set top $env(TOP) }
    set top_shown $top
    if {![file isfile $layout] || ![file readable $layout]} { fail_input "layout $layout not found" }
    if {[file size $layout] == 0} { fail_input "layout $layout is empty" }

    switch -- $ext {
        .mag {
            if {$top ne [file rootname [file tail $layout]]} {
                fail_input "TOP $top differs from the .mag file name [file tail $layout]"
            }
            # no file lock: make test runs Magic steps side by side on the same build/ layouts, and a
            # locked .mag would open read-only (not editable); nothing here writes the source layout back
            locking disable
            addpath [file dirname $layout]
            load $layout -silent
        }
        .gds {
            gds readonly true
            gds read $layout
            if {[lsearch -exact [cellname list allcells] $top] < 0} {
                fail_input "cell $top not in $layout"
            }
            load $top -silent
        }
        default { fail_input "LAYOUT must be .mag or .gds: $layout" }
    }
    if {[cellname list window] ne $top && [file rootname [cellname list window]] ne [file rootname $layout]} {
        fail_input "loaded [cellname list window], expected $top"
    }
    # every subcell must have been read (Magic only warns and checks an empty stand-in)
    select top cell
    expand
    foreach c [cellname list allcells] {
        if {[lsearch [cellname list flags $c] not-found] >= 0} { fail_input "subcell $c of $top could not be read" }
    }
    select top cell
    set bb [box values]
    if {[lindex $bb 0] == [lindex $bb 2] || [lindex $bb 1] == [lindex $bb 3]} {
        fail_input "$top has no geometry (missing subcells?) in $layout"
    }

    # units: internal units per micrometre
    box 0um 0um 1um 1um
    set upm [expr {double([lindex [box values] 2])}]

    # flatten (hierarchical checks would report a lone subcell's latch-up errors)
    select top cell
    set flat ${top}__drcflat
    flatten $flat
    load $flat -silent
    if {[cellname list window] ne $flat} { fail_input "could not flatten $top" }

    drc style drc(full)
    if {[drc list style] ne "drc(full)"} { fail_input "could not select DRC style drc(full): [drc list style]" }
    select top cell
    drc check
    drc catchup
    # "drc listall why" reports only errors touching the box, and an error area can lie outside
    # the cell's bounding box (e.g. a too-narrow shape on the edge): look well beyond it.
    select top cell
    lassign [box values] bx0 by0 bx1 by1
    set m [expr {round(20 * $upm)}]
    box [expr {$bx0 - $m}]i [expr {$by0 - $m}]i [expr {$bx1 + $m}]i [expr {$by1 + $m}]i

    set rules {}
    set total 0
    foreach {why boxes} [drc listall why] {
        set n [llength $boxes]
        incr total $n
        set b [lindex $boxes 0]
        set ex [format "(%.3f,%.3f)-(%.3f,%.3f)" \
            [expr {[lindex $b 0]/$upm}] [expr {[lindex $b 1]/$upm}] \
            [expr {[lindex $b 2]/$upm}] [expr {[lindex $b 3]/$upm}]]
        lappend rules [list $n $why $ex]
    }
    # Magic's per-cell tile count must agree that there is (or is not) an error
    set counted 0
    foreach {c n} [join [drc listall count]] { incr counted $n }
    if {($counted == 0) != ($total == 0)} {
        puts "FAIL drc-magic $top inconsistent: drc listall count $counted, drc listall why $total ([elapsed]) $layout"
        exit 1
    }
    if {$total == 0} {
        puts "PASS drc-magic $top 0 errors ([elapsed])"
        return
    }
    puts "FAIL drc-magic $top $total errors ([elapsed]) $layout"
    foreach r [lsort -integer -decreasing -index 0 $rules] {
        lassign $r n why ex
        puts "  $n x $why  e.g. at $ex um"
    }
    exit 1
}

if {[catch {main} err]} {
    puts "FAIL drc-magic $top_shown script error: $err ([elapsed])"
    exit 2
}
quit -noprompt
