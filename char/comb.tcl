# char/comb.tcl -- combinational cells: NLDM delay/transition tables,
# unateness, pin capacitance, leakage per input state, internal power.
#
# Method (all ngspice transient on the RC-extracted netlist):
# * Arcs: for every input p and every state s of the other inputs, the
#   output o is sensitised when f(p=0,s) != f(p=1,s); its sense is positive
#   when f rises with p.  When one (p,o) pair has both senses over the side
#   states (SUM of a full adder) it is non-unate and each state is written as
#   its own timing group with `when` and `sdf_cond`; otherwise the states are
#   merged (worst value per table entry, no condition), as the kit does.
# * Stimulus: ideal linear ramps (full swing in slew/0.6, so 20-80 % = slew,
#   the kit's "ramp" driver), one input rise then one fall; the load is a
#   capacitor on the measured output, other outputs open.  One deck per
#   (p, s, slew) carries a DUT per (output, load).
# * Delay 50 % in -> 50 % out; transition 20-80 % (no derating).
# * Internal energy per output edge: integral of the DUT's own VPWR(+VPB)
#   supply current over the edge window, less leakage x window, less
#   C_load VDD^2 / 2 (the kit's convention, see reports/char_fidelity.md);
#   averaged over the side states of a related pin.
# * Pin capacitance: charge drawn from an ideal ramp source (slew 0.0531 ns)
#   on the pin over its rising / falling edge, / VDD, averaged over the states
#   of the other inputs (outputs open); capacitance = mean of rise and fall.
# * Leakage: VDD x supply current at DC per input state (gmin 1e-15).
# * Max capacitance: per output, the load at which the worst arc's output
#   transition at the smallest slew reaches ch::maxtran (linear fit through
#   two loads); index_2 runs geometrically from ch::cmin to it.

proc ch::comb_arcs {sp} {
    set ins [dict get $sp inputs]
    set arcs {}
    foreach p $ins {
        set side [lsearch -all -inline -not -exact $ins $p]
        foreach s [ch::states $side] {
            set outs {}
            dict for {o f} [dict get $sp outputs] {
                set f0 [ch::feval $f [concat $s [list $p 0]]]
                set f1 [ch::feval $f [concat $s [list $p 1]]]
                if {$f0 != $f1} { lappend outs $o [expr {$f1 > $f0 ? "positive_unate" : "negative_unate"}] }
            }
            if {[llength $outs]} { lappend arcs [list $p $s $outs] }
        }
    }
    return $arcs
}

# one table deck: input p with side state s, one DUT per sensitised output
# (its own supply source and load).  A .control block runs one transient per
# (slew, load) point, altering the input ramp and the loads in between, so
# the models are read once per deck.  outs: {o sense ...}; loads: dict o -> list
proc ch::comb_deck {ctx name p s outs loads {cal {}}} {
    dict with ctx {}
    set vdd [dict get $cn vdd]
    set d [ch::header "$cell $corner $name: $p rise/fall, side {$s}" $cn $net]
    dict for {k v} $s { append d "VS_$k s_$k 0 [expr {$v * $vdd}]\n" }
    # a pin that feeds transistor diffusions (ch::dpins) is driven by the
    # kit's inv_1 (cal: per slew index the input ramps that give the index
    # slew at the pin, ch::drvcal_*); other pins take the ideal ramp
    set drv [expr {[llength $cal] > 0}]
    if {$drv} {
        append d [ch::drv_inv]
        # one inverter per DUT: each DUT's pin is its driver's whole load
        append d "VDRV vdrv 0 $vdd\nVIN a 0 PWL(0 $vdd 1n $vdd 1.1n 0)\n"
        set oi 0
        foreach {o sense} $outs { append d "XDRV$oi a vgnd vgnd vdrv vdrv in_$oi sky130_fd_sc_hd__inv_1\n"; incr oi }
    } else {
        append d "VIN in 0 PWL(0 0 1n 0 1.1n $vdd)\n"
    }
    set vh [expr {$::ch::dth * $vdd}]
    set vlo [expr {$::ch::slo * $vdd}]
    set vhi [expr {$::ch::shi * $vdd}]
    set dlt 0.02e-9
    set oi 0
    foreach {o sense} $outs {
        set map [dict create VGND vgnd VNB vgnd VPWR vp_$oi VPB vp_$oi $p [expr {$drv ? "in_$oi" : "in"}]]
        dict for {kk v} $s { dict set map $kk s_$kk }
        foreach oo [dict keys [dict get $sp outputs]] { dict set map $oo o_${oi}_$oo }
        append d "VP_$oi vp_$oi 0 $vdd\n"
        append d "[ch::inst d$oi $cell $ports $map]\n"
        append d "CL_$oi o_${oi}_$o 0 1f\n"
        incr oi
    }
    append d ".control\n"
    set t1 0.1e-9
    set si 0
    foreach sl $::ch::slews {
        set r [expr {[ch::ramp $sl] * 1e-9}]
        set k 0
        foreach kk [dict get $loads [lindex $outs 0]] {
            set W [ch::comb_window $ctx $sl $outs $loads $k [ch::drv_extra $ctx $cal $si]]
            set t2 [expr {$t1 + $W}]
            set tend [expr {$t2 + $W}]
            if {$drv} {
                lassign [dict get $cal $si] ur uf
                append d "alter @vin\[pwl\] = \[ 0 $vdd $t1 $vdd [expr {$t1 + $ur}] 0 $t2 0 [expr {$t2 + $uf}] $vdd \]\n"
            } else {
                append d "alter @vin\[pwl\] = \[ 0 0 $t1 0 [expr {$t1 + $r}] $vdd $t2 $vdd [expr {$t2 + $r}] 0 \]\n"
            }
            set oi 0
            foreach {o sense} $outs {
                append d "alter CL_$oi = [lindex [dict get $loads $o] $k]p\n"
                incr oi
            }
            append d "tran $tstep $tend 0 [ch::tmax $outs $loads $k]\n"
            set oi 0
            foreach {o sense} $outs {
                set id ${oi}_${si}_$k
                set out o_${oi}_$o
                foreach e {r f} te [list $t1 $t2] tn [list $t2 $tend] {
                    set ie [expr {$e eq "r" ? "RISE" : "FALL"}]
                    set oe [expr {($e eq "r") == ($sense eq "positive_unate") ? "RISE" : "FALL"}]
                    set a [expr {$oe eq "RISE" ? $vlo : $vhi}]
                    set b [expr {$oe eq "RISE" ? $vhi : $vlo}]
                    append d "meas tran dl${e}_$id TRIG v([expr {$drv ? "in_$oi" : "in"}]) VAL=$vh $ie=1 TD=$te TARG v($out) VAL=$vh $oe=1 TD=$te\n"
                    append d "meas tran tr${e}_$id TRIG v($out) VAL=$a $oe=1 TD=$te TARG v($out) VAL=$b $oe=1 TD=$te\n"
                    append d "meas tran q${e}_$id INTEG i(vp_$oi) FROM=[expr {$te - $dlt}] TO=[expr {$tn - $dlt}]\n"
                    append d "meas tran v${e}_$id FIND v($out) AT=[expr {$tn - $dlt}]\n"
                }
                append d "meas tran ia_$id FIND i(vp_$oi) AT=[expr {$t1 - $dlt}]\n"
                append d "meas tran ib_$id FIND i(vp_$oi) AT=[expr {$t2 - $dlt}]\n"
                append d "meas tran ic_$id FIND i(vp_$oi) AT=[expr {$tend - $dlt}]\n"
                incr oi
            }
            append d "destroy all\n"
            incr k
        }
        incr si
    }
    append d ".endc\n.end\n"
    set f $work/$name.sp
    ch::write $f $d
    return $f
}

# edge window (s) for slew sl and load index k: ramp + settle base + 8 x an
# estimate of the output transition (maxtran x C / Cmax of each output)
proc ch::comb_window {ctx sl outs loads k {extra 0.0}} {
    set tr 0.0
    foreach {o sense} $outs {
        set l [dict get $loads $o]
        set x [expr {$::ch::maxtran * [lindex $l $k] / [lindex $l end]}]
        if {$x > $tr} { set tr $x }
    }
    return [expr {([ch::ramp $sl] + $::ch::wtr * $tr) * 1e-9 + [dict get $ctx settle] + $extra}]
}

# largest time step for load index k: an output edge gets >= 15 steps
# (edges inside the cell are held by the LTE control, chgtol 1e-16)
proc ch::tmax {outs loads k} {
    set tr 1e9
    foreach {o sense} $outs {
        set l [dict get $loads $o]
        set x [expr {$::ch::maxtran * [lindex $l $k] / [lindex $l end]}]
        if {$x < $tr} { set tr $x }
    }
    set t [expr {$tr / 15.0 * 1e-9}]
    # floor 60 ps: the LTE control (chgtol 1e-16, trtol 1) holds the edges;
    # a 20 ps floor only added steps where nothing moves (fa28_1 tt, one
    # 49-point deck: delays and transitions vs a 5 ps / reltol 1e-4 run
    # the same within 0.2 % / 1.8 % at 20 and at 60 ps, 16 % less time)
    if {$t < 60e-12} { set t 60e-12 }
    if {$t > 100e-12} { set t 100e-12 }
    return [format %.3g $t]
}

# read one table deck's results: dict {o si k oedge} -> {delay tran energy}
# (ns, ns, pJ)
proc ch::comb_read {ctx deck outs loads {cal {}}} {
    dict with ctx {}
    set vdd [dict get $cn vdd]
    set m [ch::meas $deck]
    set res {}
    set si 0
    foreach sl $::ch::slews {
        set oi 0
        foreach {o sense} $outs {
            set k 0
            foreach c [dict get $loads $o] {
                set win [ch::comb_window $ctx $sl $outs $loads $k [ch::drv_extra $ctx $cal $si]]
                set id ${oi}_${si}_$k
                set ia [ch::get $m ia_$id $deck "$cell $o"]
                set ib [ch::get $m ib_$id $deck "$cell $o"]
                set ic [ch::get $m ic_$id $deck "$cell $o"]
                foreach e {r f} i0 [list $ia $ib] i1 [list $ib $ic] {
                    set oe [expr {($e eq "r") == ($sense eq "positive_unate") ? "r" : "f"}]
                    set dl [ch::get $m dl${e}_$id $deck "$cell $o delay"]
                    set tr [ch::get $m tr${e}_$id $deck "$cell $o transition"]
                    set q  [ch::get $m q${e}_$id $deck "$cell $o energy"]
                    set vf [ch::get $m v${e}_$id $deck "$cell $o final value"]
                    set want [expr {$oe eq "r" ? $vdd : 0.0}]
                    if {abs($vf - $want) > 0.02 * $vdd} {
                        ch::die "$cell $corner: output $o (DUT $id) did not settle to [expr {$oe eq "r" ? 1 : 0}] after input edge $e (v=$vf; deck $deck)"
                    }
                    set eint [expr {-$vdd * ($q - 0.5 * ($i0 + $i1) * $win) * 1e12 - 0.5 * $c * $vdd * $vdd}]
                    dict set res [list $o $si $k $oe] [list [expr {$dl * 1e9}] [expr {$tr * 1e9}] $eint]
                }
                incr k
            }
            incr oi
        }
        incr si
    }
    return $res
}

proc ch::comb_cmax_deck {ctx ai a} {
    dict with ctx {}
    set vdd [dict get $cn vdd]
    set sl [lindex $::ch::slews 0]
    set r [ch::ramp $sl]
    # long windows: the pre-pass loads are large
    set W [expr {$r * 1e-9 + 8 * $settle + 10e-9}]
    set t1 0.1e-9 ; set t2 [expr {$t1 + $W}] ; set tend [expr {$t2 + $W}]
    set tr1 [expr {$t1 + $r * 1e-9}] ; set tr2 [expr {$t2 + $r * 1e-9}]
    set d [ch::header "$cell $corner: max capacitance pre-pass, arc $ai" $cn $net]
    set vlo [expr {$::ch::slo * $vdd}] ; set vhi [expr {$::ch::shi * $vdd}]
    lassign $a p s outs
    append d "VIN in 0 PWL(0 0 $t1 0 $tr1 $vdd $t2 $vdd $tr2 0)\n"
    dict for {k v} $s { append d "VS_$k s_$k 0 [expr {$v * $vdd}]\n" }
    set oi 0
    foreach {o sense} $outs {
        foreach c $cloads ci {0 1} {
            set id ${ai}_${oi}_$ci
            set map [dict create VGND vgnd VNB vgnd VPWR vpwr VPB vpwr $p in]
            dict for {kk v} $s { dict set map $kk s_$kk }
            foreach oo [dict keys [dict get $sp outputs]] { dict set map $oo o_${id}_$oo }
            append d "[ch::inst d$id $cell $ports $map]\nCL_$id o_${id}_$o 0 ${c}p\n"
            set out o_${id}_$o
            foreach e {r f} te [list $t1 $t2] {
                set oe [expr {($e eq "r") == ($sense eq "positive_unate") ? "RISE" : "FALL"}]
                set x [expr {$oe eq "RISE" ? $vlo : $vhi}] ; set y [expr {$oe eq "RISE" ? $vhi : $vlo}]
                append d ".meas tran t${e}_$id TRIG v($out) VAL=$x $oe=1 TD=$te TARG v($out) VAL=$y $oe=1 TD=$te\n"
            }
        }
        incr oi
    }
    append d "VPWR vpwr 0 $vdd\n.tran 100p $tend\n.end\n"
    set f $work/cmax$ai.sp
    ch::write $f $d
    return $f
}

proc ch::comb_leak_deck {ctx} {
    dict with ctx {}
    set vdd [dict get $cn vdd]
    set d [ch::header "$cell $corner: leakage per input state" $cn $net 0]
    append d "VHI nhi 0 $vdd\n"
    set pr {}
    set k 0
    foreach st [ch::states [dict get $sp inputs]] {
        set map [dict create VGND vgnd VNB vgnd VPWR vp_$k VPB vp_$k]
        dict for {p v} $st { dict set map $p [expr {$v ? "nhi" : "vgnd"}] }
        foreach oo [dict keys [dict get $sp outputs]] { dict set map $oo o_${k}_$oo }
        append d "VP_$k vp_$k 0 $vdd\n[ch::inst d$k $cell $ports $map]\n"
        lappend pr "i(vp_$k)"
        incr k
    }
    append d ".option abstol=1e-16\n.control\nop\n"
    foreach x $pr { append d "print $x\n" }
    append d ".endc\n.end\n"
    set f $work/leak.sp
    ch::write $f $d
    return $f
}

proc ch::comb_cap_deck {ctx} {
    dict with ctx {}
    set vdd [dict get $cn vdd]
    set sl $capslew
    set r [expr {[ch::ramp $sl] * 1e-9}]
    set t1 0.1e-9 ; set t2 [expr {$t1 + $r + 3e-9}] ; set tend [expr {$t2 + $r + 3e-9}]
    set d [ch::header "$cell $corner: input pin capacitance" $cn $net]
    append d "VHI nhi 0 $vdd\nVPWR vpwr 0 $vdd\n"
    set ins [dict get $sp inputs]
    foreach p $ins {
        set side [lsearch -all -inline -not -exact $ins $p]
        set k 0
        foreach s [ch::states $side] {
            set id ${p}_$k
            append d "VI_$id i_$id 0 PWL(0 0 $t1 0 [expr {$t1 + $r}] $vdd $t2 $vdd [expr {$t2 + $r}] 0)\n"
            set map [dict create VGND vgnd VNB vgnd VPWR vpwr VPB vpwr $p i_$id]
            dict for {kk v} $s { dict set map $kk [expr {$v ? "nhi" : "vgnd"}] }
            foreach oo [dict keys [dict get $sp outputs]] { dict set map $oo o_${id}_$oo }
            append d "[ch::inst d$id $cell $ports $map]\n"
            append d ".meas tran qr_$id INTEG i(vi_$id) FROM=[expr {$t1 - 0.02e-9}] TO=[expr {$t2 - 0.02e-9}]\n"
            append d ".meas tran qf_$id INTEG i(vi_$id) FROM=[expr {$t2 - 0.02e-9}] TO=[expr {$tend - 0.02e-9}]\n"
            incr k
        }
    }
    append d ".tran $tstep $tend\n.end\n"
    set f $work/cap.sp
    ch::write $f $d
    return $f
}

# characterise one combinational cell; returns the result dict
proc ch::comb_char {ctx} {
    dict with ctx {}
    set vdd [dict get $cn vdd]
    set arcs [ch::comb_arcs $sp]
    set cmaxd [dict create]
    set ins [dict get $sp inputs]
    # -- stage 1: leakage, pin capacitance, Cmax pre-pass
    set dl [ch::comb_leak_deck $ctx]
    set dc [ch::comb_cap_deck $ctx]
    # Cmax pre-pass on one arc per output (the first that sensitises it): the
    # output transition at large loads is set by the output stage, the same
    # for every arc of that output
    set dms {}
    set carcs {}
    set seen {}
    set ai 0
    foreach a $arcs {
        lassign $a p s outs
        set keep {}
        foreach {o sense} $outs { if {$o ni $seen} { lappend seen $o; lappend keep $o $sense } }
        if {[llength $keep]} {
            lappend carcs [list $p $s $keep]
            lappend dms [ch::comb_cmax_deck $ctx $ai [list $p $s $keep]]
        }
        incr ai
    }
    # driver calibration for arcs whose pin feeds diffusions
    set dcal {}
    set dpins [expr {[dict exists $ctx dpins] ? [dict get $ctx dpins] : {}}]
    set ai 0
    foreach a $arcs {
        lassign $a p s outs
        if {$p in $dpins} { dict set dcal $ai [ch::drvcal_deck $ctx $ai $p $s] }
        incr ai
    }
    ch::run [concat $dms [list $dl $dc] [dict values $dcal]]
    set cals {}
    set nfast 0
    dict for {ai f} $dcal {
        lassign [ch::drvcal_read $ctx $f] c n
        dict set cals $ai $c
        incr nfast $n
    }
    if {[dict size $dcal]} {
        puts "char $cell $corner: pins [join $dpins {, }] driven by the kit inv_1 in [dict size $dcal] arcs ($nfast of [expr {14 * [dict size $dcal]}] index slews faster than it makes: fastest input ramp)"
    }
    set res [dict create kind comb]
    # leakage
    set m [ch::meas $dl]
    set k 0
    set leak {}
    foreach st [ch::states $ins] {
        set i [ch::get $m "i(vp_$k)" $dl "$cell leakage"]
        lappend leak [list [ch::when $st] [expr {-$i * $vdd * 1e9}]]
        incr k
    }
    dict set res leak $leak
    # pin capacitance (pF)
    set m [ch::meas $dc]
    foreach p $ins {
        set side [lsearch -all -inline -not -exact $ins $p]
        set qr {} ; set qf {}
        set k 0
        foreach s [ch::states $side] {
            lappend qr [expr {-[ch::get $m qr_${p}_$k $dc "$cell pin $p"] / $vdd * 1e12}]
            lappend qf [expr {[ch::get $m qf_${p}_$k $dc "$cell pin $p"] / $vdd * 1e12}]
            incr k
        }
        dict set res pins $p [dict create rise [ch::mean $qr] fall [ch::mean $qf]]
    }
    # Cmax per output: worst (smallest) over arcs and edges
    set ai 0
    lassign $cloads ca cb
    foreach a $carcs dm $dms {
        regexp {cmax(\d+)\.sp$} $dm -> ai
        set m [ch::meas $dm]
        set oi 0
        foreach {o sense} [lindex $a 2] {
            foreach e {r f} {
                set ta [expr {[ch::get $m t${e}_${ai}_${oi}_0 $dm "$cell $o cmax"] * 1e9}]
                set tb [expr {[ch::get $m t${e}_${ai}_${oi}_1 $dm "$cell $o cmax"] * 1e9}]
                set slope [expr {($tb - $ta) / ($cb - $ca)}]
                if {$slope <= 0} { ch::die "$cell $corner: output $o transition does not grow with load (deck $dm)" }
                set c [expr {$ca + ($::ch::maxtran - $ta) / $slope}]
                if {![dict exists $cmaxd $o] || $c < [dict get $cmaxd $o]} { dict set cmaxd $o $c }
            }
            incr oi
        }
        incr ai
    }
    foreach o [dict keys [dict get $sp outputs]] {
        if {[dict exists $fixidx $o]} {
            set idx2 [dict get $fixidx $o index_2]
        } else {
            if {![dict exists $cmaxd $o]} { ch::die "$cell: output $o has no arc" }
            set cm [expr {double([format %.3e [dict get $cmaxd $o]])}]
            set idx2 [ch::geom $::ch::cmin $cm 7]
        }
        dict set res outs $o [dict create func [dict get $sp outputs $o] idx2 $idx2]
    }
    # -- stage 2: the tables, one deck per (input, side state)
    set loads {}
    foreach o [dict keys [dict get $sp outputs]] { dict set loads $o [dict get $res outs $o idx2] }
    set decks {}
    set ai 0
    foreach a $arcs {
        lassign $a p s outs
        lappend decks [ch::comb_deck $ctx t$ai $p $s $outs $loads [expr {[dict exists $cals $ai] ? [dict get $cals $ai] : {}}]]
        incr ai
    }
    ch::run $decks
    # collect: raw(ai o si k edge) -> {delay tran energy}
    set ai 0
    foreach a $arcs {
        set r [ch::comb_read $ctx [lindex $decks $ai] [lindex $a 2] $loads [expr {[dict exists $cals $ai] ? [dict get $cals $ai] : {}}]]
        dict for {key v} $r {
            lassign $key o si k oe
            set raw([list $ai $o $si $k $oe]) $v
        }
        incr ai
    }
    # group arcs per (p, o)
    set ai 0
    set groups {}
    foreach a $arcs {
        lassign $a p s outs
        foreach {o sense} $outs { dict lappend groups [list $o $p] [list $ai $s $sense] }
        incr ai
    }
    dict for {key members} $groups {
        lassign $key o p
        set senses [lsort -unique [lmap x $members {lindex $x 2}]]
        if {[llength $senses] == 1} {
            set sets [list [list [lindex $senses 0] {} [lmap x $members {lindex $x 0}]]]
        } else {
            set sets {}
            foreach x $members { lappend sets [list [lindex $x 2] [lindex $x 1] [list [lindex $x 0]]] }
        }
        foreach st $sets {
            lassign $st sense when ais
            set tabs {}
            foreach {tname edge field} {cell_rise r 0 cell_fall f 0 rise_transition r 1 fall_transition f 1} {
                set rows {}
                for {set si 0} {$si < 7} {incr si} {
                    set row {}
                    for {set k 0} {$k < 7} {incr k} {
                        set vals [lmap ai $ais {lindex $raw([list $ai $o $si $k $edge]) $field}]
                        lappend row [ch::max $vals]
                    }
                    lappend rows $row
                }
                dict set tabs $tname $rows
            }
            set arc [dict create related $p sense $sense when $when tables $tabs]
            dict set res outs $o arcs [concat [expr {[dict exists $res outs $o arcs] ? [dict get $res outs $o arcs] : {}}] [list $arc]]
        }
        # internal power: mean over the related pin's side states
        set ais [lmap x $members {lindex $x 0}]
        foreach {tname edge} {rise_power r fall_power f} {
            set rows {}
            for {set si 0} {$si < 7} {incr si} {
                set row {}
                for {set k 0} {$k < 7} {incr k} {
                    lappend row [ch::mean [lmap ai $ais {lindex $raw([list $ai $o $si $k $edge]) 2}]]
                }
                lappend rows $row
            }
            dict set res outs $o power $p $tname $rows
        }
    }
    return $res
}

# ---- tie cells ---------------------------------------------------------------
# DC operating point with .nodeset on the outputs (the cross-coupled pair
# has a second, unpowered solution; the nodeset picks the powered one and the
# result is checked).  Copy 0 unloaded: output levels and leakage (VDD x
# supply current).  Copy 1: 10 uA drawn from HI and pushed into LO; output
# resistance R = dV / 10 uA; max_capacitance = max_transition / (R ln 4)
# (an RC step goes 20-80 % in R C ln 4), max_transition 1.0 ns as the kit's
# conb_1.
proc ch::tie_char {ctx} {
    dict with ctx {}
    set vdd [dict get $cn vdd]
    set d [ch::header "$cell $corner: tie outputs" $cn $net 0]
    append d "VP0 vp0 0 $vdd\nVP1 vp1 0 $vdd\n"
    set outs [dict get $sp outputs]
    foreach k {0 1} {
        set map [dict create VGND vgnd VNB vgnd VPWR vp$k VPB vp$k]
        dict for {o v} $outs { dict set map $o o${k}_$o }
        append d "[ch::inst d$k $cell $ports $map]\n"
    }
    set pr {}
    dict for {o v} $outs {
        # current source from n+ to n-: draw from a 1 output, push into a 0 output
        if {$v} { append d "IL_$o o1_$o 0 10u\n" } else { append d "IL_$o 0 o1_$o 10u\n" }
        append d ".nodeset v(o0_$o)=[expr {$v * $vdd}] v(o1_$o)=[expr {$v * $vdd}]\n"
        lappend pr "v(o0_$o)" "v(o1_$o)"
    }
    lappend pr "i(vp0)"
    append d ".option abstol=1e-16\n.control\nop\n"
    foreach x $pr { append d "print $x\n" }
    append d ".endc\n.end\n"
    set f $work/tie.sp
    ch::write $f $d
    ch::run [list $f]
    set m [ch::meas $f]
    set res [dict create kind tie]
    set ip [ch::get $m "i(vp0)" $f "$cell leakage"]
    dict set res leak [list [list "" [expr {-$ip * $vdd * 1e9}]]]
    dict for {o v} $outs {
        set v0 [ch::get $m "v(o0_$o)" $f "$cell $o"]
        set v1 [ch::get $m "v(o1_$o)" $f "$cell $o"]
        if {($v && $v0 < 0.99 * $vdd) || (!$v && $v0 > 0.01 * $vdd)} {
            ch::die "$cell $corner: output $o at $v0 V, not tied to $v (deck $f)"
        }
        set r [expr {abs($v0 - $v1) / 10e-6}]
        dict set res outs $o [dict create func $v rout $r maxtran 1.0 cmax [expr {1.0e-9 / ($r * log(4.0)) * 1e12}]]
    }
    return $res
}

# ---- combinational outputs of a sequential cell (spec key 'comb') -------------
# The outputs are characterised as a comb cell of the pins their functions
# name; every other input pin (clock, scan) is held low and the flop's
# outputs are left open (ch::inst reads ch::pinfix, set by ch::pinfix_set).
# Pin capacitance and leakage come from the sequential run; this returns the
# 'outs' part.
proc ch::comb_inputs {sp} {
    set ins {}
    foreach p [concat [dict get $sp inputs] [dict get $sp clock]] {
        dict for {o f} [dict get $sp comb] { if {[regexp "\\m$p\\M" $f] && $p ni $ins} { lappend ins $p } }
    }
    return $ins
}
# ports a bench leaves unconnected in its map: comb outputs open during the
# flop's runs; during the comb runs the other inputs low and Q open.  (Each
# bench maps every pin it drives, so one table serves both.)
proc ch::pinfix_set {cell sp} {
    if {![dict exists $sp comb]} return
    set ins [ch::comb_inputs $sp]
    set fix {}
    set all [concat [dict get $sp inputs] [list [dict get $sp clock]]]
    if {[dict exists $sp async]} { lappend all [lindex [dict get $sp async] 0] }
    foreach p $all { if {$p ni $ins} { dict set fix $p tie0 } }
    foreach {o f} [dict get $sp outputs] { if {$o ni {IQ IQ_N}} { dict set fix $o open } }
    dict for {o f} [dict get $sp comb] { dict set fix $o open }
    set ::ch::pinfix($cell) $fix
}
proc ch::comb_part {ctx} {
    set sp [dict get $ctx sp]
    set sub [dict create kind comb inputs [ch::comb_inputs $sp] outputs [dict get $sp comb]]
    set work [dict get $ctx work]/comb
    file mkdir $work
    ch::spiceinit $work
    set r [ch::comb_char [dict replace $ctx sp $sub work $work]]
    return [dict get $r outs]
}

# ---- pins that feed transistor diffusions ---------------------------------------
# An input that reaches a drain or source (a pass network, as in facpl) is
# not a capacitor: while it switches, current flows between the driver and
# the cell's internal pull-ups through the pass devices, so the pin's
# waveform -- and the cell's delay -- depend on the driver's strength.  An
# ideal ramp (infinitely strong driver) made facpl's COUT fall 30-37 %
# faster than the same cell behind the kit inv_1.  Such pins are found in
# the hand schematic (a pin name in a transistor's drain or source place)
# and their tables are made through the driver below.
proc ch::diff_pins {cell pins} {
    if {[string match sky130_fd_sc_hd__* $cell]} {
        set f [ch::pdk]/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
    } else {
        set short [regsub {^sky130_tallrow__} $cell {}]
        set f $::ch::root/cells/$short/$cell.cdl
    }
    if {![file readable $f]} { ch::bad "$cell: schematic $f not readable" }
    set fh [open $f]; set t [read $fh]; close $fh
    regsub -all {\n\+} $t { } t
    if {![regexp -nocase "\n\\.subckt\\s+$cell\\s.*?\n\\.ends" "\n$t" body]} { ch::bad "$cell: no .subckt $cell in $f" }
    set out {}
    foreach l [split $body \n] {
        if {![regexp -nocase {^\s*[xm]\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S*fet\S*)} $l -> dn gn sn bn model]} continue
        foreach n [list $dn $sn] { if {$n in $pins && $n ni $out} { lappend out $n } }
    }
    return [lsort $out]
}
# The driver: the kit's sky130_fd_sc_hd__inv_1 (its schematic netlist, on
# its own supply), as production characterisers drive such pins with an
# active driver cell.  Its input ramp is calibrated per arc so that the
# pin's own 20-80 % slew, with the cell attached, equals each table slew:
# a pre-pass (one deck per arc, the arc's side state, load cloads[0])
# sweeps the inverter's input ramp over ch::drvsweep and interpolates (log)
# the ramp for each index slew, separately for the pin's rise and fall.  A
# slew faster than an inv_1 can make into that pin takes the fastest ramp
# of the sweep (the pin is then slower than the index; the read-back
# prints how many entries that concerns).
namespace eval ch { variable drvsweep {0.002 0.01 0.04 0.08 0.16 0.32 0.64 1.28 2.56 5.12 10.24 20.48 40.96} }
proc ch::drv_inv {} {
    variable drvtext
    if {[info exists drvtext]} { return $drvtext }
    set f [ch::pdk]/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
    set fh [open $f]; set t [read $fh]; close $fh
    if {![regexp {\n(\.subckt sky130_fd_sc_hd__inv_1 .*?\n\.ends)} $t -> body]} { ch::bad "no sky130_fd_sc_hd__inv_1 in $f" }
    set drvtext "* driver: the kit's inv_1 (from $f)\n$body\n"
    return $drvtext
}
# extra window time for a driven arc at slew index si
proc ch::drv_extra {ctx cal si} {
    if {![llength $cal]} { return 0.0 }
    lassign [dict get $cal $si] ur uf
    set k [expr {[dict get $ctx cn lib] eq "ss" ? 2.0 : 1.0}]
    set r [expr {[ch::ramp [lindex $::ch::slews $si]] * 1e-9}]
    return [expr {max(0.0, max($ur, $uf) - $r) + 0.3e-9 * $k}]
}
proc ch::drvcal_deck {ctx ai p s} {
    dict with ctx {}
    set vdd [dict get $cn vdd]
    set k [expr {[dict get $cn lib] eq "ss" ? 2.0 : 1.0}]
    set d [ch::header "$cell $corner: driver calibration, pin $p side {$s}" $cn $net]
    append d [ch::drv_inv]
    dict for {kk v} $s { append d "VS_$kk s_$kk 0 [expr {$v * $vdd}]\n" }
    set map [dict create VGND vgnd VNB vgnd VPWR vpwr VPB vpwr $p in]
    dict for {kk v} $s { dict set map $kk s_$kk }
    foreach oo [dict keys [dict get $sp outputs]] { dict set map $oo o_$oo }
    append d "VPWR vpwr 0 $vdd\nVDRV vdrv 0 $vdd\nVIN a 0 PWL(0 $vdd 1n $vdd 1.1n 0)\n"
    append d "XDRV a vgnd vgnd vdrv vdrv in sky130_fd_sc_hd__inv_1\n[ch::inst dut $cell $ports $map]\n"
    foreach oo [dict keys [dict get $sp outputs]] { append d "CL_$oo o_$oo 0 [lindex $cloads 0]p\n" }
    append d ".control\n"
    set lo [expr {$::ch::slo * $vdd}] ; set hi [expr {$::ch::shi * $vdd}]
    set j 0
    foreach u $::ch::drvsweep {
        set u [expr {$u * 1e-9}]
        set t1 0.1e-9 ; set t2 [expr {$t1 + $u + 2e-9 * $k}] ; set tend [expr {$t2 + $u + 2e-9 * $k}]
        append d "alter @vin\[pwl\] = \[ 0 $vdd $t1 $vdd [expr {$t1 + $u}] 0 $t2 0 [expr {$t2 + $u}] $vdd \]\n"
        append d "tran $tstep $tend 0 [expr {max(20e-12, min(100e-12, $u / 10.0))}]\n"
        append d "meas tran sr_$j TRIG v(in) VAL=$lo RISE=1 TD=$t1 TARG v(in) VAL=$hi RISE=1 TD=$t1\n"
        append d "meas tran sf_$j TRIG v(in) VAL=$hi FALL=1 TD=$t2 TARG v(in) VAL=$lo FALL=1 TD=$t2\n"
        append d "destroy all\n"
        incr j
    }
    append d ".endc\n.end\n"
    set f $work/drv$ai.sp
    ch::write $f $d
    return $f
}
# -> dict si -> {input ramp for the pin's rise, for its fall} (s)
proc ch::drvcal_read {ctx deck} {
    dict with ctx {}
    set m [ch::meas $deck]
    foreach e {r f} { set pts($e) {} }
    set j 0
    foreach u $::ch::drvsweep {
        foreach e {r f} { lappend pts($e) [list $u [expr {[ch::get $m s${e}_$j $deck "$cell driver calibration"] * 1e9}]] }
        incr j
    }
    set out {}
    set nfast 0
    set si 0
    foreach sl $::ch::slews {
        set us {}
        foreach e {r f} {
            set l $pts($e)
            set smin [ch::min [lmap x $l {lindex $x 1}]]
            if {$sl <= $smin} {
                # faster than the inv_1 makes into this pin: its fastest ramp
                set u [lindex $l 0 0]
                incr nfast
            } elseif {$sl >= [lindex $l end 1]} {
                ch::die "$cell $corner: driver calibration: pin slew $sl ns beyond the sweep (deck $deck)"
            } else {
                # the segment nearest the slow end that brackets sl (the fast
                # end is flat: the inverter's own edge)
                set found 0
                for {set i [expr {[llength $l] - 2}]} {$i >= 0} {incr i -1} {
                    lassign [lindex $l $i] ua sa ; lassign [lindex $l [expr {$i + 1}]] ub sb
                    if {$sb > $sa && $sl >= $sa && $sl <= $sb} { set found 1; break }
                }
                if {!$found} { ch::die "$cell $corner: driver calibration: no input ramp gives pin slew $sl ns (deck $deck)" }
                set u [expr {exp(log($ua) + (log($sl) - log($sa)) / (log($sb) - log($sa)) * (log($ub) - log($ua)))}]
            }
            lappend us [expr {$u * 1e-9}]
        }
        dict set out $si $us
        incr si
    }
    return [list $out $nfast]
}
