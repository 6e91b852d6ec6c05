# sizing/bench.tcl -- the bench of checks/sim/compare.tcl for one DUT, for the
# sizing loop.  Sourced.
#
# Same conditions as compare.tcl: tt 1.80 V 25 C, each DUT input driven by its
# own kit sky130_fd_sc_hd__inv_1 (100 ps source edges), 4 fF on SUM and COUT,
# Eulerian circuit over all 56 ordered transitions of the 8 input codes,
# 2 ns per code.  Figures of merit:
#   delay   worst over the 56 transitions of SUM and COUT: 50 % of the earliest
#           switching DUT input pin (after the inv_1) to the last 50 % output
#           crossing inside the transition window
#   prms    RMS of the DUT supply power waveform p(t) = VDD * i(VDD source)
#           over the whole sequence (all 56 windows)
#   energy  mean energy per transition: VDD x integral of the DUT supply
#           current over the sequence / 56
# The deck has no analysis line; the caller sends `tran` and the `meas`
# commands (bench::meas_cmds) through the ngspice pipe.

namespace eval bench {
    variable T0 2e-9
    variable T 2e-9
    variable tedge 100e-12
    variable tsamp 10e-12
    variable tstep 20e-12
    variable ntr 56
    variable pinbit {A 2 B 1 CIN 0}
}

proc bench::euler {n} {
    for {set u 0} {$u < $n} {incr u} {
        set adj($u) {}
        for {set v 0} {$v < $n} {incr v} { if {$v != $u} { lappend adj($u) $v } }
    }
    set stack {0} ; set circ {}
    while {[llength $stack]} {
        set u [lindex $stack end]
        if {[llength $adj($u)]} {
            set v [lindex $adj($u) 0]
            set adj($u) [lrange $adj($u) 1 end]
            lappend stack $v
        } else {
            lappend circ $u
            set stack [lrange $stack 0 end-1]
        }
    }
    return [lreverse $circ]
}

proc bench::bit {code pin} { variable pinbit; expr {($code >> [dict get $pinbit $pin]) & 1} }
proc bench::tk {k} { variable T0; variable T; expr {$T0 + ($k - 1) * $T} }
proc bench::tend {} { variable T0; variable T; variable ntr; expr {$T0 + $ntr * $T} }
# full-adder truth: code -> {SUM s COUT c}
proc bench::expect {code o} {
    set s [expr {[bit $code A] + [bit $code B] + [bit $code CIN]}]
    expr {$o eq "SUM" ? ($s & 1) : ($s >> 1)}
}

proc bench::init {} {
    variable seq ; variable ntr
    set seq [euler 8]
    set seen [dict create]
    for {set k 1} {$k < [llength $seq]} {incr k} { dict set seen [lindex $seq $k-1],[lindex $seq $k] 1 }
    if {[llength $seq] != $ntr + 1 || [dict size $seen] != $ntr} { sim::die "sizing: stimulus is not an Eulerian circuit" }
    variable cn [sim::corner tt]
    variable vdd [dict get $cn vdd]
    variable inv
    set kitd [sim::pdk]/libs.ref/sky130_fd_sc_hd
    set fh [open $kitd/spice/sky130_fd_sc_hd.spice r]; set t [read $fh]; close $fh
    if {![regexp {\n(\.subckt sky130_fd_sc_hd__inv_1 .*?\n\.ends)} $t -> inv]} { sim::die "sizing: inv_1 not in kit SPICE" }
}

# Write the deck: DUT subckt file dutf (subckt dut), params dict name -> value
# (written as .param lines for alterparam).  Returns deck path.
proc bench::deck {work dutf dut params} {
    variable seq ; variable ntr ; variable cn ; variable vdd ; variable inv ; variable tedge
    file mkdir $work
    set invf $work/sky130_fd_sc_hd__inv_1.spice
    set fh [open $invf w]; puts $fh $inv; close $fh
    set invports [lrange [lindex [split $inv \n] 0] 2 end]
    set ports [sim::subckt_ports $dutf $dut]
    set deck $work/bench.spice
    set fh [open $deck.tmp w]
    puts $fh "* sizing bench: $dut, tt [dict get $cn vdd] V [dict get $cn temp] C"
    puts $fh "* code sequence (A B CIN as 3-bit code): $seq"
    puts $fh [sim::models [dict get $cn lib]]   ;# = .lib sky130.lib.spice <corner> (checks/sim/common.tcl), ~9 s CPU less per deck
    dict for {p v} $params { puts $fh ".param $p=$v" }
    puts $fh ".include $invf"
    puts $fh ".include [file normalize $dutf]"
    puts $fh ".temp [dict get $cn temp]"
    puts $fh ".option temp=[dict get $cn temp] tnom=25"
    puts $fh "VSS vgnd 0 0"
    foreach pin {A B CIN} {
        set l [expr {1 - [bit [lindex $seq 0] $pin]}]
        set pts [list 0 [expr {$l * $vdd}]]
        for {set k 1} {$k <= $ntr} {incr k} {
            set n [expr {1 - [bit [lindex $seq $k] $pin]}]
            if {$n != $l} {
                lappend pts [tk $k] [expr {$l * $vdd}] [expr {[tk $k] + $tedge}] [expr {$n * $vdd}]
                set l $n
            }
        }
        puts $fh "V[string tolower $pin]_s [string tolower $pin]_s 0 PWL([join $pts])"
    }
    puts $fh "Vdut vdd 0 $vdd"
    puts $fh "Vdrv vdrv 0 $vdd"
    foreach pin {A B CIN} {
        set p [string tolower $pin]
        puts $fh [sim::inst drv_$p sky130_fd_sc_hd__inv_1 $invports \
            [dict create A ${p}_s Y $p VGND vgnd VNB vgnd VPB vdrv VPWR vdrv]]
    }
    puts $fh [sim::inst dut $dut $ports [dict create A a B b CIN cin SUM sum COUT cout \
        VGND vgnd VNB vgnd VPB vdd VPWR vdd]]
    puts $fh "Cl_sum sum 0 4f"
    puts $fh "Cl_cout cout 0 4f"
    # keep only the vectors the measures read (the solution is the same; ngspice
    # then stores 6 vectors per timepoint instead of every node and branch)
    puts $fh ".save v(a) v(b) v(cin) v(sum) v(cout) i(vdut)"
    puts $fh ".end"
    close $fh
    file rename -force $deck.tmp $deck
    return $deck
}

# The measurement commands (interactive `meas`), same set for every candidate.
proc bench::meas_cmds {} {
    variable seq ; variable ntr ; variable T ; variable vdd ; variable tsamp ; variable T0
    set vh [expr {$vdd / 2.0}]
    set c {}
    for {set k 1} {$k <= $ntr} {incr k} {
        set from [lindex $seq $k-1] ; set to [lindex $seq $k]
        set ts [tk $k] ; set te [expr {$ts + $T}]
        foreach pin {A B CIN} {
            if {[bit $from $pin] == [bit $to $pin]} continue
            set dirn [expr {[bit $to $pin] ? "RISE" : "FALL"}]
            set p [string tolower $pin]
            lappend c "meas tran in_${k}_$p WHEN v($p)=$vh TD=$ts $dirn=1"
        }
        foreach o {SUM COUT} {
            set lo [string tolower $o]
            set a [expect $from $o] ; set b [expect $to $o]
            if {$a != $b} {
                set dirn [expr {$b ? "RISE" : "FALL"}]
                foreach n {1 2 3} { lappend c "meas tran ${lo}_${k}_$n WHEN v($lo)=$vh TD=$ts $dirn=$n" }
            }
            lappend c "meas tran v${lo}_$k FIND v($lo) AT=[expr {$te - $tsamp}]"
        }
    }
    lappend c "meas tran irms RMS i(vdut) FROM=$T0 TO=[tend]"
    lappend c "meas tran iint INTEG i(vdut) FROM=$T0 TO=[tend]"
    return $c
}

proc bench::tran_cmd {} { variable tstep; return "tran $tstep [tend]" }

# ngspice output -> dict: ok 0|1, why, delay, dsum, dcout, worst, prms (W), energy (J)
proc bench::evaluate {out} {
    variable seq ; variable ntr ; variable T ; variable vdd
    set m [sim::measures $out]
    set r [dict create ok 1 why ""]
    set worst {SUM 0 COUT 0} ; set wtr {SUM - COUT -}
    for {set k 1} {$k <= $ntr} {incr k} {
        set from [lindex $seq $k-1] ; set to [lindex $seq $k]
        set ts [tk $k] ; set te [expr {$ts + $T}]
        set tin ""
        foreach pin {A B CIN} {
            if {[bit $from $pin] == [bit $to $pin]} continue
            set v [mget $m in_${k}_[string tolower $pin]]
            if {$v eq "" || $v > $te} { return [dict create ok 0 why "transition $k ($from->$to): input $pin did not switch"] }
            if {$tin eq "" || $v < $tin} { set tin $v }
        }
        foreach o {SUM COUT} {
            set lo [string tolower $o]
            set e [expect $to $o]
            set v [mget $m v${lo}_$k]
            if {$v eq "" || ($e && $v < 0.9 * $vdd) || (!$e && $v > 0.1 * $vdd)} {
                set vs [expr {$v eq "" ? "no sample" : [format "%.3f V" $v]}]
                return [dict create ok 0 why "transition $k ($from->$to): $o = $vs at window end, expected $e"]
            }
            if {[expect $from $o] == $e} continue
            set tout ""
            foreach n {1 2 3} {
                set x [mget $m ${lo}_${k}_$n]
                if {$x ne "" && $x < $te} { set tout $x }
            }
            if {$tout eq ""} { return [dict create ok 0 why "transition $k ($from->$to): $o did not switch in its window"] }
            set dl [expr {$tout - $tin}]
            if {$dl > [dict get $worst $o]} { dict set worst $o $dl ; dict set wtr $o "$from->$to" }
        }
    }
    set irms [mget $m irms] ; set iint [mget $m iint]
    if {$irms eq "" || $iint eq ""} { return [dict create ok 0 why "no supply measures (irms/iint)"] }
    set ds [dict get $worst SUM] ; set dc [dict get $worst COUT]
    dict set r dsum $ds ; dict set r dcout $dc
    dict set r delay [expr {max($ds, $dc)}]
    dict set r worst [expr {$ds >= $dc ? "SUM [dict get $wtr SUM]" : "COUT [dict get $wtr COUT]"}]
    dict set r prms [expr {$vdd * $irms}]
    dict set r energy [expr {-$vdd * $iint / $ntr}]
    return $r
}
proc bench::mget {m name} {
    if {![dict exists $m $name]} { return "" }
    set v [dict get $m $name]
    if {$v eq "failed"} { return "" }
    return $v
}
