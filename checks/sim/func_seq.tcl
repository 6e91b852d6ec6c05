# checks/sim/func_seq.tcl -- function test of a sequential (flip-flop) cell netlist in ngspice.
#
# Usage: tclsh checks/sim/func_seq.tcl <cell_dir | -cell NAME> <corner tt|ss> <netlist.spice>
#   cell_dir   directory under cells/ (e.g. sdff_1): the cell is sky130_tallrow__<cell_dir>,
#              Verilog cells/<dir>/<cell>.v, CDL cells/<dir>/<cell>.cdl
#   -cell NAME a kit cell (e.g. sky130_fd_sc_hd__sdfxtp_1) to try the bench on:
#              the kit's functional Verilog model and its SPICE netlist give the pins
#   netlist    SPICE file holding .subckt <cell> (extracted R+C, or CDL-derived)
#
# The pin set comes from the cell's Verilog module (directions), checked against
# the CDL/kit netlist and the netlist under test.  Rising-edge CLK is required;
# D, SCD, SCE, DE and RESET_B get scripted sequences when present (data
# capture, scan shift, mux select both ways, enable hold/load, asynchronous
# reset asserted in either clock phase and 0.2 ns after an edge, held over an
# edge, released 1 ns before an edge and 1 ns after one (clock high), a 1 ns
# pulse in the low phase); any other input is counted through all its codes; then 16
# pseudo-random cycles over every data input (checks/sim/seq/seqlib.tcl).
#
# Timing: period 4 ns (CLK high 2 ns), 80 ps linear edges from ideal sources,
# inputs change 1 ns before the rising edge (mid low phase; extra data inputs that pass
# logic before the flop, accbit's A B CIN, 1 ns after the previous edge), 4 fF on every
# output.  Every output is sampled 20 ps before each rising edge (and 1.2-1.3 ns
# after each RESET_B assertion); it must be >= 90 % VDD where Icarus, running
# the cell's Verilog model on the same schedule, gives 1 and <= 10 % VDD where
# it gives 0 (samples where the model says x are not checked; the first one).
#
# Prints "PASS func-seq <cell> <corner> N/N checks" or FAIL lines naming the
# cycle, pin and deck.  Exit 0 pass, 1 mismatch, 2 bad input or tool failure.

set here [file dirname [file normalize [info script]]]
source [file join $here common.tcl]
source [file join $here seq seqlib.tcl]
# every die from common.tcl is a bad input / tool failure here: exit 2
proc ::sim::die {msg} { seq::bad $msg }

# a Tcl error in the bench is a bench failure, not a caught mismatch: exit 2
if {[catch {
set t0 [clock milliseconds]
set usage "usage: tclsh checks/sim/func_seq.tcl <cell_dir | -cell NAME> <corner tt|ss> <netlist.spice>"
set args $argv
if {[lindex $args 0] eq "-cell"} {
    if {[llength $args] != 4} { seq::bad $usage }
    set cell [lindex $args 1]
    set dir  [regsub {^sky130_(fd_sc_hd|tallrow)__} $cell {}]
    set args [lrange $args 2 end]
} else {
    if {[llength $args] != 3} { seq::bad $usage }
    set dir  [lindex $args 0]
    set cell sky130_tallrow__$dir
    set args [lrange $args 1 end]
}
lassign $args corner netlist
if {![regexp {^[A-Za-z0-9_]+$} $cell]} { seq::bad "bad cell name '$cell'" }
set cn [sim::corner $corner]
if {![file readable $netlist]} { seq::bad "$cell: netlist $netlist not readable" }
set netlist [file normalize $netlist]
set pdk  [sim::pdk]
set vdd  [dict get $cn vdd]
set work [sim::build]/sim/func_seq/${cell}_$corner   ;# env BUILD, default build/
file delete -force $work
file mkdir $work

set views [seq::views $dir $cell]
set pins  [seq::pins $views $netlist]
sim::check_geometry $netlist $cell
set ins  [dict get $pins inputs]
set outs [dict get $pins outputs]

# ---- vectors, expected values ------------------------------------------------------------
set T 4000 ; set edge 80 ; set tfirst 1000
set cycles [seq::vectors $ins]
set sched  [seq::schedule $ins $cycles $T $edge $tfirst]
set exp    [seq::expected $views $pins $sched $work]

# ---- deck --------------------------------------------------------------------------------
set deck $work/func_seq_${cell}_$corner.spice
set fh [open $deck w]
puts $fh "* func_seq.tcl: $cell corner $corner ($vdd V, [dict get $cn temp] C), [llength $cycles] cycles of [expr {$T / 1000.0}] ns"
puts $fh [sim::models [dict get $cn lib]]   ;# = .lib sky130.lib.spice <corner>, see common.tcl
puts $fh ".include $netlist"
puts $fh ".temp [dict get $cn temp]"
puts $fh ".option temp=[dict get $cn temp] tnom=25"
puts $fh "VDD vpwr 0 $vdd"
puts $fh "VSS vgnd 0 0"
set map [dict create VPWR vpwr VPB vpwr VGND vgnd VNB vgnd]
foreach p [concat $ins $outs] { dict set map $p [string tolower $p] }
foreach p $ins {
    puts $fh "V$p [string tolower $p] 0 [seq::pwl [dict get $sched pins $p] $vdd $edge]"
}
puts $fh [sim::inst dut $cell [dict get $pins ports] $map]
foreach o $outs { puts $fh "C$o [string tolower $o] 0 4f" }
# 100 ps step cap: sampled levels within 0.2 mV of a 10 ps cap (sdfxtp_1, tt), half the run time
puts $fh ".tran 20p [seq::ts [dict get $sched tend]] 0 100p"
set i 0
foreach s [dict get $sched samples] {
    lassign $s t lab
    foreach o $outs { puts $fh ".measure tran s${i}_[string tolower $o] FIND v([string tolower $o]) AT=[seq::ts $t]" }
    incr i
}
puts $fh ".end"
close $fh

# ---- run and judge ---------------------------------------------------------------------------
set log $work/func_seq_${cell}_$corner.log
set meas [sim::measures [seq::ngspice $deck $log]]
set vhi [expr {0.9 * $vdd}] ; set vlo [expr {0.1 * $vdd}]
set nchk 0 ; set nok 0 ; set nx 0 ; set fails {}
set i 0
foreach s [dict get $sched samples] {
    lassign $s t lab what
    foreach o $outs {
        set e [dict get $exp $lab $o]
        set n s${i}_[string tolower $o]
        if {$e ni {0 1}} { incr nx; continue }
        incr nchk
        if {![dict exists $meas $n] || [dict get $meas $n] eq "failed"} {
            lappend fails "FAIL func-seq $cell $corner $what: $o no sample at [expr {$t / 1000.0}] ns (deck $deck, log $log)"
            continue
        }
        set v [dict get $meas $n]
        if {($e == 1 && $v < $vhi) || ($e == 0 && $v > $vlo)} {
            lappend fails [format "FAIL func-seq %s %s %s: %s = %.3f V at %.2f ns, expected %d (%s %.2f V) (deck %s)" \
                $cell $corner $what $o $v [expr {$t / 1000.0}] $e [expr {$e ? ">=" : "<="}] [expr {$e ? $vhi : $vlo}] $deck]
        } else {
            incr nok
        }
    }
    incr i
}
# a bench that checks (almost) nothing cannot fail: refuse it
if {$nchk < [llength $cycles]} {
    seq::bad "$cell: only $nchk checked samples for [llength $cycles] cycles ($nx x from the model; see $work/tb_$cell.v)"
}
set dt [format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]]
if {[llength $fails]} {
    foreach f [lrange $fails 0 19] { puts $f }
    if {[llength $fails] > 20} { puts "... [expr {[llength $fails] - 20}] more" }
    puts "FAIL func-seq $cell $corner $nok/$nchk checks (${dt} s) deck $deck"
    exit 1
}
puts "PASS func-seq $cell $corner $nok/$nchk checks, [llength $cycles] cycles, inputs {$ins} (${dt} s)"
} err]} { seq::bad "func-seq: internal error: $err ($::errorInfo)" }
