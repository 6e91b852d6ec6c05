# checks/arrays.tcl -- abutment test arrays for the sky130_tallrow double-height cells.
#
# Run:  BUILD=build CELLS="tap2h fill2h_1 fa28_1" \
#       magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc checks/arrays.tcl
#
# Reads   $BUILD/cells/<c>/sky130_tallrow__<c>.mag  for every <c> in CELLS and for tap2h.
# Writes  $BUILD/arrays/sandwich_<c>.mag/.gds   tap2h | <c> | tap2h, abutted
#         $BUILD/arrays/abut_all.mag/.gds       one double row per cell a (rows stacked, same
#             orientation, so each row's top VGND rail lies on the next row's bottom VGND rail);
#             row a = for every b in CELLS and every (oa,ob) in {R0,MY}x{R0,MY}:
#             tap2h | a(oa) | b(ob), then a closing tap2h.
# The .mag files are hierarchical (they use the cells); the .gds files are flattened, top cell
# named as the file.  Cells are placed by their abutment box (property FIXED_BBOX), which must be
# 0 0 W 5.44um with W a whole number of 0.46um sites.
# Output is written to $BUILD/arrays.tmp and renamed to $BUILD/arrays only when complete.

# Magic's Tcl has no [clock]; Magic exits 0 on a script error, so everything runs under catch.
proc now_ms {} { return [expr {[exec date +%s%N] / 1000000}] }
set t0 [now_ms]
proc elapsed {} { return [format "%.1fs" [expr {([now_ms] - $::t0) / 1000.0}]] }
proc fail {msg} {
    if {[info exists ::tmp]} { catch {file delete -force $::tmp} }
    puts "FAIL arrays: $msg ([elapsed])"
    exit 1
}

proc main {} {
    global env build cells upm site_w cell_h W
    if {[catch {tech name} tn] || $tn ne "sky130A"} {
        fail "technology is not sky130A; run magic with -rcfile \$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc"
    }
    if {![info exists env(BUILD)] || $env(BUILD) eq ""} { fail "env BUILD (build directory) not set" }
    if {![info exists env(CELLS)] || [llength $env(CELLS)] == 0} { fail "env CELLS (list of cell dir names) not set or empty" }
    set build [file normalize $env(BUILD)]
    set cells {}
    foreach c $env(CELLS) {
        if {![regexp {^[a-z0-9_]+$} $c]} { fail "cell name '$c' must be lower-case letters, digits, _" }
        if {[lsearch -exact $cells $c] < 0} { lappend cells $c }
    }

    # ---- units: internal units per micrometre ----
    box 0um 0um 1um 1um
    set upm [lindex [box values] 2]
    set site_w [expr {round(0.46 * $upm)}]
    set cell_h [expr {round(5.44 * $upm)}]

    # ---- validate every input before writing anything ----
    set need $cells
    if {[lsearch -exact $need tap2h] < 0} { lappend need tap2h }
    foreach c $need {
        set dir $build/cells/$c
        set mag $dir/sky130_tallrow__$c.mag
        if {![file readable $mag]} { fail "cell $c: layout $mag not found" }
        addpath $dir
    }
    # no file lock: make test runs Magic steps side by side on the same build/ layouts, and a
    # locked .mag would open read-only (not editable); nothing here writes the source layout back
    locking disable
    foreach c $need {
        set top sky130_tallrow__$c
        if {[catch {load $top -silent} err]} { fail "cell $c: cannot load $top: $err" }
        if {[cellname list window] ne $top} { fail "cell $c: loading $top gave [cellname list window]" }
        set fb [property FIXED_BBOX]
        if {[llength $fb] != 4} {
            fail "cell $c: no FIXED_BBOX property in $build/cells/$c/$top.mag (the abutment box 0 0 W 5.44um is required)"
        }
        lassign $fb x0 y0 x1 y1
        if {$x0 != 0 || $y0 != 0 || $y1 != $cell_h} {
            fail "cell $c: FIXED_BBOX $fb (internal units, [expr {1.0 / $upm}]um) is not 0 0 W $cell_h"
        }
        if {$x1 <= 0 || $x1 % $site_w != 0} {
            fail "cell $c: width [expr {$x1 / double($upm)}]um is not a whole number of 0.46um sites"
        }
        set W($c) $x1
    }
}

# ---- placement -----------------------------------------------------------------------------
# place cell <c> with orientation R0 or MY so that its abutment box lower-left lands on (x,y)
proc place {c orient x y} {
    set top sky130_tallrow__$c
    switch -- $orient {
        R0 { set inst [getcell $top child 0i 0i parent ${x}i ${y}i] }
        MY { set inst [getcell $top h child 0i 0i parent [expr {$x + $::W($c)}]i ${y}i] }
        default { fail "internal: orientation $orient" }
    }
    set ab [instance list abutment $inst]
    if {[llength $ab] != 4} { fail "internal: getcell $top gave instance <$inst> abutment <$ab>" }
    lassign $ab ax0 ay0 ax1 ay1
    set dx [expr {$x - $ax0}]
    set dy [expr {$y - $ay0}]
    select clear
    select cell $inst
    if {$dx > 0} { move right ${dx}i } elseif {$dx < 0} { move left [expr {-$dx}]i }
    if {$dy > 0} { move up ${dy}i } elseif {$dy < 0} { move down [expr {-$dy}]i }
    set got [instance list abutment $inst]
    if {[lindex $got 0] != $x || [lindex $got 1] != $y} {
        fail "internal: $inst placed at $got, wanted $x $y"
    }
    select clear
    return [expr {$x + $::W($c)}]
}

proc write_out {name} {
    # hierarchical <name>.mag, then a flattened copy written as <name>.gds with top cell <name>.
    # (Magic's "save <path>" renames the cell to the path, so save by bare name inside $tmp.)
    global tmp
    cd $tmp
    load $name -silent
    if {[llength [cellname list childinst $name]] == 0} { fail "$name: no cell was placed" }
    save $name
    select top cell
    flatten ${name}__flat
    load ${name}__flat -silent
    cellname delete $name
    cellname rename ${name}__flat $name
    if {[cellname list window] ne $name} { fail "$name: could not rename the flattened cell" }
    gds write $name
    if {![file exists $tmp/$name.gds] || ![file exists $tmp/$name.mag]} { fail "$name: writing .mag/.gds failed" }
    load (UNNAMED) -silent
    cellname delete $name
}

proc build_all {} {
    global build cells upm cell_h tmp
    set tmp $build/arrays.tmp
    file delete -force $tmp
    file mkdir $tmp

    foreach c $cells {
        set name sandwich_$c
        load $name -silent
        set x [place tap2h R0 0 0]
        set x [place $c R0 $x 0]
        set x [place tap2h R0 $x 0]
        write_out $name
        puts "OK arrays $name [format %.2f [expr {$x / double($upm)}]]um wide ([elapsed])"
    }

    set name abut_all
    load $name -silent
    set y 0
    set n 0
    set wmax 0
    foreach a $cells {
        set x 0
        foreach b $cells {
            foreach {oa ob} {R0 R0 R0 MY MY R0 MY MY} {
                set x [place tap2h R0 $x $y]
                set x [place $a $oa $x $y]
                set x [place $b $ob $x $y]
                incr n
            }
        }
        set x [place tap2h R0 $x $y]
        if {$x > $wmax} { set wmax $x }
        incr y $cell_h
    }
    write_out $name
    puts "OK arrays abut_all $n segments in [llength $cells] stacked double rows,\
 [format %.2f [expr {$wmax / double($upm)}]] x [format %.2f [expr {$y / double($upm)}]]um ([elapsed])"

    file delete -force $build/arrays
    file rename $tmp $build/arrays
    unset tmp
    puts "PASS arrays [llength $cells] cells -> $build/arrays ([elapsed])"
}

if {[catch {main; build_all} err]} { fail "error: $err" }
quit -noprompt
