# checks/run_tests.tcl -- the sign-off harness: every check on every cell.
#
#   tclsh checks/run_tests.tcl ?-only REGEXP?      (make test calls this)
#
# Runs each step as a shell command, prints one line per cell and check:
#   PASS <check> <cell> (<seconds>s) <detail>
#   FAIL <check> <cell> (<seconds>s) <detail>   followed by the tail of its log
# and closes with "N passed, N failed".  A damage test passes only when its
# check FAILS (exit 1, not a tool or input error) on the damaged copy.  Logs: build/logs/<check>.<cell>.log
# Exit status: 0 when nothing failed, 1 otherwise.

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set only {}
if {[set i [lsearch $argv -only]] >= 0} { set only [lindex $argv [expr {$i+1}]] }

source [file join $root tech cells.tcl]   ;# ::tr::cells, ::tr::cell_class
set build [file join $root build]
file mkdir [file join $build logs]
set magic "magic -dnull -noconsole -rcfile $::env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc"

set npass 0; set nfail 0; set failed {}

proc now {} { return [clock milliseconds] }

# step check cell command ?expect?   expect: pass (exit 0) | fail (exit != 0)
proc step {check cell cmd {expect pass} {show {}}} {
    global build npass nfail failed only
    if {$only ne "" && ![regexp -- $only "$check $cell"]} return
    set log [file join $build logs $check.$cell.log]
    set t0 [now]
    set rc [catch {exec bash -c "$cmd" >& $log} err opts]
    set code [expr {$rc ? 2 : 0}]
    if {$rc && [lindex [dict get $opts -errorcode] 0] eq "CHILDSTATUS"} { set code [lindex [dict get $opts -errorcode] 2] }
    set dt [format %.1f [expr {([now] - $t0)/1000.0}]]
    # detail: the last PASS/FAIL/OK line the command printed, if any
    set f [open $log]; set out [read $f]; close $f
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

set cells $::tr::cells
set M $magic

# ---- build ---------------------------------------------------------------------------
foreach c $cells {
    step layout $c "CELL=$c BUILD=$build $M tech/build_cell.tcl </dev/null && test -s $build/cells/$c/sky130_tallrow__$c.gds"
}
step arrays all "BUILD=$build CELLS='$cells' $M checks/arrays.tcl </dev/null"

# ---- DRC: each cell between two taps, then the abutment array -----------------------------
foreach c [concat $cells abut_all] {
    set t [expr {$c eq "abut_all" ? "abut_all" : "sandwich_$c"}]
    step drc-magic $c "LAYOUT=$build/arrays/$t.mag $M checks/drc_magic.tcl </dev/null"
    step drc-klayout $c "bash checks/drc_klayout.sh $build/arrays/$t.gds $t"
}

# ---- LVS ------------------------------------------------------------------------------------------
foreach c $cells { step lvs $c "BUILD=$build bash checks/lvs.sh $c" }

# ---- extraction with parasitic R and C, then function / DC tests ----------------------------------
foreach c $cells {
    set name sky130_tallrow__$c
    set ports [::tr::cell_ports $c]
    set class [::tr::cell_class $c]
    if {$class in {adder comb tie flop}} {
        step extract-rc $c "CELL=$name LAYOUT=$build/cells/$c/$name.mag OUT=$build/cells/$c/rc PORTS='$ports' $M checks/extract_rc.tcl </dev/null && test -s $build/cells/$c/rc/$name.rc.spice"
    }
    switch $class {
        adder - comb {
            foreach corner {tt ss} {
                step func-$corner $c "tclsh checks/sim/func.tcl $c $corner $build/cells/$c/rc/$name.rc.spice"
            }
        }
        flop {
            foreach corner {tt ss} {
                step func-seq-$corner $c "tclsh checks/sim/func_seq.tcl $c $corner $build/cells/$c/rc/$name.rc.spice"
            }
        }
        tie {
            foreach corner {tt ss} {
                step dc-$corner $c "tclsh checks/dc_tests.tcl $c $corner $build/cells/$c/rc/$name.rc.spice"
            }
        }
        default {
            # tap and fill: structural DC tests (no devices, so one corner says it all)
            step dc $c "tclsh checks/dc_tests.tcl $c tt -"
        }
    }
}

# ---- LEF: regenerate, compare with the committed copy, pins on their shapes ---------------------
foreach c $cells { step lef-write $c "CELL=$c BUILD=$build $M checks/lef_write.tcl </dev/null" }
step lef-equal all "tclsh checks/lef_write.tcl check $cells"
step lef-pins all "klayout -b -r checks/lef_check.py -rd cell='$cells'"
# the block flow's router (TritonRoute) reaches every signal pin of each cell, both row orientations
foreach c $cells {
    if {[::tr::cell_class $c] in {tap fill}} continue
    step pin-access $c "CELLS=$c LIBDIR=lib/lef openroad -no_init -exit block/signoff/pin_access.tcl"
}

# ---- Verilog models ------------------------------------------------------------------------------
step verilog all "bash tests/cases/verilog/run.sh"

# ---- not a copy of any kit cell -----------------------------------------------------------------
# (fill cells hold only the template's rails and wells: no diffusion or poly to compare)
foreach c $cells {
    if {[::tr::cell_class $c] eq "fill"} continue
    set name sky130_tallrow__$c
    step kit-xor $c "klayout -b -r checks/kit_xor.py -rd gds=$build/cells/$c/$name.gds -rd top=$name -rd report=$build/cells/$c/kit_xor.txt"
}

# ---- the checks can fail: self-tests and damage tests ----------------------------------------------
step selftest xor "bash tests/cases/xor/selftest.sh"
step selftest harness "bash tests/cases/harness_selftest.sh"
step selftest sim "tclsh checks/sim/selftest.tcl"
set dmg $build/damage
set fa sky130_tallrow__fa28_1
step damage spacing-made "rm -rf $dmg/spacing && SRC=$build/cells/fa28_1/$fa.mag OUT=$dmg/spacing KIND=spacing $M tests/cases/damage/damage.tcl </dev/null && test -s $dmg/spacing/$fa.gds"
step damage-drc-magic spacing "LAYOUT=$dmg/spacing/$fa.mag TOP=$fa $M checks/drc_magic.tcl </dev/null" fail
step damage-drc-klayout spacing "bash checks/drc_klayout.sh $dmg/spacing/$fa.gds $fa" fail
step damage cb-contact-made "rm -rf $dmg/cb && SRC=$build/cells/fa28_1/$fa.mag OUT=$dmg/cb KIND=cb_contact $M tests/cases/damage/damage.tcl </dev/null && test -s $dmg/cb/$fa.mag"
step damage-lvs cb-contact "mkdir -p $dmg/cb/cells/fa28_1 && cp $dmg/cb/$fa.mag $dmg/cb/cells/fa28_1/ && BUILD=$dmg/cb bash checks/lvs.sh fa28_1" fail
foreach c {fa28_1 tie2h facpl_1} { step damage-lef-pin $c "CELL=$c tclsh tests/cases/lef/damage.tcl" }
# sequential: D and SCD swapped on sdff_1; an inner (master) node of sdff_1 cut
set sd sky130_tallrow__sdff_1
set sdports [::tr::cell_ports sdff_1]
foreach {kind script} {swap seq_swap_d_scd cut seq_cut_node} {
    set d $dmg/sdff_$kind
    step damage sdff-$kind-made "rm -rf $d && SRC=$build/cells/sdff_1/$sd.mag OUT=$d $M tests/cases/damage/$script.tcl </dev/null && test -s $d/$sd.mag && CELL=$sd LAYOUT=$d/$sd.mag OUT=$d/rc PORTS='$sdports' $M checks/extract_rc.tcl </dev/null && test -s $d/rc/$sd.rc.spice"
    step damage-func-seq sdff-$kind "tclsh checks/sim/func_seq.tcl sdff_1 tt $d/rc/$sd.rc.spice" fail
}
# CPL adder: the input of facpl_1's SUM restoring (output) inverter cut (its gate contact erased)
set fp sky130_tallrow__facpl_1
set d $dmg/facpl_inv
step damage facpl-inverter-made "rm -rf $d && SRC=$build/cells/facpl_1/$fp.mag OUT=$d $M tests/cases/damage/facpl_inverter.tcl </dev/null && test -s $d/$fp.mag && mkdir -p $d/cells/facpl_1 && cp $d/$fp.mag $d/cells/facpl_1/ && CELL=$fp LAYOUT=$d/$fp.mag OUT=$d/rc PORTS='[::tr::cell_ports facpl_1]' $M checks/extract_rc.tcl </dev/null && test -s $d/rc/$fp.rc.spice"
step damage-lvs facpl-inverter "BUILD=$d bash checks/lvs.sh facpl_1" fail
step damage-func facpl-inverter "tclsh checks/sim/func.tcl facpl_1 tt $d/rc/$fp.rc.spice" fail

# ---- figures: fa28_1 beside the kit's fa_1 -------------------------------------------------------
step compare fa28_1 "tclsh checks/sim/compare.tcl" pass {^(metric|worst|energy|input|area) }
step compare fa28_2 "tclsh checks/sim/compare.tcl fa28_2 -ref sky130_fd_sc_hd__fa_2" pass {^(metric|worst|energy|input|area) }
step compare fa28_4 "tclsh checks/sim/compare.tcl fa28_4 -ref sky130_fd_sc_hd__fa_4" pass {^(metric|worst|energy|input|area) }
step compare facpl_1 "tclsh checks/sim/compare.tcl facpl_1" pass {^(metric|worst|energy|input|area) }
step compare facpl_2 "tclsh checks/sim/compare.tcl facpl_2 -ref sky130_fd_sc_hd__fa_2" pass {^(metric|worst|energy|input|area) }

# ---- the sizing loop, short (issue 3): MS point + two constraint steps per adder, every point laid
# out, extracted and simulated again, kit fa_1/2/4 on the same bench; fails when a step misses its
# constraint or does not shorten the delay, or a point does not build or pass the bench.  After the
# compare steps, whose kit extractions it reuses.  Full curves: make sizing.
step sizing ci "tclsh sizing/run.tcl -adder all -mode ci" pass {^(PASS|FAIL|NOTE) sizing}

puts ""
if {$nfail} { puts "failed: [join $failed {; }]" }
puts "$npass passed, $nfail failed"
exit [expr {$nfail > 0}]
