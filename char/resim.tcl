# char/resim.tcl -- independent re-simulation of one arc per cell against a
# Liberty file: the tables must predict a bench they were not made from.
#
#   tclsh char/resim.tcl -lib FILE -corner <corner> ?-cells "c1 c2"? ?-tol 10?
#
# For each cell with timing arcs: the first output pin (by name) and its first
# timing group with a cell_rise table.  Bench (written here, not by the
# characteriser): the related pin is driven through the kit's
# sky130_fd_sc_hd__inv_1 (its schematic netlist from libs.ref, so the edge is
# a real gate edge, not a ramp) from an ideal 150 ps ramp; the output carries
# the table's 4th load index; side pins follow the group's `when` or, without
# one, every side state that makes the output switch with the group's sense
# (one DUT each, each behind its own inverter and checked at its own pin
# slew, as the table is the worst over them;
# flip-flops: a data state that loads the new value, clock through the
# inverter).  The measured input slew (20-80 %) and the load are looked
# up in the table by bilinear interpolation (log-log axes not assumed:
# linear, as STA tools do) and cell_rise, cell_fall, rise_transition and
# fall_transition must agree within tol % (default 10).
# Prints PASS/FAIL resim <cell> lines; exit 1 when any arc misses, 2 on bad input.

source [file join [file dirname [info script]] core.tcl]

set lib "" ; set corner "" ; set cells {} ; set tol 10.0
for {set i 0} {$i < [llength $argv]} {incr i} {
    switch -- [lindex $argv $i] {
        -lib    { set lib [lindex $argv [incr i]] }
        -corner { set corner [lindex $argv [incr i]] }
        -cells  { set cells [lindex $argv [incr i]] }
        -tol    { set tol [lindex $argv [incr i]] }
        default { ch::bad "usage: tclsh char/resim.tcl -lib FILE -corner C ?-cells LIST? ?-tol PCT?" }
    }
}
if {$lib eq "" || $corner eq ""} { ch::bad "usage: tclsh char/resim.tcl -lib FILE -corner C ?-cells LIST? ?-tol PCT?" }
if {![file readable $lib]} { ch::bad "Liberty file $lib not readable" }
set cn [ch::corner $corner]
set vdd [dict get $cn vdd]
ch::need_tool ngspice
set pdk [ch::pdk]
set fh [open $lib]; set text [read $fh]; close $fh
if {![llength $cells]} { set cells [lmap {a b} [regexp -all -inline {cell \("([^"]+)"\)} $text] {set b}] }
set work $ch::build/char/resim/[file rootname [file tail $lib]]
file delete -force $work
file mkdir $work
ch::spiceinit $work

proc interp1 {xs x} {
    # index i and fraction f with xs(i) <= x <= xs(i+1) (clamped extrapolation)
    set n [llength $xs]
    for {set i 0} {$i < $n - 2} {incr i} { if {$x <= [lindex $xs [expr {$i + 1}]]} break }
    set a [lindex $xs $i] ; set b [lindex $xs [expr {$i + 1}]]
    return [list $i [expr {($x - $a) / ($b - $a)}]]
}
proc lookup {tab x y} {
    lassign [interp1 [dict get $tab index_1] $x] i fx
    lassign [interp1 [dict get $tab index_2] $y] j fy
    set v [dict get $tab values]
    set a [lindex $v $i $j] ; set b [lindex $v $i [expr {$j + 1}]]
    set c [lindex $v [expr {$i + 1}] $j] ; set d [lindex $v [expr {$i + 1}] [expr {$j + 1}]]
    return [expr {(1 - $fx) * ((1 - $fy) * $a + $fy * $b) + $fx * ((1 - $fy) * $c + $fy * $d)}]
}

proc ch::seq_pre_r {sp q} {
    foreach s [ch::states [dict get $sp inputs]] {
        if {[ch::feval [dict get $sp next] [concat $s {IQ 0}]] == $q && [ch::feval [dict get $sp next] [concat $s {IQ 1}]] == $q} { return $s }
    }
    error "no input state loads Q=$q"
}
set nfail 0
set jobsl {}
foreach cell $cells {
    unset -nocomplain f
    if {[catch {ch::lib_cell_text $lib $cell} ct]} { ch::bad "$cell: not in $lib" }
    set tree [lindex [ch::lib_parse $ct] 0]
    set arc {}
    foreach pin [lsort -index 2 [ch::lg_kids $tree pin]] {
        if {[ch::lg_attr $pin direction] ne "output"} continue
        foreach tm [ch::lg_kids $pin timing] {
            if {[llength [ch::lg_kids $tm cell_rise]] && [llength [ch::lg_kids $tm cell_fall]]} { set arc [list $pin $tm]; break }
        }
        if {[llength $arc]} break
    }
    if {![llength $arc]} { puts "SKIP resim $cell: no delay arc"; continue }
    lassign $arc pin tm
    set out [lindex $pin 2]
    set rel [ch::lg_attr $tm related_pin]
    set ty [ch::lg_attr $tm timing_type combinational]
    set sense [ch::lg_attr $tm timing_sense]
    set when [ch::lg_attr $tm when]
    set tabs {}
    foreach t {cell_rise cell_fall rise_transition fall_transition} { dict set tabs $t [ch::lg_table [lindex [ch::lg_kids $tm $t] 0]] }
    set load [lindex [dict get $tabs cell_rise index_2] 3]
    set sp [ch::spec $cell]
    # netlist
    if {[string match sky130_fd_sc_hd__* $cell]} {
        set net $ch::root/build/char/rc/$cell.rc.spice
    } else {
        set net $ch::build/cells/[regsub {^sky130_tallrow__} $cell {}]/rc/$cell.rc.spice
    }
    set ports [ch::subckt_ports $net $cell]
    # side state
    set ins [expr {[dict exists $sp inputs] ? [dict get $sp inputs] : {}}]
    set side {}
    # a sequential cell's combinational output (spec 'comb', accbit's COUT):
    # its function's pins are the inputs; clock and other inputs held low,
    # the flop output left open (as char/comb.tcl times it)
    set held {}
    if {$ty eq "combinational" && [dict exists $sp comb $out]} {
        set f [dict get $sp comb $out]
        set all [concat $ins [list [dict get $sp clock]]]
        if {[dict exists $sp async]} { lappend all [lindex [dict get $sp async] 0] }
        set ins [lmap p $all {expr {[regexp "\\m$p\\M" $f] ? $p : [continue]}}]
        foreach p $all { if {$p ni $ins} { lappend held $p } }
    }
    if {$ty eq "combinational"} {
        if {![info exists f]} { set f [dict get $sp outputs $out] }
        set others [lsearch -all -inline -not -exact $ins $rel]
        if {$when ne ""} {
            foreach lit [split $when &] {
                if {[string index $lit 0] eq "!"} { dict set side [string range $lit 1 end] 0 } else { dict set side $lit 1 }
            }
            set sides [list $side]
        } else {
            # no condition: the table is the worst over every side state that
            # sensitises the arc with this sense, so the bench runs them all
            # (one DUT each) and takes the worst measured value
            set sides {}
            foreach s [ch::states $others] {
                set f0 [ch::feval $f [concat $s [list $rel 0]]] ; set f1 [ch::feval $f [concat $s [list $rel 1]]]
                if {$f0 != $f1 && (($f1 > $f0) == ($sense eq "positive_unate"))} { lappend sides $s }
            }
            set side [lindex $sides 0]
        }
        set pos [expr {[ch::feval $f [concat $side [list $rel 1]]] == 1}]
    } elseif {$ty eq "rising_edge"} {
        set pos 1
        set sides [list {}]
    } else {
        puts "SKIP resim $cell: first arc is $ty"; continue
    }
    # deck: ideal ramp -> kit inv_1 -> DUT pin
    set d "* resim $cell $out from $rel ($ty $sense $when)\n"
    append d ".lib $pdk/libs.tech/combined/sky130.lib.spice [dict get $cn lib]\n"
    append d ".include $pdk/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice\n"
    append d ".include $net\n.option temp=[dict get $cn temp] tnom=25 reltol=1e-4\n.temp [dict get $cn temp]\n"
    append d "VDD vdd 0 $vdd\nVSS vss 0 0\n"
    set map [dict create VGND vss VNB vss VPWR vdd VPB vdd $rel pin]
    foreach p $held { dict set map $p vss }
    set outl [dict keys [dict get $sp outputs]]
    if {[dict exists $sp comb]} { lappend outl {*}[dict keys [dict get $sp comb]] }
    foreach o $outl { dict set map $o o_$o }
    if {$ty eq "combinational"} {
        # inverter input: high, falls at 1 ns (pin rises), rises at 6 ns
        append d "VA a 0 PWL(0 $vdd 1n $vdd 1.15n 0 6n 0 6.15n $vdd)\n"
        set tr 1n ; set tf 6n ; set tend 12n
    } else {
        # flop: data loads 0, clock edge at 1 ns; data -> 1; edge at 6 ns (Q rises); data -> 0; edge at 11 ns (Q falls)
        set p1 [ch::seq_pre_r $sp 1] ; set p0 [ch::seq_pre_r $sp 0]
        foreach p $ins {
            dict set map $p d_$p
            set a [expr {[dict get $p0 $p] * $vdd}] ; set b [expr {[dict get $p1 $p] * $vdd}]
            append d "VD_$p d_$p 0 PWL(0 $a 3n $a 3.05n $b 8n $b 8.05n $a)\n"
        }
        if {[dict exists $sp async]} { dict set map [lindex [dict get $sp async] 0] [expr {[lindex [dict get $sp async] 1] ? "vss" : "vdd"}] }
        append d "VA a 0 PWL(0 $vdd 1n $vdd 1.15n 0 2n 0 2.15n $vdd 6n $vdd 6.15n 0 7n 0 7.15n $vdd 11n $vdd 11.15n 0 12n 0 12.15n $vdd)\n"
        set tr 6n ; set tf 11n ; set tend 14n
    }
    # one driver per DUT: a DUT's pin is its own driver's whole load (two DUTs
    # on one inverter would be a fanout of two, which no table describes)
    set si 0
    foreach sd $sides {
        set m2 $map
        dict set m2 $rel pin$si
        foreach o $outl { dict set m2 $o o${si}_$o }
        dict for {k v} $sd { dict set m2 $k [expr {$v ? "vdd" : "vss"}] }
        append d "XDRV$si a vss vss vdd vdd pin$si sky130_fd_sc_hd__inv_1\n"
        append d "[ch::inst dut$si $cell $ports $m2]\nCL$si o${si}_$out 0 ${load}p\n"
        incr si
    }
    set lo [expr {0.2 * $vdd}] ; set hi [expr {0.8 * $vdd}] ; set mid [expr {0.5 * $vdd}]
    # output rises at the first timed edge when the sense is positive
    foreach {lbl td oe} [list a $tr [expr {$pos ? "RISE" : "FALL"}] b $tf [expr {$pos ? "FALL" : "RISE"}]] {
        set ie [expr {$ty eq "rising_edge" ? "RISE" : ($lbl eq "a" ? "RISE" : "FALL")}]
        set ia [expr {$ie eq "RISE" ? $lo : $hi}] ; set ib [expr {$ie eq "RISE" ? $hi : $lo}]
        set oa [expr {$oe eq "RISE" ? $lo : $hi}] ; set ob [expr {$oe eq "RISE" ? $hi : $lo}]
        for {set si 0} {$si < [llength $sides]} {incr si} {
            append d ".meas tran sl_${lbl}_$si TRIG v(pin$si) VAL=$ia $ie=1 TD=$td TARG v(pin$si) VAL=$ib $ie=1 TD=$td\n"
            append d ".meas tran dl_${lbl}_$si TRIG v(pin$si) VAL=$mid $ie=1 TD=$td TARG v(o${si}_$out) VAL=$mid $oe=1 TD=$td\n"
            append d ".meas tran tr_${lbl}_$si TRIG v(o${si}_$out) VAL=$oa $oe=1 TD=$td TARG v(o${si}_$out) VAL=$ob $oe=1 TD=$td\n"
        }
    }
    append d ".tran 2p $tend\n.end\n"
    set deck $work/$cell.sp
    ch::write $deck $d
    lappend jobsl [list $cell $deck $tabs $load $pos [llength $sides]]
}
ch::runall [list [list ch::run [lmap j $jobsl {lindex $j 1}]]]
foreach j $jobsl {
    lassign $j cell deck tabs load pos nside
    set m [ch::meas $deck]
    set msgs {}
    set bad 0
    foreach lbl {a b} {
        set rise [expr {($lbl eq "a") == $pos}]
        set dt [expr {$rise ? "cell_rise" : "cell_fall"}]
        set tt [expr {$rise ? "rise_transition" : "fall_transition"}]
        # the table is the worst over the side states: the slowest DUT (largest
        # value) is compared with the table at that DUT's own pin slew
        set worst {}
        for {set si 0} {$si < $nside} {incr si} {
            set sl [expr {[ch::get $m sl_${lbl}_$si $deck "$cell input slew"] * 1e9}]
            set dl [expr {[ch::get $m dl_${lbl}_$si $deck "$cell delay"] * 1e9}]
            set tr [expr {[ch::get $m tr_${lbl}_$si $deck "$cell transition"] * 1e9}]
            foreach {name sim} [list $dt $dl $tt $tr] {
                if {![dict exists $worst $name] || $sim > [lindex [dict get $worst $name] 0]} { dict set worst $name [list $sim $sl] }
            }
        }
        dict for {name w} $worst {
            lassign $w sim sl
            set lut [lookup [dict get $tabs $name] $sl $load]
            set e [expr {($lut - $sim) / $sim * 100.0}]
            if {abs($e) > $tol} { set bad 1 }
            lappend msgs [format "%s table %.4f sim %.4f (%+.1f%%, slew %.4f)" $name $lut $sim $e $sl]
        }
    }
    if {$bad} {
        incr nfail
        puts "FAIL resim $cell load [format %.4f $load] pF: [join $msgs {; }] (deck $deck)"
    } else {
        puts "PASS resim $cell load [format %.4f $load] pF: [join $msgs {; }]"
    }
}
if {$nfail} { puts "FAIL resim: $nfail cell(s) off by more than $tol % in $lib"; exit 1 }
puts "PASS resim: [llength $jobsl] arcs within $tol % of $lib"
