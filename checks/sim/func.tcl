# checks/sim/func.tcl -- function test of a full-adder cell netlist in ngspice.
#
# Usage: tclsh checks/sim/func.tcl <cell_dir> <corner tt|ss> <netlist.spice> ?-cell NAME?
#   cell_dir  directory under cells/ (e.g. fa28_1); the cell is
#             sky130_tallrow__<cell_dir> unless -cell names another
#             (e.g. -cell sky130_fd_sc_hd__fa_1 to test the bench on the kit cell)
#   netlist   SPICE file holding .subckt <cell> (hand CDL-derived or extracted RC)
# Expected outputs come from simulating the cell's Verilog model in Icarus
# (cells/<dir>/<cell>.v; kit cells: the kit functional model).
# The 8 input codes are applied 5 ns each with 100 ps edges from ideal sources,
# 4 fF on each output; outputs are sampled 10 ps before each code ends and
# must be >= 90 % VDD (1) or <= 10 % VDD (0).
# Prints "PASS func <cell> <corner> 8/8 codes" or FAIL lines; exit 1 on failure.

source [file join [file dirname [info script]] common.tcl]

set t0 [clock milliseconds]
if {[llength $argv] < 3} {
    sim::die "usage: tclsh checks/sim/func.tcl <cell_dir> <corner tt|ss> <netlist.spice> ?-cell NAME?"
}
lassign $argv dir corner netlist
set cell sky130_tallrow__$dir
foreach {opt val} [lrange $argv 3 end] {
    switch -- $opt {
        -cell { set cell $val }
        default { sim::die "unknown option $opt" }
    }
}
set cn      [sim::corner $corner]
set netlist [file normalize $netlist]
set pdk     [sim::pdk]
set vdd     [dict get $cn vdd]
set work    $sim::root/build/sim/func/${cell}_$corner
file delete -force $work
file mkdir $work

lassign [sim::model $dir $cell] vfiles vflags
set exp   [sim::expected $cell $vfiles $vflags $work]
set ports [sim::subckt_ports $netlist $cell]
sim::check_geometry $netlist $cell

# ---- deck ------------------------------------------------------------------
set tcode 5e-9 ; set tedge 100e-12 ; set tsamp 10e-12
set deck $work/func_${cell}_$corner.spice
set fh [open $deck w]
puts $fh "* func.tcl: $cell corner $corner ([dict get $cn vdd] V, [dict get $cn temp] C)"
puts $fh ".lib $pdk/libs.tech/combined/sky130.lib.spice [dict get $cn lib]"
puts $fh ".include $netlist"
puts $fh ".temp [dict get $cn temp]"
puts $fh ".option temp=[dict get $cn temp] tnom=25"
puts $fh "VDD vpwr 0 $vdd"
puts $fh "VSS vgnd 0 0"
set map [dict create VPWR vpwr VPB vpwr VGND vgnd VNB vgnd SUM sum COUT cout A a B b CIN cin]
foreach {i pin} {2 A 1 B 0 CIN} {
    # PWL: level of bit i of code k during [k*tcode, (k+1)*tcode)
    set pts {}
    set prev [expr {(0 >> $i) & 1}]
    lappend pts 0 [expr {$prev * $vdd}]
    for {set k 1} {$k < 8} {incr k} {
        set b [expr {($k >> $i) & 1}]
        set t [expr {$k * $tcode}]
        lappend pts $t [expr {$prev * $vdd}] [expr {$t + $tedge}] [expr {$b * $vdd}]
        set prev $b
    }
    puts $fh "V$pin [string tolower $pin] 0 PWL([join $pts])"
}
puts $fh [sim::inst dut $cell $ports $map]
puts $fh "Csum sum 0 4f"
puts $fh "Ccout cout 0 4f"
puts $fh ".tran 20p [expr {8 * $tcode}]"
for {set k 0} {$k < 8} {incr k} {
    set ts [expr {($k + 1) * $tcode - $tsamp}]
    puts $fh ".measure tran sum_$k FIND v(sum) AT=$ts"
    puts $fh ".measure tran cout_$k FIND v(cout) AT=$ts"
}
puts $fh ".end"
close $fh

# ---- run and judge ---------------------------------------------------------
set log $work/func_${cell}_$corner.log
set meas [sim::measures [sim::ngspice $deck $log]]
set vhi [expr {0.9 * $vdd}] ; set vlo [expr {0.1 * $vdd}]
set nok 0 ; set fails {}
for {set k 0} {$k < 8} {incr k} {
    set good 1
    foreach o {SUM COUT} {
        set n [string tolower $o]_$k
        set e [dict get $exp $k $o]
        set code [format "A=%d B=%d CIN=%d" [expr {($k>>2)&1}] [expr {($k>>1)&1}] [expr {$k&1}]]
        if {![dict exists $meas $n] || [dict get $meas $n] eq "failed"} {
            lappend fails "FAIL func $cell $corner code $k ($code) $o: no sample (deck $deck, log $log)"
            set good 0; continue
        }
        set v [dict get $meas $n]
        if {($e == 1 && $v < $vhi) || ($e == 0 && $v > $vlo)} {
            lappend fails [format "FAIL func %s %s code %d (%s) %s: %.3f V, expected %d (%s %.2f V) (deck %s)" \
                $cell $corner $k $code $o $v $e [expr {$e ? ">=" : "<="}] [expr {$e ? $vhi : $vlo}] $deck]
            set good 0
        }
    }
    incr nok $good
}
set dt [expr {([clock milliseconds] - $t0) / 1000.0}]
foreach f $fails { puts $f }
if {[llength $fails]} {
    puts "FAIL func $cell $corner $nok/8 codes (${dt} s)"
    exit 1
}
puts "PASS func $cell $corner 8/8 codes (${dt} s)"
