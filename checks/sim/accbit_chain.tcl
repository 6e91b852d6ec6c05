# checks/sim/accbit_chain.tcl -- four accbits as a 4-bit scannable accumulator, in ngspice on
# their extracted (R+C) netlists: shows that the pin choice chains as a ripple adder with a scan
# chain through it.
#
# Usage: tclsh checks/sim/accbit_chain.tcl <accbit_1|accbit_2> <corner tt|ss> <netlist.spice>
#
# Circuit (bit 0 = LSB):  A(i) = Q(i)  (accumulate)    B(i) = b<i> (driven)
#                          CIN(0) = cin (driven), CIN(i+1) = COUT(i)      (ripple)
#                          SCD(0) = si (driven),  SCD(i+1) = Q(i)         (scan chain, so = Q(3))
#                          CLK, SCE shared; 4 fF on COUT(3).
# Sequence (period 8 ns, inputs change 1 ns after each rising edge, 80 ps edges):
#   scan in 1011 (4 shifts), accumulate 6 cycles of B (with cin), scan out 4 shifts with si = 0.
# Expected Q(3..0) is computed here (acc <= acc + B + cin mod 16; shift: acc <= {acc[2:0], si});
# every Q is sampled 20 ps before each rising edge: >= 90 % VDD for 1, <= 10 % for 0 (bits the
# scan chain has not yet defined after power-up are not checked).
# Prints "PASS accbit-chain <cell> <corner> N/N checks" or FAIL lines; exit 0 / 1 / 2 (bad input).

set here [file dirname [file normalize [info script]]]
source [file join $here common.tcl]
source [file join $here seq seqlib.tcl]
proc ::sim::die {msg} { seq::bad $msg }

if {[llength $argv] != 3} { seq::bad "usage: tclsh checks/sim/accbit_chain.tcl <accbit_1|accbit_2> <tt|ss> <netlist.spice>" }
lassign $argv dir corner netlist
if {![regexp {^accbit_[0-9]+$} $dir]} { seq::bad "accbit-chain: '$dir' is not an accbit cell" }
set cell sky130_tallrow__$dir
set cn [sim::corner $corner]
if {![file readable $netlist]} { seq::bad "$cell: netlist $netlist not readable" }
set netlist [file normalize $netlist]
set ports [seq::spice_ports $netlist $cell]
foreach p {A B CIN CLK SCD SCE COUT Q VGND VNB VPB VPWR} {
    if {$p ni $ports} { seq::bad "$cell: port $p missing on .subckt $cell in $netlist" }
}
set vdd [dict get $cn vdd]
set work $sim::root/build/sim/accbit_chain/${cell}_$corner
file delete -force $work
file mkdir $work
set t0 [clock milliseconds]

# ---- cycles: {sce si b cin note} ---------------------------------------------------------
set cyc {}
foreach s {1 1 0 1} { lappend cyc [list 1 $s 0 0 "scan in $s"] }
foreach {b c} {3 0  5 1  15 0  1 0  9 1  0 0} { lappend cyc [list 0 0 $b $c "acc + $b + $c"] }
foreach k {1 2 3 4} { lappend cyc [list 1 0 0 0 "scan out"] }
# expected register after each edge
# (the flops power up unknown: a bit is checked once the scan chain has defined it)
set acc 0 ; set known 0 ; set exp {} ; set kn {}
foreach c $cyc {
    lassign $c sce si b cin note
    if {$sce} {
        set acc [expr {(($acc << 1) | $si) & 15}] ; set known [expr {(($known << 1) | 1) & 15}]
    } else {
        set acc [expr {($acc + $b + $cin) & 15}]
        if {$known != 15} { set known 0 }
    }
    lappend exp $acc ; lappend kn $known
}

# ---- schedule ------------------------------------------------------------------------------
set T 8000 ; set edge 80 ; set tfirst 2000
set lv [dict create clk {0 0} sce {0 0} si {0 0} cin {0 0} b0 {0 0} b1 {0 0} b2 {0 0} b3 {0 0}]
proc setlv {pin t v} {
    global lv
    set l [dict get $lv $pin]
    if {[lindex $l end] != $v} { dict set lv $pin [concat $l [list $t $v]] }
}
set k 0
foreach c $cyc {
    lassign $c sce si b cin
    set te [expr {$tfirst + $k * $T}]
    set tc [expr {$k == 0 ? 0 : $te - $T + 1000}]
    setlv sce $tc $sce ; setlv si $tc $si ; setlv cin $tc $cin
    for {set i 0} {$i < 4} {incr i} { setlv b$i $tc [expr {($b >> $i) & 1}] }
    dict set lv clk [concat [dict get $lv clk] [list $te 1 [expr {$te + $T / 2}] 0]]
    incr k
}
set tend [expr {$tfirst + $k * $T}]

# ---- deck ------------------------------------------------------------------------------------
set deck $work/chain.spice
set fh [open $deck w]
puts $fh "* accbit_chain.tcl: 4 x $cell, corner $corner ($vdd V, [dict get $cn temp] C)"
puts $fh ".lib [sim::pdk]/libs.tech/combined/sky130.lib.spice [dict get $cn lib]"
puts $fh ".include $netlist"
puts $fh ".temp [dict get $cn temp]"
puts $fh ".option temp=[dict get $cn temp] tnom=25"
puts $fh "VDD vpwr 0 $vdd"
puts $fh "VSS vgnd 0 0"
foreach p {clk sce si cin b0 b1 b2 b3} { puts $fh "V$p $p 0 [seq::pwl [dict get $lv $p] $vdd $edge]" }
for {set i 0} {$i < 4} {incr i} {
    set map [dict create VPWR vpwr VPB vpwr VGND vgnd VNB vgnd CLK clk SCE sce \
        A q$i B b$i CIN [expr {$i ? "co[expr {$i-1}]" : "cin"}] COUT co$i \
        SCD [expr {$i ? "q[expr {$i-1}]" : "si"}] Q q$i]
    puts $fh [sim::inst bit$i $cell $ports $map]
}
puts $fh "Cco3 co3 0 4f"
puts $fh ".tran 10p [seq::ts $tend] 0 20p"
for {set j 0} {$j < [llength $cyc]} {incr j} {
    set ts [expr {$tfirst + ($j + 1) * $T - 20}]
    for {set i 0} {$i < 4} {incr i} { puts $fh ".measure tran s${j}_q$i FIND v(q$i) AT=[seq::ts $ts]" }
}
puts $fh ".end"
close $fh
set m [sim::measures [seq::ngspice $deck $work/chain.log]]

# ---- compare -------------------------------------------------------------------------------
set n 0 ; set bad 0
for {set j 0} {$j < [llength $cyc]} {incr j} {
    set e [lindex $exp $j]
    for {set i 0} {$i < 4} {incr i} {
        if {!(([lindex $kn $j] >> $i) & 1)} continue
        set want [expr {($e >> $i) & 1}]
        set key s${j}_q$i
        set v [expr {[dict exists $m $key] ? [dict get $m $key] : "failed"}]
        incr n
        if {$v eq "failed" || ($want && $v < 0.9 * $vdd) || (!$want && $v > 0.1 * $vdd)} {
            incr bad
            puts "FAIL accbit-chain $cell $corner cycle $j ([lindex $cyc $j 4]): Q$i = $v V, expected $want (register [format %04b $e]) (deck $deck)"
        }
    }
}
set dt [format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]]
if {$bad} { puts "FAIL accbit-chain $cell $corner [expr {$n - $bad}]/$n checks ($dt s) deck $deck"; exit 1 }
puts "PASS accbit-chain $cell $corner $n/$n checks, [llength $cyc] cycles: scan in 1011, accumulate 6 x (B + cin), scan out ($dt s)"
