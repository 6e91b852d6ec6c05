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

# pins: our cells from the library's cell table; kit cells are full adders (A B CIN / SUM COUT)
if {[string match sky130_tallrow__* $cell]} {
    source [file join $sim::root tech cells.tcl]
    if {[catch {tr::cell_signals $dir} sig]} { sim::die $sig }
    set sim::inputs {}; set sim::outputs {}
    foreach {p d} $sig { if {$d eq "input"} { lappend sim::inputs $p } else { lappend sim::outputs $p } }
}
set ncode [expr {1 << [llength $sim::inputs]}]
lassign [sim::model $dir $cell] vfiles vflags
set exp   [sim::expected $cell $vfiles $vflags $work]
set ports [sim::subckt_ports $netlist $cell]
sim::check_geometry $netlist $cell

# ---- deck ------------------------------------------------------------------
set tcode 5e-9 ; set tedge 100e-12 ; set tsamp 10e-12
set deck $work/func_${cell}_$corner.spice
set fh [open $deck w]
puts $fh "* func.tcl: $cell corner $corner ([dict get $cn vdd] V, [dict get $cn temp] C)"
puts $fh [sim::models [dict get $cn lib]]   ;# = .lib sky130.lib.spice <corner>, see common.tcl
puts $fh ".include $netlist"
puts $fh ".temp [dict get $cn temp]"
puts $fh ".option temp=[dict get $cn temp] tnom=25"
puts $fh "VDD vpwr 0 $vdd"
puts $fh "VSS vgnd 0 0"
set map [dict create VPWR vpwr VPB vpwr VGND vgnd VNB vgnd]
foreach p [concat $sim::inputs $sim::outputs] { dict set map $p [string tolower $p] }
set nin [llength $sim::inputs]
for {set idx 0} {$idx < $nin} {incr idx} {
    set pin [lindex $sim::inputs $idx]
    set i [expr {$nin - 1 - $idx}]       ;# bit of the code (first input = MSB)
    # PWL: level of bit i of code k during [k*tcode, (k+1)*tcode)
    set pts {}
    set prev [expr {(0 >> $i) & 1}]
    lappend pts 0 [expr {$prev * $vdd}]
    for {set k 1} {$k < $ncode} {incr k} {
        set b [expr {($k >> $i) & 1}]
        set t [expr {$k * $tcode}]
        lappend pts $t [expr {$prev * $vdd}] [expr {$t + $tedge}] [expr {$b * $vdd}]
        set prev $b
    }
    puts $fh "V$pin [string tolower $pin] 0 PWL([join $pts])"
}
puts $fh [sim::inst dut $cell $ports $map]
foreach o $sim::outputs { puts $fh "C[string tolower $o] [string tolower $o] 0 4f" }
puts $fh ".tran 20p [expr {$ncode * $tcode}]"
for {set k 0} {$k < $ncode} {incr k} {
    set ts [expr {($k + 1) * $tcode - $tsamp}]
    foreach o $sim::outputs { puts $fh ".measure tran [string tolower $o]_$k FIND v([string tolower $o]) AT=$ts" }
}
puts $fh ".end"
close $fh

set log $work/func_${cell}_$corner.log
set meas [sim::measures [sim::ngspice $deck $log]]
set vhi [expr {0.9 * $vdd}] ; set vlo [expr {0.1 * $vdd}]
set nok 0 ; set fails {}
for {set k 0} {$k < $ncode} {incr k} {
    set good 1
    foreach o $sim::outputs {
        set n [string tolower $o]_$k
        set e [dict get $exp $k $o]
        set code {}
        set code {}
        for {set idx 0} {$idx < $nin} {incr idx} { lappend code "[lindex $sim::inputs $idx]=[expr {($k >> ($nin-1-$idx)) & 1}]" }
        set code [join $code " "]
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
    puts "FAIL func $cell $corner $nok/$ncode codes (${dt} s)"
    exit 1
}
puts "PASS func $cell $corner $ncode/$ncode codes (${dt} s)"
