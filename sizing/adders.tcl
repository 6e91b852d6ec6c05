# sizing/adders.tcl -- per-adder descriptions for the sizing loop.  Sourced.
#
# One entry per adder:
#   cdl      schematic generator script (tclsh), defines proc <cdlproc>
#   cdlproc  proc: <cdlproc> <name> <widths>  -> CDL text with .SUBCKT sky130_tallrow__<name>
#   gen      layout generator name for tech/build_gen.tcl (GEN=<gen>, gen/<gen>.tcl)
#   vars     width names, in the order the generators take them
#   bounds   proc name <gen>_bounds looked up in gen/<gen>.tcl and the cdl script;
#            if absent, default_bounds {lo hi} for every width
#   style    logic style label (CMOS / CPL) for the plot and the report
#   drives   library cells picked from the post-layout curve: cell -> rule
#            least-energy        the post-layout point of least energy per
#                                transition (ties: smaller area, then shorter delay)
#            {md <k> <inv>}      the widths of the post-layout minimum-delay (MD)
#                                point, the Inverter block (the last two
#                                widths) replaced by k x <inv> {Wn Wp}
# A new adder plugs in by adding an entry here.

namespace eval adders {
    variable db [dict create]
    dict set db fa28 [dict create \
        cdl gen/fa28_cdl.tcl cdlproc fa28_cdl gen fa28 \
        vars {Wn_carry Wp_carry Wn_sum Wp_sum Wn_inv Wp_inv} \
        bounds fa28_bounds default_bounds {0.42 3.0} \
        style CMOS title "fa28 (28T mirror CMOS)" \
        drives {fa28_1 least-energy fa28_2 {md 2 {0.42 0.63}} fa28_4 {md 4 {0.42 0.63}}}]
    dict set db facpl [dict create \
        cdl gen/facpl_cdl.tcl cdlproc facpl_cdl gen facpl \
        vars {Wm Wpu Win Wip} \
        bounds facpl_bounds default_bounds {0.42 3.0} \
        style CPL title "facpl (CPL)" \
        drives {facpl_1 least-energy facpl_2 {md 2 {0.42 0.63}}}]
}

proc adders::names {} { variable db; dict keys $db }

# Adder description, with the files checked and the bounds resolved:
# adds keys n (number of widths), lo, hi (lists), bounds_src.
proc adders::get {name} {
    variable db
    if {![dict exists $db $name]} { sim::die "sizing: unknown adder '$name' (known: [dict keys $db])" }
    set a [dict get $db $name]
    dict set a name $name
    set root $sim::root
    foreach k {cdl} {
        set f [file join $root [dict get $a $k]]
        if {![file readable $f]} { sim::die "sizing: adder $name: schematic generator [dict get $a $k] not found" }
    }
    set g [file join $root gen [dict get $a gen].tcl]
    if {![file readable $g]} { sim::die "sizing: adder $name: layout generator gen/[dict get $a gen].tcl not found" }
    set n [llength [dict get $a vars]]
    dict set a n $n
    lassign [adders::bounds $a] lo hi src
    dict set a lo $lo ; dict set a hi $hi ; dict set a bounds_src $src
    return $a
}

# Text of "proc NAME ..." in file f ("" when absent): the proc and its body,
# found by brace matching (info complete), so the rest of a Magic generator
# script is never run.
proc adders::proc_text {f pname} {
    set fh [open $f r]; set t [read $fh]; close $fh
    if {![regexp -indices -line "^\\s*proc\\s+(::)?$pname\\s" $t at]} { return "" }
    set s [lindex $at 0]
    set lines [split [string range $t $s end] \n]
    set acc ""
    foreach l $lines {
        append acc $l\n
        if {[info complete $acc]} { return $acc }
    }
    sim::die "sizing: proc $pname in $f is not complete Tcl"
}

# Child interpreter holding the adder's schematic generator (sourced once).
proc adders::gen_interp {a} {
    variable interps
    set name [dict get $a name]
    if {[info exists interps($name)]} { return $interps($name) }
    set i [interp create]
    set rc [catch {
        $i eval [list set argv {}]
        $i eval [list set argv0 sizing]
        $i eval [list source [file join $sim::root [dict get $a cdl]]]
    } err]
    if {$rc} { interp delete $i; sim::die "sizing: $name: sourcing [dict get $a cdl] failed: $err" }
    set interps($name) $i
    return $i
}

# -> {lo-list hi-list source}
proc adders::bounds {a} {
    set root $sim::root
    set n [dict get $a n]
    set pname [dict get $a bounds]
    set i [adders::gen_interp $a]
    set src ""
    if {[llength [$i eval [list info procs $pname]]]} {
        set src "$pname (via [dict get $a cdl])"
    } else {
        set txt [adders::proc_text [file join $root gen [dict get $a gen].tcl] $pname]
        if {$txt ne ""} {
            if {[catch { $i eval [list source [file join $root tech template.tcl]]; $i eval $txt } err]} {
                sim::die "sizing: [dict get $a name]: $pname from gen/[dict get $a gen].tcl: $err"
            }
            set src "$pname in gen/[dict get $a gen].tcl"
        }
    }
    if {$src ne ""} {
        if {[catch {$i eval [list $pname]} b]} { sim::die "sizing: [dict get $a name]: $pname failed: $b" }
        # accepted forms: {lo hi} for all widths, one {lo hi} pair per width, or a
        # dict  var -> {min <lo> max <hi> ...}  keyed by the width names
        set vars [dict get $a vars]
        if {[llength $b] == 2 * $n && [lsort [dict keys $b]] eq [lsort $vars]} {
            set pairs {}
            foreach v $vars {
                set e [dict get $b $v]
                if {[catch {list [dict get $e min] [dict get $e max]} pr]} {
                    sim::die "sizing: [dict get $a name]: $pname entry for $v has no min/max: '$e'"
                }
                lappend pairs $pr
            }
            set b $pairs
        }
        if {[llength $b] == 2 && [string is double -strict [lindex $b 0]] && [string is double -strict [lindex $b 1]]} {
            set b [lrepeat $n $b]
        }
        if {[llength $b] != $n} { sim::die "sizing: [dict get $a name]: $pname returned '$b': need {lo hi} or $n pairs" }
        set lo {} ; set hi {}
        foreach p $b {
            lassign $p l h
            if {![string is double -strict $l] || ![string is double -strict $h] || $l <= 0 || $h < $l} {
                sim::die "sizing: [dict get $a name]: $pname returned bad pair '$p'"
            }
            lappend lo $l ; lappend hi $h
        }
        return [list $lo $hi $src]
    }
    lassign [dict get $a default_bounds] l h
    return [list [lrepeat $n $l] [lrepeat $n $h] "default \[$l, $h\] ($pname not defined yet)"]
}

# The generator's own projection onto buildable widths, if it has one:
# proc <gen>_snap {var W} -> nearest realisable W (e.g. out of a finger gap).
# Returns the widths unchanged otherwise.
proc adders::project {a w} {
    set i [adders::gen_interp $a]
    set pn [dict get $a gen]_snap
    if {![llength [$i eval [list info procs $pn]]] || [llength [$i eval [list info args $pn]]] != 2} { return $w }
    set out {}
    foreach v [dict get $a vars] x $w {
        if {[catch {$i eval [list $pn $v $x]} y] || ![string is double -strict $y]} { lappend out $x } else { lappend out [format %.3f $y] }
    }
    return $out
}

# CDL text of the adder at widths w, subckt sky130_tallrow__<cell>.
# Returns {1 text} or {0 reason} (the generator refuses the point).
proc adders::cdl {a cell w} {
    set i [adders::gen_interp $a]
    if {[catch {$i eval [list [dict get $a cdlproc] $cell $w]} txt]} { return [list 0 $txt] }
    return [list 1 $txt]
}

# Parameterised form of a CDL text.  Parallel identical devices (same nets,
# model and parameters: the fingers of a folded device) are merged into one
# instance with m=<count> (electrically the same in ngspice), then every
# device width becomes w={szd<j>} and every multiplier m={szm<j>} (global
# .params of the deck).  Returns {template params}: template is the netlist
# with the parameter names (its topology), params a dict name -> value.  Two
# candidates with the same template differ only by .param values (alterparam
# + reset); a new template needs a new deck.
proc adders::parametrise {txt} {
    set lines {}
    foreach l [split [regsub -all {\n\+} $txt { }] \n] {
        # comments carry the widths too: left out, so the template is the topology
        if {[string match {\**} $l] || [string trim $l] eq ""} continue
        lappend lines $l
    }
    # merge parallel identical X devices (4 terminals + model + params)
    set order {} ; array set cnt {} ; array set first {}
    foreach l $lines {
        if {[regexp -nocase {^(x\S*)\s+(\S+\s+\S+\s+\S+\s+\S+\s+sky130_fd_pr__\S+)\s*(.*)$} $l -> nm body prm]
            && ![regexp -nocase {\mm\s*=} $prm]} {
            set k "$body|[string tolower [regsub -all {\s+} [string trim $prm] { }]]"
            if {[info exists cnt($k)]} { incr cnt($k); continue }
            set cnt($k) 1 ; set first($k) [list $nm $body $prm]
            lappend order [list dev $k]
        } else {
            lappend order [list line $l]
        }
    }
    set out {} ; set params [dict create] ; set j 0
    foreach o $order {
        lassign $o kind v
        if {$kind eq "line"} { lappend out $v ; continue }
        lassign $first($v) nm body prm
        incr j
        if {![regexp -nocase -indices {\mw\s*=\s*([0-9.]+(?:e[-+]?\d+)?)(?=\s|$)} $prm all wv]} {
            sim::die "sizing: device $nm has no numeric w=<value> in the schematic"
        }
        dict set params szd$j [string range $prm {*}$wv]
        set prm "[string range $prm 0 [lindex $all 0]-1]w=\{szd$j\}[string range $prm [lindex $all 1]+1 end]"
        dict set params szm$j $cnt($v)
        lappend out "$nm $body $prm m=\{szm$j\}"
    }
    if {$j == 0} { sim::die "sizing: schematic has no sky130_fd_pr devices" }
    return [list [join $out \n] $params]
}

# Sizes of a drive cell by its rule from a post-layout curve (list of point
# dicts with r and area).  Returns {widths point-index} or {"" reason}.
proc adders::drive_sizes {a rule post} {
    set ok {}
    foreach p $post {
        set r [dict get $p r]
        if {$r ne "" && [dict get $r ok] && [dict get $p area] ne ""} { lappend ok $p }
    }
    if {![llength $ok]} { return [list "" "no post-layout point simulated"] }
    switch -- [lindex $rule 0] {
        least-energy {
            set best [lindex $ok 0]
            foreach p [lrange $ok 1 end] {
                set e [dict get $p r energy] ; set eb [dict get $best r energy]
                if {$e < $eb * (1 - 1e-9)
                    || (abs($e - $eb) <= 1e-9 * $eb && ([dict get $p area] < [dict get $best area]
                        || ([dict get $p area] == [dict get $best area] && [dict get $p r delay] < [dict get $best r delay])))} { set best $p }
            }
            return [list [dict get $best widths] [dict get $best point]]
        }
        md {
            lassign $rule - k inv
            set best [lindex $ok 0]
            foreach p [lrange $ok 1 end] { if {[dict get $p r delay] < [dict get $best r delay]} { set best $p } }
            set w [lrange [dict get $best widths] 0 end-2]
            foreach x $inv { lappend w [format %.3f [expr {$k * $x}]] }
            return [list [adders::project $a $w] [dict get $best point]]
        }
        default { error "adders::drive_sizes: unknown rule '$rule'" }
    }
}
proc adders::rule_text {a rule} {
    set vars [dict get $a vars]
    switch -- [lindex $rule 0] {
        least-energy { return "the post-layout point with the least energy per transition (ties: smaller area, then shorter delay)" }
        md {
            lassign $rule - k inv
            return "[join [lrange $vars 0 end-2] {, }] of the post-layout minimum-delay (MD) point; Inverter block [join [lrange $vars end-1 end] {/}] = $k x ([join $inv {, }]) um, folded into fingers ($k x output drive)"
        }
    }
}
# Sizes a library cell is built with: "set <gen>_sizes {...}" in cells/<cell>/layout.tcl ("" if absent)
proc adders::cell_sizes {a cell} {
    set f [file join $sim::root cells $cell layout.tcl]
    if {![file readable $f]} { return "" }
    set fh [open $f r]; set t [read $fh]; close $fh
    if {[regexp -line "^\\s*set\\s+[dict get $a gen]_sizes\\s+\\{(\[^\}\]*)\\}" $t -> w]} { return [string trim $w] }
    return ""
}
