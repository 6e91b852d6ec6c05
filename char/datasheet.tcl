# char/datasheet.tcl -- one-page datasheet per cell, generated from results
# (never typed): docs/cells/<cell>.md and docs/cells/<cell>.png.
#
#   tclsh char/datasheet.tcl ?-cells "fa28_1 sdff_1"? ?-nopng? ?-out DIR?
#
# Sources, per cell:
#   function, kind      char/spec.tcl (the characteriser's cell facts)
#   pins                tech/cells.tcl (the cell table), caps from the Liberty
#   area, size          lib/lef/<cell>.lef (SIZE)
#   timing, power       lib/sky130_tallrow__<corner>.lib, all four corners; a
#                       corner whose file lacks the cell is listed as missing
#   layout picture      build/cells/<c>/<cell>.gds (make layout) rendered by
#                       klayout -zz with docs/frame_png.py
#   facpl swing         stated: char/spec.tcl; measured: reports/facpl_swing.csv
#                       (checks/sim/facpl_swing.tcl); check: char/check_swing.tcl
# Summary point of every delay / transition / energy figure: input slew
# 0.0531 ns (the kit tables' 3rd index) and a 5 fF load, looked up by
# bilinear interpolation in the tables (as STA does); worst over arcs.
# Constraints: worst (largest) entry of each table and the entry at the
# fastest slews.  Exit 2 on bad input, 1 when a needed result is missing.

source [file join [file dirname [info script]] core.tcl]
source [file join [file dirname [info script]] comb.tcl]
source [file join $ch::root tech cells.tcl]

set cells {} ; set png 1 ; set outdir $ch::root/docs/cells
for {set i 0} {$i < [llength $argv]} {incr i} {
    switch -- [lindex $argv $i] {
        -cells { set cells [lindex $argv [incr i]] }
        -nopng { set png 0 }
        -out   { set outdir [file normalize [lindex $argv [incr i]]] }
        default { ch::bad "usage: tclsh char/datasheet.tcl ?-cells LIST? ?-nopng? ?-out DIR?" }
    }
}
if {![llength $cells]} { set cells $::tr::cells }
foreach c $cells { if {[catch {tr::cell_check $c} e]} { ch::bad $e } }
file mkdir $outdir
set index {}
set SLEW 0.0531329
set LOAD 0.005

# ---- table lookups -------------------------------------------------------------------
proc ix {xs x} {
    set n [llength $xs]
    if {$n == 1} { return [list 0 0.0] }
    for {set i 0} {$i < $n - 2} {incr i} { if {$x <= [lindex $xs [expr {$i + 1}]]} break }
    set a [lindex $xs $i] ; set b [lindex $xs [expr {$i + 1}]]
    return [list $i [expr {($x - $a) / ($b - $a)}]]
}
proc look {tab x y} {
    set v [dict get $tab values]
    lassign [ix [dict get $tab index_1] $x] i fx
    if {![dict exists $tab index_2]} {
        set r [lindex $v 0]
        if {[llength $r] == 1} { return [lindex $r 0] }
        return [expr {(1 - $fx) * [lindex $r $i] + $fx * [lindex $r [expr {$i + 1}]]}]
    }
    lassign [ix [dict get $tab index_2] $y] j fy
    set a [lindex $v $i $j] ; set b [lindex $v $i [expr {$j + 1}]]
    set c [lindex $v [expr {$i + 1}] $j] ; set d [lindex $v [expr {$i + 1}] [expr {$j + 1}]]
    return [expr {(1 - $fx) * ((1 - $fy) * $a + $fy * $b) + $fx * ((1 - $fy) * $c + $fy * $d)}]
}
proc tmaxv {tab} { set m -1e9; foreach r [dict get $tab values] { foreach x $r { if {$x > $m} { set m $x } } }; return $m }
proc f3 {x} { return [format %.3g $x] }
proc ps {x} { return [format %.1f [expr {$x * 1000.0}]] }
proc ff {x} { return [format %.2f [expr {$x * 1000.0}]] }

# Liberty files of the four corners (text cached)
set libs {}
foreach corner [ch::corners] {
    set f $ch::root/lib/sky130_tallrow__$corner.lib
    if {[file readable $f]} { dict set libs $corner $f }
}
proc celltree {corner cell} {
    global libs
    if {![dict exists $libs $corner]} { return "" }
    if {[catch {ch::lib_cell_text [dict get $libs $corner] $cell} t]} { return "" }
    return [lindex [ch::lib_parse $t] 0]
}

# ---- per-corner summaries --------------------------------------------------------------
# returns dict: leak, caps {pin cap_pF}, arcs {out {rel {dr df tr tf er ef}}},
# cons {pin {type {rise_first rise_worst fall_first fall_worst}}}, mpw {pin {rise fall}}
proc summary {tree} {
    global SLEW LOAD
    set s [dict create leak [ch::lg_attr $tree cell_leakage_power] caps {} arcs {} cons {} mpw {}]
    foreach pin [ch::lg_kids $tree pin] {
        set pn [lindex $pin 2]
        set dir [ch::lg_attr $pin direction]
        if {$dir eq "input"} {
            dict set s caps $pn [ch::lg_attr $pin capacitance]
            foreach tm [ch::lg_kids $pin timing] {
                set ty [ch::lg_attr $tm timing_type]
                set v {}
                foreach tn {rise_constraint fall_constraint} {
                    set g [lindex [ch::lg_kids $tm $tn] 0]
                    if {$g eq ""} { lappend v "" ""; continue }
                    set tb [ch::lg_table $g]
                    lappend v [lindex [dict get $tb values] 0 0] [tmaxv $tb]
                }
                if {$ty eq "min_pulse_width"} {
                    dict set s mpw $pn $v
                } else {
                    dict set s cons $pn [regsub {_rising$} $ty {}] $v
                }
            }
            continue
        }
        if {$dir ne "output"} continue
        # internal energy per related pin at the summary point
        set en {}
        foreach ip [ch::lg_kids $pin internal_power] {
            set rel [ch::lg_attr $ip related_pin]
            set e {}
            foreach tn {rise_power fall_power} {
                set g [lindex [ch::lg_kids $ip $tn] 0]
                lappend e [expr {$g eq "" ? "" : [look [ch::lg_table $g] $SLEW $LOAD]}]
            }
            dict set en $rel $e
        }
        foreach tm [ch::lg_kids $pin timing] {
            set rel [ch::lg_attr $tm related_pin]
            set ty [ch::lg_attr $tm timing_type combinational]
            set key "$rel"
            if {$ty ni {combinational}} { set key "$rel ($ty)" }
            set v {}
            foreach tn {cell_rise cell_fall rise_transition fall_transition} {
                set g [lindex [ch::lg_kids $tm $tn] 0]
                lappend v [expr {$g eq "" ? "" : [look [ch::lg_table $g] $SLEW $LOAD]}]
            }
            # worst over the when-groups of one related pin
            if {[dict exists $s arcs $pn $key]} {
                set old [dict get $s arcs $pn $key]
                set nv {}
                foreach a [lrange $old 0 3] b $v {
                    if {$a eq ""} { lappend nv $b } elseif {$b eq ""} { lappend nv $a } else { lappend nv [expr {max($a, $b)}] }
                }
                set v $nv
            }
            set e [expr {[dict exists $en $rel] ? [dict get $en $rel] : {"" ""}}]
            dict set s arcs $pn $key [concat $v $e]
        }
    }
    return $s
}

# facpl swing: stated (char/spec.tcl, ch::facpl_swing) beside measured
# (reports/facpl_swing.csv, checks/sim/facpl_swing.tcl); char/check_swing.tcl
# is the check
proc swing_text {c} {
    set st $::ch::facpl_swing
    set f $::ch::root/reports/facpl_swing.csv
    set meas {}
    if {[file readable $f]} {
        set fh [open $f]; set lines [split [string trim [read $fh]] \n]; close $fh
        set head [split [lindex $lines 0] ,]
        foreach l [lrange $lines 1 end] {
            set r {}
            foreach k $head v [split $l ,] { dict set r $k $v }
            if {[dict get $r cell] ne $c} continue
            set cn [dict get $r corner]
            switch -- $cn { tt { set cn tt_025C_1v80 } ss { set cn ss_125C_1v60 } }
            set key [list $cn [dict get $r class]]
            set h [dict get $r high_min_V] ; set lo [dict get $r low_max_V]
            if {![dict exists $meas $key]} { dict set meas $key [list $h $lo] ; continue }
            lassign [dict get $meas $key] h0 l0
            dict set meas $key [list [expr {min($h0, $h)}] [expr {max($l0, $lo)}]]
        }
    }
    set t "Stated: the least settled high level of each node class (and every low level at most [dict get $st low] V); "
    append t "measured: lowest settled high / highest settled low over all 56 input transitions (R+C netlist). "
    append t "pass-L1: level-1 Matrix nodes (nfet pass only, a threshold below VDD); pass-L2: level-2 nodes with the pull-up; inv-in: input inverters.\n\n"
    append t "| class | corner | stated high >= (V) | measured high (V) | measured low (V) | |\n|---|---|---:|---:|---:|---|\n"
    foreach cls [lsearch -all -inline -not -exact [dict keys $st] low] {
        foreach corner [ch::corners] {
            set want [dict get $st $cls $corner]
            if {[dict exists $meas [list $corner $cls]]} {
                lassign [dict get $meas [list $corner $cls]] h lo
                set ok [expr {$h >= $want && $lo <= [dict get $st low] ? "meets" : "**BELOW STATED**"}]
                append t "| $cls | $corner | [format %.2f $want] | [format %.3f $h] | [format %.3f $lo] | $ok |\n"
            } else {
                append t "| $cls | $corner | [format %.2f $want] | not measured | | **missing** |\n"
            }
        }
    }
    return "$t\nSources: `reports/facpl_swing.csv` (`make facpl-swing`), stated values in `char/spec.tcl`; check `tclsh char/check_swing.tcl`.\n"
}

# ---- one datasheet -------------------------------------------------------------------------
set nmiss 0
foreach c $cells {
    set cell sky130_tallrow__$c
    set sp [ch::spec $cell]
    set kind [dict get $sp kind]
    set lef $ch::root/lib/lef/$cell.lef
    lassign [ch::lef_size $lef $cell] w h
    set area [expr {$w * $h}]
    set sites [expr {round($w / 0.46)}]
    set d "<!-- generated by char/datasheet.tcl from the Liberty files, the LEF, the cell table and char/spec.tcl; do not edit -->\n"
    append d "# sky130_tallrow__$c\n\n"
    # function
    switch $kind {
        tap  { set fn "Well tap: n-well to VPWR, p-wells to VGND (both rows of the double-height site). No logic." }
        fill { set fn "Filler: rails and wells only. No logic." }
        tie  { set fn "Tie cell: " ; dict for {o v} [dict get $sp outputs] { append fn "$o = $v; " } }
        comb {
            set fn ""
            dict for {o f} [dict get $sp outputs] { append fn "`$o = $f`<br>" }
        }
        seq {
            set fn "Rising-edge flip-flop on `[dict get $sp clock]`: `Q <= [dict get $sp next]`"
            if {[dict exists $sp async]} { append fn "; asynchronous clear while `[dict get $sp clear]` (Q = 0)" }
            if {[dict exists $sp comb]} { dict for {o f} [dict get $sp comb] { append fn "<br>combinational `$o = $f`" } }
        }
    }
    append d "| | |\n|---|---|\n"
    append d "| Function | $fn |\n"
    append d "| Class | [tr::cell_class $c] ([dict get $sp footprint]) |\n"
    append d "| Size | $w x $h um ($sites sites of unithddbl, double height) |\n"
    append d "| Area | [format %.4f $area] um^2 |\n"
    set sig [tr::cell_signals $c]
    set pl {}
    foreach {p dr} $sig { lappend pl "$p ($dr)" }
    append d "| Signal pins | [expr {[llength $pl] ? [join $pl {, }] : {none}}] |\n"
    append d "| Supply pins | [join [lsearch -all -inline -regexp [tr::cell_ports $c] {^V(GND|NB|PB|PWR)$}] {, }] |\n\n"
    # picture
    set gds $ch::build/cells/$c/$cell.gds
    if {$png} {
        if {![file readable $gds]} { puts "FAIL datasheet $c: no layout $gds (make layout)"; incr nmiss; continue }
        set ph 360
        set pw [expr {max(60, int(round($ph * $w / $h)))}]
        if {[catch {exec klayout -zz -r $ch::root/docs/frame_png.py -rd gds=$gds -rd out=$outdir/$c.png -rd w=$pw -rd h=$ph 2>@1} err]} {
            puts "FAIL datasheet $c: klayout: $err"; incr nmiss; continue
        }
    }
    append d "!\[layout of $c\]($c.png)\n\n"
    # per corner
    set sums {}
    foreach corner [ch::corners] {
        set tree [celltree $corner $cell]
        if {$tree eq ""} { continue }
        dict set sums $corner [summary $tree]
    }
    set missing [lmap x [ch::corners] {expr {[dict exists $sums $x] ? [continue] : $x}}]
    if {[llength $missing]} {
        append d "**Not characterised at: [join $missing {, }]** (`make corners`).\n\n"
        incr nmiss
    }
    if {[dict size $sums]} {
        set cs [dict keys $sums]
        append d "## Per corner\n\nFigures at input slew $SLEW ns and a [expr {$LOAD * 1000}] fF load (table lookup), worst over `when` conditions.\n\n"
        # inputs that feed transistor diffusions: their tables come through a driver (char/README.md)
        set sp [ch::spec $cell]
        if {[dict exists $sp inputs] && [dict get $sp kind] in {comb seq}} {
            set dp [ch::diff_pins $cell [dict get $sp inputs]]
            if {[llength $dp]} {
                append d "Inputs [join $dp {, }] feed pass-transistor diffusions: their delay depends on the driver, and their tables are characterised behind the kit's `sky130_fd_sc_hd__inv_1` (input ramp calibrated to each table slew at the pin; slews faster than an inv_1 makes into the pin use its fastest edge). A stronger driver gives shorter delays than the tables.\n\n"
            }
        }
        append d "| | [join $cs { | }] |\n|---|[string repeat ---| [llength $cs]]\n"
        append d "| leakage (nW, mean over states) | [join [lmap x $cs {f3 [dict get $sums $x leak]}] { | }] |\n"
        foreach p [lsort [dict keys [dict get $sums [lindex $cs 0] caps]]] {
            append d "| C($p) fF | [join [lmap x $cs {ff [dict get $sums $x caps $p]}] { | }] |\n"
        }
        set s0 [dict get $sums [lindex $cs 0]]
        foreach o [lsort [dict keys [dict get $s0 arcs]]] {
            foreach k [lsort [dict keys [dict get $s0 arcs $o]]] {
                foreach {lab i} {"delay rise" 0 "delay fall" 1 "transition rise" 2 "transition fall" 3 "energy rise (fJ)" 4 "energy fall (fJ)" 5} {
                    set row {}
                    set any 0
                    foreach x $cs {
                        set v [expr {[dict exists $sums $x arcs $o $k] ? [lindex [dict get $sums $x arcs $o $k] $i] : ""}]
                        if {$v eq ""} { lappend row "-" } else { set any 1; lappend row [expr {$i >= 4 ? [ff $v] : [ps $v]}] }
                    }
                    if {!$any} continue
                    set unit [expr {$i >= 4 ? "" : " (ps)"}]
                    append d "| $k -> $o $lab$unit | [join $row { | }] |\n"
                }
            }
        }
        # constraints (flops)
        if {[dict size [dict get $s0 cons]] || [dict size [dict get $s0 mpw]]} {
            append d "\n## Constraints (ps): at the fastest slews / worst over the table\n\n"
            append d "Criterion: clock-to-Q pushed out by more than 10 % of its settled value, or a wrong Q (bisection, 2.3 ps at tt).\n\n"
            append d "| | [join $cs { | }] |\n|---|[string repeat ---| [llength $cs]]\n"
            foreach p [lsort [dict keys [dict get $s0 cons]]] {
                foreach ty [lsort [dict keys [dict get $s0 cons $p]]] {
                    foreach {lab i} {"data rise" 0 "data fall" 2} {
                        set row {}
                        foreach x $cs {
                            set v [dict get $sums $x cons $p $ty]
                            set a [lindex $v $i] ; set b [lindex $v [expr {$i + 1}]]
                            lappend row [expr {$a eq "" ? "-" : "[ps $a] / [ps $b]"}]
                        }
                        if {[lsearch -not $row -] < 0} continue
                        append d "| $ty $p ($lab) | [join $row { | }] |\n"
                    }
                }
            }
            foreach p [lsort [dict keys [dict get $s0 mpw]]] {
                foreach {lab i} {"high" 0 "low" 2} {
                    set row {}
                    foreach x $cs {
                        set v [dict get $sums $x mpw $p]
                        set a [lindex $v $i]
                        lappend row [expr {$a eq "" ? "-" : [ps $a]}]
                    }
                    if {[lsearch -not $row -] < 0} continue
                    append d "| min pulse width $p $lab (at 0.01 ns slew) | [join $row { | }] |\n"
                }
            }
        }
    }
    if {[string match facpl_* $c]} {
        append d "\n## Internal swing (complementary pass network)\n\n[swing_text $c]"
    }
    append d "\nSources: `lib/sky130_tallrow__<corner>.lib` (make corners), `lib/lef/$cell.lef`, `tech/cells.tcl`, `char/spec.tcl`; regenerate with `make datasheets`.\n"
    ch::write $outdir/$c.md $d
    lappend index [list $c [tr::cell_class $c] [format %.4f $area] [dict size $sums]]
    puts "OK datasheet $c: [dict size $sums] corners -> [file tail $outdir]/$c.md"
}
# index of the datasheets written in this run (every cell of the table when run without -cells)
set t "<!-- generated by char/datasheet.tcl; do not edit -->\n# sky130_tallrow datasheets\n\n"
append t "One page per cell, generated from the Liberty files of the four corners, the LEF and the cell table (`make datasheets`).\n\n"
append t "| cell | class | area (um^2) | corners characterised |\n|---|---|---:|---:|\n"
foreach r $index { lassign $r c cl a n; append t "| \[$c\]($c.md) | $cl | $a | $n of 4 |\n" }
if {[llength $cells] == [llength $::tr::cells]} { ch::write $outdir/README.md $t }
if {$nmiss} { puts "FAIL datasheets: $nmiss cell(s) with missing results"; exit 1 }
