# sizing/opt.tcl -- constrained optimiser for the sizing loop.  Sourced.
#
# Problem: minimise RMS power P(w) subject to delay D(w) <= Dc, w within the
# generator's bounds (and accepted by the generator).
# Method: mesh-adaptive direct search (MADS, Audet & Dennis 2006) in
# normalised log-width space u_i = ln(w_i/lo_i)/ln(hi_i/lo_i) in [0,1]:
#   * poll set: the 2n directions +-columns of a random orthonormal basis
#     (Householder matrix of a random vector), new basis every iteration, so
#     the search is not tied to the coordinate axes (moving along the
#     delay-constraint boundary needs two widths to change together);
#     all poll points of an iteration are simulated in parallel on the pool;
#   * after a successful iteration, the next one also tries the extrapolated
#     point u + (u - u_prev) (speculative search step);
#   * points are compared lexicographically: feasible (D <= Dc) beats
#     infeasible; two feasible ones by P; two infeasible ones by the
#     constraint violation D/Dc - 1 (so from an infeasible start the search
#     first reaches the feasible region, then lowers P along it); points the
#     generator refuses or that fail functionally are never accepted
#     (extreme barrier);
#   * success doubles the mesh size (up to dmax), failure halves it; a run
#     stops below dmin or when the simulation budget is spent;
#   * restarts: from the best point with a fresh large mesh, and (full mode)
#     from the minimum-size point, to leave local minima.
# Widths are snapped to the 5 nm grid before simulation; results are cached,
# so repeated grid points cost nothing.

namespace eval opt {
    variable dinit 0.25
    variable dmax 0.5
    variable dmin [expr {1.0/64}]
}

proc opt::w_of_u {a u} {
    set w {}
    foreach ui $u lo [dict get $a lo] hi [dict get $a hi] {
        set ui [expr {min(1.0, max(0.0, $ui))}]
        set x [ev::snap [expr {$lo * pow($hi / $lo, $ui)}]]
        set x [expr {min($hi, max($lo, $x))}]
        lappend w [format %.3f $x]
    }
    return [adders::project $a $w]
}
proc opt::u_of_w {a w} {
    set u {}
    foreach x $w lo [dict get $a lo] hi [dict get $a hi] {
        lappend u [expr {$hi > $lo ? log($x / $lo) / log($hi / $lo) : 0.0}]
    }
    return $u
}

# violation: 0 feasible, >0 by how much, Inf when unusable
proc opt::viol {r dc} {
    if {![dict get $r ok]} { return Inf }
    expr {max(0.0, [dict get $r delay] / $dc - 1.0)}
}
# is r1 better than r2 under constraint dc?
proc opt::better {r1 r2 dc} {
    set h1 [viol $r1 $dc] ; set h2 [viol $r2 $dc]
    if {$h1 == Inf} { return 0 }
    if {$h2 == Inf} { return 1 }
    if {$h1 == 0 && $h2 == 0} { return [expr {[dict get $r1 prms] < [dict get $r2 prms] * (1 - 1e-4)}] }
    if {$h1 == 0} { return 1 }
    if {$h2 == 0} { return 0 }
    expr {$h1 < $h2 * (1 - 1e-4)}
}

# random orthonormal basis (columns) of dimension n: Householder of a random unit vector
proc opt::basis {n} {
    set v {} ; set s 0.0
    for {set i 0} {$i < $n} {incr i} {
        # Box-Muller normal
        set g [expr {sqrt(-2.0 * log(1.0 - rand())) * cos(2 * 3.141592653589793 * rand())}]
        lappend v $g ; set s [expr {$s + $g * $g}]
    }
    set s [expr {sqrt($s)}]
    set cols {}
    for {set j 0} {$j < $n} {incr j} {
        set c {}
        for {set i 0} {$i < $n} {incr i} {
            set h [expr {($i == $j ? 1.0 : 0.0) - 2.0 * [lindex $v $i] * [lindex $v $j] / ($s * $s)}]
            lappend c $h
        }
        lappend cols $c
    }
    return $cols
}

proc opt::add {u d s} {
    set r {}
    foreach ui $u di $d { lappend r [expr {$ui + $s * $di}] }
    return $r
}

# One MADS run from u0 (result r0 known or ""), constraint dc, budget (sims).
# state: dict best_u best_r; returns updated best {u r}.
proc opt::mads {a u0 r0 dc budget log} {
    variable dinit ; variable dmax ; variable dmin
    set n [dict get $a n]
    set u [opt::u_of_w $a [opt::w_of_u $a $u0]]
    if {$r0 eq ""} { set r0 [ev::eval1 [opt::w_of_u $a $u]] }
    set best_u $u ; set best_r $r0
    set delta $dinit ; set prev ""
    set start $ev::nevals
    set it 0
    while {$delta >= $dmin && $ev::nevals - $start < $budget} {
        incr it
        set cand {}
        if {$prev ne ""} { lappend cand [opt::add $best_u [opt::add $best_u $prev -1] 1] }
        foreach col [opt::basis $n] {
            lappend cand [opt::add $best_u $col $delta] [opt::add $best_u $col [expr {-$delta}]]
        }
        set ws {}
        foreach c $cand { lappend ws [opt::w_of_u $a $c] }
        set rs [ev::eval_many $ws]
        set win -1
        for {set i 0} {$i < [llength $ws]} {incr i} {
            set r [lindex $rs $i]
            if {[opt::better $r [expr {$win < 0 ? $best_r : [lindex $rs $win]}] $dc]} { set win $i }
        }
        if {$win >= 0} {
            set prev $best_u
            set best_u [opt::u_of_w $a [lindex $ws $win]]
            set best_r [lindex $rs $win]
            set delta [expr {min($dmax, 2 * $delta)}]
        } else {
            set prev ""
            set delta [expr {$delta / 2.0}]
        }
        {*}$log [format "    mads it %2d mesh %.4f sims %3d best %s" $it $delta [expr {$ev::nevals - $start}] [opt::fmt $best_r $dc]]
    }
    return [list $best_u $best_r]
}

proc opt::fmt {r dc} {
    if {![dict get $r ok]} { return "unusable ([dict get $r why])" }
    set h [viol $r $dc]
    format "D %.1f ps P %.3f uW%s" [expr {[dict get $r delay] * 1e12}] [expr {[dict get $r prms] * 1e6}] \
        [expr {$h > 0 ? [format " (infeasible +%.1f %%)" [expr {$h * 100}]] : ""}]
}

# Minimise P s.t. D <= dc from start widths w0 (its result r0); restarts:
# list of "best" | "min".  Returns {w r}.
proc opt::solve {a w0 r0 dc budget restarts log} {
    set u0 [opt::u_of_w $a $w0]
    lassign [opt::mads $a $u0 $r0 $dc $budget $log] bu br
    foreach rs $restarts {
        switch -- $rs {
            best { set su $bu ; set sr $br }
            min  { set su [lrepeat [dict get $a n] 0.0] ; set sr "" }
            default { error "opt::solve: restart '$rs'" }
        }
        {*}$log "    restart from $rs"
        lassign [opt::mads $a $su $sr $dc $budget $log] u r
        if {[opt::better $r $br $dc]} { set bu $u ; set br $r }
    }
    return [list [opt::w_of_u $a $bu] $br]
}
