# char/check_tools.tcl -- the Liberty files in the tools that read them.
#
#   tclsh char/check_tools.tcl FILE.lib ?FILE.lib ...?
#
# For each file:
#  * OpenSTA (`sta`): read_liberty must print no warning or error; then a
#    small netlist of our cells (written to build/char/tools/): a 2-bit ripple
#    adder of fa28_1 with its carry-in tied low by tie2h, a half adder ha_1
#    on the sum, a flip-flop when the library has one, and a tap and fillers
#    is linked and timed from a virtual clock; the worst path must exist and
#    have a positive data arrival time.  Only cells present in the file are
#    used; at least one timed cell is required.
#  * Yosys: `read_liberty -lib` must accept the file without warnings.
# Prints PASS/FAIL tools <file> lines; exit 1 on failure, 2 on bad input.

source [file join [file dirname [info script]] core.tcl]
if {![llength $argv]} { ch::bad "usage: tclsh char/check_tools.tcl FILE.lib ..." }
ch::need_tool sta
ch::need_tool yosys
set work $ch::root/build/char/tools
file mkdir $work
set nfail 0
proc fail {f msg} { global nfail; incr nfail; puts "FAIL tools [file tail $f]: $msg" }

foreach lib $argv {
    if {![file readable $lib]} { ch::bad "Liberty file $lib not readable" }
    set lib [file normalize $lib]
    set fh [open $lib]; set text [read $fh]; close $fh
    set cells [lmap {a b} [regexp -all -inline {cell \("([^"]+)"\)} $text] {set b}]
    set has [dict create]
    foreach c $cells { dict set has [regsub {^sky130_[a-z_]+?__} $c {}] $c }
    # ---- netlist of what is there
    set v "module top (a0, b0, a1, b1, clk, s0, s1, co, hs, hc, q);\n"
    append v "  input a0, b0, a1, b1, clk;\n  output s0, s1, co, hs, hc, q;\n  wire c0, lo, hi;\n"
    set timed 0
    if {[dict exists $has tie2h]} {
        append v "  [dict get $has tie2h] utie (.HI(hi), .LO(lo));\n"
    } else {
        append v "  assign lo = 1'b0;\n"
    }
    if {[dict exists $has fa28_1]} {
        set fa [dict get $has fa28_1]
        append v "  $fa ufa0 (.A(a0), .B(b0), .CIN(lo), .SUM(s0), .COUT(c0));\n"
        append v "  $fa ufa1 (.A(a1), .B(b1), .CIN(c0), .SUM(s1), .COUT(co));\n"
        incr timed
    } else {
        append v "  assign s0 = a0; assign s1 = a1; assign co = b1; assign c0 = b0;\n"
    }
    if {[dict exists $has ha_1]} {
        append v "  [dict get $has ha_1] uha (.A(s1), .B(c0), .SUM(hs), .COUT(hc));\n"
        incr timed
    } else {
        append v "  assign hs = s1; assign hc = c0;\n"
    }
    set ff ""
    foreach k {sdff_1 sdffr_1 sedff_1 edff_1} { if {$ff eq "" && [dict exists $has $k]} { set ff $k } }
    if {$ff ne ""} {
        set fc [dict get $has $ff]
        set conn ".CLK(clk), .D(hs), .Q(q)"
        if {$ff in {sdff_1 sdffr_1 sedff_1}} { append conn ", .SCD(lo), .SCE(lo)" }
        if {$ff in {sedff_1 edff_1}} { append conn ", .DE(hi)" }
        if {$ff eq "sdffr_1"} { append conn ", .RESET_B(hi)" }
        append v "  $fc uff ($conn);\n"
        incr timed
    } else {
        append v "  assign q = hc;\n"
    }
    foreach k {tap2h fill2h_1 fill2h_2 fill2h_4} {
        if {[dict exists $has $k]} { append v "  [dict get $has $k] u_$k ();\n" }
    }
    append v "endmodule\n"
    if {!$timed} { fail $lib "no timed cell (fa28_1, ha_1 or a flip-flop) in the file"; continue }
    set base $work/[file rootname [file tail $lib]]
    ch::write $base.v $v
    set s "read_liberty $lib\nputs \"CHECK read_liberty done\"\n"
    append s "read_verilog $base.v\nlink_design top\n"
    append s "create_clock -name clk -period 10 \[get_ports clk\]\n"
    append s "set_input_delay 0 -clock clk \[get_ports {a0 b0 a1 b1}\]\n"
    append s "set_output_delay 0 -clock clk \[get_ports {s0 s1 co hs hc q}\]\n"
    append s "set_load 0.005 \[all_outputs\]\nset_input_transition 0.05 \[all_inputs\]\n"
    append s "report_checks -path_delay max -fields {slew cap} -digits 4\n"
    append s "report_checks -path_delay min -digits 4\nexit\n"
    ch::write $base.sta.tcl $s
    set rc [catch {exec sta -no_init -no_splash -exit $base.sta.tcl 2>@1} out]
    ch::write $base.sta.log $out
    set bad {}
    foreach l [split $out \n] {
        if {[regexp -nocase {warning|error} $l]} { lappend bad $l }
    }
    if {$rc} { fail $lib "sta exited non-zero (log $base.sta.log)"; continue }
    if {![string match "*CHECK read_liberty done*" $out]} { fail $lib "sta did not read the file (log $base.sta.log)"; continue }
    if {[llength $bad]} { fail $lib "sta: [lindex $bad 0] (log $base.sta.log)"; continue }
    if {![regexp {(\S+)\s+data arrival time} $out -> arr] || ![string is double -strict $arr] || $arr <= 0} {
        fail $lib "sta timed no path (log $base.sta.log)"; continue
    }
    if {![regexp {(-?[0-9.]+)\s+slack} $out -> slack]} { fail $lib "sta: no slack (log $base.sta.log)"; continue }
    # ---- yosys
    set rc [catch {exec yosys -p "read_liberty -lib $lib" 2>@1} yout]
    ch::write $base.yosys.log $yout
    set ybad {}
    foreach l [split $yout \n] { if {[regexp -nocase {warning|error} $l]} { lappend ybad $l } }
    if {$rc || [llength $ybad]} { fail $lib "yosys read_liberty -lib: [lindex $ybad 0] (log $base.yosys.log)"; continue }
    # ---- yosys dfflibmap, with the kit's tt file beside ours (as a block
    # flow reads them; our library has no plain flip-flop for $_DFF_P_): it
    # must run without a warning or error; the flops it matches in our file
    # and the mapping it makes are printed
    ch::write $base.dff.v "module t(input clk, d, e, output reg q, output reg q2);\nalways @(posedge clk) q <= d;\nalways @(posedge clk) if (e) q2 <= d;\nendmodule\n"
    set kitlib [ch::pdk]/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
    set rc [catch {exec yosys -p "read_verilog $base.dff.v; synth -run begin:fine; techmap; opt; dfflibmap -liberty $lib -liberty $kitlib; stat" 2>@1} dout]
    ch::write $base.dfflibmap.log $dout
    set dbad {}
    foreach l [split $dout \n] { if {[regexp -nocase {warning|error} $l]} { lappend dbad $l } }
    if {$rc || [llength $dbad]} { fail $lib "yosys dfflibmap: [lindex $dbad 0] (log $base.dfflibmap.log)"; continue }
    set mapped {}
    foreach l [split $dout \n] {
        if {[regexp {cell (sky130_tallrow__\S+) .*is a direct match for cell type (\S+)\.} $l -> a b]} { lappend mapped "ours $a matches $b" }
        if {[regexp {^\s+mapped (\d+ \S+) cells to \\?(\S+) cells} $l -> a b]} { lappend mapped "$a -> $b" }
    }
    puts "PASS tools [file tail $lib]: sta reads it without warnings, [llength $cells] cells, worst path arrival $arr ns slack $slack ns; yosys read_liberty -lib and dfflibmap ok ([join $mapped {; }])"
}
if {$nfail} { exit 1 }
