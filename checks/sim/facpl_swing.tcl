# checks/sim/facpl_swing.tcl -- the voltage swing that the internal nodes of the
# CPL adder cells (facpl) reach, measured on their R+C extracted netlists.
#
# Usage: tclsh checks/sim/facpl_swing.tcl ?-cells "facpl_1 facpl_2"? ?-corners "tt ss ..."?
#                                         ?-md reports/facpl_swing.md? ?-csv reports/facpl_swing.csv?
#   (make facpl-swing runs it with the defaults after extracting the cells)
# Netlists: build/cells/<cell>/rc/sky130_tallrow__<cell>.rc.spice (checks/extract_rc.tcl).
# Corners: tt (1.80 V 25 C), ss (1.60 V 125 C), ss_n40C_1v60, ff_n40C_1v95 (checks/sim/common.tcl).
#
# Stimulus: the Eulerian circuit over all 56 ordered transitions of the 8 input
# codes (as the compare bench), ideal sources with 100 ps edges, 3 ns per code,
# 4 fF on SUM and COUT.  Every internal net of the cell is sampled 10 ps before
# the end of each code window (settled level) and sorted by the net's logic
# value for that code.  Per net: the lowest and highest settled high level,
# the highest settled low level; swing = lowest high - highest low.
# Net classes:
#   pass-L1   level-1 Matrix nodes (OR AND NOR NAND X XN, per slice): driven only
#             through nfet pass transistors, no pull-up -> high level VDD - Vtn
#   pass-L2   level-2 nodes S Sb CO COb: nfet pass network + cross-coupled Pull-up
#   inv-in    input-stage inverter outputs (Ab Bb Cb of each row): static CMOS
# Writes the Markdown report and the CSV (columns: cell,corner,vdd_V,temp_C,
# class,net,high_min_V,high_max_V,low_max_V,swing_V); prints one line per cell
# and corner, "PASS facpl-swing ..." at the end; exit 1 on a failed run, 2 on bad input.

source [file join [file dirname [info script]] common.tcl]
set t0 [clock milliseconds]

proc usage {msg} {
    puts stderr "facpl_swing: $msg"
    puts stderr {usage: tclsh checks/sim/facpl_swing.tcl ?-cells "facpl_1 facpl_2"? ?-corners "tt ss ss_n40C_1v60 ff_n40C_1v95"? ?-md FILE? ?-csv FILE?}
    exit 2
}
set cells {facpl_1 facpl_2}
set corners {tt ss ss_n40C_1v60 ff_n40C_1v95}
set md  $sim::root/reports/facpl_swing.md
set csv $sim::root/reports/facpl_swing.csv
if {[llength $argv] % 2} { usage "options come in pairs" }
foreach {o v} $argv {
    switch -- $o {
        -cells   { set cells $v }
        -corners { set corners $v }
        -md      { set md [file normalize $v] }
        -csv     { set csv [file normalize $v] }
        default  { usage "unknown option '$o'" }
    }
}
if {![llength $cells] || ![llength $corners]} { usage "no cells or no corners" }
foreach c $corners {
    if {$c ni {tt ss tt_025C_1v80 ss_125C_1v60 ss_n40C_1v60 ff_n40C_1v95}} { usage "unknown corner '$c'" }
}
foreach c $cells {
    if {![regexp {^facpl_[0-9a-z]+$} $c]} { usage "'$c' is not a facpl cell" }
}
set pdk [sim::pdk]
sim::need_tool ngspice

# Eulerian circuit of the complete directed graph on 8 codes (Hierholzer)
proc euler {n} {
    for {set u 0} {$u < $n} {incr u} {
        set adj($u) {}
        for {set v [expr {$n - 1}]} {$v >= 0} {incr v -1} { if {$v != $u} { lappend adj($u) $v } }
    }
    set stack {0}; set circ {}
    while {[llength $stack]} {
        set u [lindex $stack end]
        if {[llength $adj($u)]} {
            set v [lindex $adj($u) end]; set adj($u) [lrange $adj($u) 0 end-1]
            lappend stack $v
        } else {
            lappend circ $u; set stack [lrange $stack 0 end-1]
        }
    }
    set r {}
    for {set i [expr {[llength $circ] - 1}]} {$i >= 0} {incr i -1} { lappend r [lindex $circ $i] }
    return $r
}
set seq [euler 8]
if {[llength $seq] != 57} { sim::die "facpl_swing: internal: Eulerian circuit has [llength $seq] codes" }

proc netclass {net} {
    if {[regexp {^(OR|AND|NOR|NAND|X|XN)_[0-9]+$} $net]} { return pass-L1 }
    if {$net in {S Sb CO COb}} { return pass-L2 }
    if {[regexp {^[ABC]b_[cs]$} $net]} { return inv-in }
    return ""
}

# logic value of an internal net for an input code (A = bit 2, B = bit 1, CIN = bit 0)
proc logic {net code} {
    set a [expr {($code >> 2) & 1}]; set b [expr {($code >> 1) & 1}]; set c [expr {$code & 1}]
    regsub {_[0-9cs]+$} $net {} base
    switch -- $base {
        OR   { return [expr {$a | $b}] }
        AND  { return [expr {$a & $b}] }
        NOR  { return [expr {!($a | $b)}] }
        NAND { return [expr {!($a & $b)}] }
        X    { return [expr {$a ^ $b}] }
        XN   { return [expr {!($a ^ $b)}] }
        S    { return [expr {$a ^ $b ^ $c}] }
        Sb   { return [expr {!($a ^ $b ^ $c)}] }
        CO   { return [expr {($a & $b) | ($c & ($a | $b))}] }
        COb  { return [expr {!(($a & $b) | ($c & ($a | $b)))}] }
        Ab   { return [expr {!$a}] }
        Bb   { return [expr {!$b}] }
        Cb   { return [expr {!$c}] }
    }
    error "facpl_swing: internal: no logic function for net $net"
}

# internal nets of an extracted netlist and one probe node each (a device
# terminal: <net>.t<N>, or the bare net name)
proc probes {netlist cell} {
    set fh [open $netlist r]; set text [read $fh]; close $fh
    regsub -all {\n\+} $text { } text
    set in 0; set nodes [dict create]
    foreach l [split $text \n] {
        if {[regexp -nocase "^\\.subckt\\s+$cell\\s" $l]} { set in 1; continue }
        if {$in && [regexp -nocase {^\.ends} $l]} break
        if {!$in || ![regexp -nocase {^([xrc])\S*\s+(.*)$} $l -> kind rest]} continue
        set toks [split [string trim $rest]]
        set n [expr {[string tolower $kind] eq "x" ? 4 : 2}]
        foreach t [lrange $toks 0 [expr {$n-1}]] {
            set base [lindex [split $t .] 0]
            if {[netclass $base] eq ""} continue
            # prefer a device terminal
            if {![dict exists $nodes $base] || ([string tolower $kind] eq "x" && ![string match *.t* [dict get $nodes $base]])} {
                dict set nodes $base $t
            }
        }
    }
    return $nodes
}

set tcode 3e-9; set tedge 100e-12; set tsamp 10e-12
set work $sim::root/build/sim/facpl_swing/[pid]   ;# per run: two runs at once must not share decks
file mkdir $work
set jobs {}
foreach c $cells {
    set cell sky130_tallrow__$c
    set net [sim::build]/cells/$c/rc/$cell.rc.spice
    if {![file readable $net]} { sim::die "facpl_swing: $c: no extracted netlist $net (make extract)" }
    # a private copy: a rebuild of the cell while the decks run must not change them
    file copy -force $net $work/$cell.rc.spice
    set net $work/$cell.rc.spice
    set ports [sim::subckt_ports $net $cell]
    set pr [probes $net $cell]
    if {[dict size $pr] < 16} { sim::die "facpl_swing: $c: only [dict size $pr] internal nets found in $net (labels lost?)" }
    dict set probe $c $pr
    foreach corner $corners {
        set cn [sim::corner $corner]
        set vdd [dict get $cn vdd]
        set d $work/${c}_$corner
        file delete -force $d; file mkdir $d
        set deck $d/swing.spice
        set fh [open $deck w]
        puts $fh "* facpl_swing: $cell $corner ($vdd V, [dict get $cn temp] C)"
        puts $fh ".lib $pdk/libs.tech/combined/sky130.lib.spice [dict get $cn lib]"
        puts $fh ".include $net"
        puts $fh ".temp [dict get $cn temp]"
        puts $fh ".option temp=[dict get $cn temp] tnom=25"
        puts $fh "VDD vpwr 0 $vdd"
        puts $fh "VSS vgnd 0 0"
        foreach pin {A B CIN} bit {2 1 0} {
            set prev [expr {([lindex $seq 0] >> $bit) & 1}]
            set pts [list 0 [expr {$prev * $vdd}]]
            for {set k 1} {$k < [llength $seq]} {incr k} {
                set b [expr {([lindex $seq $k] >> $bit) & 1}]
                set t [expr {$k * $tcode}]
                lappend pts $t [expr {$prev * $vdd}] [expr {$t + $tedge}] [expr {$b * $vdd}]
                set prev $b
            }
            puts $fh "V$pin [string tolower $pin] 0 PWL([join $pts])"
        }
        set map [dict create VPWR vpwr VPB vpwr VGND vgnd VNB vgnd A a B b CIN cin SUM sum COUT cout]
        puts $fh [sim::inst dut $cell $ports $map]
        puts $fh "Csum sum 0 4f"
        puts $fh "Ccout cout 0 4f"
        puts $fh ".tran 20p [expr {[llength $seq] * $tcode}]"
        set i 0
        dict for {n node} $pr {
            for {set k 0} {$k < [llength $seq]} {incr k} {
                puts $fh ".measure tran s${i}_$k FIND v(xdut.[string tolower $node]) AT=[expr {($k + 1) * $tcode - $tsamp}]"
            }
            incr i
        }
        puts $fh ".end"
        close $fh
        lappend jobs [list $c $corner $deck $d/swing.log]
    }
}

# run the decks in parallel (one ngspice each, up to 4 at a time)
set par 4
set running {}
set results [dict create]
proc start {job} {
    lassign $job c corner deck log
    sim::spiceinit [file dirname $deck]
    set f [open "|sh -c {cd [file dirname $deck] && ngspice -b swing.spice > swing.log 2>&1; echo \$?}" r]
    return $f
}
set queue $jobs
set active {}
while {[llength $queue] || [llength $active]} {
    while {[llength $queue] && [llength $active] < $par} {
        set j [lindex $queue 0]; set queue [lrange $queue 1 end]
        lappend active [list [start $j] $j]
    }
    # wait for the oldest
    lassign [lindex $active 0] f j
    set active [lrange $active 1 end]
    set rc [string trim [read $f]]
    catch {close $f}
    lassign $j c corner deck log
    if {$rc ne "0"} { sim::die "facpl_swing: ngspice exited $rc on $deck (log $log)" }
    set fh [open $log r]; set out [read $fh]; close $fh
    foreach pat {{*simulation(s) aborted*} {*Timestep too small*} {*Error on line*} {*unknown subckt*} {*no such vector*}} {
        if {[string match -nocase $pat $out]} { sim::die "facpl_swing: ngspice failed on $deck (log $log)" }
    }
    dict set results $c $corner [sim::measures $out]
}

# ---- evaluate ----------------------------------------------------------------------
set rows {}
set summary {}
foreach c $cells {
    foreach corner $corners {
        set cn [sim::corner $corner]; set vdd [dict get $cn vdd]
        set m [dict get $results $c $corner]
        set i 0
        set cls [dict create]
        dict for {n node} [dict get $probe $c] {
            set hi {}; set lo {}
            for {set k 0} {$k < [llength $seq]} {incr k} {
                set key s${i}_$k
                if {![dict exists $m $key] || [dict get $m $key] eq "failed"} { sim::die "facpl_swing: $c $corner: no sample $key of $n (log $work/${c}_$corner/swing.log)" }
                set v [dict get $m $key]
                if {[logic $n [lindex $seq $k]]} { lappend hi $v } else { lappend lo $v }
            }
            incr i
            if {![llength $hi] || ![llength $lo]} { sim::die "facpl_swing: $c $corner: net $n never toggles (highs [llength $hi], lows [llength $lo])" }
            set hmin [tcl::mathfunc::min {*}$hi]; set hmax [tcl::mathfunc::max {*}$hi]; set lmax [tcl::mathfunc::max {*}$lo]
            set k [netclass $n]
            lappend rows [list $c $corner $vdd [dict get $cn temp] $k $n $hmin $hmax $lmax [expr {$hmin - $lmax}]]
            if {![dict exists $cls $k]} { dict set cls $k [list $hmin $hmax $lmax] } else {
                lassign [dict get $cls $k] a b l
                dict set cls $k [list [expr {min($a,$hmin)}] [expr {max($b,$hmax)}] [expr {max($l,$lmax)}]]
            }
        }
        foreach k {pass-L1 pass-L2 inv-in} {
            lassign [dict get $cls $k] a b l
            lappend summary [list $c $corner $vdd [dict get $cn temp] $k $a $b $l]
            puts [format "facpl-swing %-8s %-13s %-8s high %.3f..%.3f V (VDD %.2f, %.0f%%), low <= %.3f V" $c $corner $k $a $b $vdd [expr {100.0*$a/$vdd}] $l]
        }
    }
}

# ---- write ---------------------------------------------------------------------------
set fh [open $csv w]
puts $fh "cell,corner,vdd_V,temp_C,class,net,high_min_V,high_max_V,low_max_V,swing_V"
foreach r $rows {
    lassign $r c corner vdd temp k n a b l s
    puts $fh [format "%s,%s,%.2f,%s,%s,%s,%.3f,%.3f,%.3f,%.3f" $c $corner $vdd $temp $k $n $a $b $l $s]
}
close $fh
set fh [open $md w]
puts $fh "# facpl: swing of the internal nodes\n"
puts $fh "Generated by `tclsh checks/sim/facpl_swing.tcl` (`make facpl-swing`); do not edit by hand."
puts $fh "Per-net figures: `reports/[file tail $csv]`.\n"
puts $fh "Netlists: R+C extraction of each cell (`checks/extract_rc.tcl`). Stimulus: all 56 ordered transitions of the"
puts $fh "8 input codes (Eulerian circuit), ideal sources with 100 ps edges, 3 ns per code, 4 fF on SUM and COUT."
puts $fh "Levels are settled values, sampled 10 ps before the end of each code window and sorted by the net's logic value for the code; \"high\" is the lowest and"
puts $fh "highest settled high level over all codes and all nets of the class, \"low\" the highest settled low level.\n"
puts $fh "Classes: **pass-L1** level-1 Matrix nodes (OR AND NOR NAND X XN of each slice), reached only through nfet pass"
puts $fh "transistors, no pull-up; **pass-L2** level-2 nodes S Sb CO COb (nfet pass network and the cross-coupled Pull-up);"
puts $fh "**inv-in** input-stage inverter outputs (static CMOS). SUM and COUT are full-swing CMOS inverter outputs.\n"
puts $fh "| cell | corner | VDD (V) | T (C) | class | high min (V) | high min / VDD | high max (V) | low max (V) |"
puts $fh "|---|---|---:|---:|---|---:|---:|---:|---:|"
foreach s $summary {
    lassign $s c corner vdd temp k a b l
    puts $fh [format "| %s | %s | %.2f | %s | %s | %.3f | %.0f %% | %.3f | %.3f |" $c $corner $vdd $temp $k $a [expr {100.0*$a/$vdd}] $b $l]
}
puts $fh ""
# the datasheet sentence, one per cell
foreach c $cells {
    set parts {}
    foreach s $summary {
        lassign $s cc corner vdd temp k a b l
        if {$cc ne $c || $k ne "pass-L1"} continue
        lappend parts [format "%.2f V at %s (VDD %.2f V, %s C)" $a $corner $vdd $temp]
    }
    set l2 {}
    foreach s $summary {
        lassign $s cc corner vdd temp k a b l
        if {$cc ne $c || $k ne "pass-L2"} continue
        lappend l2 [format "%.2f V at %s" $a $corner]
    }
    puts $fh "SWING $c: the level-1 pass-network nodes reach a high level of no less than [join $parts {, }];"
    puts $fh "the level-2 nodes (with Pull-up) reach [join $l2 {, }]; every low level is at most [format %.3f [tcl::mathfunc::max {*}[lmap s $summary {expr {[lindex $s 0] eq $c ? [lindex $s 7] : 0}}]]] V.\n"
}
close $fh
puts "PASS facpl-swing [join $cells { }] corners [join $corners { }]: $md, $csv ([expr {([clock milliseconds] - $t0)/1000.0}] s)"
