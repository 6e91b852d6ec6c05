# sizing/report.tcl -- CSV files, gnuplot PNG and the Markdown report of the
# sizing loop.  Sourced.  Everything is written to temporary names first and
# renamed only when all outputs are complete.

namespace eval report {}

proc report::f {x fmt} { if {$x eq ""} { return "" } ; return [format $fmt $x] }
proc report::ps {x} { report::f $x %.1f }
proc report::cps {dc {ms -}} { if {$dc eq ""} { return $ms } ; return [format %.1f [expr {$dc*1e12}]] }

# value of a point: key delay|dsum|dcout|prms|energy in display units
proc report::val {p key} {
    set r [dict get $p r]
    if {$r eq "" || ![dict get $r ok]} { return "" }
    set v [dict get $r $key]
    switch -- $key {
        delay - dsum - dcout { return [expr {$v * 1e12}] }
        prms   { return [expr {$v * 1e6}] }
        energy { return [expr {$v * 1e15}] }
    }
}

proc report::csv {file a pts kind} {
    set fh [open $file w]
    set hdr [list point constraint_ps delay_ps sum_delay_ps cout_delay_ps rms_power_uW energy_per_transition_fJ area_um2 {*}[dict get $a vars]]
    lappend hdr {*}[expr {$kind eq "pre" ? {sims time_s} : {status}}]
    puts $fh [join $hdr ,]
    foreach p $pts {
        set dc [dict get $p constraint]
        set row [list [dict get $p point] [report::cps $dc MS]]
        foreach k {delay dsum dcout} { lappend row [report::f [report::val $p $k] %.1f] }
        lappend row [report::f [report::val $p prms] %.4f] [report::f [report::val $p energy] %.4f] [report::f [dict get $p area] %.4f]
        lappend row {*}[dict get $p widths]
        if {$kind eq "pre"} {
            lappend row [dict get $p sims] [format %.1f [dict get $p time]]
        } else {
            set st [dict get $p status]
            lappend row [expr {$st eq "" ? "ok" : "\"[string map {\" '} $st]\""}]
        }
        puts $fh [join $row ,]
    }
    close $fh
}

# intersections of two (delay, power) polylines; list of {d p}
proc report::cross {c1 c2} {
    set l1 {} ; set l2 {}
    foreach p $c1 { if {[report::val $p delay] ne ""} { lappend l1 [list [report::val $p delay] [report::val $p prms]] } }
    foreach p $c2 { if {[report::val $p delay] ne ""} { lappend l2 [list [report::val $p delay] [report::val $p prms]] } }
    set l1 [lsort -real -index 0 $l1] ; set l2 [lsort -real -index 0 $l2]
    set out {}
    for {set i 0} {$i < [llength $l1] - 1} {incr i} {
        lassign [lindex $l1 $i] x1 y1 ; lassign [lindex $l1 $i+1] x2 y2
        for {set j 0} {$j < [llength $l2] - 1} {incr j} {
            lassign [lindex $l2 $j] x3 y3 ; lassign [lindex $l2 $j+1] x4 y4
            set den [expr {($x1-$x2)*($y3-$y4) - ($y1-$y2)*($x3-$x4)}]
            if {abs($den) < 1e-30} continue
            set t [expr {(($x1-$x3)*($y3-$y4) - ($y1-$y3)*($x3-$x4)) / $den}]
            set u [expr {-(($x1-$x2)*($y1-$y3) - ($y1-$y2)*($x1-$x3)) / $den}]
            if {$t >= 0 && $t <= 1 && $u >= 0 && $u <= 1} {
                lappend out [list [expr {$x1 + $t*($x2-$x1)}] [expr {$y1 + $t*($y2-$y1)}]]
            }
        }
    }
    return $out
}

# power of a curve at delay d (linear between points), "" outside its range
proc report::at {c d} {
    set l {}
    foreach p $c { if {[report::val $p delay] ne ""} { lappend l [list [report::val $p delay] [report::val $p prms]] } }
    set l [lsort -real -index 0 $l]
    for {set i 0} {$i < [llength $l] - 1} {incr i} {
        lassign [lindex $l $i] x1 y1 ; lassign [lindex $l $i+1] x2 y2
        if {$d >= $x1 && $d <= $x2} { return [expr {$x2 == $x1 ? $y1 : $y1 + ($d - $x1) * ($y2 - $y1) / ($x2 - $x1)}] }
    }
    return ""
}

# {dmin dmax pmin pmax} of a curve's simulated points ("" if none)
proc report::range {c} {
    set d {} ; set p {}
    foreach q $c { if {[report::val $q delay] ne ""} { lappend d [report::val $q delay] ; lappend p [report::val $q prms] } }
    if {![llength $d]} { return {"" "" "" ""} }
    list [tcl::mathfunc::min {*}$d] [tcl::mathfunc::max {*}$d] [tcl::mathfunc::min {*}$p] [tcl::mathfunc::max {*}$p]
}
# how many points of curve a are dominated (delay and power both <=, one <) by a point of curve b
proc report::dominated {a b} {
    set n 0
    foreach q $a {
        set qd [report::val $q delay] ; if {$qd eq ""} continue
        set qp [report::val $q prms]
        foreach r $b {
            set rd [report::val $r delay] ; if {$rd eq ""} continue
            set rp [report::val $r prms]
            if {$rd <= $qd && $rp <= $qp && ($rd < $qd || $rp < $qp)} { incr n ; break }
        }
    }
    return $n
}

proc report::ratios {p kit key} {
    set v [report::val $p $key]
    set o {}
    foreach k $kit {
        set kv [report::val $k $key]
        if {$v eq "" || $kv eq ""} { lappend o - } else { lappend o [format %.2f [expr {$v / $kv}]] }
    }
    join $o " / "
}
proc report::aratios {area kit} {
    set o {}
    foreach k $kit {
        if {$area eq ""} { lappend o - } else { lappend o [format %.2f [expr {$area / [dict get $k area]}]] }
    }
    join $o " / "
}

proc report::write {outdir curves stats kit opts total drives} {
    set tmps {}
    set root $sim::root
    set gpd $root/build/sizing/plot
    file mkdir $gpd
    # CSVs
    dict for {key pts} $curves {
        lassign $key an kind
        set a [dict get $stats $an a]
        set f $outdir/sizing_${an}_$kind.csv
        report::csv $f.tmp $a $pts $kind
        lappend tmps $f
    }
    if {[llength $kit]} {
        set f $outdir/sizing_kit.csv
        set fh [open $f.tmp w]
        puts $fh "cell,delay_ps,sum_delay_ps,cout_delay_ps,rms_power_uW,energy_per_transition_fJ,area_um2"
        foreach k $kit {
            puts $fh [join [list sky130_fd_sc_hd__[dict get $k cell] [report::ps [report::val $k delay]] [report::ps [report::val $k dsum]] \
                [report::ps [report::val $k dcout]] [format %.4f [report::val $k prms]] [format %.4f [report::val $k energy]] [format %.4f [dict get $k area]]] ,]
        }
        close $fh
        lappend tmps $f
    }
    # plot
    set plots {}
    set colors {fa28 "#1f60c4" facpl "#c4401f"}
    dict for {key pts} $curves {
        lassign $key an kind
        set df $gpd/${an}_$kind.dat
        set fh [open $df w]
        foreach p $pts {
            if {[report::val $p delay] eq ""} continue
            puts $fh "[report::val $p delay] [report::val $p prms] [dict get $p point]"
        }
        close $fh
        set col [expr {[dict exists $colors $an] ? [dict get $colors $an] : "#208020"}]
        set style [dict get $stats $an a style]
        set dt [expr {$kind eq "pre" ? 1 : 2}]
        lappend plots "'$df' using 1:2 with linespoints lw 2 dt $dt pt [expr {$kind eq "pre" ? 7 : 6}] lc rgb '$col' title '$an ($style) $kind-layout'"
        lappend plots "'$df' using 1:2:3 with labels offset 0.8,0.6 font ',8' tc rgb '$col' notitle"
    }
    if {[llength $kit]} {
        set kf $gpd/kit.dat
        set fh [open $kf w]
        foreach k $kit { puts $fh "[report::val $k delay] [report::val $k prms] [dict get $k cell]" }
        close $fh
        lappend plots "'$kf' using 1:2 with points pt 5 ps 1.6 lc rgb 'black' title 'kit sky130_fd_sc_hd fa_1/2/4 (extracted)'"
        lappend plots "'$kf' using 1:2:3 with labels offset 1.5,-0.8 font ',9' notitle"
    }
    set dpts {}
    foreach d $drives { if {[dict get $d r] ne ""} { lappend dpts $d } }
    if {[llength $dpts]} {
        set df $gpd/drives.dat
        set fh [open $df w]
        foreach d $dpts { puts $fh "[report::val $d delay] [report::val $d prms] [dict get $d cell]" }
        close $fh
        lappend plots "'$df' using 1:2 with points pt 9 ps 1.4 lc rgb '#208020' title 'library drive cells as built (post-layout)'"
        lappend plots "'$df' using 1:2:3 with labels offset 0,-1.0 font ',8' tc rgb '#208020' notitle"
    }
    set png $outdir/sizing.png
    set gp $gpd/sizing.gp
    set fh [open $gp w]
    puts $fh "set terminal pngcairo size 1100,760 font 'sans,10'"
    puts $fh "set output '$png.tmp'"
    puts $fh "set termoption noenhanced"
    puts $fh "set title 'Optimal power-delay curves, SKY130 tt 1.80 V 25 C, inv_1 drivers, 4 fF loads, all 56 transitions'"
    puts $fh "set xlabel 'worst-case delay, SUM and COUT (ps)'"
    puts $fh "set ylabel 'RMS power of the adder supply (uW)'"
    puts $fh "set grid"
    puts $fh "set key top left"
    puts $fh "set offsets graph 0.04, graph 0.06, graph 0.06, graph 0.06"
    puts $fh "plot [join $plots ", \\\n     "]"
    close $fh
    if {[catch {exec gnuplot $gp 2>@1} err] || ![file exists $png.tmp]} {
        foreach f $tmps { file delete $f.tmp }
        file delete $png.tmp
        sim::die "sizing: gnuplot failed on $gp: $err"
    }
    lappend tmps $png

    # Markdown
    set md $outdir/sizing.md
    set fh [open $md.tmp w]
    puts $fh "# Sizing: optimal power-delay curves"
    puts $fh ""
    set cmdl [list -adder [dict get $opts -adder] -mode [dict get $opts -mode]]
    foreach {k d} {-step 0.03 -seed 1 -post 1 -kit 1} { if {[dict get $opts $k] != $d} { lappend cmdl $k [dict get $opts $k] } }
    if {[dict get $opts -jobs] ne ""} { lappend cmdl -jobs [dict get $opts -jobs] }
    # runs saved before the -poll option polled 2n directions
    set poll [expr {[dict exists $opts -poll] ? [dict get $opts -poll] : "2n"}]
    if {$poll ne "fill"} { lappend cmdl -poll $poll }
    if {[dict exists $opts -merged]} {
        puts $fh "Written by `tclsh sizing/run.tcl -report '[join [lmap f [dict get $opts -merged] {string map [list $sim::root/ {}] [file normalize $f]}]]'` from saved runs (one per adder, see Runtime); `make sizing` (`tclsh sizing/run.tcl [join $cmdl]`) rewrites it from one run. Do not edit by hand."
    } else {
        puts $fh "Generated by `tclsh sizing/run.tcl [join $cmdl]` (`make sizing`); do not edit by hand."
    }
    puts $fh ""
    puts $fh "Method (after Quintana, Avedillo, Jimenez, Rodriguez-Villegas, *Low-power logic styles for full-adder circuits*, sections 2-3):"
    puts $fh "start at the minimum-size (MS) point, fix a worst-case delay constraint [format %g [expr {[dict get $opts -step]*100}]] % below the previous point's delay,"
    puts $fh "find the sizing of least RMS power that meets it, record it, repeat; the loop ends when no sizing meets the constraint,"
    puts $fh "and the last point is the minimum-delay (MD) point. Pre-layout curves simulate the adder's CDL (`gen/<adder>_cdl.tcl`);"
    puts $fh "post-layout curves lay out every optimal point with its generator (`tech/build_gen.tcl`), extract it with parasitic R and C"
    puts $fh "(`checks/extract_rc.tcl`) and simulate it on the same bench."
    puts $fh ""
    puts $fh "Optimiser: mesh-adaptive direct search (MADS) over all widths in normalised log-width space, random orthonormal poll"
    puts $fh "bases ([expr {$poll eq "2n" ? "2n poll points per iteration" : "minimal positive spanning set: n+1 poll directions per iteration, plus opposite and further random directions only where they fill idle ngspice processes"}], simulated in parallel), speculative extrapolation after a success, lexicographic"
    puts $fh "constraint handling (feasible first, then least RMS power; points the generator refuses are never accepted), widths on the 5 nm grid,"
    puts $fh "budget [dict get $opts -budget] simulations per run; restarts: [expr {[dict get $opts -mode] eq "full" ? "from the best point with a fresh mesh, and from the MS point; on a near miss (constraint missed by less than [format %g [expr {$opt::persist_viol * 100}]] %) up to $opt::persist more from the best point before the step is declared infeasible" : "none (ci mode)"}];"
    puts $fh "random seed [dict get $opts -seed]. See `sizing/opt.tcl`."
    puts $fh ""
    puts $fh "Bench (as `checks/sim/compare.tcl`, one DUT per deck): tt corner, 1.80 V, 25 C; each input driven by a kit sky130_fd_sc_hd__inv_1"
    puts $fh "(100 ps source edges); 4 fF on SUM and on COUT; Eulerian circuit over all 56 ordered transitions of the 8 input codes, 2 ns per code."
    puts $fh "Delay: worst over the 56 transitions of SUM and COUT, 50 % of the earliest switching DUT input (after the inv_1) to the last 50 % output crossing."
    puts $fh "RMS power: RMS of VDD x i(DUT supply) over the whole 112 ns sequence. Energy/transition: VDD x integral of the DUT supply current over the sequence / 56."
    puts $fh "Every candidate is checked functionally (both outputs at the right level at the end of every window); a failing sizing is never accepted."
    puts $fh "Area: cell footprint (FIXED_BBOX of the generated layout; kit: LEF SIZE). Each ngspice process stays up for its whole curve (pipe to `ngspice -p`)."
    puts $fh ""
    if {[llength $kit]} {
        puts $fh "## Kit references (extracted from the kit GDS with R and C, same bench)"
        puts $fh ""
        puts $fh "| cell | delay (ps) | SUM / COUT (ps) | RMS power (uW) | energy/transition (fJ) | area (um^2) |"
        puts $fh "|---|---:|---:|---:|---:|---:|"
        foreach k $kit {
            puts $fh "| sky130_fd_sc_hd__[dict get $k cell] | [report::ps [report::val $k delay]] | [report::ps [report::val $k dsum]] / [report::ps [report::val $k dcout]] | [format %.3f [report::val $k prms]] | [format %.3f [report::val $k energy]] | [format %.2f [dict get $k area]] |"
        }
        puts $fh ""
    }
    dict for {key pts} $curves {
        lassign $key an kind
        set a [dict get $stats $an a]
        puts $fh "## $an, [dict get $a style], $kind-layout"
        puts $fh ""
        puts $fh "Widths [join [dict get $a vars] {, }] (um); bounds [dict get $a bounds_src]: lo {[dict get $a lo]}, hi {[dict get $a hi]}."
        puts $fh "Ratios are ours / kit, given as fa_1 / fa_2 / fa_4."
        puts $fh ""
        puts $fh "| point | constraint (ps) | delay (ps) | RMS power (uW) | energy/tr. (fJ) | area (um^2) | widths (um) | delay ratio | power ratio | energy ratio | area ratio |"
        puts $fh "|---|---:|---:|---:|---:|---:|---|---|---|---|---|"
        foreach p $pts {
            set dc [dict get $p constraint]
            set lbl [dict get $p point]
            if {$lbl == 0} { append lbl " (MS)" }
            if {$p eq [lindex $pts end] && [string match "no sizing*" [dict get $stats $an md]]} { append lbl " (MD)" }
            if {[report::val $p delay] eq ""} {
                puts $fh "| $lbl | [report::cps $dc] | - | - | - | [report::f [dict get $p area] %.2f] | [dict get $p widths] | [dict get $p status] ||||"
                continue
            }
            puts $fh "| $lbl | [report::cps $dc] | [report::ps [report::val $p delay]] | [format %.3f [report::val $p prms]] | [format %.3f [report::val $p energy]] | [report::f [dict get $p area] %.2f] | [dict get $p widths] | [report::ratios $p $kit delay] | [report::ratios $p $kit prms] | [report::ratios $p $kit energy] | [report::aratios [dict get $p area] $kit] |"
        }
        puts $fh ""
        if {$kind eq "pre"} { puts $fh "End of the curve: [dict get $stats $an md]." ; puts $fh "" }
        if {$kind eq "post" && [dict exists $curves "$an pre"]} {
            set rd {} ; set rp {}
            set pre [dict create]
            foreach q [dict get $curves "$an pre"] { dict set pre [dict get $q point] $q }
            foreach p $pts {
                if {[report::val $p delay] eq "" || ![dict exists $pre [dict get $p point]]} continue
                set q [dict get $pre [dict get $p point]]
                if {[report::val $q delay] eq ""} continue
                lappend rd [expr {[report::val $p delay] / [report::val $q delay]}]
                lappend rp [expr {[report::val $p prms] / [report::val $q prms]}]
            }
            if {[llength $rd]} {
                puts $fh [format "Post-layout / pre-layout, over these points: delay x%.2f to x%.2f, RMS power x%.2f to x%.2f." \
                    [tcl::mathfunc::min {*}$rd] [tcl::mathfunc::max {*}$rd] [tcl::mathfunc::min {*}$rp] [tcl::mathfunc::max {*}$rp]]
                puts $fh ""
            }
        }
    }
    # crosspoint
    puts $fh "## Crosspoint of the CMOS and CPL curves"
    puts $fh ""
    foreach kind {pre post} {
        if {![dict exists $curves "fa28 $kind"] || ![dict exists $curves "facpl $kind"]} {
            puts $fh "- $kind-layout: not available in this run (needs both fa28 and facpl curves: `-adder all`)."
            continue
        }
        set cc [dict get $curves "fa28 $kind"] ; set cp [dict get $curves "facpl $kind"]
        set x [report::cross $cc $cp]
        if {![llength $x]} {
            lassign [report::range $cc] cd0 cd1 cp0 cp1
            lassign [report::range $cp] pd0 pd1 pp0 pp1
            if {$cd0 eq "" || $pd0 eq ""} { puts $fh "- $kind-layout: a curve has no simulated point." ; continue }
            set msg [format "no crosspoint. fa28 (CMOS) spans %.1f..%.1f ps, %.2f..%.2f uW; facpl (CPL) spans %.1f..%.1f ps, %.2f..%.2f uW" \
                $cd0 $cd1 $cp0 $cp1 $pd0 $pd1 $pp0 $pp1]
            if {$cd1 < $pd0 || $pd1 < $cd0} { append msg "; the delay ranges do not overlap" } else { append msg "; the curves do not intersect where their delays overlap" }
            set dc [report::dominated $cp $cc] ; set dp [report::dominated $cc $cp]
            if {$dc == [llength $cp]} {
                append msg ". Every facpl point is dominated by an fa28 point (fa28 is at least as fast with less power): CMOS wins everywhere"
            } elseif {$dp == [llength $cc]} {
                append msg ". Every fa28 point is dominated by a facpl point: CPL wins everywhere"
            } else {
                set lo [expr {$pd1 < $cd0 ? "facpl (CPL)" : "fa28 (CMOS)"}]
                set lp [expr {$cp1 < $pp0 ? "fa28 (CMOS)" : ($pp1 < $cp0 ? "facpl (CPL)" : "")}]
                if {$cd1 < $pd0 || $pd1 < $cd0} { append msg ". Shorter delays are reached only by $lo" }
                if {$lp ne ""} { append msg "; every $lp point needs less power than any point of the other curve (as the paper: CMOS for low power, CPL for short delay, here without a crosspoint)" }
            }
            puts $fh "- $kind-layout: $msg."
        } else {
            foreach c $x {
                lassign $c xd xp
                set side {}
                foreach {lbl d} [list "shorter delays" [expr {$xd * 0.98}] "longer delays" [expr {$xd * 1.02}]] {
                    set pc [report::at [dict get $curves "fa28 $kind"] $d] ; set pp [report::at [dict get $curves "facpl $kind"] $d]
                    if {$pc eq "" || $pp eq ""} { lappend side "$lbl: only [expr {$pc eq "" ? "facpl (CPL)" : "fa28 (CMOS)"}] has points"; continue }
                    lappend side "$lbl: [expr {$pc < $pp ? "fa28 (CMOS)" : "facpl (CPL)"}] needs less power"
                }
                puts $fh [format "- %s-layout: crosspoint at %.1f ps, %.3f uW (%s)." $kind $xd $xp [join $side "; "]]
            }
        }
    }
    puts $fh ""
    report::drives_md $fh $drives $kit $stats $opts
    report::beats_md $fh $curves $drives $kit
    report::runtime_md $fh $stats $total $opts
    close $fh
    lappend tmps $md
    foreach f $tmps { file rename -force $f.tmp $f }
}

# ---- drive cells -----------------------------------------------------------------------------
proc report::drives_md {fh drives kit stats opts} {
    puts $fh "## Picking the drives"
    puts $fh ""
    if {![llength $drives]} {
        puts $fh "No post-layout curve in this run, so no drive is picked." ; puts $fh "" ; return
    }
    puts $fh "Rules (from the post-layout curves only; the crosspoint does not steer them; `sizing/adders.tcl`):"
    puts $fh ""
    set seen {}
    foreach d $drives {
        set a [dict get $stats [dict get $d adder] a]
        puts $fh "- **[dict get $d cell]**: [adders::rule_text $a [dict get $d rule]]."
    }
    puts $fh ""
    puts $fh "x1 is the cheapest point in energy (and area) the curve offers; x2 and x4 keep the fastest core and scale only the"
    puts $fh "output inverters, which is what a larger load needs (the core's own load does not change with the drive)."
    puts $fh ""
    puts $fh "| cell | sizes by the rule (this run) | from post-layout point | library cell sizes (cells/<cell>/layout.tcl) | library = rule |"
    puts $fh "|---|---|---:|---|---|"
    foreach d $drives {
        set same [dict get $d same]
        set st [expr {$same eq "" ? ([dict get $d lib] eq "" ? "cell not in the tree yet" : "-") : ($same ? "yes" : "**no**: rebuild the cell from the rule")}]
        puts $fh "| [dict get $d cell] | [dict get $d widths] | [dict get $d from] | [expr {[dict get $d lib] eq "" ? "-" : [dict get $d lib]}] | $st |"
    }
    puts $fh ""
    set any 0
    foreach d $drives { if {[dict get $d r] ne ""} { set any 1 } }
    if {$any} {
        puts $fh "Library cells as built (generator at the sizes above; laid out, extracted with R and C, same bench). Ratios ours / kit, fa_1 / fa_2 / fa_4:"
        puts $fh ""
        puts $fh "| cell | sizes | delay (ps) | RMS power (uW) | energy/tr. (fJ) | area (um^2) | delay ratio | energy ratio | area ratio |"
        puts $fh "|---|---|---:|---:|---:|---:|---|---|---|"
        foreach d $drives {
            if {[dict get $d r] eq ""} {
                puts $fh "| [dict get $d cell] | [expr {[dict exists $d built] ? [dict get $d built] : "-"}] | [dict get $d status] |||||||"
                continue
            }
            set p [dict create r [dict get $d r]]
            puts $fh "| [dict get $d cell] | [dict get $d built] | [report::ps [report::val $p delay]] | [format %.3f [report::val $p prms]] | [format %.3f [report::val $p energy]] | [format %.2f [dict get $d area]] | [report::ratios $p $kit delay] | [report::ratios $p $kit energy] | [report::aratios [dict get $d area] $kit] |"
        }
        puts $fh ""
    }
}

# ---- which points beat which kit cell on delay and energy at no more area -----------------------------
proc report::beats_md {fh curves drives kit} {
    if {![llength $kit]} return
    puts $fh "## fa28 against the kit: delay and energy at no more area"
    puts $fh ""
    puts $fh "A point beats a kit cell when its post-layout delay and energy per transition are both lower and its area is not larger."
    puts $fh ""
    set cand {}
    if {[dict exists $curves "fa28 post"]} {
        foreach p [dict get $curves "fa28 post"] {
            if {[dict get $p r] ne "" && [dict get $p area] ne ""} { lappend cand [list "fa28 post point [dict get $p point]" [dict get $p r] [dict get $p area]] }
        }
    }
    foreach d $drives {
        if {[dict get $d adder] eq "fa28" && [dict get $d r] ne ""} { lappend cand [list "library [dict get $d cell]" [dict get $d r] [dict get $d area]] }
    }
    if {![llength $cand]} { puts $fh "No fa28 post-layout point in this run." ; puts $fh "" ; return }
    foreach k $kit {
        set kr [dict get $k r] ; set ka [dict get $k area]
        set win {} ; set miss {}
        foreach c $cand {
            lassign $c lbl r area
            set why {}
            if {[dict get $r delay] >= [dict get $kr delay]} { lappend why [format "delay %.2fx" [expr {[dict get $r delay] / [dict get $kr delay]}]] }
            if {[dict get $r energy] >= [dict get $kr energy]} { lappend why [format "energy %.2fx" [expr {[dict get $r energy] / [dict get $kr energy]}]] }
            if {$area > $ka + 1e-6} { lappend why [format "area %.2fx" [expr {$area / $ka}]] }
            if {![llength $why]} {
                lappend win [format "%s (delay %.2fx, energy %.2fx, area %.2fx)" $lbl [expr {[dict get $r delay] / [dict get $kr delay]}] \
                    [expr {[dict get $r energy] / [dict get $kr energy]}] [expr {$area / $ka}]]
            } else {
                lappend miss "$lbl: [join $why {, }]"
            }
        }
        set kc sky130_fd_sc_hd__[dict get $k cell]
        if {[llength $win]} {
            puts $fh "- **$kc** ([format %.2f $ka] um^2) is beaten by: [join $win {; }]."
        } else {
            puts $fh "- **$kc** ([format %.2f $ka] um^2): **no fa28 point beats it** on delay and energy at no more area. Where each falls short: [join [lsort -unique $miss] {; }]."
        }
    }
    puts $fh ""
}

# ---- runtime ----------------------------------------------------------------------------------------
proc report::runtime_md {fh stats total opts} {
    puts $fh "## Runtime"
    puts $fh ""
    puts $fh "| stage | ngspice processes | ngspice runs (tran) | candidates refused by the generator | time (s) |"
    puts $fh "|---|---:|---:|---:|---:|"
    dict for {an st} $stats {
        if {$an in {kit drives run}} continue
        puts $fh "| $an pre-layout optimisation (MS + constraint steps) | [dict get $st jobs] | [dict get $st pre_runs] | [dict get $st refused] | [format %.0f [dict get $st pre_time]] |"
        if {[dict exists $st layout_secs]} {
            puts $fh "| $an layout + R/C extraction of every point (Magic in the background while the optimiser runs; summed job time, not wall clock) | - | - | - | ([format %.0f [dict get $st layout_secs]]) |"
            puts $fh "| $an waiting for the last layouts after the optimiser | - | - | - | [format %.0f [dict get $st wait_time]] |"
        }
        if {[dict exists $st post_runs]} {
            puts $fh "| $an post-layout benches, side by side | [dict get $st jobs] | [dict get $st post_runs] | - | [format %.0f [dict get $st post_time]] |"
        }
        puts $fh "| **$an total** | | **[dict get $st total_runs]** | | **[format %.0f [dict get $st total_time]]** ([format %.1f [expr {[dict get $st total_time] / 60.0}]] min) |"
        if {[dict exists $st cpu]} {
            set nc [dict get $stats run cores]
            puts $fh "| $an: CPU time of its ngspice processes (load-independent; / $nc cores = a lower bound of the wall time with the machine to ourselves, Magic not counted) | | | | [format %.0f [dict get $st cpu]] CPU s = [format %.1f [expr {[dict get $st cpu] / $nc / 60.0}]] min / $nc cores |"
        }
    }
    if {[dict exists $stats kit]} {
        set st [dict get $stats kit]
        puts $fh "| kit fa_1/fa_2/fa_4 benches (extractions reused or run in the background) | [dict get $st jobs] | [dict get $st runs] | - | [format %.0f [dict get $st time]] |"
    }
    if {[dict exists $stats drives]} {
        set st [dict get $stats drives]
        puts $fh "| drive cells: layout, extraction, bench | - | [dict get $st runs] | - | [format %.0f [dict get $st time]] |"
    }
    puts $fh ""
    set run [dict get $stats run]
    if {[dict exists $opts -merged]} {
        puts $fh "This report merges [llength [dict get $opts -merged]] runs made side by side on the same machine (one per adder; saved results [join [lmap f [dict get $opts -merged] {string map [list $sim::root/ {}] [file normalize $f]}] {, }]); the figures below are those of the first."
        puts $fh ""
    }
    dict for {an st} $stats {
        if {[dict exists $st replayed]} {
            puts $fh "$an: the points were found by the run logged in `[string map [list $sim::root/ {}] [file normalize [dict get $st replayed]]]` and re-simulated for this report (identical pre-layout delays, checked to 0.05 ps)[expr {[dict exists $st replay_note] ? "; [dict get $st replay_note]" : ""}]."
            puts $fh ""
        }
    }
    puts $fh "Total: $sp::nruns ngspice runs, [format %.0f $total] s wall clock on [dict get $run cores] cores (load average [join [dict get $run load0] {/}] at the start, [join [dict get $run load1] {/}] at the end: other jobs shared the machine)."
    if {[dict get $opts -mode] eq "full"} {
        puts $fh ""
        puts $fh "Acceptance (the full sizing of one adder in under 30 minutes on 8 cores):"
        dict for {an st} $stats {
            if {$an in {kit drives run}} continue
            set m [expr {[dict get $st total_time] / 60.0}]
            if {[string match "short*" [dict get $st md]] || [string match "stopped after*" [dict get $st md]]} {
                puts $fh "- $an: no figure: this curve comes from a short (ci) run ([format %.1f $m] min, [dict get $st total_runs] ngspice runs), not a full sizing."
                continue
            }
            if {[dict exists $st replayed]} {
                puts $fh [format "- %s: %.1f min wall clock, %d ngspice runs, on %d cores shared with other jobs (the logged run) -- %s." $an $m [dict get $st total_runs] [dict get $run cores] \
                    [expr {$m < 30 ? "met" : "**not met** on this loaded machine"}]]
                continue
            }
            set line [format "- %s: %.1f min wall clock, %d ngspice runs, on %d cores shared with other jobs (load average %s at the start of the run) -- %s" \
                $an $m [dict get $st total_runs] [dict get $run cores] [lindex [dict get $run load0] 0] [expr {$m < 30 ? "met" : "**not met** on this loaded machine"}]]
            if {[dict exists $st cpu]} {
                append line [format "; its ngspice processes used %.0f CPU s, so with the 8 cores to itself at least %.1f min" [dict get $st cpu] [expr {[dict get $st cpu] / 8 / 60.0}]]
            }
            puts $fh "$line."
        }
    }
    puts $fh "Plot: `sizing.png`; data: `sizing_*.csv`."
}
