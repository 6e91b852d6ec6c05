# char/fidelity.tcl -- run our characteriser on kit cells (extracted from the
# kit GDS with checks/extract_rc.tcl, the same way as our cells) and compare
# every table with the kit's own Liberty file of the same corner.
#
#   tclsh char/fidelity.tcl ?-cells "sky130_fd_sc_hd__fa_1 sky130_fd_sc_hd__sdfxtp_1"?
#                           ?-corner tt_025C_1v80? ?-jobs N? ?-reuse? ?-report FILE?
#
# -reuse   compare an existing build/char/fidelity/kit_<corner>.lib (no run)
# -libs    with -reuse: our results from these files instead (each cell from
#          the first file that holds it)
# Report (default reports/char_fidelity.md): per table the mean and worst
# deviation.  Delay, transition and capacitance deviations are relative to
# the kit entry; internal power, leakage and constraint tables (entries can
# be near or below zero) relative to the largest |kit| entry of the table.
# The text under "Gaps" comes from char/fidelity_notes.md.
# Table index grids: our run takes the kit's load index (-kitindex), so the
# entries compare point for point.

source [file join [file dirname [info script]] core.tcl]

set cells {sky130_fd_sc_hd__fa_1 sky130_fd_sc_hd__sdfxtp_1}
set corner tt_025C_1v80
set jobs 2
set reuse 0
set report $ch::root/reports/char_fidelity.md
for {set i 0} {$i < [llength $argv]} {incr i} {
    switch -- [lindex $argv $i] {
        -cells  { set cells [lindex $argv [incr i]] }
        -corner { set corner [lindex $argv [incr i]] }
        -jobs   { set jobs [lindex $argv [incr i]] }
        -reuse  { set reuse 1 }
        -libs   { set libs [lindex $argv [incr i]] }
        -report { set report [lindex $argv [incr i]] }
        default { ch::bad "usage: tclsh char/fidelity.tcl ?-cells LIST? ?-corner C? ?-jobs N? ?-reuse? ?-report FILE?" }
    }
}
ch::corner $corner
set kitlib [ch::pdk]/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__$corner.lib
if {![file readable $kitlib]} { ch::bad "no kit Liberty $kitlib" }
set ours $ch::root/build/char/fidelity/kit_$corner.lib
set t0 [clock milliseconds]
if {!$reuse} {
    file mkdir [file dirname $ours]
    set log $ch::root/build/char/fidelity/run_$corner.log
    puts "fidelity: characterising [join $cells { }] at $corner (log $log)"
    if {[catch {exec tclsh $ch::root/char/char.tcl -corner $corner -cells $cells -kitindex \
            -name fidelity_$corner -out $ours -jobs $jobs > $log 2>@1} err]} {
        ch::die "characterisation failed: see $log"
    }
}
if {![info exists libs]} { set libs [list $ours] }
foreach l $libs { if {![file readable $l]} { ch::bad "no $l (run without -reuse)" } }
set trun [expr {([clock milliseconds] - $t0) / 1000.0}]

# ---- compare ------------------------------------------------------------------
proc cell_tree {file cell} { return [lindex [ch::lib_parse [ch::lib_cell_text $file $cell]] 0] }
proc flat {rows} { set l {}; foreach r $rows { lappend l {*}$r }; return $l }
# deviation stats of our table vs the kit's: mode rel (per entry) | span
proc dev {ours kit mode} {
    set o [flat $ours] ; set k [flat $kit]
    if {[llength $o] != [llength $k]} { return [list NA NA] }
    set span 0.0
    foreach x $k { if {abs($x) > $span} { set span [expr {abs($x)}] } }
    set s 0.0 ; set w 0.0 ; set ws 0.0
    foreach a $o b $k {
        set den [expr {$mode eq "rel" ? abs($b) : $span}]
        if {$den == 0} { set den 1e-12 }
        set e [expr {($a - $b) / $den * 100.0}]
        set s [expr {$s + abs($e)}]
        if {abs($e) > abs($w)} { set w $e }
    }
    return [list [expr {$s / [llength $o]}] $w]
}
proc tables_of {node} {
    set d {}
    foreach c [lindex $node 3] {
        if {[lindex $c 0] eq "group" && [llength [lindex $c 3]] && [ch::lg_attr $c values] ne ""} {
            dict set d [lindex $c 1] [dict get [ch::lg_table $c] values]
        }
    }
    return $d
}
proc tmax {a b} {
    set out {}
    foreach ra $a rb $b { set r {}; foreach x $ra y $rb { lappend r [expr {max($x, $y)}] }; lappend out $r }
    return $out
}
proc tmean {l} {
    set out [lindex $l 0]
    foreach t [lrange $l 1 end] {
        set n {}
        foreach ra $out rb $t { set r {}; foreach x $ra y $rb { lappend r [expr {$x + $y}] }; lappend n $r }
        set out $n
    }
    set k [llength $l]
    return [lmap r $out {lmap x $r {expr {$x / $k}}}]
}

set rows {}
set worst {}
proc row {cell what mode ours kit} {
    lassign [dev $ours $kit $mode] m w
    lappend ::rows [list $cell $what $mode $m $w]
}
foreach cell $cells {
    set K [cell_tree $kitlib $cell]
    set O ""
    foreach l $libs { if {![catch {cell_tree $l $cell} O]} break; set O "" }
    if {$O eq ""} { ch::bad "$cell not in [join $libs {, }]" }
    # leakage per state
    set kl {} ; set ol {}
    foreach g [ch::lg_kids $K leakage_power] { dict set kl [ch::lg_attr $g when] [ch::lg_attr $g value] }
    foreach g [ch::lg_kids $O leakage_power] { dict set ol [ch::lg_attr $g when] [ch::lg_attr $g value] }
    set a {} ; set b {}
    dict for {w v} $kl {
        # the kit's when strings order pins differently: match by literal set
        set key [lsort [split $w &]]
        dict for {w2 v2} $ol { if {[lsort [split $w2 &]] eq $key} { lappend a $v2; lappend b $v } }
    }
    if {[llength $a]} { row $cell "leakage per state ([llength $a] states)" span [list $a] [list $b] }
    row $cell "cell_leakage_power" rel [list [list [ch::lg_attr $O cell_leakage_power]]] [list [list [ch::lg_attr $K cell_leakage_power]]]
    foreach kp [ch::lg_kids $K pin] {
        set pn [lindex $kp 2]
        set op {}
        foreach x [ch::lg_kids $O pin] { if {[lindex $x 2] eq $pn} { set op $x } }
        if {$op eq ""} { lappend ::rows [list $cell "pin $pn missing in ours" - NA NA]; continue }
        if {[ch::lg_attr $kp direction] eq "input"} {
            foreach a {rise_capacitance fall_capacitance} {
                row $cell "$pn $a" rel [list [list [ch::lg_attr $op $a]]] [list [list [ch::lg_attr $kp $a]]]
            }
        }
        if {[ch::lg_attr $kp direction] eq "output"} {
            row $cell "$pn max_capacitance" rel [list [list [ch::lg_attr $op max_capacitance]]] [list [list [ch::lg_attr $kp max_capacitance]]]
        }
        # internal power per related pin
        foreach kg [ch::lg_kids $kp internal_power] {
            set rel [ch::lg_attr $kg related_pin]
            foreach og [ch::lg_kids $op internal_power] {
                if {[ch::lg_attr $og related_pin] ne $rel} continue
                set kt [tables_of $kg] ; set ot [tables_of $og]
                foreach t [dict keys $kt] {
                    if {[dict exists $ot $t]} { row $cell "$pn $t (related $rel)" span [dict get $ot $t] [dict get $kt $t] }
                }
            }
        }
        # timing groups: match by related pin, type and sense; our per-state
        # groups (when) of one sense are merged by the worst entry
        foreach kg [ch::lg_kids $kp timing] {
            set rel [ch::lg_attr $kg related_pin]
            set ty [ch::lg_attr $kg timing_type combinational]
            set se [ch::lg_attr $kg timing_sense]
            set ot {}
            foreach og [ch::lg_kids $op timing] {
                if {[ch::lg_attr $og related_pin] ne $rel || [ch::lg_attr $og timing_type combinational] ne $ty} continue
                if {$se ne "" && [ch::lg_attr $og timing_sense] ne $se} continue
                dict for {t v} [tables_of $og] {
                    if {[dict exists $ot $t]} { dict set ot $t [tmax [dict get $ot $t] $v] } else { dict set ot $t $v }
                }
            }
            set mode [expr {$ty in {combinational rising_edge clear} ? "rel" : "span"}]
            dict for {t v} [tables_of $kg] {
                set lbl "$pn $t ($ty[expr {$se ne "" ? " $se" : ""}], related $rel)"
                if {[dict exists $ot $t]} { row $cell $lbl $mode [dict get $ot $t] $v } else { lappend ::rows [list $cell "$lbl: no table in ours" - NA NA] }
            }
        }
    }
}

# ---- report ---------------------------------------------------------------------
set tnow [clock format [clock seconds] -format %Y-%m-%d -gmt 1]
set r "# Characteriser fidelity: kit cells re-characterised vs the kit's Liberty\n\n"
append r "Regenerate: `tclsh char/fidelity.tcl` (or `-reuse` to re-compare the last run).\n"
append r "Corner $corner; cells [join $cells {, }], extracted from the kit GDS with\n"
append r "`checks/extract_rc.tcl` (R+C) and characterised by `char/char.tcl -kitindex` (the kit's load\n"
append r "index, so entries compare point for point); kit file `libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__$corner.lib`.\n"
if {!$reuse} { append r "Characterisation run: [format %.0f $trun] s wall on $jobs parallel ngspice.\n" } else { append r "Compared: [join [lmap l $libs {file tail $l}] {, }] (build/char/fidelity/).\n" }
append r "\nDeviation = (ours - kit). `rel`: per entry, relative to the kit entry. `span`: relative to the\n"
append r "largest |kit| entry of the table (power, leakage, constraints: entries near or below zero).\n"
append r "Worst is signed (positive = ours larger).\n\n"
append r "| cell | table | basis | mean abs dev % | worst dev % |\n|---|---|---|---:|---:|\n"
set big {}
foreach x $rows {
    lassign $x cell what mode m w
    set short [regsub {^sky130_fd_sc_hd__} $cell {}]
    if {$m eq "NA"} { append r "| $short | $what | - | - | - |\n"; continue }
    append r [format "| %s | %s | %s | %.1f | %+.1f |\n" $short $what $mode $m $w]
    if {abs($w) > 10} { lappend big [format "%s %s (worst %+.1f %%)" $short $what $w] }
}
append r "\n## Tables over 10 % (worst entry)\n\n"
if {![llength $big]} { append r "None.\n" } else { foreach b $big { append r "- $b\n" } }
set notes $ch::root/char/fidelity_notes.md
if {[file readable $notes]} {
    set fh [open $notes]; append r "\n[read $fh]"; close $fh
}
file mkdir [file dirname $report]
ch::write $report.tmp $r
file rename -force $report.tmp $report
puts "OK fidelity: [llength $rows] tables compared, [llength $big] over 10 % -> $report"
