# sizing/opt.tcl -- constrained optimiser for the sizing loop.  Sourced.
#
# Problem: minimise RMS power P(w) subject to delay D(w) <= Dc, w within the
# generator's bounds (and accepted by the generator).
# Method: mesh-adaptive direct search (MADS, Audet & Dennis 2006) in
# normalised log-width space u_i = ln(w_i/lo_i)/ln(hi_i/lo_i) in [0,1]:
#   * poll set from the columns of a random orthonormal basis (Householder
#     matrix of a random vector), new basis every iteration, so the search is
#     not tied to the coordinate axes (moving along the delay-constraint
#     boundary needs two widths to change together).  Default (poll fill):
#     the minimal positive spanning set, n columns and minus their sum (n+1
#     points), plus opposite columns and further random directions only
#     where they fill pool workers that would idle in the wave; poll 2n:
#     +-every column (2n points).  All poll
#     points of an iteration are simulated in parallel on the pool
#     (opt::poll_set);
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
#     from the minimum-size point, to leave local minima; (full mode) when the
#     best point still misses the constraint by less than 1 %, up to 6 more
#     restarts from it before the step is declared infeasible.
# Widths are snapped to the 5 nm grid before simulation; results are cached,
# so repeated grid points cost nothing.

namespace eval opt {
    variable dinit 0.25
    variable dmax 0.5
    variable dmin [expr {1.0/64}]
    variable poll fill   ;# fill | 2n (see opt::poll_set)
    variable persist 6        ;# extra restarts on a near miss (opt::solve)
    variable persist_viol 0.01 ;# near miss: constraint missed by less than 1 %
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
        set ws [opt::poll_set $a $best_u $prev $delta]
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

# Poll set of one iteration (width lists, in simulation order).
#   poll 2n:   speculative point (after a success), then +-delta along every
#              column of a fresh random orthonormal basis B (2n points);
#   poll fill: speculative point, then the minimal positive spanning set
#              b_1 .. b_n, -(b_1 + .. + b_n)/sqrt(n) (n+1 points, always
#              polled: the MADS convergence guarantee needs only a positive
#              spanning set), then the opposite directions -b_1 .. -b_n in
#              random order, then +-columns of up to 4 further random bases,
#              as long as they fill workers of the pool that would otherwise
#              idle in this wave (near the generator's limits many poll
#              points are refused or already known).  Points whose result is
#              known (cached, or refused by the generator) cost nothing and
#              are always included.  With n+2 <= pool size an iteration is
#              one wave of simulations side by side.
proc opt::poll_set {a u prev delta} {
    variable poll
    set n [dict get $a n]
    set B [opt::basis $n]
    set must {}
    if {$prev ne ""} { lappend must [opt::add $u [opt::add $u $prev -1] 1] }
    if {$poll eq "2n"} {
        foreach col $B { lappend must [opt::add $u $col $delta] [opt::add $u $col [expr {-$delta}]] }
        set ws {}
        foreach c $must { lappend ws [opt::w_of_u $a $c] }
        return $ws
    }
    set s [lrepeat $n 0.0]
    foreach col $B {
        lappend must [opt::add $u $col $delta]
        set s [opt::add $s $col 1.0]
    }
    lappend must [opt::add $u $s [expr {-$delta / sqrt($n)}]]
    set ws {} ; set seen [dict create] ; set nnew 0
    foreach c $must {
        set w [opt::w_of_u $a $c] ; set k [ev::key $w]
        if {[dict exists $seen $k]} continue
        dict set seen $k 1
        lappend ws $w
        incr nnew [ev::is_new $w]
    }
    # then, while workers of this wave would idle: the opposite directions
    # (random order), then +-columns of further random bases (at most 4)
    set W [ev::width]
    set extra {}
    foreach col $B { lappend extra [list [expr {rand()}] [opt::add $u $col [expr {-$delta}]]] }
    set extra [lmap e [lsort -real -index 0 $extra] {lindex $e 1}]
    for {set nb 0} {$nb <= 4} {incr nb} {
        if {$nb > 0} {
            if {$nnew > 0 && $nnew % $W == 0} break
            set extra {}
            foreach col [opt::basis $n] { lappend extra [opt::add $u $col $delta] [opt::add $u $col [expr {-$delta}]] }
        }
        foreach c $extra {
            set w [opt::w_of_u $a $c] ; set k [ev::key $w]
            if {[dict exists $seen $k]} continue
            if {[ev::is_new $w]} {
                if {$nnew > 0 && $nnew % $W == 0} continue
                incr nnew
            }
            dict set seen $k 1
            lappend ws $w
        }
    }
    return $ws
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
    # Near miss: the best point misses the constraint by less than persist_viol.
    # Before the step is declared infeasible (and the curve ends), up to
    # persist more restarts from the best point, each with a fresh mesh and
    # fresh random bases (the last feasible sizings need two or more widths
    # to move together by a grid step or two, which one poll basis may not
    # offer); stops at the first feasible point.  Only with restarts (full mode).
    variable persist ; variable persist_viol
    set k 0
    while {[llength $restarts] && $k < $persist && [viol $br $dc] > 0 && [viol $br $dc] < $persist_viol} {
        incr k
        {*}$log [format "    near miss (+%.2f %%): restart %d of %d from best" [expr {[viol $br $dc] * 100}] $k $persist]
        lassign [opt::mads $a $bu $br $dc $budget $log] u r
        if {[opt::better $r $br $dc]} { set bu $u ; set br $r }
    }
    return [list [opt::w_of_u $a $bu] $br]
}
