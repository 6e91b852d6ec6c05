# checks/sim/compare.tcl -- side-by-side bench: our full adder against the
# kit's sky130_fd_sc_hd__fa_1, both from R+C extraction, in ONE ngspice run.
#
# Usage: tclsh checks/sim/compare.tcl ?<cell_dir>? ?options?
#   cell_dir            default fa28_1; our cell is sky130_tallrow__<cell_dir>
#   -cell NAME          our cell name (e.g. sky130_fd_sc_hd__fa_1 to test the bench)
#   -layout PATH        our layout (.mag or .gds); default build/cells/<dir>/<cell>.mag
#   -netlist PATH       our extracted netlist; skips our extraction
#   -lef PATH           LEF giving our SIZE; default: lib/*.lef holding the
#                       MACRO (lib/*.lef, lib/lef/*.lef), else FIXED_BBOX of the .mag layout
#   -ref NAME           kit reference cell (default sky130_fd_sc_hd__fa_1)
#   -report PATH        default reports/<dir>_vs_<ref short name>.md
# Both cells are extracted with checks/extract_rc.tcl (kit cell from the kit
# GDS) into build/sim/rc/ours and build/sim/rc/ref.  Each DUT input is driven by its own kit
# sky130_fd_sc_hd__inv_1, each output carries 4 fF, the stimulus is an
# Eulerian circuit over the complete directed graph of the 8 input codes
# (all 56 ordered code-to-code transitions), tt 1.80 V 25 C.
# Delay: 50 % of the earliest switching DUT input pin (after the inv_1) to the
# last 50 % crossing of the output inside the transition window.
# Energy: integral of VDD x current of the DUT's own supply per window.

source [file join [file dirname [info script]] common.tcl]
set t0 [clock milliseconds]

set dir fa28_1
set args $argv
if {[llength $args] % 2 == 1} { set dir [lindex $args 0]; set args [lrange $args 1 end] }
set ocell "" ; set olayout "" ; set onet "" ; set olef "" ; set rcell sky130_fd_sc_hd__fa_1 ; set report ""
foreach {opt val} $args {
    switch -- $opt {
        -cell    { set ocell $val }
        -layout  { set olayout $val }
        -netlist { set onet $val }
        -lef     { set olef $val }
        -ref     { set rcell $val }
        -report  { set report $val }
        default  { sim::die "compare: unknown option $opt" }
    }
}
if {$ocell eq ""} { set ocell sky130_tallrow__$dir }
if {$olayout eq ""} { set olayout $sim::root/build/cells/$dir/$ocell.mag }
set rshort [regsub {^sky130_fd_sc_hd__} $rcell {}]
if {$report eq ""} { set report $sim::root/reports/${dir}_vs_$rshort.md }
set report [file normalize $report]
set pdk  [sim::pdk]
set kitd $pdk/libs.ref/sky130_fd_sc_hd
set cn   [sim::corner tt]
set vdd  [dict get $cn vdd]
set work $sim::root/build/sim/compare/${ocell}_vs_$rshort
set rcd  $sim::root/build/sim/rc
file delete -force $work
file mkdir $work $rcd

if {$olef ne "" && ![file readable $olef]} { sim::die "compare: LEF $olef not found" }

# ---- extraction --------------------------------------------------------------
proc extract {cell layout out} {
    sim::need_tool magic
    file mkdir $out
    set log $out/$cell.extract.log
    if {![file readable $layout]} { sim::die "compare: $cell: layout $layout not found" }
    set rc [catch {exec env CELL=$cell LAYOUT=[file normalize $layout] OUT=$out \
        magic -dnull -noconsole -rcfile $::pdk/libs.tech/magic/sky130A.magicrc \
        $sim::root/checks/extract_rc.tcl < /dev/null > $log 2>@1} err]
    set net $out/$cell.rc.spice
    if {$rc || ![file exists $net]} { sim::die "compare: extraction of $cell failed (log $log): [string range $err 0 300]" }
    puts "compare: extracted $cell -> $net"
    return $net
}
if {$onet eq ""} { set onet [extract $ocell $olayout $rcd/ours] }
set rnet [extract $rcell $kitd/gds/sky130_fd_sc_hd.gds $rcd/ref]

# ---- area ------------------------------------------------------------------------
proc lef_size {lef cell} {
    set fh [open $lef r]; set t [read $fh]; close $fh
    if {![regexp -indices -line "^\\s*MACRO\\s+$cell\\s*$" $t at]} { return {} }
    set t [string range $t [lindex $at 1] end]
    set e [string first "\nEND $cell" $t]
    if {$e > 0} { set t [string range $t 0 $e] }
    if {[regexp {\mSIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $t -> w h]} { return [list $w $h] }
    return {}
}
proc mag_size {mag} {
    set fh [open $mag r]; set t [read $fh]; close $fh
    set s 1.0
    if {[regexp {magscale\s+(\d+)\s+(\d+)} $t -> n d]} { set s [expr {double($n) / $d}] }
    if {[regexp {string FIXED_BBOX\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)} $t -> x0 y0 x1 y1]} {
        # sky130A: 1 lambda = 0.01 um
        return [list [format %.3f [expr {($x1 - $x0) * $s * 0.01}]] [format %.3f [expr {($y1 - $y0) * $s * 0.01}]]]
    }
    return {}
}
set osize {} ; set osrc ""
if {$olef ne ""} {
    if {![file readable $olef]} { sim::die "compare: LEF $olef not found" }
    set osize [lef_size $olef $ocell]; set osrc $olef
} else {
    foreach lef [concat [glob -nocomplain $sim::root/lib/*.lef $sim::root/lib/lef/*.lef] [list $kitd/lef/sky130_fd_sc_hd.lef]] {
        if {[string match sky130_fd_sc_hd__* $ocell] != [string match */sky130_fd_sc_hd.lef $lef]} continue
        set osize [lef_size $lef $ocell]
        if {[llength $osize]} { set osrc $lef; break }
    }
    if {![llength $osize] && [string match *.mag $olayout] && [file readable $olayout]} {
        set osize [mag_size $olayout]; set osrc "$olayout FIXED_BBOX"
    }
}
if {![llength $osize]} { sim::die "compare: no SIZE for $ocell (no LEF MACRO, no .mag FIXED_BBOX)" }
set rsize [lef_size $kitd/lef/sky130_fd_sc_hd.lef $rcell]
if {![llength $rsize]} { sim::die "compare: no SIZE for $rcell in kit LEF" }

# ---- expected values, Eulerian stimulus ---------------------------------------------
lassign [sim::model $dir $ocell] vf vfl
set exp [sim::expected $ocell $vf $vfl $work]
lassign [sim::model $rshort $rcell] vf vfl
set rexp [sim::expected $rcell $vf $vfl $work]
if {$exp ne $rexp} { sim::die "compare: Verilog models of $ocell and $rcell disagree" }

# Hierholzer: Eulerian circuit of the complete directed graph on 8 codes
proc euler {n} {
    for {set u 0} {$u < $n} {incr u} {
        set adj($u) {}
        for {set v 0} {$v < $n} {incr v} { if {$v != $u} { lappend adj($u) $v } }
    }
    set stack {0} ; set circ {}
    while {[llength $stack]} {
        set u [lindex $stack end]
        if {[llength $adj($u)]} {
            set v [lindex $adj($u) 0]
            set adj($u) [lrange $adj($u) 1 end]
            lappend stack $v
        } else {
            lappend circ $u
            set stack [lrange $stack 0 end-1]
        }
    }
    return [lreverse $circ]
}
set seq [euler 8]
set seen [dict create]
for {set k 1} {$k < [llength $seq]} {incr k} { dict set seen [lindex $seq [expr {$k-1}]],[lindex $seq $k] 1 }
if {[llength $seq] != 57 || [dict size $seen] != 56} { sim::die "compare: stimulus is not an Eulerian circuit" }

# ---- deck ------------------------------------------------------------------------
set T0 2e-9 ; set T 2e-9 ; set tedge 100e-12 ; set tsamp 10e-12
set ntr 56
set tend [expr {$T0 + $ntr * $T}]
proc tk {k} { expr {$::T0 + ($k - 1) * $::T} }   ;# start of transition k (1..56)
proc bit {code pin} { expr {($code >> [dict get {A 2 B 1 CIN 0} $pin]) & 1} }
set vh [expr {$vdd / 2.0}]

proc renamed {net cell new} {
    set fh [open $net r]; set t [read $fh]; close $fh
    set n [regsub -all -line -nocase "^(\\.subckt\\s+)${cell}(\\s)" $t "\\1$new\\2" t]
    if {$n != 1} { sim::die "compare: .subckt $cell not found once in $net" }
    set f $::work/$new.spice
    set fh [open $f w]; puts -nonewline $fh $t; close $fh
    return $f
}
set duts [list o $ocell [renamed $onet $ocell dut_ours] dut_ours  r $rcell [renamed $rnet $rcell dut_kit] dut_kit]

# inv_1 from the kit SPICE library (schematic subckt), copied into build/
set fh [open $kitd/spice/sky130_fd_sc_hd.spice r]; set t [read $fh]; close $fh
if {![regexp {\n(\.subckt sky130_fd_sc_hd__inv_1 .*?\n\.ends)} $t -> inv]} { sim::die "compare: inv_1 not in kit SPICE" }
set fh [open $work/sky130_fd_sc_hd__inv_1.spice w]; puts $fh $inv; close $fh
set invports [lrange [lindex [split $inv \n] 0] 2 end]

set deck $work/compare.spice
set fh [open $deck w]
puts $fh "* compare.tcl: $ocell vs $rcell, tt [dict get $cn vdd] V [dict get $cn temp] C"
puts $fh "* code sequence (A B CIN as 3-bit code): $seq"
puts $fh [sim::models [dict get $cn lib]]   ;# = .lib sky130.lib.spice <corner>, see common.tcl
puts $fh ".include $work/sky130_fd_sc_hd__inv_1.spice"
foreach {d c f s} $duts { puts $fh ".include $f" }
puts $fh ".temp [dict get $cn temp]"
puts $fh ".option temp=[dict get $cn temp] tnom=25"
puts $fh "VSS vgnd 0 0"
# stimulus (inverted: the inv_1 drivers restore the polarity)
foreach pin {A B CIN} {
    set l [expr {1 - [bit [lindex $seq 0] $pin]}]
    set pts [list 0 [expr {$l * $vdd}]]
    for {set k 1} {$k <= $ntr} {incr k} {
        set n [expr {1 - [bit [lindex $seq $k] $pin]}]
        if {$n != $l} {
            lappend pts [tk $k] [expr {$l * $vdd}] [expr {[tk $k] + $tedge}] [expr {$n * $vdd}]
            set l $n
        }
    }
    puts $fh "V[string tolower $pin]_s [string tolower $pin]_s 0 PWL([join $pts])"
}
foreach {d c f s} $duts {
    puts $fh "* ---- $c"
    puts $fh "Vdut_$d vdd_$d 0 $vdd"
    puts $fh "Vdrv_$d vdrv_$d 0 $vdd"
    foreach pin {A B CIN} {
        set p [string tolower $pin]
        puts $fh [sim::inst drv_${d}_$p sky130_fd_sc_hd__inv_1 $invports \
            [dict create A ${p}_s Y ${p}_$d VGND vgnd VNB vgnd VPB vdrv_$d VPWR vdrv_$d]]
    }
    set ports [sim::subckt_ports $f $s]
    sim::check_geometry $f $s
    puts $fh [sim::inst $s $s $ports [dict create A a_$d B b_$d CIN cin_$d SUM sum_$d COUT cout_$d \
        VGND vgnd VNB vgnd VPB vdd_$d VPWR vdd_$d]]
    puts $fh "Cl_sum_$d sum_$d 0 4f"
    puts $fh "Cl_cout_$d cout_$d 0 4f"
}
puts $fh ".tran 20p $tend"
# measurements
set plan {}   ;# list of {k from to}
for {set k 1} {$k <= $ntr} {incr k} {
    set from [lindex $seq [expr {$k - 1}]] ; set to [lindex $seq $k]
    lappend plan [list $k $from $to]
    set ts [tk $k] ; set te [expr {$ts + $T}]
    foreach {d c f s} $duts {
        foreach pin {A B CIN} {
            set a [bit $from $pin] ; set b [bit $to $pin]
            if {$a == $b} continue
            set dirn [expr {$b ? "RISE" : "FALL"}]
            puts $fh ".measure tran ${d}_in_${k}_[string tolower $pin] WHEN v([string tolower $pin]_$d)=$vh TD=$ts $dirn=1"
        }
        foreach o {SUM COUT} {
            set lo [string tolower $o]
            set a [dict get $exp $from $o] ; set b [dict get $exp $to $o]
            if {$a != $b} {
                set dirn [expr {$b ? "RISE" : "FALL"}]
                foreach n {1 2 3} {
                    puts $fh ".measure tran ${d}_${lo}_${k}_$n WHEN v(${lo}_$d)=$vh TD=$ts $dirn=$n"
                }
            }
            puts $fh ".measure tran ${d}_v${lo}_$k FIND v(${lo}_$d) AT=[expr {$te - $tsamp}]"
        }
        puts $fh ".measure tran ${d}_e_$k INTEG i(vdut_$d) FROM=$ts TO=$te"
        puts $fh ".measure tran ${d}_ed_$k INTEG i(vdrv_$d) FROM=$ts TO=$te"
    }
}
puts $fh ".end"
close $fh

# ---- run -------------------------------------------------------------------------------
set log $work/compare.log
set tsim [clock milliseconds]
set m [sim::measures [sim::ngspice $deck $log]]
set tsim [expr {([clock milliseconds] - $tsim) / 1000.0}]
proc mv {name} {
    global m
    if {![dict exists $m $name] || [dict get $m $name] eq "failed"} { return "" }
    return [dict get $m $name]
}

set fails {}
set csv [open $work/transitions.csv w]
puts $csv "dut,k,from,to,sum_delay_ps,cout_delay_ps,energy_fJ,driver_energy_fJ"
foreach {d c f s} $duts {
    set res($d,SUM) {0 -} ; set res($d,COUT) {0 -}
    set esum 0.0 ; set emax 0.0 ; set edsum 0.0
    foreach tr $plan {
        lassign $tr k from to
        set ts [tk $k] ; set te [expr {$ts + $T}]
        # earliest switching input at the DUT pin
        set tin ""
        foreach pin {A B CIN} {
            if {[bit $from $pin] == [bit $to $pin]} continue
            set v [mv ${d}_in_${k}_[string tolower $pin]]
            if {$v eq "" || $v > $te} { lappend fails "FAIL compare $c transition $k ($from->$to): input $pin did not switch (deck $deck)"; continue }
            if {$tin eq "" || $v < $tin} { set tin $v }
        }
        set row [list $d $k $from $to]
        foreach o {SUM COUT} {
            set lo [string tolower $o]
            set e [dict get $exp $to $o]
            set v [mv ${d}_v${lo}_$k]
            if {$v eq "" || ($e && $v < 0.9 * $vdd) || (!$e && $v > 0.1 * $vdd)} {
                set vs [expr {$v eq "" ? "no sample" : [format "%.3f V" $v]}]
                lappend fails "FAIL compare $c transition $k ($from->$to): $o = $vs at window end, expected $e (deck $deck)"
            }
            if {[dict get $exp $from $o] == $e} { lappend row "" ; continue }
            set tout ""
            foreach n {1 2 3} {
                set x [mv ${d}_${lo}_${k}_$n]
                if {$x ne "" && $x < $te} { set tout $x }
            }
            if {$tout eq "" || $tin eq ""} {
                lappend fails "FAIL compare $c transition $k ($from->$to): $o did not switch in its window (deck $deck)"
                lappend row "" ; continue
            }
            set dl [expr {$tout - $tin}]
            lappend row [sim::fmt_t $dl]
            if {$dl > [lindex $res($d,$o) 0]} { set res($d,$o) [list $dl "$from->$to"] }
        }
        set ev [mv ${d}_e_$k] ; set ed [mv ${d}_ed_$k]
        if {$ev eq "" || $ed eq ""} { lappend fails "FAIL compare $c transition $k: no energy measure (deck $deck)"; continue }
        set ej [expr {-$ev * $vdd}] ; set edj [expr {-$ed * $vdd}]
        set esum [expr {$esum + $ej}] ; set edsum [expr {$edsum + $edj}]
        if {$ej > $emax} { set emax $ej }
        lappend row [format %.3f [expr {$ej * 1e15}]] [format %.3f [expr {$edj * 1e15}]]
        puts $csv [join $row ,]
    }
    set res($d,emean) [expr {$esum / $ntr}]
    set res($d,emax) $emax
    set res($d,edmean) [expr {$edsum / $ntr}]
}
close $csv
if {[llength $fails]} {
    foreach x [lrange $fails 0 19] { puts $x }
    if {[llength $fails] > 20} { puts "... [expr {[llength $fails] - 20}] more" }
    puts "FAIL compare $ocell vs $rcell: [llength $fails] problems (log $log)"
    exit 1
}

# ---- table and report ---------------------------------------------------------------
set res(o,area) [expr {[lindex $osize 0] * [lindex $osize 1]}]
set res(r,area) [expr {[lindex $rsize 0] * [lindex $rsize 1]}]
proc ratio {a b} { if {$b == 0} { return - } ; format %.3f [expr {double($a) / $b}] }
set rows {}
foreach {lbl key scale fmt} {
    "worst SUM delay (ps)"              SUM    1e12 %.1f
    "worst COUT delay (ps)"             COUT   1e12 %.1f
    "energy / transition, mean (fJ)"    emean  1e15 %.3f
    "energy / transition, max (fJ)"     emax   1e15 %.3f
    "input (driver) energy, mean (fJ)"  edmean 1e15 %.3f
    "area (um^2)"                       area   1    %.4f
} {
    set a $res(o,$key) ; set b $res(r,$key)
    set note ""
    if {$key in {SUM COUT}} {
        set note "ours [lindex $a 1], kit [lindex $b 1]"
        set a [lindex $a 0] ; set b [lindex $b 0]
    }
    lappend rows [list $lbl [format $fmt [expr {$a * $scale}]] [format $fmt [expr {$b * $scale}]] [ratio $a $b] $note]
}
set dt [expr {([clock milliseconds] - $t0) / 1000.0}]
puts [format "%-34s %12s %12s %9s  %s" metric ours:$ocell kit:$rcell ours/kit "worst transition"]
foreach r $rows { puts [format "%-34s %12s %12s %9s  %s" {*}$r] }

file mkdir [file dirname $report]
set tmp $report.tmp
set fh [open $tmp w]
puts $fh "# $ocell vs $rcell"
puts $fh ""
puts $fh "Generated by `tclsh checks/sim/compare.tcl`; do not edit by hand."
puts $fh ""
puts $fh "| metric | ours ($ocell) | kit ($rcell) | ours/kit | worst transition (from->to code, A B CIN) |"
puts $fh "|---|---:|---:|---:|---|"
foreach r $rows { puts $fh "| [join $r { | }] |" }
puts $fh ""
puts $fh "Conditions: one ngspice run, tt corner (`sky130.lib.spice tt`), [dict get $cn vdd] V, [dict get $cn temp] C."
puts $fh "Both cells extracted with parasitic R and C by `checks/extract_rc.tcl` (ours from `[file tail $olayout]`, kit from the kit GDS)."
puts $fh "Each DUT input is driven by its own kit sky130_fd_sc_hd__inv_1 (ideal 100 ps source edges at the inverter inputs); 4 fF on SUM and COUT."
puts $fh "Stimulus: Eulerian circuit over the complete directed graph of the 8 input codes, all 56 ordered transitions,"
puts $fh "[format %.0f [expr {$T * 1e9}]] ns per code; sequence `$seq`."
puts $fh "Delay: 50 % of the earliest switching DUT input pin (after the driver) to the last 50 % output crossing in the window; transitions where an output does not change are not timed."
puts $fh "Energy: VDD x integral of the DUT's own supply current over each transition window (includes the 4 fF loads, glitches and leakage); driver energy is the inv_1 supply of that DUT (charges the DUT input pins)."
puts $fh "Area: ours [lindex $osize 0] x [lindex $osize 1] um from [string map [list $sim::root/ {} $::env(PDK_ROOT) {$PDK_ROOT}] $osrc]; kit [lindex $rsize 0] x [lindex $rsize 1] um from the kit LEF."
puts $fh "Per-transition data: build/sim/compare/[file tail $work]/transitions.csv."
close $fh
file rename -force $tmp $report
puts "PASS compare $ocell vs $rcell: report $report (ngspice ${tsim} s, total ${dt} s)"
