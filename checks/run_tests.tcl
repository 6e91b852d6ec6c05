# checks/run_tests.tcl -- the sign-off harness: every check on every cell.
#
#   tclsh checks/run_tests.tcl ?-only REGEXP? ?-jobs N?     (make test calls this)
#
# Runs each step as a shell command, prints one line per cell and check:
#   PASS <check> <cell> (<seconds>s) <detail>
#   FAIL <check> <cell> (<seconds>s) <detail>   followed by the tail of its log
# and closes with "N passed, N failed".  A damage test passes only when its
# check FAILS (exit 1, not a tool or input error) on the damaged copy.  Logs: build/logs/<check>.<cell>.log
# Exit status: 0 when nothing failed, 1 otherwise (2 on a bad option).
#
# Steps run side by side in a pool of N job slots: -jobs N, else env TEST_JOBS, else the
# number of CPUs this process may use (nproc, so `taskset -c 0,1` gives 2).  The lines
# still come out in the order the steps are written below (a line waits for the steps
# before it), so the output is the same for any N; N=1 is the old serial run.
# Each step names the steps it needs with -after {PATTERN ...} (glob patterns on
# "<check> <cell>" of steps written before it); a step written WITHOUT -after waits for
# every step before it (safe default for a new step: it sees everything built before it).
# -weight W: job slots the step occupies (a step that runs W processes itself);
# -prio P: among ready steps the highest P starts first (long chains: compare, sizing).
# A step whose prerequisite failed still runs (as in a serial run) and reports its own result.

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set only {}
if {[set i [lsearch $argv -only]] >= 0} { set only [lindex $argv [expr {$i+1}]] }
set jobs {}
if {[set i [lsearch $argv -jobs]] >= 0} {
    set jobs [lindex $argv [expr {$i+1}]]
} elseif {[info exists ::env(TEST_JOBS)] && $::env(TEST_JOBS) ne ""} {
    set jobs $::env(TEST_JOBS)
} elseif {[catch {exec nproc} jobs]} {
    set jobs 1
}
if {![string is integer -strict $jobs] || $jobs < 1} {
    puts stderr "run_tests: jobs must be a positive integer (-jobs N or TEST_JOBS), not '$jobs'"
    exit 2
}

source [file join $root tech cells.tcl]   ;# ::tr::cells, ::tr::cell_class
set build [file join $root build]
file mkdir [file join $build logs]
set magic "magic -dnull -noconsole -rcfile $::env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc"

set npass 0; set nfail 0; set failed {}

proc now {} { return [clock milliseconds] }

# ---- step registry -----------------------------------------------------------------------
# step ?-after PATTERNS? ?-weight W? ?-prio P? check cell command ?expect? ?show?
#   expect: pass (exit 0) | fail (exit 1: a damage test)
#   show:   regexp; matching lines of the step's output are printed under its PASS line
set ::S(n) 0          ;# steps registered (after -only)
set ::allnames {}     ;# "check cell" of every step written so far, -only or not
proc step {args} {
    global only S allnames
    set after "" ; set hasafter 0 ; set weight 1 ; set prio 0
    while {[string match -* [lindex $args 0]]} {
        set args [lassign $args opt val]
        switch -- $opt {
            -after  { set after $val ; set hasafter 1 }
            -weight { set weight $val }
            -prio   { set prio $val }
            default { error "step: unknown option $opt" }
        }
    }
    lassign $args check cell cmd expect show
    if {$expect eq ""} { set expect pass }
    if {$expect ni {pass fail}} { error "step $check $cell: expect must be pass or fail, not '$expect'" }
    if {![string is integer -strict $weight] || $weight < 1} { error "step $check $cell: bad -weight '$weight'" }
    if {![string is integer -strict $prio]} { error "step $check $cell: bad -prio '$prio'" }
    set name "$check $cell"
    # a pattern that matches no step written before this one is a typo, not a missing dependency
    foreach pat $after {
        if {[lsearch -glob $allnames $pat] < 0} { error "step $name: -after '$pat' matches no step written before it" }
    }
    lappend allnames $name
    if {$only ne "" && ![regexp -- $only $name]} return
    set deps {}
    for {set j 1} {$j <= $S(n)} {incr j} {
        if {!$hasafter} { lappend deps $j; continue }
        foreach pat $after { if {[string match $pat $S($j,name)]} { lappend deps $j; break } }
    }
    set id [incr S(n)]
    array set S [list $id,name $name $id,check $check $id,cell $cell $id,cmd $cmd $id,expect $expect \
        $id,show $show $id,deps $deps $id,weight $weight $id,prio $prio $id,state wait]
}

# ---- the pool ----------------------------------------------------------------------------
proc launch {id} {
    global S build
    set log [file join $build logs $S($id,check).$S($id,cell).log]
    set S($id,log) $log
    set S($id,t0) [now]
    set S($id,state) run
    # bash does the redirection: the pipe only tells us when the step has ended (EOF)
    set fh [open |[list bash -c "{ $S($id,cmd)\n} >'$log' 2>&1 </dev/null"] r]
    fconfigure $fh -blocking 0
    fileevent $fh readable [list reap $id $fh]
}

proc reap {id fh} {
    global S
    read $fh
    if {![eof $fh]} return
    fconfigure $fh -blocking 1
    set rc [catch {close $fh} err opts]
    set code [expr {$rc ? 2 : 0}]
    if {$rc && [lindex [dict get $opts -errorcode] 0] eq "CHILDSTATUS"} { set code [lindex [dict get $opts -errorcode] 2] }
    set S($id,code) $code
    set S($id,dt) [format %.1f [expr {([now] - $S($id,t0))/1000.0}]]
    set S($id,state) done
    incr S(free) $S($id,wt)
    incr S(running) -1
    report_ready
    schedule
    if {$S(running) == 0} { set ::S(alldone) 1 }
}

# start ready steps, highest -prio first, then in written order; when the best ready
# step needs more slots than are free, nothing else starts (no starving a wide step)
proc schedule {} {
    global S
    while {$S(free) > 0} {
        set best "" ; set bp ""
        for {set j 1} {$j <= $S(n)} {incr j} {
            if {$S($j,state) ne "wait"} continue
            set ready 1
            foreach d $S($j,deps) { if {$S($d,state) ne "done"} { set ready 0; break } }
            if {!$ready} continue
            if {$best eq "" || $S($j,prio) > $bp} { set best $j ; set bp $S($j,prio) }
        }
        if {$best eq ""} return
        set S($best,wt) [expr {min($S($best,weight), $S(jobs))}]
        if {$S($best,wt) > $S(free)} return
        incr S(free) -$S($best,wt)
        incr S(running)
        launch $best
    }
}

# print finished steps in written order
proc report_ready {} {
    global S
    while {$S(next) <= $S(n) && $S($S(next),state) eq "done"} {
        report $S(next)
        incr S(next)
    }
}

proc report {id} {
    global npass nfail failed S
    set check $S($id,check) ; set cell $S($id,cell) ; set expect $S($id,expect) ; set show $S($id,show)
    set code $S($id,code) ; set dt $S($id,dt) ; set log $S($id,log)
    # detail: the last PASS/FAIL/OK line the command printed, if any
    set out ""
    if {![catch {open $log} f]} { set out [read $f]; close $f }
    set detail ""
    foreach line [split $out \n] {
        if {[regexp {^\s*(PASS|FAIL|OK|RESULT)\M} $line]} { set detail [string trim $line] }
    }
    # a damage test passes only when the check ran and failed (exit 1), not on bad input (exit 2)
    set ok [expr {$expect eq "pass" ? $code == 0 : $code == 1}]
    if {$expect eq "fail"} {
        set detail [expr {$ok ? "damage caught: $detail" : "DAMAGE NOT CAUGHT: $detail"}]
    }
    if {$ok} {
        incr npass
        puts "PASS $check $cell (${dt}s) $detail"
        # figures a check prints (lines matching the show pattern) go to the summary too
        if {$show ne ""} { foreach line [split $out \n] { if {[regexp -- $show $line]} { puts "    $line" } } }
    } else {
        incr nfail
        lappend failed "$check $cell"
        puts "FAIL $check $cell (${dt}s) $detail  -- log: $log"
        foreach line [lrange [split [string trimright $out] \n] end-11 end] { puts "    | $line" }
    }
    flush stdout
}

proc run_all {jobs} {
    global S
    array set S [list jobs $jobs free $jobs running 0 next 1 alldone 0]
    if {$S(n) == 0} return
    schedule
    if {$S(running) > 0} { vwait ::S(alldone) }
    report_ready
}

set cells $::tr::cells
set M $magic

# ---- build ---------------------------------------------------------------------------
foreach c $cells {
    step -after {} layout $c "CELL=$c BUILD=$build $M tech/build_cell.tcl </dev/null && test -s $build/cells/$c/sky130_tallrow__$c.gds"
}
step -after {{layout *}} arrays all "BUILD=$build CELLS='$cells' $M checks/arrays.tcl </dev/null"

# ---- DRC: each cell between two taps, then the abutment array -----------------------------
foreach c [concat $cells abut_all] {
    set t [expr {$c eq "abut_all" ? "abut_all" : "sandwich_$c"}]
    # abut_all takes ~100 s in each tool: start those two early
    set pr [expr {$c eq "abut_all" ? 5 : 0}]
    step -after {{arrays all}} -prio $pr drc-magic $c "LAYOUT=$build/arrays/$t.mag $M checks/drc_magic.tcl </dev/null"
    # (the kit deck gains nothing from DRC_THREADS here: abut_all takes the same time with 1 or 2)
    step -after {{arrays all}} -prio $pr drc-klayout $c "bash checks/drc_klayout.sh $build/arrays/$t.gds $t"
}

# ---- LVS ------------------------------------------------------------------------------------------
foreach c $cells { step -after [list "layout $c"] lvs $c "BUILD=$build bash checks/lvs.sh $c" }

# ---- extraction with parasitic R and C, then function / DC tests ----------------------------------
# dc_tests.tcl works in build/cells/<cell>/dc and extracts fill2h_1 as a control: one dc step at a time
set dcprev {}
foreach c $cells {
    set name sky130_tallrow__$c
    set ports [::tr::cell_ports $c]
    set class [::tr::cell_class $c]
    if {$class in {adder comb tie flop}} {
        step -after [list "layout $c"] extract-rc $c "CELL=$name LAYOUT=$build/cells/$c/$name.mag OUT=$build/cells/$c/rc PORTS='$ports' $M checks/extract_rc.tcl </dev/null && test -s $build/cells/$c/rc/$name.rc.spice"
    }
    switch $class {
        adder - comb {
            foreach corner {tt ss} {
                step -after [list "extract-rc $c"] func-$corner $c "tclsh checks/sim/func.tcl $c $corner $build/cells/$c/rc/$name.rc.spice"
            }
        }
        flop {
            foreach corner {tt ss} {
                step -after [list "extract-rc $c"] func-seq-$corner $c "tclsh checks/sim/func_seq.tcl $c $corner $build/cells/$c/rc/$name.rc.spice"
            }
        }
        tie {
            foreach corner {tt ss} {
                step -after [concat [list "extract-rc $c"] $dcprev] dc-$corner $c "tclsh checks/dc_tests.tcl $c $corner $build/cells/$c/rc/$name.rc.spice"
                set dcprev [list "dc-$corner $c"]
            }
        }
        default {
            # tap and fill: structural DC tests (no devices, so one corner says it all)
            step -after [concat [list "layout $c" "layout fill2h_1"] $dcprev] dc $c "tclsh checks/dc_tests.tcl $c tt -"
            set dcprev [list "dc $c"]
        }
    }
}

# ---- LEF: regenerate, compare with the committed copy, pins on their shapes ---------------------
foreach c $cells { step -after [list "layout $c"] lef-write $c "CELL=$c BUILD=$build $M checks/lef_write.tcl </dev/null" }
step -after {{lef-write *}} lef-equal all "tclsh checks/lef_write.tcl check $cells"
step -after {{layout *}} lef-pins all "klayout -b -r checks/lef_check.py -rd cell='$cells'"
# the block flow's router (TritonRoute) reaches every signal pin of each cell, both row orientations
foreach c $cells {
    if {[::tr::cell_class $c] in {tap fill}} continue
    step -after {} pin-access $c "CELLS=$c LIBDIR=lib/lef openroad -no_init -exit block/signoff/pin_access.tcl"
}

# ---- Verilog models ------------------------------------------------------------------------------
step -after {} verilog all "bash tests/cases/verilog/run.sh"

# ---- not a copy of any kit cell -----------------------------------------------------------------
# (fill cells hold only the template's rails and wells: no diffusion or poly to compare)
foreach c $cells {
    if {[::tr::cell_class $c] eq "fill"} continue
    set name sky130_tallrow__$c
    step -after [list "layout $c"] kit-xor $c "klayout -b -r checks/kit_xor.py -rd gds=$build/cells/$c/$name.gds -rd top=$name -rd report=$build/cells/$c/kit_xor.txt"
}

# ---- the checks can fail: self-tests and damage tests ----------------------------------------------
step -after {} selftest xor "bash tests/cases/xor/selftest.sh"
step -after {} selftest harness "bash tests/cases/harness_selftest.sh"
step -after {} selftest sim "tclsh checks/sim/selftest.tcl"
set dmg $build/damage
set fa sky130_tallrow__fa28_1
step -after {{layout fa28_1}} damage spacing-made "rm -rf $dmg/spacing && SRC=$build/cells/fa28_1/$fa.mag OUT=$dmg/spacing KIND=spacing $M tests/cases/damage/damage.tcl </dev/null && test -s $dmg/spacing/$fa.gds"
step -after {{damage spacing-made}} damage-drc-magic spacing "LAYOUT=$dmg/spacing/$fa.mag TOP=$fa $M checks/drc_magic.tcl </dev/null" fail
step -after {{damage spacing-made}} damage-drc-klayout spacing "bash checks/drc_klayout.sh $dmg/spacing/$fa.gds $fa" fail
# (no damaged copy = exit 2, not 1: a failed cp must not count as a caught damage)
step -after {{layout fa28_1}} damage cb-contact-made "rm -rf $dmg/cb && SRC=$build/cells/fa28_1/$fa.mag OUT=$dmg/cb KIND=cb_contact $M tests/cases/damage/damage.tcl </dev/null && test -s $dmg/cb/$fa.mag"
step -after {{damage cb-contact-made}} damage-lvs cb-contact "{ test -s $dmg/cb/$fa.mag || exit 2; } && mkdir -p $dmg/cb/cells/fa28_1 && cp $dmg/cb/$fa.mag $dmg/cb/cells/fa28_1/ && BUILD=$dmg/cb bash checks/lvs.sh fa28_1" fail
foreach c {fa28_1 tie2h facpl_1} { step -after [list "layout $c"] damage-lef-pin $c "CELL=$c tclsh tests/cases/lef/damage.tcl" }
# sequential: D and SCD swapped on sdff_1; an inner (master) node of sdff_1 cut
set sd sky130_tallrow__sdff_1
set sdports [::tr::cell_ports sdff_1]
set seqprev {}
foreach {kind script} {swap seq_swap_d_scd cut seq_cut_node} {
    set d $dmg/sdff_$kind
    step -after {{layout sdff_1}} damage sdff-$kind-made "rm -rf $d && SRC=$build/cells/sdff_1/$sd.mag OUT=$d $M tests/cases/damage/$script.tcl </dev/null && test -s $d/$sd.mag && CELL=$sd LAYOUT=$d/$sd.mag OUT=$d/rc PORTS='$sdports' $M checks/extract_rc.tcl </dev/null && test -s $d/rc/$sd.rc.spice"
    # func_seq.tcl's work directory is per cell and corner: after func-seq-tt sdff_1 and each other
    step -after [concat [list "damage sdff-$kind-made" "func-seq-tt sdff_1"] $seqprev] damage-func-seq sdff-$kind "tclsh checks/sim/func_seq.tcl sdff_1 tt $d/rc/$sd.rc.spice" fail
    set seqprev [list "damage-func-seq sdff-$kind"]
}
# CPL adder: the input of facpl_1's SUM restoring (output) inverter cut (its gate contact erased)
set fp sky130_tallrow__facpl_1
set d $dmg/facpl_inv
step -after {{layout facpl_1}} damage facpl-inverter-made "rm -rf $d && SRC=$build/cells/facpl_1/$fp.mag OUT=$d $M tests/cases/damage/facpl_inverter.tcl </dev/null && test -s $d/$fp.mag && mkdir -p $d/cells/facpl_1 && cp $d/$fp.mag $d/cells/facpl_1/ && CELL=$fp LAYOUT=$d/$fp.mag OUT=$d/rc PORTS='[::tr::cell_ports facpl_1]' $M checks/extract_rc.tcl </dev/null && test -s $d/rc/$fp.rc.spice"
step -after {{damage facpl-inverter-made}} damage-lvs facpl-inverter "BUILD=$d bash checks/lvs.sh facpl_1" fail
step -after {{damage facpl-inverter-made} {func-tt facpl_1}} damage-func facpl-inverter "tclsh checks/sim/func.tcl facpl_1 tt $d/rc/$fp.rc.spice" fail

# ---- Liberty (issue 5, char/README.md): the committed files of the CI corners (tt 25 C, ss 125 C;
# the other two: make corners).  Each holds exactly the cells of the table with their LEF areas;
# OpenSTA and Yosys read them and time a small netlist; one arc per cell, re-simulated on today's
# netlists by an independent bench (the kit inv_1 driving the pin), lands within 10 % of its table;
# a copy with one delay halved is caught; the facpl swing reaches the swing its datasheet states.
# "Committed = regenerated" is make liberty-check (regenerating the two corners takes longer than
# the CI budget on 2 cores: char/README.md, run time).
set cic {tt_025C_1v80 ss_125C_1v60}
foreach cn $cic { step -after {} liberty-cells $cn "tclsh char/check_cells.tcl lib/sky130_tallrow__$cn.lib" }
step -after {} liberty-tools ci "tclsh char/check_tools.tcl [join [lmap cn $cic {set x lib/sky130_tallrow__$cn.lib}]]"
foreach cn $cic { step -after {{extract-rc *}} -weight 2 liberty-resim $cn "tclsh char/resim.tcl -lib lib/sky130_tallrow__$cn.lib -corner $cn" }
step -after {} damage liberty-halved-made "mkdir -p $dmg && tclsh char/damage.tcl lib/sky130_tallrow__tt_025C_1v80.lib sky130_tallrow__fa28_1 $dmg/liberty_tt.lib"
step -after {{damage liberty-halved-made} {extract-rc fa28_1}} damage-resim liberty-halved "tclsh char/resim.tcl -lib $dmg/liberty_tt.lib -corner tt_025C_1v80 -cells sky130_tallrow__fa28_1" fail
step -after {{extract-rc facpl_1} {extract-rc facpl_2}} swing facpl "tclsh checks/sim/facpl_swing.tcl -corners 'tt ss' -md $build/char/swing_ci.md -csv $build/char/swing_ci.csv && tclsh char/check_swing.tcl -csv $build/char/swing_ci.csv -corners '$cic'"

# ---- figures: each adder beside its kit full adder (reports into build/compare; make compare
# writes reports/).  Two compares with the same kit cell share its extraction (build/sim/rc/ref):
# they run one after the other.  High priority: the sizing step below waits for them.
set cmpshow {^(metric|worst|energy|input|area) }
foreach {c ref after} {fa28_1 fa_1 {} fa28_2 fa_2 {} fa28_4 fa_4 {} facpl_1 fa_1 {{compare fa28_1}} facpl_2 fa_2 {{compare fa28_2}}} {
    step -after [concat [list "layout $c"] $after] -prio 10 compare $c "tclsh checks/sim/compare.tcl $c -ref sky130_fd_sc_hd__$ref -report $build/compare/${c}_vs_$ref.md" pass $cmpshow
}

# ---- the sizing loop, short (issue 3): MS point + two constraint steps per adder, every point laid
# out, extracted and simulated again, kit fa_1/2/4 on the same bench; fails when a step misses its
# constraint or does not shorten the delay, or a point does not build or pass the bench.  After the
# compare steps, whose kit extractions it reuses.  Full curves: make sizing.
# It runs two ngspice processes itself but keeps them busy only part of the time (MADS polls in
# pairs, Magic layouts, 3 kit decks on 2 workers): measured on 2 cores, 316 s wall for ~420 s of
# ngspice CPU.  So it takes one slot (-weight 1) and the other steps fill the gaps.
step -after {{compare *}} -prio 20 sizing ci "tclsh sizing/run.tcl -adder all -mode ci" pass {^(PASS|FAIL|NOTE) sizing}

run_all $jobs

puts ""
if {$nfail} { puts "failed: [join $failed {; }]" }
puts "$npass passed, $nfail failed"
exit [expr {$nfail > 0}]
