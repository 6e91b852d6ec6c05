# char/seq.tcl -- rising-edge flip-flops (optionally with an active-low
# asynchronous clear): clock-to-Q and clear-to-Q NLDM tables, setup / hold,
# recovery / removal, minimum pulse widths, pin capacitance, input and
# output internal power, leakage per state; ff group and test_cell.
#
# Failure criterion of every constraint (stated, as the kit's
# violation_delay_degrade_pct 10): a capture PASSES when Q reaches the
# expected value (within 10 % of VDD at the end of the run) and its
# clock-to-Q delay is at most 110 % of the reference delay of the same
# deck (same slews, data settled long before / after the clock); when the
# expected value equals the old one (no Q edge), it passes when Q never
# leaves the 10 % band of its value.  Setup / hold / recovery / removal:
# bisection (ch::nbis halvings) of the data-to-clock offset inside ngspice
# (.control loop, models read once per deck) between a bracket end that
# fails and one that passes (both checked).  Minimum pulse width: the same
# bisection on the pulse width (50 % to 50 %), lower end = the triangle
# pulse (width = full ramp), which is reported when it already passes.
# Constraint runs load Q with ch::qload.
# For each constrained pin and edge, one side state is used: the first (in
# state order) that sensitises the pin and makes Q change.

namespace eval ch {
    variable nbis 10
    variable leakchunk 16
    variable qload 0.0017
    # largest time step of the constraint and pulse-width runs (their step
    # control: ch::header mode 2)
    variable ctmax 100p
    variable cmode 2
    if {[info exists ::env(CH_CTMAX)]} { set ctmax $::env(CH_CTMAX) }
    if {[info exists ::env(CH_CMODE)]} { set cmode $::env(CH_CMODE) }
    variable nsearch 0
}

# effective next state with the async clear: vals has data pins, async pin, IQ
proc ch::seq_f {sp vals} {
    if {[dict exists $sp async]} {
        lassign [dict get $sp async] ap lev
        if {[dict get $vals $ap] == $lev} { return 0 }
    }
    return [ch::feval [dict get $sp next] $vals]
}
proc ch::seq_async_off {sp} {
    if {![dict exists $sp async]} { return {} }
    lassign [dict get $sp async] ap lev
    return [list $ap [expr {!$lev}]]
}
# a data state that loads q whatever IQ is (async inactive)
proc ch::seq_pre {sp q} {
    foreach s [ch::states [dict get $sp inputs]] {
        set v [concat $s [ch::seq_async_off $sp]]
        if {[ch::seq_f $sp [concat $v {IQ 0}]] == $q && [ch::seq_f $sp [concat $v {IQ 1}]] == $q} { return $v }
    }
    error "no input state loads Q=$q"
}

# constrained-pin test: pin p, edge dir (1 rise, 0 fall), type setup|hold.
# Returns dict: old new (values of p before/after its timed edge), side
# (other pins), q0 (Q before the clock), E (expected Q), pre (preset state)
proc ch::seq_case {sp p dir type} {
    set pins [dict get $sp inputs]
    set async [ch::seq_async_off $sp]
    set isasync [expr {[llength $async] && $p eq [lindex $async 0]}]
    set others [lsearch -all -inline -not -exact $pins $p]
    # value of p at the clock edge: setup -> new value dir; hold -> !dir
    set atclk [expr {$type eq "setup" ? $dir : !$dir}]
    set best {}
    foreach s [ch::states $others] {
        if {!$isasync} { set s [concat $s $async] }
        foreach q0 [expr {$isasync ? {0} : {0 1}}] {
            set fa [ch::seq_f $sp [concat $s [list $p $atclk IQ $q0]]]
            set fb [ch::seq_f $sp [concat $s [list $p [expr {!$atclk}] IQ $q0]]]
            if {$fa == $fb} continue
            # (Q is preset to q0 by an earlier clock edge; no edge comes
            # between the side pins' change and the timed clock edge, so the
            # state need not hold q0 by itself)
            set c [dict create side $s q0 $q0 E $fa old [expr {!$dir}] new $dir atclk $atclk]
            if {$fa != $q0} { return $c }
            if {$best eq ""} { set best $c }
        }
    }
    if {$best eq ""} { error "pin $p does not affect the captured value" }
    return $best
}

# ---- the bench of one DUT with its pins on PWL sources ----------------------------
# pins: every input (data, clock, async) drives net n_<pin> from source V_<pin>
proc ch::seq_netlist {ctx title cl {fine 1}} {
    dict with ctx {}
    set vdd [dict get $cn vdd]
    set d [ch::header "$cell $corner: $title" $cn $net $fine]
    set map [dict create VGND vgnd VNB vgnd VPWR vp VPB vp]
    set all [concat [dict get $sp inputs] [dict get $sp clock]]
    if {[dict exists $sp async]} { lappend all [lindex [dict get $sp async] 0] }
    foreach p $all {
        dict set map $p n_$p
        append d "V_$p n_$p 0 0\n"
    }
    foreach {o f} [dict get $sp outputs] { dict set map $o q_$o }
    append d "VP vp 0 $vdd\n"
    append d "[ch::inst dut $cell $ports $map]\n"
    set q [lindex [dict get $sp outputs] 0]
    append d "CL q_$q 0 ${cl}p\n"
    return $d
}
proc ch::pwl {pts} { return "\[ [join $pts] \]" }
# static-with-preset PWL: value a until tb, then b (50 ps edge)
proc ch::pwl_ab {a b tb tend vdd} {
    return [ch::pwl [list 0 [expr {$a * $vdd}] $tb [expr {$a * $vdd}] [expr {$tb + 50e-12}] [expr {$b * $vdd}] $tend [expr {$b * $vdd}]]]
}


# timing frame (seconds).  tA/thigh/tB: the preset of a rest state (below);
# lo/hi: the offset range a constraint may take; settle: time after the
# later of the two timed edges before a run is judged; t0: first edge of a
# run that starts from a rest state.
proc ch::seq_frame {ctx} {
    set k [expr {[dict get $ctx cn lib] eq "ss" ? 2.0 : 1.0}]
    set f [dict create k $k]
    dict set f tA 0.2e-9
    dict set f thigh [expr {1.5e-9 * $k}]
    dict set f tB [expr {0.2e-9 + 0.05e-9 + 1.5e-9 * $k + 0.05e-9 + 0.5e-9}]
    dict set f tsnap [expr {0.2e-9 + 0.05e-9 + 1.5e-9 * $k + 0.05e-9 + 0.5e-9 + 1.0e-9 * $k}]
    # offset range: wide enough for accbit (A/B/CIN reach the flop through
    # the adder: its hold at 1.5 ns slews is below the former -0.8 ns); the
    # search starts from guesses, so the range costs no steps; the resolution
    # stays that of the former range (2.4 ns x k / 2^nbis)
    dict set f lo [expr {-2.4e-9 * $k}]
    dict set f hi [expr {3.2e-9 * $k}]
    dict set f res [expr {2.4e-9 * $k / double(1 << $::ch::nbis)}]
    dict set f settle [expr {1.5e-9 * $k}]
    dict set f t0 0.1e-9
    return $f
}

# ---- rest states --------------------------------------------------------------------
# Every timed run of a flip-flop starts from a rest state: Q preset by a
# fast clock pulse (inputs 'pre'), then the inputs go to their values 'fin'
# at tB (a clock that ends high rises 0.3 ns before, so the new data is not
# captured), and the circuit rests until tsnap = tB + 1 ns (x2 at ss).  One
# deck simulates every state a cell needs and writes each one's node
# voltages (ngspice wrnodev); the decks that start from a state carry them
# as .nodeset lines, so their t = 0 operating point is that state and their
# transients begin at the timed edges (the preset and the wait are
# simulated once per state instead of once per run).
# states: list of {id pre fin q}; pre, fin: pin -> 0/1 (fin holds the
# clock); q: the Q the state must hold (checked).
proc ch::seq_rdeck {ctx states} {
    dict with ctx {}
    set vdd [dict get $cn vdd]
    set clk [dict get $sp clock]
    set q [lindex [dict get $sp outputs] 0]
    set fr [ch::seq_frame $ctx]
    dict with fr {}
    set r0 [expr {[ch::ramp 0.01] * 1e-9}]
    set d [ch::seq_netlist $ctx "rest states" $::ch::qload]
    append d ".control\n"
    foreach st $states { append d "let vq_[lindex $st 0] = 0\n" }
    foreach st $states {
        lassign $st id pre fin qv
        set tend $tsnap
        set pts [list 0 0 $tA 0 [expr {$tA + $r0}] $vdd [expr {$tA + $r0 + $thigh}] $vdd [expr {$tA + 2 * $r0 + $thigh}] 0]
        if {[dict get $fin $clk]} { lappend pts [expr {$tB - 0.3e-9}] 0 [expr {$tB - 0.3e-9 + $r0}] $vdd }
        lappend pts $tend [expr {[dict get $fin $clk] * $vdd}]
        append d "alter @v_$clk\[pwl\] = [ch::pwl $pts]\n"
        dict for {pp v} $fin {
            if {$pp eq $clk} continue
            append d "alter @v_$pp\[pwl\] = [ch::pwl_ab [dict get $pre $pp] $v $tB $tend $vdd]\n"
        }
        append d "tran 20p $tend\n"
        append d "meas tran vq_$id FIND v(q_$q) AT=[expr {$tend - 1e-12}]\n"
        append d "wrnodev rest_[string tolower $id].ic\n"
        append d "destroy all\n"
    }
    append d "print [join [lmap st $states {set x vq_[lindex $st 0]}]]\n"
    append d ".endc\n.end\n"
    set f $work/rest.sp
    ch::write $f $d
    return $f
}
# check the states' Q and turn their node voltages into .nodeset lines
# (every node but the ones the bench's sources drive)
proc ch::seq_rread {ctx deck states} {
    dict with ctx {}
    set vdd [dict get $cn vdd]
    set m [ch::meas $deck]
    set out {}
    foreach st $states {
        lassign $st id pre fin qv
        set v [ch::get $m vq_$id $deck "$cell rest state $id"]
        if {abs($v - $qv * $vdd) > 0.05 * $vdd} { ch::die "$cell $corner: rest state $id: Q at $v V, not $qv (deck $deck)" }
        set f [file dirname $deck]/rest_[string tolower $id].ic
        if {![file readable $f]} { ch::die "$cell $corner: rest state $id: ngspice wrote no $f" }
        set fh [open $f]; set t [read $fh]; close $fh
        set ns ""
        foreach l [split $t \n] {
            if {![regexp {^\.ic\s+v\(([^)]+)\)\s*=\s*(\S+)} $l -> n v]} continue
            append ns ".ic v($n)=$v\n"
        }
        if {$ns eq ""} { ch::die "$cell $corner: rest state $id: no node voltages in $f" }
        dict set out $id $ns
    }
    return $out
}

# ---- the search shared by constraints and pulse widths --------------------------------
# Control-language text that finds, for a quantity x (a data-to-clock offset or
# a pulse width) that passes at large x and fails at small x, the boundary
# to within 'res': on return p passes, f fails and p - f <= res, and
# res_<id> = p (err_<id> != 0 names a failure: 1 the generous end fails,
# 2 the tight end passes, 3 no convergence).  'run' simulates x and sets ok
# and a margin m (m <= 0 passes; smooth in x near the boundary, >= 1 when
# the run fails outright).  Before it: p = hi with mp its margin (a passing
# run), and either a failing f (fk = 1) or none.  Steps: a guess g (from the
# neighbouring table entries) is simulated, then the bracket widens from it
# by w0, 2 w0, ...; then false position on the margins (Illinois variant;
# bisection while the failing end's margin is >= 1), each new point kept at
# least 0.45 res inside the bracket so the bracket closes.
proc ch::search_ctl {id run res lo hi guess w0} {
    set t ""
    append t "let err = 0\n"
    if {$guess ne ""} {
        append t "let x = $guess\n"
        append t "if x gt [expr {$hi - $res}]\nlet x = [expr {$hi - $res}]\nend\n"
        append t "if x lt [expr {$lo + $res}]\nlet x = [expr {$lo + $res}]\nend\n"
        append t "if x lt f + $res\nlet x = f + $res\nend\n"
        append t "$run"
        append t "let gf = 1 - ok\n"
        append t "if ok\nlet p = x\nlet mp = m\nelse\nlet f = x\nlet mf = m\nlet fk = 1\nend\n"
        # widen downwards from a passing guess until a run fails
        append t "let w = $w0\nlet go = 1 - fk\n"
        append t "while go\nlet x = p - w\nif x le $lo\nlet x = $lo\nend\n$run"
        append t "if ok\nlet p = x\nlet mp = m\nlet w = 2 * w\nif x le $lo\nlet err = 2\nlet go = 0\nend\n"
        append t "else\nlet f = x\nlet mf = m\nlet fk = 1\nlet go = 0\nend\nend\n"
        # widen upwards from a failing guess until a run passes (or p = hi)
        append t "let w = $w0\nlet go = gf\n"
        append t "while go\nlet x = f + w\nif x ge p\nlet go = 0\nelse\n$run"
        append t "if ok\nlet p = x\nlet mp = m\nlet go = 0\nelse\nlet f = x\nlet mf = m\nlet w = 2 * w\nend\nend\nend\n"
    }
    append t "let side = 0\nlet ns = 0\n"
    append t "let go = ((p - f) gt $res) and (err eq 0)\n"
    append t "while go\n"
    append t "if mf lt 1\nlet x = p - mp * (p - f) / (mp - mf)\nelse\nlet x = (p + f) / 2\nend\n"
    append t "if x lt f + [expr {0.45 * $res}]\nlet x = f + [expr {0.45 * $res}]\nend\n"
    append t "if x gt p - [expr {0.45 * $res}]\nlet x = p - [expr {0.45 * $res}]\nend\n"
    append t $run
    append t "if ok\nif side eq 1\nlet mf = mf / 2\nend\nlet p = x\nlet mp = m\nlet side = 1\n"
    append t "else\nif side eq -1\nlet mp = mp / 2\nend\nlet f = x\nlet mf = m\nlet side = -1\nend\n"
    append t "let ns = ns + 1\nif ns ge 40\nlet err = 3\nend\n"
    append t "let go = ((p - f) gt $res) and (err eq 0)\nend\n"
    # the generous end was not simulated for this case: check it now
    append t "if (p ge $hi) and (err eq 0)\nlet x = $hi\n$run\nif ok eq 0\nlet err = 1\nend\nend\n"
    append t "let res_$id = p\nlet err_$id = err\nlet n_$id = nx\n"
    return $t
}
# control variables (declared in the const plot before any tran: they
# survive "destroy all")
proc ch::seq_ctlvars {} {
    set t ""
    foreach v {dref ok dq tq vend vx x u tclk td ts te t2 tc2 tend tv p mp f mf fk gf go w side ns nx err m a1 a2 b1 b2 tm} { append t "let $v = 0\n" }
    return $t
}

# one constraint deck: pin p, type setup|hold (recovery/removal for the
# async pin), one edge direction of p, all (clock slew, pin slew) pairs.
# Each run starts from the rest state of (p, type, dir) -- Q preset, side
# pins at their test values, p at its old value, clock low -- whose
# .nodeset lines come in 'ns'.  In a run the earlier of the two timed edges
# starts at t0; the run ends 'settle' after the later one.
proc ch::seq_cstate {ctx p dir type} {
    dict with ctx {}
    set c [ch::seq_case $sp $p $dir [expr {$type eq "setup" ? "setup" : "hold"}]]
    set pre [ch::seq_pre $sp [dict get $c q0]]
    if {[dict exists $sp async] && $p eq [lindex [dict get $sp async] 0]} {
        # recovery / removal: the clear itself presets Q=0
        set pre [concat [dict get $c side] [list $p [dict get $c old]]]
    }
    set fin [dict merge $pre [dict get $c side]]
    dict set fin $p [dict get $c old]
    dict set fin [dict get $sp clock] 0
    return [list $c [list c_${p}_${type}_$dir $pre $fin [dict get $c q0]]]
}
proc ch::seq_cdeck {ctx p type dir ns} {
    dict with ctx {}
    set vdd [dict get $cn vdd]
    set clk [dict get $sp clock]
    set q [lindex [dict get $sp outputs] 0]
    set fr [ch::seq_frame $ctx]
    dict with fr {}
    lassign [ch::seq_cstate $ctx $p $dir $type] c st
    set fin [lindex $st 2]
    set d [ch::seq_netlist $ctx "$type of $p, edge $dir" $::ch::qload $::ch::cmode]
    append d $ns
    append d ".control\n[ch::seq_ctlvars]"
    set vh [expr {0.5 * $vdd}]
    set E [dict get $c E]
    set q0 [dict get $c q0]
    set vold [expr {[dict get $c old] * $vdd}]
    set vnew [expr {[dict get $c new] * $vdd}]
    # resolution: as the former 10 halvings of the whole range
    # (res: from the frame)
    # static pins at their rest values
    dict for {pp v} $fin {
        if {$pp in [list $clk $p]} continue
        append d "alter @v_$pp\[pwl\] = \[ 0 [expr {$v * $vdd}] 1 [expr {$v * $vdd}] \]\n"
    }
    # offset sign: setup -> data crossing at TCLK - x; hold -> TCLK + x
    set sg [expr {$type eq "setup" ? -1 : 1}]
    set cases {}
    foreach ci {0 1 2} { foreach di {0 1 2} { append d "let r_${ci}_$di = 0\n" } }
    set ci 0
    foreach cs $::ch::cslews {
        set rc [expr {[ch::ramp $cs] * 1e-9}]
        set di 0
        foreach ds $::ch::cslews {
            set id ${dir}_${ci}_$di
            lappend cases [list $id $dir $ci $di $c]
            set rd [expr {[ch::ramp $ds] * 1e-9}]
            set run ""
            append run "let nx = nx + 1\n"
            append run "let u = $sg * x\n"
            append run "let tclk = [expr {$t0 + $rc / 2}]\n"
            append run "if ([expr {$rd / 2}] - u) gt [expr {$rc / 2}]\nlet tclk = [expr {$t0 + $rd / 2}] - u\nend\n"
            append run "let ts = tclk + u - [expr {$rd / 2}]\nlet te = ts + $rd\n"
            append run "let t2 = tclk - [expr {$rc / 2}]\nlet tc2 = t2 + $rc\n"
            append run "let tend = tc2\nif te gt tend\nlet tend = te\nend\nlet tend = tend + $settle\nlet tv = tend - 20e-12\n"
            append run "alter @v_$clk\[pwl\] = \[ 0 0 \$&t2 0 \$&tc2 $vdd \$&tend $vdd \]\n"
            append run "alter @v_$p\[pwl\] = \[ 0 $vold \$&ts $vold \$&te $vnew \$&tend $vnew \]\n"
            append run "tran $tstep \$&tend 0 $::ch::ctmax uic\n"
            if {$E != $q0} {
                set ed [expr {$E ? "RISE" : "FALL"}]
                append run "let tq = 1\nmeas tran tq WHEN v(q_$q)=$vh $ed=1 TD=\$&t2\n"
                append run "let vend = [expr {(1 - $E) * $vdd}]\nmeas tran vend FIND v(q_$q) AT=\$&tv\n"
                append run "let dq = tq - tclk\n"
                append run "let ok = (dq le 1.1 * dref) and (abs(vend - [expr {$E * $vdd}]) lt [expr {0.1 * $vdd}])\n"
                append run "let m = dq / dref - 1.1\nif abs(vend - [expr {$E * $vdd}]) ge [expr {0.1 * $vdd}]\nlet m = 1e6\nend\n"
            } else {
                set fn [expr {$q0 ? "MIN" : "MAX"}]
                append run "let vx = [expr {$q0 ? 0 : $vdd}]\nmeas tran vx $fn v(q_$q) FROM=\$&t2 TO=\$&tend\n"
                append run "let m = abs(vx - [expr {$q0 * $vdd}]) / $vdd - 0.1\n"
                append run "let ok = m lt 0\n"
            }
            append run "destroy all\n"
            append d "let nx = 0\n"
            if {$di == 0} {
                # reference run at the generous end (offset hi): it must pass;
                # its clock-to-Q delay is the reference of this clock slew
                append d "let dref = 1\nlet x = $hi\n$run"
                append d "let okref_$ci = ok\nlet dref_$ci = dq\n"
                if {$E != $q0} { append d "let dref = dq\n" }
            }
            append d "let p = $hi\nlet mp = -0.1\nlet f = $lo\nlet mf = 1e6\nlet fk = 0\n"
            set guess ""
            if {$ci == 0 && $di == 0} {
                # first entry: the tight end must fail
                append d "let x = $lo\n$run"
                append d "let fk = 1\nlet mf = m\nlet oklo_$id = ok\n"
            } elseif {$ci == 0} {
                set guess [expr {$di == 1 ? "r_0_0" : "2 * r_0_1 - r_0_0"}]
            } elseif {$di == 0} {
                set guess "r_[expr {$ci - 1}]_0"
            } else {
                set guess "r_${ci}_[expr {$di - 1}] + r_[expr {$ci - 1}]_$di - r_[expr {$ci - 1}]_[expr {$di - 1}]"
            }
            append d [ch::search_ctl $id $run $res $lo $hi $guess [expr {6 * $res}]]
            if {$ci == 0 && $di == 0} { append d "if oklo_$id\nlet err_$id = 2\nend\n" }
            append d "let r_${ci}_$di = res_$id\n"
            append d "if okref_$ci eq 0\nlet err_$id = 1\nend\n"
            append d "print res_$id err_$id n_$id\n"
            incr di
        }
        incr ci
    }
    append d ".endc\n.end\n"
    set f $work/c_${p}_${type}_$dir.sp
    ch::write $f $d
    return [list $f $cases]
}
proc ch::seq_cread {ctx decks p type} {
    dict with ctx {}
    set tab {}
    foreach dk $decks {
        lassign $dk deck cases
        set m [ch::meas $deck]
        foreach cs $cases {
            lassign $cs id dir ci di c
            set e [ch::get $m err_$id $deck "$cell $type $p"]
            switch -- [expr {int($e)}] {
                0 {}
                1 { ch::die "$cell $corner: $type of $p ($id): the generous end of the range fails (deck $deck)" }
                2 { ch::die "$cell $corner: $type of $p ($id): the tight end of the range passes (deck $deck)" }
                default { ch::die "$cell $corner: $type of $p ($id): the search did not converge (deck $deck)" }
            }
            incr ::ch::nsearch [expr {int([ch::get $m n_$id $deck "$cell $type $p"])}]
            dict set tab $dir $ci $di [expr {[ch::get $m res_$id $deck "$cell $type $p"] * 1e9}]
        }
    }
    # rows: related (clock) slew, columns: constrained pin slew
    set out {}
    foreach dir {1 0} name {rise_constraint fall_constraint} {
        if {![dict exists $tab $dir]} continue
        set rows {}
        for {set ci 0} {$ci < 3} {incr ci} {
            set row {}
            for {set di 0} {$di < 3} {incr di} { lappend row [dict get $tab $dir $ci $di] }
            lappend rows $row
        }
        dict set out $name $rows
    }
    return $out
}

# ---- minimum pulse width: clock high, clock low, async low ---------------------
# rest states: high: Q = 0, inputs loading 1, clock low; low: the same with
# the clock high (it rose before the inputs changed); async: Q = 1.
proc ch::seq_mstates {ctx} {
    dict with ctx {}
    set clk [dict get $sp clock]
    set kinds {high low}
    if {[dict exists $sp async]} { lappend kinds async }
    set out {}
    foreach kind $kinds {
        set qa [expr {$kind eq "async" ? 1 : 0}]
        set pre [ch::seq_pre $sp $qa]
        set ld [expr {$kind eq "async" ? $pre : [ch::seq_pre $sp [expr {!$qa}]]}]
        dict set ld $clk [expr {$kind eq "low" ? 1 : 0}]
        lappend out [list mpw_$kind $pre $ld $qa]
    }
    return $out
}
proc ch::seq_mdeck {ctx kind ns} {
    dict with ctx {}
    set vdd [dict get $cn vdd]
    set clk [dict get $sp clock]
    set q [lindex [dict get $sp outputs] 0]
    set fr [ch::seq_frame $ctx]
    dict with fr {}
    set vh [expr {0.5 * $vdd}]
    set st [lsearch -inline -index 0 [ch::seq_mstates $ctx] mpw_$kind]
    set fin [lindex $st 2]
    set d [ch::seq_netlist $ctx "minimum pulse width, $kind" $::ch::qload $::ch::cmode]
    append d $ns
    append d ".control\n[ch::seq_ctlvars]"
    set ap [expr {[dict exists $sp async] ? [lindex [dict get $sp async] 0] : ""}]
    dict for {pp v} $fin {
        if {$pp eq $clk && $kind ne "async"} continue
        if {$pp eq $ap && $kind eq "async"} continue
        append d "alter @v_$pp\[pwl\] = \[ 0 [expr {$v * $vdd}] 1 [expr {$v * $vdd}] \]\n"
    }
    foreach ci {0 1 2} { append d "let r_$ci = 0\n" }
    set wmax [expr {3e-9 * $k}]
    set cases {}
    set ci 0
    foreach cs $::ch::cslews {
        set id ${kind}_$ci
        lappend cases [list $id $kind $ci]
        set rc [expr {[ch::ramp $cs] * 1e-9}]
        set wmin [expr {$rc + 1e-12}]
        set res [expr {($wmax - $wmin) / double(1 << $::ch::nbis)}]
        # pulse: 50 % crossings at t0 + rc/2 and t0 + rc/2 + x
        set run "let nx = nx + 1\n"
        append run "let a1 = $t0\nlet a2 = a1 + $rc\nlet b1 = a1 + x\nlet b2 = b1 + $rc\nlet tend = b2 + $settle\nlet tv = tend - 20e-12\n"
        switch $kind {
            high { append run "alter @v_$clk\[pwl\] = \[ 0 0 \$&a1 0 \$&a2 $vdd \$&b1 $vdd \$&b2 0 \$&tend 0 \]\n" }
            low  { append run "alter @v_$clk\[pwl\] = \[ 0 $vdd \$&a1 $vdd \$&a2 0 \$&b1 0 \$&b2 $vdd \$&tend $vdd \]\n" }
            async { append run "alter @v_$ap\[pwl\] = \[ 0 $vdd \$&a1 $vdd \$&a2 0 \$&b1 0 \$&b2 $vdd \$&tend $vdd \]\n" }
        }
        append run "tran $tstep \$&tend 0 $::ch::ctmax uic\n"
        if {$kind eq "async"} {
            append run "let vend = $vdd\nmeas tran vend FIND v(q_$q) AT=\$&tv\n"
            append run "let m = vend / $vdd - 0.1\nlet ok = m lt 0\n"
        } else {
            # the capturing edge: the rise (high pulse) or the rise ending the low pulse
            append run "let tm = [expr {$kind eq "high" ? "a1" : "b1"}]\n"
            append run "let tq = 1\nmeas tran tq WHEN v(q_$q)=$vh RISE=1 TD=\$&tm\n"
            append run "let vend = 0\nmeas tran vend FIND v(q_$q) AT=\$&tv\n"
            append run "let dq = tq - tm - [expr {$rc / 2}]\n"
            append run "let ok = (dq le 1.1 * dref) and (vend gt [expr {0.9 * $vdd}])\n"
            append run "let m = dq / dref - 1.1\nif vend le [expr {0.9 * $vdd}]\nlet m = 1e6\nend\n"
        }
        append run "destroy all\n"
        append d "let nx = 0\n"
        # reference (widest pulse): must pass; its delay is the reference
        append d "let dref = 1\nlet x = $wmax\n$run"
        append d "let okhi_$id = ok\n"
        if {$kind ne "async"} { append d "let dref = dq\n" }
        append d "let p = $wmax\nlet mp = -0.1\nlet f = $wmin\nlet mf = 1e6\nlet fk = 1\n"
        # the triangle pulse (width = full ramp): reported when it passes
        append d "let x = $wmin\n$run"
        append d "let oklo_$id = ok\nlet mf = m\n"
        # guess: the previous clock slew's width, grown by the ramp difference
        set guess ""
        if {$ci > 0} { set guess "r_[expr {$ci - 1}] + [expr {$rc - [ch::ramp [lindex $::ch::cslews [expr {$ci - 1}]]] * 1e-9}]" }
        append d "if oklo_$id\nlet res_$id = $wmin\nlet err_$id = 0\nlet n_$id = nx\nelse\n"
        append d [ch::search_ctl $id $run $res $wmin $wmax $guess [expr {6 * $res}]]
        append d "end\n"
        append d "let r_$ci = res_$id\n"
        append d "print res_$id err_$id n_$id okhi_$id oklo_$id\n"
        incr ci
    }
    append d ".endc\n.end\n"
    set f $work/mpw_$kind.sp
    ch::write $f $d
    return [list $f $cases]
}

# ---- clock-to-Q (and clear-to-Q) tables ---------------------------------------------
# one transient per (clock slew, load), from the rest state 'ckq' (Q=0,
# inputs loading 1, clock low): capture 1 (Q rise), inputs to load 0,
# capture 0 (Q fall); windows sized as the combinational ones.  With an
# async clear a second deck times the clear from the rest state 'clr' (Q=1,
# clock low): the clear falls.
proc ch::seq_qstates {ctx} {
    dict with ctx {}
    set clk [dict get $sp clock]
    set p1 [ch::seq_pre $sp 1] ; set p0 [ch::seq_pre $sp 0]
    set out [list [list ckq $p0 [dict merge $p1 [list $clk 0]] 0]]
    if {[dict exists $sp async]} { lappend out [list clr $p1 [dict merge $p1 [list $clk 0]] 1] }
    return $out
}
proc ch::seq_qdeck {ctx kind loads slews name ns} {
    dict with ctx {}
    set vdd [dict get $cn vdd]
    set clk [dict get $sp clock]
    set q [lindex [dict get $sp outputs] 0]
    set vh [expr {0.5 * $vdd}] ; set vlo [expr {$::ch::slo * $vdd}] ; set vhi [expr {$::ch::shi * $vdd}]
    set d [ch::seq_netlist $ctx "$kind to Q" 0.001]
    append d $ns
    append d ".control\n"
    set r0 [expr {[ch::ramp 0.01] * 1e-9}]
    set p1 [ch::seq_pre $sp 1] ; set p0 [ch::seq_pre $sp 0]
    set k [expr {[dict get $cn lib] eq "ss" ? 2.0 : 1.0}]
    set si 0
    foreach sl $slews {
        set r [expr {[ch::ramp $sl] * 1e-9}]
        set li 0
        foreach c $loads {
            set id ${si}_$li
            set W [expr {([ch::ramp $sl] + 8.0 * $::ch::maxtran * $c / [lindex $loads end]) * 1e-9 + $settle * $k}]
            append d "alter CL = ${c}p\n"
            # largest step: as the combinational tables (ch::tmax): the Q edge
            # at this load gets >= 15 steps, 20..100 ps
            set tmx [expr {min(100e-12, max(20e-12, $::ch::maxtran * $c / [lindex $loads end] / 15.0 * 1e-9))}]
            set tmx [format %.3g $tmx]
            if {$kind eq "clock"} {
                # from rest (Q=0, inputs loading 1): edge 2 (slew sl) at t2
                # captures 1; inputs -> load 0 at tc; edge 3 at t3 captures 0
                set t2 1.0e-10
                set t2f [expr {$t2 + $r + $W}]
                set tc [expr {$t2f + $r + 0.3e-9}]
                set t3 [expr {$tc + 1.0e-9 * $k}]
                set t3f [expr {$t3 + $r + $W}]
                set tend [expr {$t3f + $r + 0.5e-9 * $k}]
                append d "alter @v_$clk\[pwl\] = [ch::pwl [list 0 0 $t2 0 [expr {$t2 + $r}] $vdd $t2f $vdd [expr {$t2f + $r}] 0 $t3 0 [expr {$t3 + $r}] $vdd $t3f $vdd [expr {$t3f + $r}] 0 $tend 0]]\n"
                foreach pp [dict get $sp inputs] {
                    set a [dict get $p0 $pp] ; set b [dict get $p1 $pp]
                    append d "alter @v_$pp\[pwl\] = [ch::pwl [list 0 [expr {$b * $vdd}] $tc [expr {$b * $vdd}] [expr {$tc + 50e-12}] [expr {$a * $vdd}] $tend [expr {$a * $vdd}]]]\n"
                }
                if {[dict exists $sp async]} {
                    lassign [dict get $sp async] ap lev
                    append d "alter @v_$ap\[pwl\] = [ch::pwl [list 0 [expr {!$lev * $vdd}] $tend [expr {!$lev * $vdd}]]]\n"
                }
                append d "tran $tstep $tend 0 $tmx uic\n"
                foreach e {r f} te [list $t2 $t3] tn [list $t2f $t3f] {
                    set oe [expr {$e eq "r" ? "RISE" : "FALL"}]
                    set a [expr {$e eq "r" ? $vlo : $vhi}] ; set b [expr {$e eq "r" ? $vhi : $vlo}]
                    append d "meas tran dl${e}_$id TRIG v(n_$clk) VAL=$vh RISE=1 TD=$te TARG v(q_$q) VAL=$vh $oe=1 TD=$te\n"
                    append d "meas tran tr${e}_$id TRIG v(q_$q) VAL=$a $oe=1 TD=$te TARG v(q_$q) VAL=$b $oe=1 TD=$te\n"
                    append d "meas tran q${e}_$id INTEG i(vp) FROM=[expr {$te - 20e-12}] TO=[expr {$tn - 20e-12}]\n"
                    append d "meas tran ia${e}_$id FIND i(vp) AT=[expr {$te - 20e-12}]\n"
                    append d "meas tran ib${e}_$id FIND i(vp) AT=[expr {$tn - 20e-12}]\n"
                    append d "meas tran v${e}_$id FIND v(q_$q) AT=[expr {$tn - 20e-12}]\n"
                    append d "let w${e}_$id = [expr {$tn - $te}]\nprint w${e}_$id\n"
                }
            } else {
                # clear: preset Q=1 with a fast clock edge, then the clear
                # falls (slew sl) at t2 and stays
                lassign [dict get $sp async] ap lev
                # from rest (Q=1, clock low): the clear falls at t2
                set t2 1.0e-10
                set tend [expr {$t2 + $r + $W}]
                append d "alter @v_$clk\[pwl\] = [ch::pwl [list 0 0 $tend 0]]\n"
                foreach pp [dict get $sp inputs] { append d "alter @v_$pp\[pwl\] = [ch::pwl [list 0 [expr {[dict get $p1 $pp] * $vdd}] $tend [expr {[dict get $p1 $pp] * $vdd}]]]\n" }
                set a [expr {!$lev * $vdd}] ; set b [expr {$lev * $vdd}]
                append d "alter @v_$ap\[pwl\] = [ch::pwl [list 0 $a $t2 $a [expr {$t2 + $r}] $b $tend $b]]\n"
                append d "tran $tstep $tend 0 $tmx uic\n"
                set e f
                append d "meas tran dlf_$id TRIG v(n_$ap) VAL=$vh FALL=1 TD=$t2 TARG v(q_$q) VAL=$vh FALL=1 TD=$t2\n"
                append d "meas tran trf_$id TRIG v(q_$q) VAL=$vhi FALL=1 TD=$t2 TARG v(q_$q) VAL=$vlo FALL=1 TD=$t2\n"
                append d "meas tran qf_$id INTEG i(vp) FROM=[expr {$t2 - 20e-12}] TO=[expr {$tend - 20e-12}]\n"
                append d "meas tran iaf_$id FIND i(vp) AT=[expr {$t2 - 20e-12}]\n"
                append d "meas tran ibf_$id FIND i(vp) AT=[expr {$tend - 20e-12}]\n"
                append d "meas tran vf_$id FIND v(q_$q) AT=[expr {$tend - 20e-12}]\n"
                append d "meas tran vp_$id FIND v(q_$q) AT=[expr {$t2 - 20e-12}]\n"
                append d "let wf_$id = [expr {$tend - $t2}]\nprint wf_$id\n"
            }
            append d "destroy all\n"
            incr li
        }
        incr si
    }
    append d ".endc\n.end\n"
    set f $work/$name.sp
    ch::write $f $d
    return $f
}
proc ch::seq_qread {ctx deck kind loads slews} {
    dict with ctx {}
    set vdd [dict get $cn vdd]
    set m [ch::meas $deck]
    set edges [expr {$kind eq "clock" ? {r f} : {f}}]
    set res {}
    set si 0
    foreach sl $slews {
        set li 0
        foreach c $loads {
            set id ${si}_$li
            if {$kind eq "clear"} {
                # Q must be high (preset) when the clear comes
                set vp [ch::get $m vp_$id $deck "$cell Q before the clear"]
                if {$vp < 0.98 * $vdd} { ch::die "$cell $corner: Q at $vp V, not preset high before the clear ($id; deck $deck)" }
            }
            foreach e $edges {
                set dl [ch::get $m dl${e}_$id $deck "$cell $kind-to-Q delay"]
                set tr [ch::get $m tr${e}_$id $deck "$cell $kind-to-Q transition"]
                set q  [ch::get $m q${e}_$id $deck "$cell $kind-to-Q energy"]
                set ia [ch::get $m ia${e}_$id $deck "$cell"]
                set ib [ch::get $m ib${e}_$id $deck "$cell"]
                set w  [ch::get $m w${e}_$id $deck "$cell"]
                set vf [ch::get $m v${e}_$id $deck "$cell"]
                set want [expr {$e eq "r" ? $vdd : 0.0}]
                if {abs($vf - $want) > 0.02 * $vdd} { ch::die "$cell $corner: Q did not settle ($kind, $id, edge $e, v=$vf; deck $deck)" }
                set eint [expr {-$vdd * ($q - 0.5 * ($ia + $ib) * $w) * 1e12 - 0.5 * $c * $vdd * $vdd}]
                dict set res $e $si $li [list [expr {$dl * 1e9}] [expr {$tr * 1e9}] $eint]
            }
            incr li
        }
        incr si
    }
    return $res
}

# ---- pins: capacitance and input internal power; leakage ---------------------------
# one DUT per input pin; the pin gets seven pulses (one per table slew),
# the others sit at a preset that keeps Q (clock low for data pins; data
# loading the current Q for the clock; clear pulses with Q already 0).
proc ch::seq_pdeck {ctx} {
    dict with ctx {}
    set vdd [dict get $cn vdd]
    set clk [dict get $sp clock]
    set k [expr {[dict get $cn lib] eq "ss" ? 2.0 : 1.0}]
    set pins [concat [list $clk] [dict get $sp inputs]]
    if {[dict exists $sp async]} { lappend pins [lindex [dict get $sp async] 0] }
    set d [ch::header "$cell $corner: pin capacitance and input power" $cn $net]
    set p0 [ch::seq_pre $sp 0]
    set r0 [expr {[ch::ramp 0.01] * 1e-9}]
    set meas {}
    set pi 0
    foreach p $pins {
        set map [dict create VGND vgnd VNB vgnd VPWR vp$pi VPB vp$pi]
        append d "VP$pi vp$pi 0 $vdd\n"
        # schedule: preset clock pulse at 0.2 ns, settle, then 7 pulses on p
        set t [expr {0.2e-9 + 2 * $r0 + 1.5e-9 * $k + 1.5e-9 * $k}]
        set pts {}
        set pulses {}
        set si 0
        foreach sl $::ch::slews {
            set r [expr {[ch::ramp $sl] * 1e-9}]
            set W [expr {$r + 2.0e-9 * $k}]
            lappend pulses [list $si $t [expr {$t + $W}] [expr {$t + 2 * $W}]]
            set t [expr {$t + 2 * $W}]
            incr si
        }
        set tend $t
        foreach pp $pins {
            set net n${pi}_$pp
            dict set map $pp $net
            if {$pp eq $clk && $p ne $clk} {
                append d "V${pi}_$pp $net 0 PWL(0 0 0.2n 0 [expr {0.2e-9 + $r0}] $vdd [expr {0.2e-9 + $r0 + 1.5e-9 * $k}] $vdd [expr {0.2e-9 + 2 * $r0 + 1.5e-9 * $k}] 0)\n"
            } elseif {$pp ne $p} {
                append d "V${pi}_$pp $net 0 [expr {[dict get $p0 $pp] * $vdd}]\n"
            } else {
                # pulsed pin: data pins 0 -> 1 -> 0; clock 0 -> 1 -> 0 (a
                # preset pulse first); the clear pin 1 -> 0 -> 1
                set inv [expr {[dict exists $sp async] && $p eq [lindex [dict get $sp async] 0]}]
                set lo [expr {$inv ? $vdd : 0}] ; set hi [expr {$inv ? 0 : $vdd}]
                set pts [list 0 $lo]
                if {$p eq $clk} { lappend pts 0.2e-9 0 [expr {0.2e-9 + $r0}] $vdd [expr {0.2e-9 + $r0 + 1.5e-9 * $k}] $vdd [expr {0.2e-9 + 2 * $r0 + 1.5e-9 * $k}] 0 }
                foreach pu $pulses sl $::ch::slews {
                    lassign $pu si ta tb tc
                    set r [expr {[ch::ramp $sl] * 1e-9}]
                    lappend pts $ta $lo [expr {$ta + $r}] $hi $tb $hi [expr {$tb + $r}] $lo
                    # edges: a = first edge of the pulse, b = second
                    append meas ".meas tran ea_${pi}_$si INTEG i(vp$pi) FROM=[expr {$ta - 20e-12}] TO=[expr {$tb - 20e-12}]\n"
                    append meas ".meas tran eb_${pi}_$si INTEG i(vp$pi) FROM=[expr {$tb - 20e-12}] TO=[expr {$tc - 20e-12}]\n"
                    append meas ".meas tran ca_${pi}_$si INTEG i(v${pi}_$p) FROM=[expr {$ta - 20e-12}] TO=[expr {$tb - 20e-12}]\n"
                    append meas ".meas tran cb_${pi}_$si INTEG i(v${pi}_$p) FROM=[expr {$tb - 20e-12}] TO=[expr {$tc - 20e-12}]\n"
                    append meas ".meas tran ia_${pi}_$si FIND i(vp$pi) AT=[expr {$ta - 20e-12}]\n"
                    append meas ".meas tran ib_${pi}_$si FIND i(vp$pi) AT=[expr {$tc - 20e-12}]\n"
                    set ::ch::pw($cell,$corner,$pi,$si) [expr {$tb - $ta}]
                }
                append d "V${pi}_$pp $net 0 PWL([join $pts])\n"
            }
        }
        foreach {o f} [dict get $sp outputs] { dict set map $o q${pi}_$o }
        append d "[ch::inst d$pi $cell $ports $map]\n"
        incr pi
        set tendall($p) $tend
    }
    set te 0
    foreach p $pins { if {$tendall($p) > $te} { set te $tendall($p) } }
    append d $meas
    append d ".tran $tstep $te\n.end\n"
    set f $work/pins.sp
    ch::write $f $d
    return [list $f $pins]
}

# Leakage per state (clock, data, clear, Q): each state on its own DUT copy:
# a fast clock pulse presets Q, the clock goes to its state value, 1 ns later
# the data pins; then the run continues to 2 us with Gear integration and
# steps up to 100 ns, which damps the circuit to its DC state (a trapezoidal
# run stopped after 30 ns still carried nA of numerical capacitor current
# against pA of leakage; a .op with .nodeset on Q lost the Q=1 states).
# Supply current and Q are read at 2 us; Q is checked.
proc ch::seq_ldeck {ctx} {
    dict with ctx {}
    set vdd [dict get $cn vdd]
    set clk [dict get $sp clock]
    set k [expr {[dict get $cn lib] eq "ss" ? 2.0 : 1.0}]
    set pins [concat [list $clk] [dict get $sp inputs]]
    set async {}
    if {[dict exists $sp async]} { set async [lindex [dict get $sp async] 0]; lappend pins $async }
    set r0 [expr {[ch::ramp 0.01] * 1e-9}]
    set tb [expr {0.2e-9 + 2 * $r0 + 1.5e-9 * $k + 0.3e-9}]
    set tend 2e-6
    set states {}
    set decks {}
    set n 0
    set d ""
    set qn [lindex [dict get $sp outputs] 0]
    # at most ch::leakchunk DUT copies per deck (a 128-state accbit in one
    # deck ran 100x longer than its states in decks of 16)
    set tail ".option abstol=1e-15 method=gear\n.tran 1n $tend 0 100n\n.end\n"
    foreach s [ch::states $pins] {
        foreach q {0 1} {
            if {$async ne "" && [dict get $s $async] == [lindex [dict get $sp async] 1] && $q} continue
            if {$n % $::ch::leakchunk == 0} {
                if {$d ne ""} { ch::write [lindex $decks end] "$d$tail" }
                lappend decks $work/leak[expr {$n / $::ch::leakchunk}].sp
                set d [ch::header "$cell $corner: leakage per state" $cn $net 0]
            }
            set pre [ch::seq_pre $sp $q]
            set map [dict create VGND vgnd VNB vgnd VPWR vp$n VPB vp$n]
            append d "VP$n vp$n 0 $vdd\n"
            foreach p $pins {
                set v [expr {[dict get $s $p] * $vdd}]
                if {$p eq $clk} {
                    append d "V${n}_$p n${n}_$p 0 PWL(0 0 0.2n 0 [expr {0.2e-9 + $r0}] $vdd [expr {0.2e-9 + $r0 + 1.5e-9 * $k}] $vdd [expr {0.2e-9 + 2 * $r0 + 1.5e-9 * $k}] 0 $tb 0 [expr {$tb + 50e-12}] $v)\n"
                } else {
                    set a [expr {[dict exists $pre $p] ? [dict get $pre $p] * $vdd : $vdd}]
                    set td [expr {$tb + 1e-9}]
                    append d "V${n}_$p n${n}_$p 0 PWL(0 $a $td $a [expr {$td + 50e-12}] $v)\n"
                }
                dict set map $p n${n}_$p
            }
            foreach {o f} [dict get $sp outputs] { dict set map $o q${n}_$o }
            append d "[ch::inst d$n $cell $ports $map]\n"
            append d ".meas tran il_$n FIND i(vp$n) AT=$tend\n"
            append d ".meas tran vq_$n FIND v(q${n}_$qn) AT=$tend\n"
            lappend states [list $n [concat $s [list $qn $q]] [lindex $decks end]]
            incr n
        }
    }
    ch::write [lindex $decks end] "$d$tail"
    return [list $decks $states]
}

# ---- the whole cell -------------------------------------------------------------
proc ch::seq_char {ctx} {
    dict with ctx {}
    set vdd [dict get $cn vdd]
    set clk [dict get $sp clock]
    set q [lindex [dict get $sp outputs] 0]
    set hasclr [dict exists $sp async]
    # stage 1: rest states, leakage, pins
    set cspecs {}
    foreach p [dict get $sp inputs] {
        foreach type {setup hold} { foreach dir {1 0} { lappend cspecs [list $p $type $type $dir] } }
    }
    if {$hasclr} {
        set ap [lindex [dict get $sp async] 0]
        foreach type {setup hold} name {recovery removal} { lappend cspecs [list $ap $type $name 1] }
    }
    set states [concat [lmap cs $cspecs {lindex [ch::seq_cstate $ctx [lindex $cs 0] [lindex $cs 3] [lindex $cs 1]] 1}] [ch::seq_mstates $ctx] [ch::seq_qstates $ctx]]
    set drest [ch::seq_rdeck $ctx $states]
    lassign [ch::seq_ldeck $ctx] dls lstates
    lassign [ch::seq_pdeck $ctx] dp ppins
    ch::run [concat [list $drest] $dls [list $dp]]
    set ns [ch::seq_rread $ctx $drest $states]
    # stage 2: constraints, pulse widths, Cmax pre-pass (from the rest states)
    set cdecks {}
    foreach cs $cspecs {
        lassign $cs p type name dir
        lappend cdecks [list {*}[ch::seq_cdeck $ctx $p $type $dir [dict get $ns c_${p}_${type}_$dir]] $p $name]
    }
    set mdecks {}
    foreach st [ch::seq_mstates $ctx] {
        set kind [regsub {^mpw_} [lindex $st 0] {}]
        lappend mdecks [ch::seq_mdeck $ctx $kind [dict get $ns [lindex $st 0]]]
    }
    set dcm [ch::seq_qdeck $ctx clock $cloads [list [lindex $::ch::slews 0]] cmax [dict get $ns ckq]]
    ch::run [concat [list $dcm] [lmap x $cdecks {lindex $x 0}] [lmap x $mdecks {lindex $x 0}]]
    set res [dict create kind seq]
    # leakage
    set leak {}
    foreach st $lstates {
        lassign $st n s dl
        if {![info exists lm($dl)]} { set lm($dl) [ch::meas $dl] }
        set m $lm($dl)
        set v [ch::get $m vq_$n $dl "$cell leakage state"]
        if {abs($v - [dict get $s $q] * $vdd) > 0.1 * $vdd} { ch::die "$cell $corner: leakage state {$s}: Q at $v V (deck $dl)" }
        lappend leak [list [ch::when $s] [expr {-[ch::get $m il_$n $dl "$cell leakage"] * $vdd * 1e9}]]
    }
    dict set res leak $leak
    # pins
    set m [ch::meas $dp]
    set pi 0
    foreach p $ppins {
        set inv [expr {$hasclr && $p eq [lindex [dict get $sp async] 0]}]
        set pr {} ; set pf {}
        for {set si 0} {$si < 7} {incr si} {
            set ea [expr {-$vdd * ([ch::get $m ea_${pi}_$si $dp $cell] - [ch::get $m ia_${pi}_$si $dp $cell] * $::ch::pw($cell,$corner,$pi,$si)) * 1e12}]
            set eb [expr {-$vdd * ([ch::get $m eb_${pi}_$si $dp $cell] - [ch::get $m ib_${pi}_$si $dp $cell] * $::ch::pw($cell,$corner,$pi,$si)) * 1e12}]
            # first edge of the pulse is a rise, except on the clear pin
            if {$inv} { lappend pr $eb ; lappend pf $ea } else { lappend pr $ea ; lappend pf $eb }
            if {$si == 2} {
                set qa [expr {abs([ch::get $m ca_${pi}_$si $dp $cell]) / $vdd * 1e12}]
                set qb [expr {abs([ch::get $m cb_${pi}_$si $dp $cell]) / $vdd * 1e12}]
                if {$inv} { set cr $qb ; set cf $qa } else { set cr $qa ; set cf $qb }
            }
        }
        dict set res pins $p [dict create rise $cr fall $cf]
        dict set res inpower $p [dict create rise_power [list $pr] fall_power [list $pf]]
        incr pi
    }
    # constraints (setup and hold of one pin: one deck per edge direction)
    set cons {}
    foreach x $cdecks {
        lassign $x f cases p name
        dict lappend cons [list $p $name] [list $f $cases]
    }
    dict for {key dl} $cons {
        lassign $key p name
        dict set res cons $key [ch::seq_cread $ctx $dl $p [expr {$name in {setup recovery} ? "setup" : "hold"}]]
    }
    # pulse widths
    foreach x $mdecks {
        lassign $x dm mcases
        set m [ch::meas $dm]
        foreach c $mcases {
            lassign $c id kind ci
            if {[ch::get $m okhi_$id $dm "$cell mpw"] != 1} { ch::die "$cell $corner: min pulse width $id: the widest pulse fails (deck $dm)" }
            if {[ch::get $m err_$id $dm "$cell mpw"] != 0} { ch::die "$cell $corner: min pulse width $id: the search failed (error [ch::get $m err_$id $dm "$cell mpw"], deck $dm)" }
            incr ::ch::nsearch [expr {int([ch::get $m n_$id $dm "$cell mpw"])}]
            dict set mpw $kind $ci [expr {[ch::get $m res_$id $dm "$cell mpw"] * 1e9}]
        }
    }
    dict set res mpw $mpw
    # Cmax
    set r [ch::seq_qread $ctx $dcm clock $cloads [list [lindex $::ch::slews 0]]]
    lassign $cloads ca cb
    set cm 1e9
    foreach e {r f} {
        set ta [lindex [dict get $r $e 0 0] 1] ; set tb [lindex [dict get $r $e 0 1] 1]
        set c [expr {$ca + ($::ch::maxtran - $ta) / (($tb - $ta) / ($cb - $ca))}]
        if {$c < $cm} { set cm $c }
    }
    if {[dict exists $fixidx $q]} {
        set idx2 [dict get $fixidx $q index_2]
    } else {
        set idx2 [ch::geom $::ch::cmin [expr {double([format %.3e $cm])}] 7]
    }
    # stage 2: tables
    set dq [ch::seq_qdeck $ctx clock $idx2 $::ch::slews ckq [dict get $ns ckq]]
    set decks [list $dq]
    if {$hasclr} { lappend decks [set dr [ch::seq_qdeck $ctx clear $idx2 $::ch::slews clr [dict get $ns clr]]] }
    ch::run $decks
    set r [ch::seq_qread $ctx $dq clock $idx2 $::ch::slews]
    set tabs {} ; set pw {}
    foreach {tname e field} {cell_rise r 0 cell_fall f 0 rise_transition r 1 fall_transition f 1 rise_power r 2 fall_power f 2} {
        set rows {}
        for {set si 0} {$si < 7} {incr si} {
            set row {}
            for {set li 0} {$li < 7} {incr li} { lappend row [lindex [dict get $r $e $si $li] $field] }
            lappend rows $row
        }
        if {$field < 2} { dict set tabs $tname $rows } else { dict set pw $tname $rows }
    }
    set arcs [list [dict create related $clk sense non_unate when {} type rising_edge tables $tabs]]
    set power [dict create $clk $pw]
    if {$hasclr} {
        set r [ch::seq_qread $ctx $dr clear $idx2 $::ch::slews]
        set tabs {} ; set pw {}
        foreach {tname field} {cell_fall 0 fall_transition 1 fall_power 2} {
            set rows {}
            for {set si 0} {$si < 7} {incr si} {
                set row {}
                for {set li 0} {$li < 7} {incr li} { lappend row [lindex [dict get $r f $si $li] $field] }
                lappend rows $row
            }
            if {$field < 2} { dict set tabs $tname $rows } else { dict set pw $tname $rows }
        }
        lappend arcs [dict create related [lindex [dict get $sp async] 0] sense positive_unate when {} type clear tables $tabs]
        dict set power [lindex [dict get $sp async] 0] $pw
    }
    dict set res outs $q [dict create func IQ idx2 $idx2 arcs $arcs power $power]
    dict set res sp $sp
    return $res
}

# ---- Liberty text of a flip-flop's pins ------------------------------------------
proc ch::lib_seq_pins {res} {
    set sp [dict get $res sp]
    set clk [dict get $sp clock]
    set q [lindex [dict get $sp outputs] 0]
    set ap [expr {[dict exists $sp async] ? [lindex [dict get $sp async] 0] : ""}]
    set sl $::ch::slews
    set cs $::ch::cslews
    set roles [expr {[dict exists $sp roles] ? [dict get $sp roles] : {}}]
    set t ""
    set combo [expr {[dict exists $res combouts] ? [dict get $res combouts] : {}}]
    set pins [lsort [concat [dict keys [dict get $res pins]] [list $q] [dict keys $combo]]]
    foreach p $pins {
        if {$p eq $q} { append t [ch::lib_seq_q $res $q]; continue }
        if {[dict exists $combo $p]} { append t [ch::lib_comb_out $p [dict get $combo $p]]; continue }
        set caps [dict get $res pins $p]
        set r [dict get $caps rise] ; set f [dict get $caps fall]
        append t "        pin (\"$p\") \{\n"
        append t "            capacitance : [ch::fmt [expr {([ch::rnd $r] + [ch::rnd $f]) / 2.0}]];\n"
        append t "            clock : \"[expr {$p eq $clk ? "true" : "false"}]\";\n"
        append t "            direction : \"input\";\n"
        append t "            fall_capacitance : [ch::fmt $f];\n"
        append t "            internal_power () \{\n"
        append t [ch::ltable "                " fall_power power_inputs_1 $sl "" [dict get $res inpower $p fall_power]]
        append t [ch::ltable "                " rise_power power_inputs_1 $sl "" [dict get $res inpower $p rise_power]]
        append t "            \}\n"
        append t "            max_transition : 1.5000000000;\n"
        if {[dict exists $roles $p]} { append t "            nextstate_type : \"[dict get $roles $p]\";\n" }
        append t "            related_ground_pin : \"VGND\";\n"
        append t "            related_power_pin : \"VPWR\";\n"
        append t "            rise_capacitance : [ch::fmt $r];\n"
        if {$p eq $clk} {
            set mp [dict get $res mpw]
            append t "            timing () \{\n"
            append t [ch::ltable "                " fall_constraint constraint_3_0_1 $cs "" [list [lmap i {0 1 2} {dict get $mp low $i}]]]
            append t "                related_output_pin : \"$q\";\n"
            append t "                related_pin : \"$clk\";\n"
            append t [ch::ltable "                " rise_constraint constraint_3_0_1 $cs "" [list [lmap i {0 1 2} {dict get $mp high $i}]]]
            append t "                timing_type : \"min_pulse_width\";\n"
            append t "                violation_delay_degrade_pct : 10.000000000;\n"
            append t "            \}\n"
        } else {
            set types [expr {$p eq $ap ? {recovery removal} : {setup hold}}]
            foreach ty $types {
                set tb [dict get $res cons [list $p $ty]]
                append t "            timing () \{\n"
                if {[dict exists $tb fall_constraint]} { append t [ch::ltable "                " fall_constraint vio_3_3_1 $cs $cs [dict get $tb fall_constraint]] }
                append t "                related_pin : \"$clk\";\n"
                append t [ch::ltable "                " rise_constraint vio_3_3_1 $cs $cs [dict get $tb rise_constraint]]
                append t "                timing_type : \"${ty}_rising\";\n"
                append t "                violation_delay_degrade_pct : 10.000000000;\n"
                append t "            \}\n"
            }
            if {$p eq $ap} {
                set mp [dict get $res mpw]
                append t "            timing () \{\n"
                append t [ch::ltable "                " fall_constraint constraint_3_0_1 $cs "" [list [lmap i {0 1 2} {dict get $mp async $i}]]]
                append t "                related_output_pin : \"$q\";\n"
                append t "                related_pin : \"$ap\";\n"
                append t "                timing_type : \"min_pulse_width\";\n"
                append t "                violation_delay_degrade_pct : 10.000000000;\n"
                append t "            \}\n"
            }
        }
        append t "        \}\n"
    }
    if {[dict exists $sp test_next]} {
        append t "        test_cell () \{\n"
        append t "            ff (\"IQ\",\"IQ_N\") \{\n                clocked_on : \"$clk\";\n                next_state : \"[dict get $sp test_next]\";\n            \}\n"
        foreach p $pins {
            if {[dict exists $combo $p]} continue
            append t "            pin (\"$p\") \{\n"
            if {$p eq $q} {
                append t "                direction : \"output\";\n                function : \"IQ\";\n                signal_type : \"test_scan_out\";\n"
            } else {
                append t "                direction : \"input\";\n"
                set role [expr {[dict exists $roles $p] ? [dict get $roles $p] : ""}]
                switch $role {
                    scan_in { append t "                signal_type : \"test_scan_in\";\n" }
                    scan_enable { append t "                signal_type : \"test_scan_enable\";\n" }
                }
            }
            append t "            \}\n"
        }
        append t "        \}\n"
    }
    return $t
}
proc ch::lib_seq_ff {res} {
    set sp [dict get $res sp]
    set t "        ff (\"IQ\",\"IQ_N\") \{\n"
    if {[dict exists $sp clear]} { append t "            clear : \"[dict get $sp clear]\";\n" }
    append t "            clocked_on : \"[dict get $sp clock]\";\n"
    append t "            next_state : \"[dict get $sp next]\";\n"
    append t "        \}\n"
    return $t
}
proc ch::lib_seq_q {res q} {
    set od [dict get $res outs $q]
    set idx2 [dict get $od idx2]
    set sl $::ch::slews
    set t "        pin (\"$q\") \{\n"
    append t "            direction : \"output\";\n"
    append t "            function : \"IQ\";\n"
    foreach p [lsort [dict keys [dict get $od power]]] {
        append t "            internal_power () \{\n"
        append t [ch::ltable "                " fall_power power_outputs_1 $sl $idx2 [dict get $od power $p fall_power]]
        append t "                related_pin : \"$p\";\n"
        if {[dict exists $od power $p rise_power]} {
            append t [ch::ltable "                " rise_power power_outputs_1 $sl $idx2 [dict get $od power $p rise_power]]
        }
        append t "            \}\n"
    }
    set mt 0
    foreach a [dict get $od arcs] {
        foreach tb {rise_transition fall_transition} {
            if {![dict exists $a tables $tb]} continue
            foreach r [dict get $a tables $tb] { foreach x $r { if {[ch::rnd $x] > $mt} { set mt [ch::rnd $x] } } }
        }
    }
    append t "            max_capacitance : [ch::fmt [lindex $idx2 end]];\n"
    append t "            max_transition : [ch::fmt $mt];\n"
    append t "            power_down_function : \"(!VPWR + VGND)\";\n"
    append t "            related_ground_pin : \"VGND\";\n"
    append t "            related_power_pin : \"VPWR\";\n"
    foreach a [dict get $od arcs] { append t [ch::lib_timing $a $idx2 [dict get $a type]] }
    append t "        \}\n"
    return $t
}
