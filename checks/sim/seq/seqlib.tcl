# checks/sim/seq/seqlib.tcl -- shared procedures of the sequential-cell benches
# (checks/sim/func_seq.tcl, checks/sim/seq_compare.tcl).  Sourced after
# checks/sim/common.tcl, not run.
#
# Times inside this file are integer picoseconds.
#
# A stimulus ("schedule") is a dict:
#   pins     {pin {t0 v0 t1 v1 ...} ...}   levels (0/1) switching at t (ramp start)
#   samples  {{t label what} ...}          sample times, label unique, what = text
#   clock    {t ...}                       rising clock edges (ramp start)
#   tend     end of the run
# Icarus sees every change at the ramp's 50 % point (t + edge/2), the same
# instant ngspice's ramp crosses VDD/2.

namespace eval seq {
    # roles the vector generator knows; any other input is an "extra" data input
    variable known {CLK D DE SCD SCE RESET_B}
    variable power {VGND VNB VPB VPWR}
}

# Bad input (unknown cell, missing file, missing tool): exit 2, never 1,
# so a harness damage test cannot mistake a broken run for a caught damage.
proc seq::bad {msg} {
    puts stderr "FAIL $msg"
    exit 2
}

# ---- cell views --------------------------------------------------------------------------

# cell argument -> dict cell dir vfiles vflags cdl
#   ours: cells/<dir>/sky130_tallrow__<dir>.{v,cdl}
#   kit : the kit's functional Verilog (+ its UDP primitives) and its SPICE netlist
proc seq::views {dir cell} {
    set pdk [sim::pdk]
    if {[string match sky130_fd_sc_hd__* $cell]} {
        set v $pdk/libs.ref/sky130_fd_sc_hd/verilog
        set vfiles [list $v/primitives.v $v/sky130_fd_sc_hd.v]
        # zero-delay model: UNIT_DELAY empty, so a sample is never inside a model delay
        set vflags {-DFUNCTIONAL -DUNIT_DELAY=}
        set cdl $pdk/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
    } else {
        if {![file isdir $sim::root/cells/$dir]} { seq::bad "$cell: no cell directory cells/$dir" }
        set vfiles [list $sim::root/cells/$dir/$cell.v]
        set vflags {-grelative-include}   ;# models include verilog/*.vh relative to themselves
        # a model built on the kit's UDPs (udp_dff$P, udp_mux_2to1, ...) gets the kit primitives file
        if {[file readable [lindex $vfiles 0]]} {
            set fh [open [lindex $vfiles 0]]; set t [read $fh]; close $fh
            if {[string match *sky130_fd_sc_hd__udp_* $t]} {
                set vfiles [linsert $vfiles 0 $pdk/libs.ref/sky130_fd_sc_hd/verilog/primitives.v]
            }
        }
        set cdl $sim::root/cells/$dir/$cell.cdl
    }
    foreach f [concat $vfiles [list $cdl]] {
        if {![file readable $f]} { seq::bad "$cell: $f not found" }
    }
    return [dict create cell $cell dir $dir vfiles $vfiles vflags $vflags cdl $cdl]
}

# Ports of the cell's Verilog module (the variant without power pins):
# returns dict inputs {..} outputs {..} in declaration order.
proc seq::verilog_ports {cell files} {
    foreach f $files {
        set fh [open $f r]; set text [read $fh]; close $fh
        set start 0
        while {[regexp -indices -start $start "\\mmodule\\s+$cell\\s*\\(" $text at]} {
            set b [lindex $at 0]
            set e [string first endmodule $text $b]
            if {$e < 0} break
            set start $e
            set body [string range $text $b $e]
            # strip comments
            regsub -all {/\*.*?\*/} $body {} body
            regsub -all -line {//.*$} $body {} body
            set hdr [string range $body 0 [string first ";" $body]]
            if {[regexp {\mVPWR\M} $hdr]} continue
            set ins {} ; set outs {}
            foreach {all dir list} [regexp -all -inline {\m(input|output)\s+(?:wire\s+|reg\s+)?([A-Za-z_]\w*(?:\s*,\s*[A-Za-z_]\w*)*)} $body] {
                foreach p [split $list ,] {
                    set p [string trim $p]
                    if {$p eq ""} continue
                    if {$dir eq "input"} { lappend ins $p } else { lappend outs $p }
                }
            }
            if {[llength $ins] && [llength $outs]} {
                return [dict create inputs $ins outputs $outs]
            }
        }
    }
    seq::bad "$cell: no module $cell (without power pins) with inputs and outputs in [join $files {, }]"
}

# Ports of .subckt <cell> in a SPICE/CDL file (kit spice, our CDL or an extracted netlist)
proc seq::spice_ports {file cell} {
    if {![file readable $file]} { seq::bad "$cell: $file not readable" }
    set fh [open $file r]; set text [read $fh]; close $fh
    regsub -all {\n\+} $text { } text
    if {![regexp -nocase -line "^\\.subckt\\s+$cell\\s+(\[^\n\]*)$" $text -> plist]} {
        seq::bad "$cell: no .subckt $cell in $file"
    }
    set ports {}
    foreach p $plist { if {[string first = $p] < 0} { lappend ports $p } }
    return $ports
}

# The cell's pins, checked three ways: Verilog module, CDL, the netlist under test.
# Returns dict inputs outputs ports(netlist order).  needclk 0: combinational cells allowed
proc seq::pins {views netlist {needclk 1}} {
    set cell [dict get $views cell]
    set vp [seq::verilog_ports $cell [dict get $views vfiles]]
    set ins [dict get $vp inputs] ; set outs [dict get $vp outputs]
    set cdlp [seq::spice_ports [dict get $views cdl] $cell]
    set want [lsort [concat $ins $outs $seq::power]]
    if {[lsort $cdlp] ne $want} {
        seq::bad "$cell: CDL [dict get $views cdl] ports {$cdlp} differ from Verilog ports + supplies {$want}"
    }
    set np [seq::spice_ports $netlist $cell]
    foreach p $want {
        if {[lsearch -exact $np $p] < 0} { seq::bad "$cell: port $p missing on .subckt $cell in $netlist" }
    }
    if {$needclk && "CLK" ni $ins} { seq::bad "$cell: no CLK input (inputs: $ins); only rising-edge CLK flops are supported" }
    return [dict create inputs $ins outputs $outs ports $np]
}

# ---- vectors --------------------------------------------------------------------------------

# One cycle = values applied before rising edge k (changed at the previous
# cycle's 3/4 point, i.e. mid-low phase), optional off-grid events
# {pin value offset_from_edge_k} and extra samples {offset label-suffix what}.
# seq::vectors returns a list of cycles: {vals events xsamples note}
proc seq::vectors {inputs} {
    set data [lsearch -all -inline -not -exact $inputs CLK]
    set data [lsearch -all -inline -not -exact $data RESET_B]
    set has [dict create]
    foreach p {D DE SCD SCE RESET_B} { dict set has $p [expr {$p in $inputs}] }
    set extras {}
    foreach p $data { if {$p ni $seq::known} { lappend extras $p } }

    # state: current values of every data input
    set st [dict create]
    foreach p $data { dict set st $p 0 }
    if {[dict get $has DE]} { dict set st DE 1 }
    if {[dict get $has RESET_B]} { dict set st RESET_B 1 }
    set cyc {}
    # add one cycle: pin value pairs (missing pins ignored)
    set add {{cycvar stvar pv note {events {}} {xs {}}} {
        upvar 1 $cycvar cyc $stvar st
        foreach {p v} $pv { if {[dict exists $st $p]} { dict set st $p $v } }
        lappend cyc [list $st $events $xs $note]
        # an off-grid event leaves its level for the following cycles
        foreach ev $events { lassign $ev p v ; dict set st $p $v }
    }}
    set nb {{v} { expr {1 - $v} }}

    # A: data capture, SCD (if any) opposite to D so a swap shows
    if {[dict get $has D]} {
        foreach d {1 0 1 1 0 0 1 0} {
            apply $add cyc st [list SCE 0 DE 1 D $d SCD [apply $nb $d]] "data D=$d"
        }
    }
    # B: scan shift, D opposite to SCD
    if {[dict get $has SCE] && [dict get $has SCD]} {
        foreach s {1 0 0 1 1 0 1 0} {
            apply $add cyc st [list SCE 1 DE 1 SCD $s D [apply $nb $s]] "scan SCD=$s"
        }
        # C: mux select both ways with the data still, then with both moving
        foreach {sce d s} {0 1 0  1 1 0  0 1 0  1 1 0  1 0 1  0 0 1  1 0 1  0 0 1  0 1 1  1 0 0} {
            apply $add cyc st [list SCE $sce D $d SCD $s DE 1] "select SCE=$sce D=$d SCD=$s"
        }
    }
    # D: enable hold / load
    if {[dict get $has DE]} {
        foreach {de d} {1 1  0 0  0 0  0 0  1 0  0 1  0 1  1 1  0 0  1 0} {
            apply $add cyc st [list SCE 0 DE $de D $d SCD [apply $nb $d]] "enable DE=$de D=$d"
        }
        # hold with D toggling every cycle (a hold path that leaks D shows), each level held
        foreach {de d} {1 1  0 0  0 1  0 0  1 0  0 1  0 0  0 1} {
            apply $add cyc st [list SCE 0 DE $de D $d SCD [apply $nb $d]] "enable hold, D toggling: DE=$de D=$d"
        }
        if {[dict get $has SCE]} {
            # scan overrides the hold: DE=0, SCE=1 shifts SCD in
            foreach {sce de d s} {0 1 1 0  1 0 1 0  0 0 1 1  1 0 0 1  1 1 0 0  0 0 1 1} {
                apply $add cyc st [list SCE $sce DE $de D $d SCD $s] "enable+scan SCE=$sce DE=$de D=$d SCD=$s"
            }
        }
    }
    # E: asynchronous reset
    if {[dict get $has RESET_B]} {
        set dpin [expr {[dict get $has D] ? "D" : "SCD"}]
        set sce  [expr {[dict get $has D] ? 0 : 1}]
        apply $add cyc st [list SCE $sce DE 1 $dpin 1] "reset: load 1"
        # RESET_B falls 0.5 ns after this edge (clock high), sampled 1.3 ns later
        apply $add cyc st [list $dpin 1] "reset: asserted in clock-high phase" \
            {{RESET_B 0 500}} {{1800 rst_hi "1.3 ns after RESET_B fell (CLK high)"}}
        apply $add cyc st [list $dpin 1] "reset: held low over a rising edge, D=1"
        # released mid-low phase, 1 ns before the edge: recovery
        apply $add cyc st [list $dpin 1 RESET_B 1] "reset: released 1 ns before edge (recovery), D=1"
        apply $add cyc st [list $dpin 0] "reset: after release D=0"
        apply $add cyc st [list $dpin 1] "reset: load 1"
        # asserted in the clock-low phase 1.8 ns before the next edge (the regular
        # sample before that edge sees it), held over the edge, released
        apply $add cyc st [list $dpin 1] "reset: asserted in clock-low phase, 1.8 ns before the sample" \
            {{RESET_B 0 2200}}
        apply $add cyc st [list $dpin 1] "reset: held low over a rising edge, D=1"
        apply $add cyc st [list $dpin 1 RESET_B 1] "reset: released, D=1"
        apply $add cyc st [list $dpin 0] "reset: D=0"
        # around the clock edges: asserted 0.2 ns after an edge that loads 1, held over the
        # next edge and released 1 ns after it, in the clock-high phase (removal side): Q
        # must stay 0 until the following edge, which loads D again
        apply $add cyc st [list $dpin 1] "reset: load 1, asserted 0.2 ns after the edge" \
            {{RESET_B 0 200}} {{1400 rst_edge "1.2 ns after RESET_B fell 0.2 ns after the edge"}}
        apply $add cyc st [list $dpin 1] "reset: held over the edge, released 1 ns after it (CLK high), D=1" \
            {{RESET_B 1 1000}} {{1900 rel_hi "0.9 ns after RESET_B rose in the clock-high phase"}}
        apply $add cyc st [list $dpin 1] "reset: first edge after a clock-high release loads D=1"
        # a 1 ns pulse in the clock-low phase, released 0.7 ns before the edge (recovery side)
        apply $add cyc st [list $dpin 1] "reset: 1 ns pulse in the clock-low phase" \
            {{RESET_B 0 2300} {RESET_B 1 3300}} {{2900 rst_pulse "0.6 ns into a 1 ns RESET_B pulse (CLK low)"}}
        apply $add cyc st [list $dpin 1] "reset: the edge 0.7 ns after the pulse loads D=1"
        apply $add cyc st [list $dpin 0] "reset: then D=0"
    }
    # F: extra data inputs (e.g. the adder inputs of accbit): count through every code
    if {[llength $extras]} {
        set n [llength $extras]
        if {$n > 6} { seq::bad "more than 6 unknown data inputs ($extras)" }
        set codes {}
        for {set c 0} {$c < (1 << $n)} {incr c} { lappend codes $c }
        # forwards, then backwards in Gray order, so each code is met after different predecessors
        for {set c [expr {(1 << $n) - 1}]} {$c >= 0} {incr c -1} { lappend codes [expr {$c ^ ($c >> 1)}] }
        foreach c $codes {
            set pv [list SCE 0 DE 1]
            for {set i 0} {$i < $n} {incr i} { lappend pv [lindex $extras $i] [expr {($c >> ($n - 1 - $i)) & 1}] }
            apply $add cyc st $pv "extras [join $extras {}]=[format %0${n}b $c]"
        }
    }
    # G: pseudo-random over every data input (fixed LFSR seed, repeatable)
    set lfsr 0xACE1
    for {set k 0} {$k < 16} {incr k} {
        set pv {}
        foreach p $data {
            set bit [expr {(($lfsr >> 0) ^ ($lfsr >> 2) ^ ($lfsr >> 3) ^ ($lfsr >> 5)) & 1}]
            set lfsr [expr {(($lfsr >> 1) | ($bit << 15)) & 0xFFFF}]
            lappend pv $p [expr {$lfsr & 1}]
        }
        apply $add cyc st $pv "random [join [lmap {p v} $pv {set x $p=$v}]]"
    }
    return $cyc
}

# Cycles -> schedule.  T period, edge ramp, t0 first rising edge (ps).
# Inputs for edge k change at edge(k-1) + 3T/4; regular sample before edge
# k+1 at edge(k+1) - tpre.
proc seq::schedule {inputs cycles T edge t0 {tpre 20}} {
    set pins [dict create]
    foreach p $inputs { dict set pins $p {} }
    set samples {} ; set clock {}
    set n [llength $cycles]
    set last [dict create]
    set k 0
    foreach c $cycles {
        lassign $c vals events xs note
        set te [expr {$t0 + $k * $T}]
        set tchg [expr {$k == 0 ? 0 : $te - $T / 4}]
        # extra data inputs (accbit's A B CIN) pass an adder before the flop's D: they change
        # 1/4 period after the previous edge (3 ns of setup in the 4 ns bench), the others mid-low
        set tchgx [expr {$k == 0 ? 0 : $te - 3 * $T / 4}]
        dict for {p v} $vals {
            if {![dict exists $last $p] || [dict get $last $p] != $v} {
                dict lappend pins $p [expr {$p in $seq::known ? $tchg : $tchgx}] $v
                dict set last $p $v
            }
        }
        foreach ev $events {
            lassign $ev p v off
            dict lappend pins $p [expr {$te + $off}] $v
            dict set last $p $v
        }
        lappend clock $te
        foreach x $xs {
            lassign $x off lab what
            lappend samples [list [expr {$te + $off}] c${k}_$lab "cycle $k ($note): $what"]
        }
        lappend samples [list [expr {$te + $T - $tpre}] c${k} "cycle $k ($note): after edge $k, sampled before edge [expr {$k + 1}]"]
        incr k
    }
    # the clock: low at 0, rises at each edge, falls T/2 later; one more edge closes the last sample
    set ck {0 0}
    foreach te [concat $clock [list [expr {$t0 + $n * $T}]]] {
        lappend ck $te 1 [expr {$te + $T / 2}] 0
    }
    dict set pins CLK $ck
    # RESET_B events may come from vals too (kept in order by time)
    dict for {p l} $pins {
        set pairs {}
        foreach {t v} $l { lappend pairs [list $t $v] }
        set pairs [lsort -integer -index 0 $pairs]
        dict set pins $p [concat {*}$pairs]
    }
    return [dict create pins $pins samples [lsort -integer -index 0 $samples] clock $clock \
        tend [expr {$t0 + $n * $T + $T / 2}] edge $edge T $T]
}

# ---- Icarus: expected outputs at every sample ------------------------------------------------
# returns dict label -> {out value ...} (value 0, 1 or x)
proc seq::expected {views pins sched work} {
    sim::need_tool iverilog ; sim::need_tool vvp
    set cell [dict get $views cell]
    set ins [dict get $pins inputs] ; set outs [dict get $pins outputs]
    set edge [dict get $sched edge]
    set half [expr {$edge / 2}]
    # events: {time order text}; samples sort before changes at the same instant
    set ev {}
    dict for {p l} [dict get $sched pins] {
        foreach {t v} $l {
            set tt [expr {$t == 0 ? 0 : $t + $half}]
            lappend ev [list $tt 1 "$p = 1'b$v;"]
        }
    }
    set fmt [join [lrepeat [llength $outs] %b] " "]
    foreach s [dict get $sched samples] {
        lassign $s t lab
        lappend ev [list $t 0 "\$display(\"S $lab $fmt\", [join $outs ,]);"]
    }
    set ev [lsort -integer -index 1 $ev]
    set ev [lsort -integer -index 0 $ev]
    set tb $work/tb_$cell.v
    set fh [open $tb w]
    puts $fh "`timescale 1ps / 1ps"
    puts $fh "module tb;"
    puts $fh "  reg [join $ins {, }];"
    puts $fh "  wire [join $outs {, }];"
    set conn [lmap p [concat $ins $outs] {set x ".$p\($p\)"}]
    puts $fh "  $cell dut ([join $conn {, }]);"
    puts $fh "  initial begin"
    set now 0
    foreach e $ev {
        lassign $e t o text
        if {$t > $now} { puts $fh "    #[expr {$t - $now}];"; set now $t }
        puts $fh "    $text"
    }
    puts $fh "    \$finish;"
    puts $fh "  end"
    puts $fh "endmodule"
    close $fh
    set vvpf $work/tb_$cell.vvp
    if {[catch {exec iverilog -o $vvpf {*}[dict get $views vflags] $tb {*}[dict get $views vfiles] 2>@1} err]} {
        if {![file exists $vvpf]} { seq::bad "$cell: iverilog failed on $tb: [string range $err 0 500]" }
    }
    if {[catch {exec vvp -n $vvpf} out]} {
        if {![string match *S\ c* $out]} { seq::bad "$cell: vvp failed on $vvpf: [string range $out 0 500]" }
    }
    set exp [dict create]
    foreach line [split $out \n] {
        if {[regexp {^S (\S+) (.*)$} $line -> lab vals]} {
            set d [dict create]
            foreach o $outs v $vals { dict set d $o [string tolower $v] }
            dict set exp $lab $d
        }
    }
    if {[dict size $exp] != [llength [dict get $sched samples]]} {
        seq::bad "$cell: Icarus gave [dict size $exp]/[llength [dict get $sched samples]] samples (see $tb)"
    }
    return $exp
}

# ---- SPICE ------------------------------------------------------------------------------------
# PWL text of a 0/1 level list {t v ...} (ps) with linear ramps of edge ps
proc seq::pwl {levels vdd edge} {
    set pts {}
    lassign $levels t v
    set prev $v
    lappend pts 0 [expr {$prev * $vdd}]
    foreach {t v} [lrange $levels 2 end] {
        if {$v == $prev} continue
        if {$t == 0} { set pts [list 0 [expr {$v * $vdd}]]; set prev $v; continue }
        lappend pts ${t}p [expr {$prev * $vdd}] [expr {$t + $edge}]p [expr {$v * $vdd}]
        set prev $v
    }
    return "PWL([join $pts])"
}

# Run ngspice on a deck; like sim::ngspice but bad runs exit 2 (seq::bad).
proc seq::ngspice {deck log} {
    proc ::sim::die {msg} { seq::bad $msg }
    return [sim::ngspice $deck $log]
}

# ps -> SPICE time
proc seq::ts {t} { return ${t}p }
