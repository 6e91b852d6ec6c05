# sizing/run.tcl -- optimal power-delay curves of our full adders (after
# Quintana et al., "Low-power logic styles for full-adder circuits"):
#   MS point (all widths at their minimum) -> constraint = previous delay x
#   (1 - step) -> minimise RMS power subject to delay <= constraint (MADS,
#   sizing/opt.tcl) -> record -> repeat until no sizing meets the constraint
#   (the last point is the MD point).  Pre-layout on the adder's CDL; post-layout:
#   every optimal point laid out by its generator, extracted with R and C,
#   simulated on the same bench.  Kit fa_1/fa_2/fa_4 measured on the same bench.
#
# Usage: tclsh sizing/run.tcl ?-adder fa28|facpl|all? ?-mode full|ci? ?options?
#   -adder A     fa28 (default), facpl, or all (every adder whose generators exist)
#   -mode M      full: to the MD point; ci: MS point + 2 constraint steps, small budget
#   -jobs N      ngspice processes per curve (default: full min(cores, 2n), ci 2)
#   -step S      constraint step (default 0.03 = 3 %)
#   -budget N    simulations per MADS run (default full 160, ci 24)
#   -seed N      random seed of the optimiser (default 1)
#   -poll P      MADS poll set (sizing/opt.tcl): fill (default) = minimal positive
#                spanning set (n+1 directions) plus opposite and further random
#                directions where they fill idle pool workers; 2n = +- every
#                direction of one basis
#   -post 0|1    post-layout curve (default 1)
#   -kit 0|1     kit reference points (default 1)
#   -out DIR     reports directory (default: full -> reports/, ci -> build/sizing/ci/reports)
#   -drives 0|1  also lay out and simulate the library drive cells picked by the
#                rules (adders.tcl) and the cells as committed (default full 1, ci 0)
#   -build DIR   work directory (default build/sizing), for runs side by side
#   -replay F    no optimisation: re-simulate the pre-layout points listed in F (one
#                line per point: <adder> <point> <constraint s or -> <w1> ... <wn>),
#                then lay them out and simulate them post-layout as a normal run
#   -report F    only rewrite the reports from a saved run (F = build/sizing/<mode>/results.tcl)
#   -check 0|1   check the loop and exit 1 on a failure (default ci 1, full 0):
#                every adder reaches MS + the requested steps, each step meets its
#                constraint with a shorter delay than the step before, every point
#                lays out, extracts and passes the bench post-layout, kit points measured
# Bench: checks/sim/compare.tcl conditions (sizing/bench.tcl).  Work files:
# build/sizing/.  Progress: one line per point and step.

set here [file dirname [file normalize [info script]]]
source [file join $here .. checks sim common.tcl]
foreach f {spice adders bench evaluator opt layout report} { source [file join $here $f.tcl] }
set T0 [clock milliseconds]

# ---- options -----------------------------------------------------------------------
set opts [dict create -adder fa28 -mode full -jobs "" -step 0.03 -budget "" -seed 1 -post 1 -kit 1 -out "" -drives "" -check "" -report "" -build "" -replay "" -poll fill]
if {[llength $argv] % 2} { sim::die "sizing: options come in pairs (usage: tclsh sizing/run.tcl -adder fa28|facpl|all -mode full|ci)" }
foreach {k v} $argv {
    if {![dict exists $opts $k]} { sim::die "sizing: unknown option $k (known: [dict keys $opts])" }
    dict set opts $k $v
}
set mode [dict get $opts -mode]
if {$mode ni {full ci}} { sim::die "sizing: -mode must be full or ci, not '$mode'" }
set step [dict get $opts -step]
if {![string is double -strict $step] || $step <= 0 || $step >= 0.5} { sim::die "sizing: -step must be in (0, 0.5), not '$step'" }
if {[dict get $opts -poll] ni {fill 2n}} { sim::die "sizing: -poll must be fill or 2n, not '[dict get $opts -poll]'" }
set opt::poll [dict get $opts -poll]
if {[dict get $opts -drives] eq ""} { dict set opts -drives [expr {$mode eq "full"}] }
if {[dict get $opts -check] eq ""} { dict set opts -check [expr {$mode eq "ci"}] }
foreach k {-seed -post -kit -drives -check} {
    if {![string is integer -strict [dict get $opts $k]]} { sim::die "sizing: $k needs an integer" }
}
foreach k {-jobs -budget} {
    set v [dict get $opts $k]
    if {$v ne "" && (![string is integer -strict $v] || $v < 1)} { sim::die "sizing: $k needs a positive integer" }
}
if {[dict get $opts -report] ne ""} {
    # rewrite the reports from a saved run (build/sizing/<mode>/results.tcl)
    # several saved runs (one per adder, run side by side) are merged: curves and adder
    # stats from each, kit from the first that has it, drives of every adder
    set M [dict create curves {} stats {} kit {} drives {} total 0 nruns 0]
    foreach f [dict get $opts -report] {
        if {![file readable $f]} { sim::die "sizing: -report: cannot read $f" }
        array unset R ; source $f
        dict set M curves [dict merge [dict get $M curves] $R(curves)]
        dict for {k v} $R(stats) {
            if {$k eq "run"} {
                if {![dict exists $M stats run]} { dict set M stats run $v }
                continue
            }
            if {$k eq "kit" && [dict exists $M stats kit]} continue
            if {$k eq "drives" && [dict exists $M stats drives]} {
                foreach x {runs time} { dict set M stats drives $x [expr {[dict get $M stats drives $x] + [dict get $v $x]}] }
                continue
            }
            dict set M stats $k $v
        }
        if {![llength [dict get $M kit]]} { dict set M kit $R(kit) }
        dict set M drives [concat [dict get $M drives] $R(drives)]
        dict set M total [expr {max([dict get $M total], $R(total))}]
        dict incr M nruns [dict get $R(stats) run nruns]
        if {![info exists O]} { set O $R(opts) } else { dict set O -adder all }
    }
    set R(curves) [dict get $M curves] ; set R(stats) [dict get $M stats] ; set R(kit) [dict get $M kit]
    if {[llength [dict get $opts -report]] > 1} { dict set O -merged [dict get $opts -report] }
    set R(drives) [dict get $M drives] ; set R(total) [dict get $M total] ; set R(opts) $O
    set sp::nruns [dict get $M nruns]
    set outdir [dict get $opts -out]
    if {$outdir eq ""} { set outdir [expr {[dict get $R(opts) -mode] eq "full" ? "$sim::root/reports" : "$sim::root/build/sizing/ci/reports"}] }
    file mkdir $outdir
    report::write [file normalize $outdir] $R(curves) $R(stats) $R(kit) $R(opts) $R(total) $R(drives)
    puts "sizing: reports rewritten in $outdir from [dict get $opts -report]"
    exit 0
}
set sel [dict get $opts -adder]
if {$sel eq "all"} {
    set adders {}
    foreach n [adders::names] {
        set d [dict get $adders::db $n]
        if {[file readable $sim::root/[dict get $d cdl]] && [file readable $sim::root/gen/[dict get $d gen].tcl]} {
            lappend adders $n
        } else {
            puts "sizing: skip $n: [dict get $d cdl] or gen/[dict get $d gen].tcl not present yet"
        }
    }
    if {![llength $adders]} { sim::die "sizing: no adder has its generators" }
} elseif {$sel in [adders::names]} {
    set adders [list $sel]
} else {
    sim::die "sizing: unknown adder '$sel' (fa28, facpl or all)"
}
set outdir [dict get $opts -out]
if {$outdir eq ""} { set outdir [expr {$mode eq "full" ? "$sim::root/reports" : "$sim::root/build/sizing/ci/reports"}] }
set outdir [file normalize $outdir]
set budget [dict get $opts -budget]
if {$budget eq ""} { set budget [expr {$mode eq "full" ? 160 : 24}] }
dict set opts -budget $budget
set restarts [expr {$mode eq "full" ? {best min} : {}}]
set maxsteps [expr {$mode eq "full" ? 40 : 2}]
set ncores 2
catch { set ncores [exec nproc] }
sim::need_tool ngspice ; sim::need_tool magic
if {[auto_execok gnuplot] eq ""} { sim::die "sizing: gnuplot not found (Debian gnuplot-nox; make setup installs it)" }
set build [file normalize [expr {[dict get $opts -build] ne "" ? [dict get $opts -build] : "$sim::root/build/sizing"}]]
file mkdir $build $outdir
bench::init
expr {srand([dict get $opts -seed])}
proc say {msg} { puts $msg ; flush stdout }
proc loadavg {} { set l "" ; catch { set fh [open /proc/loadavg r] ; set l [lrange [read $fh] 0 2] ; close $fh } ; return $l }
set load0 [loadavg]

# ---- background layout + extraction of every point ------------------------------------------
# Magic jobs at a time: the cores the ngspice pool leaves free, at least one.
set bgkeys {}
proc point_job {an a name w dir rcdir} {
    global bgkeys
    set key "$an $name"
    lay::bg $key [lay::point_cmd $a $name $w $dir $rcdir] {apply {{key rc} {}}}
    lappend bgkeys $key
    return $key
}

# ---- kit references: extraction starts at once (in the background) ----------------------------
set kitd [sim::pdk]/libs.ref/sky130_fd_sc_hd
set kitnet [dict create]
if {[dict get $opts -kit]} {
    set t_k [clock milliseconds]
    foreach c {fa_1 fa_2 fa_4} {
        set cell sky130_fd_sc_hd__$c
        # the same extraction (checks/extract_rc.tcl on the kit GDS) is reused while it is
        # newer than the kit GDS and the script: ours (build/sizing/kit) or compare.tcl's (build/sim/rc/ref)
        set how ""
        foreach net [list $build/kit/$c/$cell.rc.spice $sim::root/build/sim/rc/ref/$cell.rc.spice] {
            if {[file exists $net] && [file mtime $net] >= [file mtime $kitd/gds/sky130_fd_sc_hd.gds]
                && [file mtime $net] >= [file mtime $sim::root/checks/extract_rc.tcl]} {
                set how "extraction reused ([string map [list $sim::root/ {}] $net])"
                break
            }
        }
        if {$how eq ""} {
            set net $build/kit/$c/$cell.rc.spice
            set how "extracted"
            file mkdir $build/kit/$c
            lay::bg "kit $c" [lay::extract_cmd $cell $kitd/gds/sky130_fd_sc_hd.gds $build/kit/$c] {apply {{key rc} {}}}
            lappend bgkeys "kit $c"
        }
        dict set kitnet $c [list $net $how]
    }
}

# ---- -replay LOG: the points, end of curve and timing of an earlier run, from its log ------------
set replay [dict create]
if {[dict get $opts -replay] ne ""} {
    set lf [dict get $opts -replay]
    if {![file readable $lf]} { sim::die "sizing: -replay: cannot read $lf" }
    set fh [open $lf r]; set lt [read $fh]; close $fh
    foreach line [split $lt \n] {
        if {[regexp {^sizing (\S+) point (\d+): (?:MS|constraint \S+ ps) widths \{([^\}]*)\} \((\d+) sims, (\S+) s\)} $line -> an k w sims t]} {
            dict set replay $an log $lf
            set pl [expr {[dict exists $replay $an points] ? [dict get $replay $an points] : {}}]
            dict set replay $an points [lappend pl [list $k $sims $t $w ""]]
        } elseif {[regexp {^\s+D (\S+) ps \(SUM} $line -> d] && [dict exists $replay $an points]} {
            set pl [dict get $replay $an points]
            if {[lindex $pl end 4] eq ""} { lset pl end 4 $d ; dict set replay $an points $pl }
        } elseif {[regexp {^sizing (\S+) step \d+: infeasible -- (.*); MD point is point \d+$} $line -> an md]} {
            dict set replay $an md $md
        } elseif {[regexp {^sizing (\S+) pre-layout: \d+ points, (\d+) ngspice runs \((\d+) refused.*, (\S+) s$} $line -> an runs ref t]} {
            dict set replay $an pre_runs $runs ; dict set replay $an refused $ref ; dict set replay $an pre_time $t
        } elseif {[regexp {^sizing (\S+) done: (\S+) s \(pre-layout \S+ s, then waiting for layouts (\S+) s, post-layout benches (\S+) s\), (\d+) ngspice runs} $line -> an t w pt n]} {
            dict set replay $an total_time $t ; dict set replay $an wait_time $w ; dict set replay $an post_time $pt ; dict set replay $an total_runs $n
        } elseif {[regexp {^sizing (\S+): \d+ widths .*; mode (\S+), step .*, (\d+) ngspice process} $line -> an lm j]} {
            dict set replay $an jobs $j ; dict set replay $an mode $lm
        }
    }
    foreach an $adders {
        if {![dict exists $replay $an points]} { sim::die "sizing: -replay: no points of $an in $lf" }
        if {![dict exists $replay $an md]} {
            if {[dict exists $replay $an mode] && [dict get $replay $an mode] eq "ci"} {
                dict set replay $an md "short (ci) run: MS point and two constraint steps only; the full curve was not finished this session, MD not reached"
            } else {
                dict set replay $an md "the logged run did not reach its end (MD not proven)"
            }
        }
        say "sizing $an: replaying [llength [dict get $replay $an points]] points from $lf"
    }
}

# ---- pre-layout curve of each adder ----------------------------------------------------------
set curves [dict create]   ;# "adder pre|post" -> list of point dicts
set stats  [dict create]
set alist  [dict create]
set maxjobs 1
foreach an $adders {
    set a [adders::get $an]
    dict set alist $an $a
    set n [dict get $a n]
    set jobs [dict get $opts -jobs]
    if {$jobs eq ""} { set jobs [expr {$mode eq "full" ? min($ncores, 2 * $n) : 2}] }
    set maxjobs [expr {max($maxjobs, $jobs)}]
    lay::slots [expr {$ncores - $jobs}]
    say "sizing $an: $n widths [dict get $a vars], bounds lo {[dict get $a lo]} hi {[dict get $a hi]} ([dict get $a bounds_src]); mode $mode, step [expr {$step*100}] %, $jobs ngspice process(es), budget $budget sims/run"
    set work $build/$mode/$an
    file delete -force $work
    ev::setup $a $work/pre $jobs
    set t_a [clock milliseconds]
    set runs0 $sp::nruns ; set cpu0 $sp::cpu
    set pts {}
    proc addpoint {k dc w r t sims} {
        global a work pts an opts
        set name ${an}_sz[format %02d $k]
        set rcdir [expr {[dict get $opts -post] ? "$work/post/p$k" : ""}]
        set key [point_job $an $a $name $w $work/layout/p$k $rcdir]
        lappend pts [dict create point $k constraint $dc widths $w r $r area "" name $name job $key \
            layout "" layout_why "" time $t sims $sims]
        say [format "sizing %s point %d: %s widths {%s} (%s sims, %.0f s); layout + extraction started" $an $k \
            [expr {$dc eq "" ? "MS" : [format "constraint %.1f ps" [expr {$dc*1e12}]]}] $w $sims $t]
        say [format "    D %.1f ps (SUM %.1f, COUT %.1f, worst %s)  P_rms %.3f uW  E %.3f fJ/transition" \
            [expr {[dict get $r delay]*1e12}] [expr {[dict get $r dsum]*1e12}] [expr {[dict get $r dcout]*1e12}] \
            [dict get $r worst] [expr {[dict get $r prms]*1e6}] [expr {[dict get $r energy]*1e15}]]
    }
    set md_reason ""
    set infeasible 0
    if {[dict exists $replay $an]} {
        # replay: the points of an earlier run (its log), re-simulated; must give the logged delays
        set rp [dict get $replay $an]
        foreach q [dict get $rp points] {
            lassign $q k sims t w dlog
            set r [ev::eval1 $w]
            if {![dict get $r ok]} { sim::die "sizing $an replay point $k {$w}: [dict get $r why]" }
            if {abs([dict get $r delay]*1e12 - $dlog) > 0.051} {
                sim::die [format "sizing %s replay point %d {%s}: delay %.2f ps, the log says %.1f ps" $an $k $w [expr {[dict get $r delay]*1e12}] $dlog]
            }
            set dc [expr {$k == 0 ? "" : [dict get [lindex $pts end] r delay] * (1 - $step)}]
            addpoint $k $dc $w $r $t $sims
        }
        set md_reason [dict get $rp md]
    } else {
    # MS point
    set w [dict get $a lo]
    set r [ev::eval1 $w]
    if {![dict get $r ok]} { sim::die "sizing $an: MS point {$w} unusable: [dict get $r why] (decks in $work/pre)" }
    addpoint 0 "" $w $r [expr {([clock milliseconds] - $t_a)/1000.0}] 1
    for {set s 1} {$s <= $maxsteps} {incr s} {
        set prev [lindex $pts end]
        set dc [expr {[dict get $prev r delay] * (1 - $step)}]
        say [format "sizing %s step %d: constraint %.1f ps (previous %.1f ps - %g %%)" $an $s [expr {$dc*1e12}] \
            [expr {[dict get $prev r delay]*1e12}] [expr {$step*100}]]
        set t1 [clock milliseconds] ; set e1 $ev::nevals
        lassign [opt::solve $a [dict get $prev widths] [dict get $prev r] $dc $budget $restarts say] w r
        set t [expr {([clock milliseconds] - $t1)/1000.0}]
        if {[opt::viol $r $dc] > 0} {
            set infeasible $s
            set md_reason [format "no sizing met %.1f ps (best found: %s) after %d sims, %.0f s%s" [expr {$dc*1e12}] [opt::fmt $r $dc] [expr {$ev::nevals - $e1}] $t \
                [expr {$mode eq "ci" ? " (ci budget, no restarts: not a proven MD)" : ""}]]
            say "sizing $an step $s: infeasible -- $md_reason; MD point is point [dict get $prev point]"
            break
        }
        addpoint $s $dc $w $r $t [expr {$ev::nevals - $e1}]
    }
    }
    if {$md_reason eq ""} { set md_reason "stopped after $maxsteps steps (mode $mode); MD not reached" }
    ev::shutdown
    set t_pre [expr {([clock milliseconds] - $t_a)/1000.0}]
    dict set curves "$an pre" $pts
    dict set stats $an [dict create pre_time $t_pre pre_runs [expr {$sp::nruns - $runs0}] pre_sims $ev::nevals \
        refused $ev::nrefused md $md_reason infeasible $infeasible jobs $jobs templates [dict size $ev::templates] a $a t_start $t_a]
    say [format "sizing %s pre-layout: %d points, %d ngspice runs (%d refused by the generator, not simulated), %.0f s" \
        $an [llength $pts] [expr {$sp::nruns - $runs0}] $ev::nrefused $t_pre]

    # ---- this adder's layouts (started in the background) and its post-layout curve ----------
    set t_b [clock milliseconds]
    lay::slots $ncores
    set keys {} ; foreach p $pts { lappend keys [dict get $p job] }
    lay::wait $keys
    set t_w [clock milliseconds]
    set items {} ; set lsecs 0.0 ; set qpts {}
    foreach p $pts {
        set k [dict get $p point]
        set lsecs [expr {$lsecs + [lay::secs [dict get $p job]]}]
        lassign [lay::build_result [dict get $p name] [dict get $p widths] $work/layout/p$k] ok mag
        if {$ok} {
            dict set p layout $mag ; dict set p area [lay::mag_area $mag]
            if {[dict get $opts -post]} {
                lassign [lay::extract_result sky130_tallrow__[dict get $p name] $work/post/p$k] eok net
                if {$eok} {
                    lappend items [list $k $net sky130_tallrow__[dict get $p name] $work/post/p$k/bench]
                } else {
                    dict set p layout_why $net
                }
            }
        } else {
            dict set p layout_why $mag
            say "sizing $an point $k: FAIL $mag"
        }
        lappend qpts $p
    }
    set pts $qpts
    dict set curves "$an pre" $pts
    dict set stats $an layout_secs $lsecs
    if {[dict get $opts -post]} {
        set runs1 $sp::nruns
        set res [lay::sim_many $items $jobs $work/postpool]
        set ppts {}
        foreach p $pts {
            set k [dict get $p point]
            set pp $p ; dict set pp r {} ; dict set pp status ""
            if {[dict get $p layout_why] ne ""} {
                dict set pp status [dict get $p layout_why]
                say "sizing $an post point $k: FAIL [dict get $p layout_why]"
            } else {
                set r [dict get $res $k]
                if {![dict get $r ok]} {
                    dict set pp status "post-layout bench: [dict get $r why]"
                    say "sizing $an post point $k: FAIL [dict get $pp status]"
                } else {
                    dict set pp r $r
                    say [format "sizing %s post point %d: D %.1f ps (pre %.1f)  P_rms %.3f uW (pre %.3f)  E %.3f fJ  area %.2f um2" $an $k \
                        [expr {[dict get $r delay]*1e12}] [expr {[dict get $p r delay]*1e12}] \
                        [expr {[dict get $r prms]*1e6}] [expr {[dict get $p r prms]*1e6}] [expr {[dict get $r energy]*1e15}] [dict get $p area]]
                }
            }
            lappend ppts $pp
        }
        dict set curves "$an post" $ppts
        dict set stats $an post_runs [expr {$sp::nruns - $runs1}]
    }
    set t_end [clock milliseconds]
    dict set stats $an wait_time [expr {($t_w - $t_b)/1000.0}]
    dict set stats $an post_time [expr {($t_end - $t_w)/1000.0}]
    dict set stats $an total_time [expr {($t_end - $t_a)/1000.0}]
    dict set stats $an total_runs [expr {$sp::nruns - $runs0}]
    dict set stats $an cpu [expr {$sp::cpu - $cpu0}]
    if {[dict exists $replay $an]} {
        # the run's own figures are those of the logged run; this run only re-simulated its points
        set rs [dict get $stats $an]
        foreach k {pre_time pre_runs refused total_time total_runs wait_time post_time jobs} {
            if {[dict exists $replay $an $k]} { dict set stats $an $k [dict get $replay $an $k] }
        }
        if {![dict exists $replay $an total_time]} {
            # the logged run ended before its post-layout stage: pre-layout from the log, the rest from this run
            dict set stats $an total_time [expr {[dict get $stats $an pre_time] + [dict get $rs wait_time] + [dict get $rs post_time]}]
            dict set stats $an total_runs [expr {[dict get $stats $an pre_runs] + [dict get $rs post_runs]}]
            dict set stats $an replay_note "pre-layout time and runs from the log; layout wait and post-layout benches from the replay"
        }
        dict unset stats $an cpu
        dict set stats $an replayed [dict get $replay $an log]
    }
    say [format "sizing %s done: %.0f s (pre-layout %.0f s, then waiting for layouts %.0f s, post-layout benches %.0f s), %d ngspice runs" \
        $an [dict get $stats $an total_time] $t_pre [dict get $stats $an wait_time] [dict get $stats $an post_time] [dict get $stats $an total_runs]]
    if {[dict exists $stats $an cpu]} { say [format "sizing %s: the ngspice processes used %.0f CPU s (%.1f min on %d cores at best with the machine to itself, Magic not counted)"         $an [dict get $stats $an cpu] [expr {[dict get $stats $an cpu] / $ncores / 60.0}] $ncores] }
}

# ---- kit references on the same bench ---------------------------------------------------------
set kit {}
if {[dict get $opts -kit]} {
    lay::wait $bgkeys
    set items {}
    dict for {c v} $kitnet {
        lassign $v net how
        if {![file exists $net]} { sim::die "sizing: kit sky130_fd_sc_hd__$c: extraction failed (log [file dirname $net]/sky130_fd_sc_hd__$c.extract.log)" }
        lappend items [list $c $net sky130_fd_sc_hd__$c $build/kit/$c/bench]
    }
    set runs0 $sp::nruns ; set t_k [clock milliseconds]
    set res [lay::sim_many $items $maxjobs $build/$mode/kitpool]
    foreach c {fa_1 fa_2 fa_4} {
        set cell sky130_fd_sc_hd__$c
        set r [dict get $res $c]
        if {![dict get $r ok]} { sim::die "sizing: kit $cell on the bench: [dict get $r why]" }
        set area [lay::lef_area $kitd/lef/sky130_fd_sc_hd.lef $cell]
        lappend kit [dict create cell $c r $r area $area]
        say [format "sizing kit %s (%s): D %.1f ps (SUM %.1f, COUT %.1f)  P_rms %.3f uW  E %.3f fJ  area %.2f um2" $c \
            [lindex [dict get $kitnet $c] 1] [expr {[dict get $r delay]*1e12}] [expr {[dict get $r dsum]*1e12}] [expr {[dict get $r dcout]*1e12}] \
            [expr {[dict get $r prms]*1e6}] [expr {[dict get $r energy]*1e15}] $area]
    }
    dict set stats kit [dict create time [expr {([clock milliseconds] - $t_k)/1000.0}] runs [expr {$sp::nruns - $runs0}] jobs [expr {min($maxjobs, 3)}]]
}

# ---- drive cells ------------------------------------------------------------------------------
# For each drive: the sizes its rule picks from this run's post-layout curve, and
# the sizes the library cell is built with (cells/<cell>/layout.tcl).  With
# -drives 1 both are laid out, extracted and simulated on the same bench.
set drives {}
foreach an $adders {
    if {![dict exists $curves "$an post"]} continue
    set a [dict get $alist $an]
    foreach {cell rule} [dict get $a drives] {
        lassign [adders::drive_sizes $a $rule [dict get $curves "$an post"]] dw from
        set lib [adders::cell_sizes $a $cell]
        set same ""
        if {$dw ne "" && $lib ne "" && [llength $dw] == [llength $lib]} {
            set same 1
            foreach x $dw y $lib { if {abs($x - $y) > 1e-6} { set same 0 } }
        }
        lappend drives [dict create adder $an cell $cell rule $rule widths $dw from $from lib $lib same $same r {} area "" status ""]
    }
}
if {[dict get $opts -drives] && [llength $drives]} {
    set t_d [clock milliseconds] ; set runs0 $sp::nruns
    set keys {} ; set ditems {}
    set dd {}
    foreach d $drives {
        set a [dict get $alist [dict get $d adder]]
        # the cell as committed if it exists, else the rule's sizes
        set w [expr {[dict get $d lib] ne "" ? [dict get $d lib] : [dict get $d widths]}]
        if {$w eq ""} { dict set d status "no sizes" ; lappend dd $d ; continue }
        dict set d built $w
        set name [dict get $d cell]
        set dir $build/$mode/drives/$name
        file delete -force $dir
        lappend keys [point_job drive $a $name $w $dir/layout $dir/rc]
        lappend dd $d
    }
    set drives $dd
    lay::wait $keys
    foreach d $drives {
        if {[dict get $d status] ne ""} continue
        set name [dict get $d cell] ; set dir $build/$mode/drives/$name
        lassign [lay::build_result $name [dict get $d built] $dir/layout] ok mag
        if {!$ok} { say "sizing drive $name: FAIL $mag" ; continue }
        lassign [lay::extract_result sky130_tallrow__$name $dir/rc] ok net
        if {!$ok} { say "sizing drive $name: FAIL $net" ; continue }
        lappend ditems [list $name $net sky130_tallrow__$name $dir/bench]
    }
    set dres [lay::sim_many $ditems $maxjobs $build/$mode/drivepool]
    set dd {}
    foreach d $drives {
        set name [dict get $d cell]
        if {[dict exists $dres $name]} {
            set r [dict get $dres $name]
            dict set d area [lay::mag_area $build/$mode/drives/$name/layout/sky130_tallrow__$name.mag]
            if {[dict get $r ok]} {
                dict set d r $r
                say [format "sizing drive %s {%s}: D %.1f ps  P_rms %.3f uW  E %.3f fJ  area %.2f um2" $name [dict get $d built] \
                    [expr {[dict get $r delay]*1e12}] [expr {[dict get $r prms]*1e6}] [expr {[dict get $r energy]*1e15}] [dict get $d area]]
            } else {
                dict set d status "bench: [dict get $r why]"
                say "sizing drive $name: FAIL bench: [dict get $r why]"
            }
        }
        lappend dd $d
    }
    set drives $dd
    dict set stats drives [dict create time [expr {([clock milliseconds] - $t_d)/1000.0}] runs [expr {$sp::nruns - $runs0}]]
}

# ---- checks (ci) --------------------------------------------------------------------------------
set nbad 0
if {[dict get $opts -check]} {
    foreach an $adders {
        set bad {}
        set pre [dict get $curves "$an pre"]
        if {[llength $pre] != $maxsteps + 1} {
            lappend bad "[expr {[llength $pre] - 1}] of $maxsteps constraint steps met ([dict get $stats $an md])"
        }
        set prevd ""
        foreach p $pre {
            set d [dict get $p r delay] ; set dc [dict get $p constraint]
            if {$dc ne "" && $d > $dc} { lappend bad [format "point %d: delay %.2f ps above its constraint %.2f ps" [dict get $p point] [expr {$d*1e12}] [expr {$dc*1e12}]] }
            if {$prevd ne "" && $d >= $prevd} { lappend bad [format "point %d: delay %.2f ps not below the previous %.2f ps" [dict get $p point] [expr {$d*1e12}] [expr {$prevd*1e12}]] }
            set prevd $d
        }
        if {[dict get $opts -post]} {
            foreach p [dict get $curves "$an post"] {
                if {[dict get $p r] eq ""} { lappend bad "post point [dict get $p point]: [dict get $p status]" }
            }
        }
        set ds {}
        foreach p $pre { lappend ds [format %.1f [expr {[dict get $p r delay]*1e12}]] }
        if {[llength $bad]} {
            incr nbad
            say "FAIL sizing $an: [join $bad {; }]"
        } else {
            say "PASS sizing $an: MS + $maxsteps steps, pre-layout delays [join $ds { > }] ps, each within its constraint[expr {[dict get $opts -post] ? "; [llength $pre] points laid out, extracted and passing the bench post-layout" : ""}]"
        }
    }
    if {[dict get $opts -kit]} {
        if {[llength $kit] == 3} { say "PASS sizing kit: fa_1/fa_2/fa_4 measured on the bench" } else { incr nbad ; say "FAIL sizing kit: [llength $kit] of 3 kit cells measured" }
    }
    if {$sel eq "all"} {
        foreach n [adders::names] { if {$n ni $adders} { say "NOTE sizing $n: not checked (its generators are not in the tree)" } }
    }
}

# ---- outputs ----------------------------------------------------------------------------------
set total [expr {([clock milliseconds] - $T0)/1000.0}]
dict set stats run [dict create load0 $load0 load1 [loadavg] cores $ncores total $total nruns $sp::nruns cpu $sp::cpu]
# everything the report needs, so it can be rewritten without simulating again (-report FILE)
set fh [open $build/$mode/results.tcl w]
puts $fh [list array set R [list curves $curves stats $stats kit $kit opts $opts total $total drives $drives]]
close $fh
report::write $outdir $curves $stats $kit $opts $total $drives
say [format "sizing done: %d ngspice runs, %.0f s; reports in %s" $sp::nruns $total $outdir]
exit [expr {$nbad > 0}]
