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
#   -step S      constraint step (default 0.06 = 6 %)
#   -budget N    simulations per MADS run (default full 160, ci 24)
#   -seed N      random seed of the optimiser (default 1)
#   -post 0|1    post-layout curve (default 1)
#   -kit 0|1     kit reference points (default 1)
#   -out DIR     reports directory (default: full -> reports/, ci -> build/sizing/ci/reports)
# Bench: checks/sim/compare.tcl conditions (sizing/bench.tcl).  Work files:
# build/sizing/.  Progress: one line per point and step.

set here [file dirname [file normalize [info script]]]
source [file join $here .. checks sim common.tcl]
foreach f {spice adders bench evaluator opt layout report} { source [file join $here $f.tcl] }
set T0 [clock milliseconds]

# ---- options -----------------------------------------------------------------------
set opts [dict create -adder fa28 -mode full -jobs "" -step 0.06 -budget "" -seed 1 -post 1 -kit 1 -out ""]
if {[llength $argv] % 2} { sim::die "sizing: options come in pairs (usage: tclsh sizing/run.tcl -adder fa28|facpl|all -mode full|ci)" }
foreach {k v} $argv {
    if {![dict exists $opts $k]} { sim::die "sizing: unknown option $k (known: [dict keys $opts])" }
    dict set opts $k $v
}
set mode [dict get $opts -mode]
if {$mode ni {full ci}} { sim::die "sizing: -mode must be full or ci, not '$mode'" }
set step [dict get $opts -step]
if {![string is double -strict $step] || $step <= 0 || $step >= 0.5} { sim::die "sizing: -step must be in (0, 0.5), not '$step'" }
foreach k {-seed -post -kit} {
    if {![string is integer -strict [dict get $opts $k]]} { sim::die "sizing: $k needs an integer" }
}
foreach k {-jobs -budget} {
    set v [dict get $opts $k]
    if {$v ne "" && (![string is integer -strict $v] || $v < 1)} { sim::die "sizing: $k needs a positive integer" }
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
set build $sim::root/build/sizing
file mkdir $build $outdir
bench::init
expr {srand([dict get $opts -seed])}
proc say {msg} { puts $msg ; flush stdout }

# ---- one adder: pre-layout curve (+ layout of each point) ---------------------------------
set curves [dict create]   ;# "adder pre|post" -> list of point dicts
set stats  [dict create]
foreach an $adders {
    set a [adders::get $an]
    set n [dict get $a n]
    set jobs [dict get $opts -jobs]
    if {$jobs eq ""} { set jobs [expr {$mode eq "full" ? min($ncores, 2 * $n) : 2}] }
    say "sizing $an: $n widths [dict get $a vars], bounds lo {[dict get $a lo]} hi {[dict get $a hi]} ([dict get $a bounds_src]); mode $mode, step [expr {$step*100}] %, $jobs ngspice process(es), budget $budget sims/run"
    set work $build/$mode/$an
    file delete -force $work
    ev::setup $a $work/pre $jobs
    set t_a [clock milliseconds]
    set runs0 $sp::nruns
    set pts {}
    # MS point
    set w [dict get $a lo]
    set r [ev::eval1 $w]
    if {![dict get $r ok]} { sim::die "sizing $an: MS point {$w} unusable: [dict get $r why] (decks in $work/pre)" }
    set k 0
    proc addpoint {k dc w r t sims} {
        global a work pts an
        set name ${an}_sz[format %02d $k]
        lassign [lay::build $a $name $w $work/layout/p$k] ok mag
        set area [expr {$ok ? [lay::mag_area $mag] : ""}]
        set p [dict create point $k constraint $dc widths $w r $r area $area name $name \
               layout [expr {$ok ? $mag : ""}] layout_why [expr {$ok ? "" : $mag}] time $t sims $sims]
        lappend pts $p
        say [format "sizing %s point %d: %s widths {%s} area %s (%s sims, %.0f s)%s" $an $k \
            [expr {$dc eq "" ? "MS" : [format "constraint %.1f ps" [expr {$dc*1e12}]]}] $w \
            [expr {$area eq "" ? "-" : [format "%.2f um2" $area]}] $sims $t \
            [expr {$ok ? "" : " -- $mag"}]]
        say [format "    D %.1f ps (SUM %.1f, COUT %.1f, worst %s)  P_rms %.3f uW  E %.3f fJ/transition" \
            [expr {[dict get $r delay]*1e12}] [expr {[dict get $r dsum]*1e12}] [expr {[dict get $r dcout]*1e12}] \
            [dict get $r worst] [expr {[dict get $r prms]*1e6}] [expr {[dict get $r energy]*1e15}]]
    }
    addpoint 0 "" $w $r [expr {([clock milliseconds] - $t_a)/1000.0}] 1
    set md_reason ""
    for {set s 1} {$s <= $maxsteps} {incr s} {
        set prev [lindex $pts end]
        set dc [expr {[dict get $prev r delay] * (1 - $step)}]
        say [format "sizing %s step %d: constraint %.1f ps (previous %.1f ps - %g %%)" $an $s [expr {$dc*1e12}] \
            [expr {[dict get $prev r delay]*1e12}] [expr {$step*100}]]
        set t1 [clock milliseconds] ; set e1 $ev::nevals
        lassign [opt::solve $a [dict get $prev widths] [dict get $prev r] $dc $budget $restarts say] w r
        set t [expr {([clock milliseconds] - $t1)/1000.0}]
        if {[opt::viol $r $dc] > 0} {
            set md_reason [format "no sizing met %.1f ps (best found: %s) after %d sims, %.0f s%s" [expr {$dc*1e12}] [opt::fmt $r $dc] [expr {$ev::nevals - $e1}] $t \
                [expr {$mode eq "ci" ? " (ci budget, no restarts: not a proven MD)" : ""}]]
            say "sizing $an step $s: infeasible -- $md_reason; MD point is point [dict get $prev point]"
            break
        }
        addpoint $s $dc $w $r $t [expr {$ev::nevals - $e1}]
    }
    if {$md_reason eq ""} { set md_reason "stopped after $maxsteps steps (mode $mode); MD not reached" }
    ev::shutdown
    set t_pre [expr {([clock milliseconds] - $t_a)/1000.0}]
    dict set curves "$an pre" $pts
    dict set stats $an [dict create pre_time $t_pre pre_runs [expr {$sp::nruns - $runs0}] pre_sims $ev::nevals \
        refused $ev::nrefused md $md_reason jobs $jobs templates [dict size $ev::templates] a $a]
    say [format "sizing %s pre-layout: %d points, %d ngspice runs (%d refused by the generator, not simulated), %.0f s" \
        $an [llength $pts] [expr {$sp::nruns - $runs0}] $ev::nrefused $t_pre]

    # ---- post-layout ------------------------------------------------------------------------
    if {[dict get $opts -post]} {
        set t_b [clock milliseconds] ; set runs0 $sp::nruns
        set id ${an}_post
        sp::start $id $work/post "" $work/post/ngspice.stderr.log
        set ppts {}
        foreach p $pts {
            set k [dict get $p point]
            set pp $p ; dict set pp r {} ; dict set pp status ""
            if {[dict get $p layout] eq ""} {
                dict set pp status [dict get $p layout_why]
                say "sizing $an post point $k: FAIL [dict get $p layout_why]"
                lappend ppts $pp ; continue
            }
            set cell sky130_tallrow__[dict get $p name]
            lassign [lay::extract $cell [dict get $p layout] $work/post/p$k] ok net
            if {!$ok} {
                dict set pp status $net
                say "sizing $an post point $k: FAIL $net"
                lappend ppts $pp ; continue
            }
            set r [lay::sim_netlist $id $net $cell $work/post/p$k/bench]
            if {![dict get $r ok]} {
                dict set pp status "post-layout bench: [dict get $r why] (deck $work/post/p$k/bench/bench.spice)"
                say "sizing $an post point $k: FAIL [dict get $pp status]"
                lappend ppts $pp ; continue
            }
            dict set pp r $r
            say [format "sizing %s post point %d: D %.1f ps (pre %.1f)  P_rms %.3f uW (pre %.3f)  E %.3f fJ  area %.2f um2" $an $k \
                [expr {[dict get $r delay]*1e12}] [expr {[dict get $p r delay]*1e12}] \
                [expr {[dict get $r prms]*1e6}] [expr {[dict get $p r prms]*1e6}] [expr {[dict get $r energy]*1e15}] [dict get $p area]]
            lappend ppts $pp
        }
        sp::stop $id
        dict set curves "$an post" $ppts
        dict set stats $an post_time [expr {([clock milliseconds] - $t_b)/1000.0}]
        dict set stats $an post_runs [expr {$sp::nruns - $runs0}]
    }
}

# ---- kit references -------------------------------------------------------------------------
set kit {}
if {[dict get $opts -kit]} {
    set t_k [clock milliseconds] ; set runs0 $sp::nruns
    set kitd [sim::pdk]/libs.ref/sky130_fd_sc_hd
    sp::start kit $build/kit "" $build/kit/ngspice.stderr.log
    foreach c {fa_1 fa_2 fa_4} {
        set cell sky130_fd_sc_hd__$c
        # the kit extraction is reused while it is newer than the kit GDS and extract_rc.tcl
        set net $build/kit/$c/$cell.rc.spice
        if {[file exists $net] && [file mtime $net] >= [file mtime $kitd/gds/sky130_fd_sc_hd.gds]
            && [file mtime $net] >= [file mtime $sim::root/checks/extract_rc.tcl]} {
            set how "extraction reused"
        } else {
            lassign [lay::extract $cell $kitd/gds/sky130_fd_sc_hd.gds $build/kit/$c] ok net
            if {!$ok} { sim::die "sizing: kit $cell: $net" }
            set how "extracted"
        }
        set r [lay::sim_netlist kit $net $cell $build/kit/$c/bench]
        if {![dict get $r ok]} { sim::die "sizing: kit $cell on the bench: [dict get $r why] (deck $build/kit/$c/bench/bench.spice)" }
        set area [lay::lef_area $kitd/lef/sky130_fd_sc_hd.lef $cell]
        lappend kit [dict create cell $c r $r area $area]
        say [format "sizing kit %s (%s): D %.1f ps (SUM %.1f, COUT %.1f)  P_rms %.3f uW  E %.3f fJ  area %.2f um2" $c \
            $how [expr {[dict get $r delay]*1e12}] [expr {[dict get $r dsum]*1e12}] [expr {[dict get $r dcout]*1e12}] \
            [expr {[dict get $r prms]*1e6}] [expr {[dict get $r energy]*1e15}] $area]
    }
    sp::stop kit
    dict set stats kit [dict create time [expr {([clock milliseconds] - $t_k)/1000.0}] runs [expr {$sp::nruns - $runs0}]]
}

# ---- outputs ----------------------------------------------------------------------------------
set total [expr {([clock milliseconds] - $T0)/1000.0}]
report::write $outdir $curves $stats $kit $opts $total
say [format "sizing done: %d ngspice runs, %.0f s; reports in %s" $sp::nruns $total $outdir]
