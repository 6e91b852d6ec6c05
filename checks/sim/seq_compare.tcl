# checks/sim/seq_compare.tcl -- our sequential (and half-adder) cells beside their
# nearest kit cells on one bench: area, clock-to-Q (or propagation delay for
# a combinational cell) and input capacitance per pin.  Writes reports/seq_compare.md.
#
# Usage: tclsh checks/sim/seq_compare.tcl ?-corner tt|ss? ?-only REGEXP? ?-report PATH?
#                                         ?-pairs {dir {kitcell ...} ...}?
#   -corner  process/voltage/temperature corner (default tt: 1.80 V 25 C)
#   -only    only the pairs whose our-cell dir matches REGEXP; the other pairs' sections of an
#            existing report are kept as they are
#   -pairs   replace the pair table (e.g. -pairs {fa28_1 sky130_fd_sc_hd__fa_1} to try the
#            bench on a cell that exists); with -pairs the default report is
#            build/sim/seq_compare/seq_compare.md, so reports/ only ever holds the real table
#
# For each pair: our cell sky130_tallrow__<dir> is measured when cells/<dir>/ holds its
# .v and .cdl and build/cells/<dir>/<cell>.mag is built; otherwise it is listed
# as pending.  Kit cells are always measured.  Every cell is extracted with R and C by
# checks/extract_rc.tcl (ours from its .mag, kit cells from the kit GDS).
#
# Bench (same for both sides, ideal sources, 80 ps edges, 4 fF on every output):
#   flops: the first 12 cycles of the func-seq vector sequence (checks/sim/seq/seqlib.tcl,
#     4 ns period); the outputs must also match the Verilog model at every sample.  Clock-to-Q is CLK 50 % to
#     output 50 % at every rising edge where Icarus says the output changes
#     (edges within one period of a RESET_B change excluded), split by output
#     direction: mean, min, max, count.
#   combinational cells: every single-input toggle from every code; delay from
#     the input's 50 % to the output's 50 %, same statistics per output and direction.
#   input capacitance: each input in turn swings 0 -> VDD and back (others at
#     rest: CLK 0, DE 1, RESET_B 1, all else 0, after one clock pulse); C = |charge
#     through that pin's source over 1.9 ns| / VDD, for the rising and falling swing.
#   area: ours from lib/lef/<cell>.lef SIZE (else the .mag FIXED_BBOX), kit from its LEF.
# Exit 0 report written, 1 a measured cell failed its function or a measure, 2 bad input.

set here [file dirname [file normalize [info script]]]
source [file join $here common.tcl]
source [file join $here seq seqlib.tcl]
proc ::sim::die {msg} { seq::bad $msg }

if {[catch {
set t0 [clock milliseconds]
set pairs {
    ha_1     {sky130_fd_sc_hd__ha_1}
    sdff_1   {sky130_fd_sc_hd__sdfxtp_1}
    sdff_2   {sky130_fd_sc_hd__sdfxtp_2}
    sdffr_1  {sky130_fd_sc_hd__sdfrtp_1}
    sedff_1  {sky130_fd_sc_hd__sedfxtp_1}
    edff_1   {sky130_fd_sc_hd__edfxtp_1}
    accbit_1 {sky130_fd_sc_hd__fa_1 sky130_fd_sc_hd__sdfxtp_1}
    accbit_2 {sky130_fd_sc_hd__fa_2 sky130_fd_sc_hd__sdfxtp_2}
}
set corner tt ; set only "" ; set report "" ; set custom 0
foreach {opt val} $argv {
    switch -- $opt {
        -corner { set corner $val }
        -only   { set only $val }
        -report { set report $val }
        -pairs  { set pairs $val ; set custom 1 }
        default { seq::bad "seq_compare: unknown option '$opt' (-corner -only -report -pairs)" }
    }
}
if {[llength $argv] % 2} { seq::bad "seq_compare: options come in pairs: $argv" }
if {[llength $pairs] % 2 || ![llength $pairs]} { seq::bad "seq_compare: -pairs needs {dir {kitcell ...} ...}" }
if {$only ne "" && [catch {regexp -- $only ""}]} { seq::bad "seq_compare: bad -only regexp '$only'" }
set cn   [sim::corner $corner]
set vdd  [dict get $cn vdd]
set pdk  [sim::pdk]
set kitd $pdk/libs.ref/sky130_fd_sc_hd
if {$report eq ""} {
    set report [expr {$custom ? "$sim::root/build/sim/seq_compare/seq_compare.md" : "$sim::root/reports/seq_compare.md"}]
}
set report [file normalize $report]
set work $sim::root/build/sim/seq_compare/$corner
file delete -force $work
file mkdir $work
sim::need_tool magic

# ---- helpers -----------------------------------------------------------------------------
proc extract {cell layout ports out} {
    global pdk
    file mkdir $out
    set log $out/$cell.extract.log
    set rc [catch {exec env CELL=$cell LAYOUT=$layout OUT=$out PORTS=$ports \
        magic -dnull -noconsole -rcfile $pdk/libs.tech/magic/sky130A.magicrc \
        $sim::root/checks/extract_rc.tcl < /dev/null > $log 2>@1} err]
    set net $out/$cell.rc.spice
    if {$rc || ![file exists $net]} { seq::bad "seq_compare: extraction of $cell failed (log $log)" }
    return $net
}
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
        return [list [format %.3f [expr {($x1 - $x0) * $s * 0.01}]] [format %.3f [expr {($y1 - $y0) * $s * 0.01}]]]
    }
    return {}
}
proc deck_head {fh title netlist} {
    global pdk cn
    puts $fh "* seq_compare.tcl: $title"
    puts $fh ".lib $pdk/libs.tech/combined/sky130.lib.spice [dict get $cn lib]"
    puts $fh ".include $netlist"
    puts $fh ".temp [dict get $cn temp]"
    puts $fh ".option temp=[dict get $cn temp] tnom=25"
    puts $fh "VDD vpwr 0 [dict get $cn vdd]"
    puts $fh "VSS vgnd 0 0"
}
proc netmap {ins outs} {
    set map [dict create VPWR vpwr VPB vpwr VGND vgnd VNB vgnd]
    foreach p [concat $ins $outs] { dict set map $p [string tolower $p] }
    return $map
}
proc stats {l} {
    if {![llength $l]} { return {} }
    set s 0.0
    foreach x $l { set s [expr {$s + $x}] }
    return [list [expr {$s / [llength $l]}] [tcl::mathfunc::min {*}$l] [tcl::mathfunc::max {*}$l] [llength $l]]
}
# rest level of an input in the capacitance bench
proc rest {p} { expr {$p in {DE RESET_B} ? 1 : 0} }

# Combinational schedule: from every code, toggle each input and come back.
proc comb_schedule {ins T edge} {
    set n [llength $ins]
    set codes {0}
    for {set c 0} {$c < (1 << $n)} {incr c} {
        for {set i 0} {$i < $n} {incr i} {
            lappend codes $c [expr {$c ^ (1 << ($n - 1 - $i))}] $c
        }
    }
    # drop repeats (c -> c)
    set seq {}
    foreach c $codes { if {![llength $seq] || [lindex $seq end] != $c} { lappend seq $c } }
    set pins [dict create] ; set samples {} ; set steps {}
    set k 0
    foreach c $seq {
        set t [expr {$k * $T}]
        for {set i 0} {$i < $n} {incr i} {
            set p [lindex $ins $i]
            set v [expr {($c >> ($n - 1 - $i)) & 1}]
            if {$k == 0 || [lindex [dict get $pins $p] end] != $v} {
                dict lappend pins $p [expr {$k == 0 ? 0 : $t}] $v
                if {$k > 0} { lappend steps [list $k $t $p $v] }
            }
        }
        lappend samples [list [expr {$t + $T - 20}] c$k "step $k code $c"]
        incr k
    }
    return [dict create pins $pins samples $samples steps $steps tend [expr {$k * $T}] edge $edge T $T clock {}]
}

# One ngspice run per cell: the timing circuit and the input-capacitance circuit.
# Returns {timing incap}: timing = dict <output> {rise {stats} fall {stats}} from;
# a cell that does not do what its Verilog model says is recorded in fails.
proc timing {name views pins netlist} {
    global work vdd fails
    set ins [dict get $pins inputs] ; set outs [dict get $pins outputs]
    set T 4000 ; set edge 80
    set seqcell [expr {"CLK" in $ins}]
    if {$seqcell} {
        # the first 12 cycles of the func-seq sequence (data capture, or scan
        # shift when there is no D): several Q rises and falls; func_seq.tcl
        # checks the whole sequence
        set sched [seq::schedule $ins [lrange [seq::vectors $ins] 0 11] $T $edge 1000]
    } else {
        set sched [comb_schedule $ins 2000 $edge]
    }
    set w $work/$name ; file mkdir $w
    set exp [seq::expected $views $pins $sched $w]
    set deck $w/bench.spice
    set fh [open $deck w]
    deck_head $fh "$name timing and input capacitance" $netlist
    foreach p $ins { puts $fh "V$p [string tolower $p] 0 [seq::pwl [dict get $sched pins $p] $vdd $edge]" }
    puts $fh [sim::inst dut [dict get $views cell] [dict get $pins ports] [netmap $ins $outs]]
    foreach o $outs { puts $fh "C$o [string tolower $o] 0 4f" }
    set tend [tcl::mathfunc::max [dict get $sched tend] [incap_deck $fh $views $pins]]
    # 20 ps step cap for the delay figures
    puts $fh ".tran 5p [seq::ts $tend] 0 20p"
    set i 0
    foreach s [dict get $sched samples] {
        foreach o $outs { puts $fh ".measure tran s${i}_[string tolower $o] FIND v([string tolower $o]) AT=[seq::ts [lindex $s 0]]" }
        incr i
    }
    # transitions to time
    set samples [dict get $sched samples]
    set plan {}
    if {$seqcell} {
        set rst {}
        if {[dict exists $sched pins RESET_B]} { foreach {t v} [dict get $sched pins RESET_B] { lappend rst $t } }
        set k 0
        foreach te [dict get $sched clock] {
            if {$k > 0} {
                set skip 0
                foreach t $rst { if {$t > 0 && $t >= $te - $T && $t < $te + $T} { set skip 1 } }
                if {!$skip} {
                    foreach o $outs {
                        set a [dict get $exp c[expr {$k - 1}] $o] ; set b [dict get $exp c$k $o]
                        if {$a in {0 1} && $b in {0 1} && $a != $b} { lappend plan [list $k $te CLK RISE $o $b] }
                    }
                }
            }
            incr k
        }
    } else {
        foreach st [dict get $sched steps] {
            lassign $st k t p v
            set idir [expr {$v ? "RISE" : "FALL"}]
            foreach o $outs {
                set a [dict get $exp c[expr {$k - 1}] $o] ; set b [dict get $exp c$k $o]
                if {$a in {0 1} && $b in {0 1} && $a != $b} {
                    lappend plan [list $k $t $p $idir $o $b]
                }
            }
        }
    }
    set j 0
    foreach pl $plan {
        lassign $pl k t p idir o b
        set odir [expr {$b ? "RISE" : "FALL"}]
        puts $fh ".measure tran d$j TRIG v([string tolower $p]) VAL=[expr {$vdd / 2}] TD=[seq::ts [expr {$t - 20}]] $idir=1 TARG v([string tolower $o]) VAL=[expr {$vdd / 2}] TD=[seq::ts $t] $odir=1"
        incr j
    }
    puts $fh ".end"
    close $fh
    set m [sim::measures [seq::ngspice $deck $w/bench.log]]
    set ic [incap_parse $name $m $pins $deck]
    # function first: the figures only count for a working cell
    set nbad 0 ; set i 0
    foreach s $samples {
        foreach o $outs {
            set e [dict get $exp [lindex $s 1] $o]
            set n s${i}_[string tolower $o]
            if {$e ni {0 1}} continue
            set v [expr {[dict exists $m $n] ? [dict get $m $n] : "failed"}]
            if {$v eq "failed" || ($e && $v < 0.9 * $vdd) || (!$e && $v > 0.1 * $vdd)} {
                if {$nbad < 5} { lappend fails "FAIL seq-compare $name [lindex $s 2]: $o = $v, expected $e (deck $deck)" }
                incr nbad
            }
        }
        incr i
    }
    if {$nbad} { lappend fails "FAIL seq-compare $name: $nbad samples disagree with the Verilog model (deck $deck)"; return [list {} $ic] }
    set res [dict create]
    foreach o $outs { foreach d {rise fall} { dict set acc $o,$d {} } }
    set j 0
    foreach pl $plan {
        lassign $pl k t p idir o b
        set v [expr {[dict exists $m d$j] ? [dict get $m d$j] : "failed"}]
        if {$v eq "failed" || $v <= 0 || $v > $T * 1e-12} {
            lappend fails "FAIL seq-compare $name: delay $p->$o at [expr {$t / 1000.0}] ns not measured ($v) (deck $deck)"
        } else {
            dict lappend acc $o,[expr {$b ? "rise" : "fall"}] $v
        }
        incr j
    }
    foreach o $outs { foreach d {rise fall} { dict set res $o $d [stats [dict get $acc $o,$d]] } }
    dict set res from [expr {$seqcell ? "CLK" : "input"}]
    return [list $res $ic]
}

# Input capacitance bench, a second DUT instance in the timing deck on nets
# c_<pin>: writes its sources and measures, returns its end time (ps).
proc incap_deck {fh views pins} {
    global vdd
    set ins [dict get $pins inputs] ; set outs [dict get $pins outputs]
    set edge 80 ; set W 4000 ; set tstart 4000
    set lv [dict create]
    foreach p $ins { dict set lv $p [list 0 [rest $p]] }
    if {"CLK" in $ins} { dict set lv CLK {0 0 1000 1 2000 0} }
    set k 0
    foreach p $ins {
        set t [expr {$tstart + $k * $W}]
        set r [rest $p]
        dict set lv $p [concat [dict get $lv $p] [list $t [expr {1 - $r}] [expr {$t + $W / 2}] $r]]
        dict set win $p [list $t [expr {$t + $W / 2}] $r]
        incr k
    }
    puts $fh "* ---- input capacitance: each input swings alone"
    set map [dict create VPWR vpwr VPB vpwr VGND vgnd VNB vgnd]
    foreach p [concat $ins $outs] { dict set map $p c_[string tolower $p] }
    foreach p $ins { puts $fh "Vc_$p c_[string tolower $p] 0 [seq::pwl [dict get $lv $p] $vdd $edge]" }
    puts $fh [sim::inst capdut [dict get $views cell] [dict get $pins ports] $map]
    foreach o $outs { puts $fh "Cc_$o c_[string tolower $o] 0 4f" }
    foreach p $ins {
        lassign [dict get $win $p] ta tb r
        # first swing leaves the rest level: rising unless the pin rests high
        set d1 [expr {$r ? "fall" : "rise"}] ; set d2 [expr {$r ? "rise" : "fall"}]
        puts $fh ".measure tran q_[string tolower $p]_$d1 INTEG i(vc_[string tolower $p]) FROM=[seq::ts $ta] TO=[seq::ts [expr {$ta + 1900}]]"
        puts $fh ".measure tran q_[string tolower $p]_$d2 INTEG i(vc_[string tolower $p]) FROM=[seq::ts $tb] TO=[seq::ts [expr {$tb + 1900}]]"
    }
    return [expr {$tstart + $k * $W}]
}
# Input capacitance from the measures: dict pin {rise C fall C} in farad
proc incap_parse {name m pins deck} {
    global vdd fails
    set res [dict create]
    foreach p [dict get $pins inputs] {
        foreach d {rise fall} {
            set n q_[string tolower $p]_$d
            if {![dict exists $m $n] || [dict get $m $n] eq "failed"} {
                lappend fails "FAIL seq-compare $name: no charge measure for $p $d (deck $deck)"
                dict set res $p $d ""
            } else {
                dict set res $p $d [expr {abs([dict get $m $n]) / $vdd}]
            }
        }
    }
    return $res
}

# Measure one cell: dict area {w h src} timing {...} incap {...} secs
proc measure {dir cell layout} {
    global kitd work measured
    if {[dict exists $measured $cell]} { dict set measured $cell secs 0.0 ; return [dict get $measured $cell] }
    set t [clock milliseconds]
    set views [seq::views $dir $cell]
    set cdlports [seq::spice_ports [dict get $views cdl] $cell]
    set net [extract $cell $layout $cdlports $work/rc]
    set pins [seq::pins $views $net 0]
    sim::check_geometry $net $cell
    if {[string match sky130_fd_sc_hd__* $cell]} {
        set size [lef_size $kitd/lef/sky130_fd_sc_hd.lef $cell] ; set src "kit LEF"
    } else {
        set size {} ; set src ""
        foreach lef [glob -nocomplain $sim::root/lib/lef/$cell.lef $sim::root/lib/*.lef $sim::root/lib/lef/*.lef] {
            set size [lef_size $lef $cell]
            if {[llength $size]} { set src [string map [list $sim::root/ {}] $lef]; break }
        }
        if {![llength $size]} { set size [mag_size $layout]; set src "[string map [list $sim::root/ {}] $layout] FIXED_BBOX" }
    }
    if {![llength $size]} { seq::bad "seq_compare: no SIZE for $cell" }
    lassign [timing $cell $views $pins $net] tm ic
    set r [dict create area [concat $size [list $src]] timing $tm incap $ic \
        inputs [dict get $pins inputs] outputs [dict get $pins outputs] \
        secs [format %.1f [expr {([clock milliseconds] - $t) / 1000.0}]]]
    dict set measured $cell $r
    return $r
}

# ---- run ---------------------------------------------------------------------------------
set measured [dict create]
set fails {}
set rows {}    ;# per pair: dir status ours refs
foreach {dir refs} $pairs {
    if {$only ne "" && ![regexp -- $only $dir]} continue
    set ocell sky130_tallrow__$dir
    set olayout $sim::root/build/cells/$dir/$ocell.mag
    set status ""
    if {![file readable $sim::root/cells/$dir/$ocell.v] || ![file readable $sim::root/cells/$dir/$ocell.cdl]} {
        set status "pending: cells/$dir/$ocell.v and .cdl not there yet"
    } elseif {![file readable $olayout]} {
        set status "pending: layout build/cells/$dir/$ocell.mag not built"
    }
    set ours {}
    if {$status eq ""} {
        set nf [llength $fails]
        set ours [measure $dir $ocell $olayout]
        puts "[expr {[llength $fails] > $nf ? "FAIL" : "OK"}] seq-compare $ocell measured ([dict get $ours secs] s)"
    } else {
        puts "PENDING seq-compare $ocell: $status"
    }
    set rr {}
    foreach r $refs {
        if {![regexp {^sky130_fd_sc_hd__[a-z0-9_]+$} $r]} { seq::bad "seq_compare: reference '$r' is not a kit hd cell" }
        set nf [llength $fails]
        lappend rr $r [measure [regsub {^sky130_fd_sc_hd__} $r {}] $r $kitd/gds/sky130_fd_sc_hd.gds]
        set secs [dict get $rr $r secs]
        puts "[expr {[llength $fails] > $nf ? "FAIL" : "OK"}] seq-compare $r [expr {$secs > 0 ? "measured ($secs s)" : "(measured above)"}]"
    }
    lappend rows [list $dir $status $ours $rr]
}
if {![llength $rows]} { seq::bad "seq_compare: no pair matches -only '$only'" }

# ---- report ------------------------------------------------------------------------------
proc ps {s} { if {![llength $s]} { return "-" } ; format "%.1f (%.1f-%.1f, n=%d)" [expr {[lindex $s 0] * 1e12}] [expr {[lindex $s 1] * 1e12}] [expr {[lindex $s 2] * 1e12}] [lindex $s 3] }
proc ff {c} { if {$c eq ""} { return "-" } ; format %.2f [expr {$c * 1e15}] }
proc cap {res p} {
    if {![llength $res] || ![dict exists $res incap $p]} { return "-" }
    set c [dict get $res incap $p]
    return "[ff [dict get $c rise]] / [ff [dict get $c fall]]"
}
proc area {res} {
    lassign [dict get $res area] w h src
    return [list [format %.4f [expr {$w * $h}]] "$w x $h um, $src"]
}
set md {}
lappend md "# Sequential cells (and ha_1) beside their nearest kit cells"
lappend md ""
lappend md "Generated by `tclsh checks/sim/seq_compare.tcl` (corner $corner); do not edit by hand."
lappend md ""
lappend md "Conditions: ngspice, `sky130.lib.spice [dict get $cn lib]`, $vdd V, [dict get $cn temp] C; every cell extracted with parasitic R and C"
lappend md "by `checks/extract_rc.tcl` (ours from build/cells/<dir>/<cell>.mag, kit cells from the kit GDS). Ideal PWL sources with 80 ps edges"
lappend md "on every input, **4 fF on every output**."
lappend md "- Clock-to-Q: CLK 50 % to output 50 %, at every rising edge of the first 12 cycles of the func-seq vector sequence (4 ns period, inputs settled 1 ns before the edge; accbit's adder inputs A B CIN 3 ns)"
lappend md "  where the cell's Verilog model says the output changes (edges within 4 ns of a RESET_B change left out); mean (min-max, n), by output direction."
lappend md "  Combinational cells: input 50 % to output 50 % over every single-input toggle from every input code."
lappend md "- Input capacitance: the pin alone swings 0 -> $vdd V -> 0 (others at rest: CLK 0, DE 1, RESET_B 1, others 0, after one clock pulse);"
lappend md "  C = |charge through the pin's source in 1.9 ns| / VDD, rising / falling swing, fF. Includes Miller charge of the gates the pin drives."
lappend md "- Area: ours from lib/lef SIZE (or the .mag FIXED_BBOX while no LEF exists), kit from the kit LEF."
lappend md ""
foreach row $rows {
    lassign $row dir status ours rr
    set ocell sky130_tallrow__$dir
    set refnames [dict keys $rr]
    lappend md "## $dir vs [join [lmap r $refnames {regsub {^sky130_fd_sc_hd__} $r {}}] { + }]"
    lappend md ""
    if {$status ne ""} { lappend md "Ours: **$status**; kit figures below." ; lappend md "" }
    set cols [concat [list "ours $ocell"] [lmap r $refnames {set x "kit $r"}]]
    lappend md "| metric | [join $cols { | }] |"
    lappend md "|---|[string repeat ---:| [llength $cols]]"
    # area
    set cells [concat [list $ours] [dict values $rr]]
    set line [list "area (um^2)"]
    foreach c $cells { lappend line [expr {[llength $c] ? "[lindex [area $c] 0] ([lindex [area $c] 1])" : "pending"}] }
    lappend md "| [join $line { | }] |"
    if {[llength $refnames] > 1} {
        set s 0.0
        foreach c [dict values $rr] { set s [expr {$s + [lindex [area $c] 0]}] }
        set line [list "area, kit cells summed (um^2)" [expr {[llength $ours] ? [lindex [area $ours] 0] : "pending"}]]
        lappend line [format %.4f $s]
        foreach x [lrange $refnames 1 end] { lappend line "-" }
        lappend md "| [join $line { | }] |"
    }
    # delays: every output of every cell, by name
    set outs {}
    foreach c $cells { if {[llength $c]} { foreach o [dict get $c outputs] { if {$o ni $outs} { lappend outs $o } } } }
    foreach o $outs {
        foreach d {rise fall} {
            set lbl ""
            set line {}
            foreach c $cells {
                if {![llength $c]} { lappend line pending; continue }
                if {![llength [dict get $c timing]] || ![dict exists $c timing $o]} { lappend line "-"; continue }
                set lbl "[dict get $c timing from]-to-$o, $o $d (ps)"
                lappend line [ps [dict get $c timing $o $d]]
            }
            lappend md "| $lbl | [join $line { | }] |"
        }
    }
    set ins {}
    foreach c $cells { if {[llength $c]} { foreach p [dict get $c inputs] { if {$p ni $ins} { lappend ins $p } } } }
    foreach p $ins {
        set line [list "C($p) rise / fall (fF)"]
        foreach c $cells { lappend line [expr {[llength $c] ? [cap $c $p] : "pending"}] }
        lappend md "| [join $line { | }] |"
    }
    lappend md ""
}
set dt [format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]]
foreach f [lrange $fails 0 29] { puts $f }
if {[llength $fails]} {
    puts "FAIL seq-compare: [llength $fails] problems; report not written (${dt} s)"
    exit 1
}
# with -only and an existing report: keep the sections of the pairs not run this time,
# in the order of the pair table (so one pair can be refreshed without re-measuring all)
if {$only ne "" && [file readable $report]} {
    set fh [open $report r]; set old [split [read $fh] \n]; close $fh
    set secs [dict create]; set cur ""
    foreach line $old {
        if {[regexp {^## (\S+) vs } $line -> d]} { set cur $d }
        if {$cur ne ""} { dict lappend secs $cur $line }
    }
    set head {}; set new [dict create]; set cur ""
    foreach line $md {
        if {[regexp {^## (\S+) vs } $line -> d]} { set cur $d }
        if {$cur eq ""} { lappend head $line } else { dict lappend new $cur $line }
    }
    set md $head
    foreach {dir refs} $pairs {
        if {[dict exists $new $dir]} { set md [concat $md [dict get $new $dir]] } \
        elseif {[dict exists $secs $dir]} { set md [concat $md [dict get $secs $dir]] }
    }
    while {[llength $md] && [lindex $md end] eq ""} { set md [lrange $md 0 end-1] }
    lappend md ""
}
file mkdir [file dirname $report]
set fh [open $report.tmp w]; puts $fh [join $md \n]; close $fh
file rename -force $report.tmp $report
set np [llength [lsearch -all -index 1 -not -exact $rows ""]]
puts "PASS seq-compare [llength $rows] pairs ([expr {[llength $rows] - $np}] measured, $np pending) -> $report (${dt} s)"
} err]} { seq::bad "seq_compare: internal error: $err ($::errorInfo)" }
