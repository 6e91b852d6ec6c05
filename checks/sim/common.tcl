# checks/sim/common.tcl -- shared procedures of the SPICE benches
# (func.tcl, compare.tcl).  Sourced, not run.

namespace eval sim {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    # one driven code at the DUT pins: code = {A B CIN} as a 3-bit number
    variable inputs  {A B CIN}
    variable outputs {SUM COUT}
    variable power   {VGND VNB VPB VPWR}
}

proc sim::die {msg} {
    puts stderr "FAIL $msg"
    exit 1
}

# build directory: env BUILD (as the Makefile and checks/lvs.sh take it), else <repo>/build
proc sim::build {} {
    if {[info exists ::env(BUILD)] && $::env(BUILD) ne ""} { return [file normalize $::env(BUILD)] }
    return $sim::root/build
}

proc sim::need_tool {name} {
    if {[auto_execok $name] eq ""} { sim::die "tool $name not found in PATH" }
}

proc sim::pdk {} {
    if {![info exists ::env(PDK_ROOT)] || ![file isdir $::env(PDK_ROOT)/sky130A]} {
        sim::die "PDK_ROOT not set or has no sky130A"
    }
    return $::env(PDK_ROOT)/sky130A
}

# corner name -> dict lib vdd temp
proc sim::corner {c} {
    switch -- $c {
        tt - tt_025C_1v80 { return [dict create lib tt vdd 1.80 temp 25] }
        ss - ss_125C_1v60 { return [dict create lib ss vdd 1.60 temp 125] }
        ss_n40C_1v60 { return [dict create lib ss vdd 1.60 temp -40] }
        ff_n40C_1v95 { return [dict create lib ff vdd 1.95 temp -40] }
        default { sim::die "unknown corner '$c' (tt|ss, or a Liberty corner: tt_025C_1v80 ss_125C_1v60 ss_n40C_1v60 ff_n40C_1v95)" }
    }
}

# The deck line that loads the kit's models for one corner section <lib> (tt, ss, ff) of
# libs.tech/combined/sky130.lib.spice.  ngspice spends ~9 s CPU on `.lib <that file> <lib>`
# (measured: 9-10 s for a deck with one nfet, against 0.35 s for the same section's lines
# included directly; same operating point to the last digit), which made the model load most of
# every func/func-seq/compare run.  So the section is copied line by line into
# $BUILD/sim/models/sky130_<lib>.spice -- every .param line and every .include line of the
# section (paths made absolute), nothing left out, nothing added -- and the deck includes that.
# Rewritten when the kit file is newer; written under a temporary name and renamed, so benches
# running side by side never read half a file.
proc sim::models {lib} {
    variable root
    set comb [sim::pdk]/libs.tech/combined
    set src  $comb/sky130.lib.spice
    if {![file readable $src]} { sim::die "kit model library $src not found" }
    set out [sim::build]/sim/models/sky130_$lib.spice
    if {[file exists $out] && [file mtime $out] >= [file mtime $src]} { return ".include $out" }
    set fh [open $src]; set t [read $fh]; close $fh
    # the lines between ".lib <lib>" and ".endl <lib>"
    set body {} ; set in 0 ; set found 0
    foreach l [split $t \n] {
        set w [string tolower [string trim $l]]
        if {!$in && $w eq ".lib $lib"} { set in 1; set found 1; continue }
        if {$in && [regexp {^\.endl(\s|$)} $w]} { if {$w ne ".endl $lib"} { sim::die "section $lib of $src ends in '$l'" }; set in 0; break }
        if {$in} { lappend body $l }
    }
    if {!$found || $in} { sim::die "no complete section '$lib' in $src" }
    set m "* section $lib of $src, line by line (includes made absolute), written by checks/sim/common.tcl\n"
    set ninc 0
    foreach l $body {
        set l [string trim $l]
        if {$l eq "" || [string index $l 0] eq "*"} continue
        if {[regexp -nocase {^\.param\s} $l]} { append m "$l\n"; continue }
        if {[regexp -nocase {^\.include\s+"?([^"\s]+)"?$} $l -> f]} {
            if {[file pathtype $f] ne "absolute"} { set f $comb/$f }
            if {![file readable $f]} { sim::die "section $lib of $src includes $f, not found" }
            append m ".include $f\n"; incr ninc; continue
        }
        # anything else (a nested .lib, an instance) is not expected: use the kit file as it is
        return ".lib $src $lib"
    }
    if {$ninc == 0} { sim::die "section $lib of $src includes no model file" }
    file mkdir [file dirname $out]
    set fh [open $out.[pid] w]; puts -nonewline $fh $m; close $fh
    file rename -force $out.[pid] $out
    return ".include $out"
}

# Verilog model files and iverilog flags for a cell.  Our cells:
# cells/<dir>/<cell>.v.  Kit hd cells: the kit's functional model.
proc sim::model {dir cell} {
    variable root
    if {[string match sky130_fd_sc_hd__* $cell]} {
        set v [sim::pdk]/libs.ref/sky130_fd_sc_hd/verilog
        return [list [list $v/primitives.v $v/sky130_fd_sc_hd.v] {-DFUNCTIONAL -DUNIT_DELAY=#1}]
    }
    return [list [list $root/cells/$dir/$cell.v] {-grelative-include}]   ;# models include verilog/*.vh relative to themselves
}

# Simulate the Verilog model in Icarus for all 2^n codes of the inputs
# ($sim::inputs, first = most significant bit).  Returns a dict:
# code -> {<output> value ...}.
proc sim::expected {cell files flags work} {
    sim::need_tool iverilog; sim::need_tool vvp
    foreach f $files { if {![file readable $f]} { sim::die "$cell: Verilog model $f not found" } }
    file mkdir $work
    set ins $sim::inputs; set outs $sim::outputs
    set n [llength $ins]; set ncode [expr {1 << $n}]
    set tb $work/tb_${cell}.v
    set fh [open $tb w]
    puts $fh "`timescale 1ns / 1ps"
    puts $fh "module tb;"
    puts $fh "  reg [join $ins {, }]; wire [join $outs {, }]; integer i;"
    set conn {}
    foreach p [concat $ins $outs] { lappend conn ".$p\($p\)" }
    puts $fh "  $cell dut ([string map {\\ {}} [join $conn {, }]]);"
    puts $fh "  initial begin"
    puts $fh "    for (i = 0; i < $ncode; i = i + 1) begin"
    puts $fh "      {[join $ins {, }]} = i;"
    puts $fh "      #10 \$display(\"EXP %0d[string repeat { %b} [llength $outs]]\", i, [join $outs {, }]);"
    puts $fh "    end"
    puts $fh "    \$finish;"
    puts $fh "  end"
    puts $fh "endmodule"
    close $fh
    set vvpf $work/tb_${cell}.vvp
    if {[catch {exec iverilog -o $vvpf {*}$flags $tb {*}$files 2>@1} err]} {
        # iverilog prints warnings on stderr too; only a missing output is fatal
        if {![file exists $vvpf]} { sim::die "$cell: iverilog failed on $tb: $err" }
    }
    if {[catch {exec vvp -n $vvpf} out]} {
        if {![string match *EXP* $out]} { sim::die "$cell: vvp failed on $vvpf: $out" }
    }
    set exp [dict create]
    foreach line [split $out \n] {
        if {[regexp {^EXP (\d+)((?: \S)+)$} $line -> c vals]} {
            set d [dict create]
            foreach o $outs v $vals {
                if {$v ni {0 1}} { sim::die "$cell: Verilog model gives $o=$v for code $c (see $tb)" }
                dict set d $o $v
            }
            dict set exp $c $d
        }
    }
    if {[dict size $exp] != $ncode} { sim::die "$cell: Verilog model gave [dict size $exp]/$ncode codes (see $tb)" }
    return $exp
}

# Ports of .subckt <cell> in a netlist, in order.
proc sim::subckt_ports {netlist cell} {
    if {![file readable $netlist]} { sim::die "$cell: netlist $netlist not readable" }
    set fh [open $netlist r]; set text [read $fh]; close $fh
    regsub -all {\n\+} $text { } text
    if {![regexp -nocase -line "^\\.subckt\\s+$cell\\s+(\[^\n\]*)$" $text -> plist]} {
        sim::die "$cell: no .subckt $cell in $netlist"
    }
    set ports {}
    foreach p $plist { if {[string first = $p] < 0} { lappend ports $p } }
    foreach p [concat $sim::inputs $sim::outputs $sim::power] {
        if {[lsearch -exact $ports $p] < 0} { sim::die "$cell: port $p missing on .subckt in $netlist" }
    }
    return $ports
}

# Instance line: X<name> with ports connected by name through map (port -> net).
proc sim::inst {name cell ports map} {
    set nets {}
    foreach p $ports {
        if {![dict exists $map $p]} { sim::die "$cell: no connection for port $p" }
        lappend nets [dict get $map $p]
    }
    return "X$name [join $nets] $cell"
}

# ngspice settings the sky130 models need (see libs.tech/ngspice/spinit)
proc sim::spiceinit {dir} {
    set fh [open $dir/.spiceinit w]
    puts $fh "set ngbehavior=hsa"
    puts $fh "set ng_nomodcheck"
    puts $fh "set num_threads=1"
    close $fh
}

# Run ngspice -b on a deck (in the deck's directory); returns the log text.
proc sim::ngspice {deck log} {
    sim::need_tool ngspice
    set dir [file dirname $deck]
    sim::spiceinit $dir
    set here [pwd]
    cd $dir
    set rc [catch {exec ngspice -b [file tail $deck] > $log 2>@1} err]
    cd $here
    set fh [open $log r]; set out [read $fh]; close $fh
    if {$rc && ![string match *CHILDSTATUS* $::errorCode] } { sim::die "ngspice failed on $deck: $err (log $log)" }
    if {$rc} { sim::die "ngspice exited non-zero on $deck (log $log)" }
    # fatal messages only: a .measure that finds no crossing also prints
    # "Error: measure ...", which the benches handle themselves
    foreach pat {{*simulation(s) aborted*} {*Timestep too small*} {*Error on line*}
                 {*unknown subckt*} {*Could not find*} {*cannot open*} {*fatal*}
                 {*no such vector*} {*doAnalyses*}} {
        if {[string match -nocase $pat $out]} {
            foreach l [split $out \n] { if {[string match -nocase $pat $l]} { set first $l; break } }
            sim::die "ngspice reported '$first' on $deck (log $log)"
        }
    }
    return $out
}

# .measure results from an ngspice log: dict name -> value ("failed" kept)
proc sim::measures {out} {
    set m [dict create]
    foreach line [split $out \n] {
        if {[regexp {^\s*([a-z_][a-z0-9_]*)\s+=\s+(\S+)} [string tolower $line] -> n v]} {
            if {[string is double -strict $v] || $v eq "failed"} { dict set m $n $v }
        }
    }
    return $m
}

proc sim::fmt_t {s} { format %.1f [expr {$s * 1e12}] }

# SPICE number with scale suffix -> double
proc sim::num {s} {
    set s [string tolower $s]
    if {![regexp {^([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[tgkmunpf])?} $s -> v suf]} { return "" }
    set mul [dict create "" 1 t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15]
    return [expr {$v * [dict get $mul $suf]}]
}

# The sky130 model files set ".option scale=1.0u": device w/l in netlists are
# in micrometres (0.42, or 420000u as the kit writes).  Catch the usual
# mistake (w=0.42u -> 0.42 pm) before it turns into a puzzling FAIL.
proc sim::check_geometry {netlist cell} {
    set fh [open $netlist r]; set text [read $fh]; close $fh
    regsub -all {\n\+} $text { } text
    set in 0 ; set n 0
    foreach l [split $text \n] {
        if {[regexp -nocase "^\\.subckt\\s+$cell\\s" $l]} { set in 1; continue }
        if {$in && [regexp -nocase {^\.ends} $l]} break
        if {!$in || ![regexp -nocase {^[xm]\S*\s.*sky130_fd_pr__[np]fet} $l]} continue
        incr n
        foreach {all k v} [regexp -all -inline -nocase {\m([wl])\s*=\s*(\S+)} $l] {
            set x [sim::num $v]
            if {$x eq "" || $x < 0.1 || $x > 1000} {
                sim::die "$cell: device geometry '$all' in $netlist is not in micrometres (sky130 models use .option scale=1u: write w=0.42, not w=0.42u)"
            }
        }
    }
    if {$n == 0} { sim::die "$cell: no sky130_fd_pr__nfet/pfet devices in .subckt $cell of $netlist" }
}
