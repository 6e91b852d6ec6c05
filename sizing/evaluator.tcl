# sizing/evaluator.tcl -- evaluate candidate sizings of one adder on the bench,
# pre-layout, through the curve's persistent ngspice pool.  Sourced.
#
# A candidate is a list of widths (um, 5 nm grid).  Its CDL comes from the
# adder's schematic generator; every device width becomes a .param (see
# adders::parametrise).  A worker whose loaded deck already has the same
# topology gets only  alterparam ... ; reset ; tran ; meas ... ; a new
# topology (the generator folds a device into another finger count) is
# written as a new deck and sourced into that worker first.

namespace eval ev {
    variable cache [dict create]   ;# key -> result dict
    variable templates [dict create] ;# template text -> {idx deck}
    variable loaded [dict create]  ;# worker id -> template idx
    variable pending [dict create] ;# key -> {idx params}
    variable ids {}
    variable nevals 0              ;# simulated candidates (cache misses)
    variable nrefused 0            ;# refused by the generator (not simulated)
    variable work ""
    variable adder {}
}

proc ev::setup {a work jobs} {
    variable ids ; variable cache ; variable templates ; variable loaded
    set ev::adder $a
    set ev::work $work
    file mkdir $work
    set cache [dict create] ; set templates [dict create] ; set loaded [dict create]
    set ev::nevals 0 ; set ev::nrefused 0
    set ids {}
    for {set k 0} {$k < $jobs} {incr k} {
        set id [dict get $a name]_pre_w$k
        sp::start $id $work/w$k "" $work/w$k/ngspice.stderr.log
        lappend ids $id
    }
}

proc ev::shutdown {} {
    variable ids
    foreach id $ids { sp::stop $id }
    set ids {}
}

proc ev::snap {x} { expr {round($x / 0.005) * 0.005} }
proc ev::key {w} { set k {} ; foreach x $w { lappend k [format %.3f $x] } ; return [join $k " "] }

# deck for a template (written once)
proc ev::deck_for {tmpl params} {
    variable templates ; variable work
    if {[dict exists $templates $tmpl]} { return [dict get $templates $tmpl] }
    set idx [dict size $templates]
    set d $work/t$idx
    file mkdir $d
    set dut sky130_tallrow__[dict get $ev::adder name]_sz
    set fh [open $d/dut.spice w]; puts $fh $tmpl; close $fh
    set deck [bench::deck $d $d/dut.spice $dut $params]
    dict set templates $tmpl [list $idx $deck]
    return [list $idx $deck]
}

# commands for key on worker id (called by sp::batch when the job starts)
proc ev::cmds {id key} {
    variable pending ; variable loaded
    lassign [dict get $pending $key] idx deck params
    set c {}
    if {![dict exists $loaded $id] || [dict get $loaded $id] != $idx} {
        if {[dict exists $loaded $id]} { lappend c "destroy all" "remcirc" }
        lappend c "source $deck"
        dict set loaded $id $idx
    }
    dict for {p v} $params { lappend c "alterparam $p=$v" }
    lappend c reset [bench::tran_cmd] {*}[bench::meas_cmds] "destroy all"
    return $c
}

# worker id has the deck of job key loaded already?
proc ev::prefers {id key} {
    variable loaded ; variable pending
    expr {[dict exists $loaded $id] && [dict get $loaded $id] == [lindex [dict get $pending $key] 0]}
}

# Evaluate a list of width lists; returns list of result dicts (ok, why,
# delay, prms, energy, ...).  Cached by snapped widths.
proc ev::eval_many {wl} {
    variable cache ; variable pending ; variable ids ; variable nevals ; variable nrefused
    set a $ev::adder
    set jobs {} ; set keys {}
    set pending [dict create]
    foreach w $wl {
        set key [ev::key $w]
        lappend keys $key
        if {[dict exists $cache $key] || [dict exists $pending $key]} continue
        lassign [adders::cdl $a [dict get $a name]_sz $key] ok txt
        if {!$ok} {
            incr nrefused
            dict set cache $key [dict create ok 0 refused 1 why "generator: $txt"]
            continue
        }
        lassign [adders::parametrise $txt] tmpl params
        lassign [ev::deck_for $tmpl $params] idx deck
        dict set pending $key [list $idx $deck $params]
        lappend jobs $key @ev::cmds
    }
    if {[llength $jobs]} {
        set sp::prefer ev::prefers
        set res [sp::batch $ids $jobs]
        set sp::prefer ""
        dict for {key out} $res {
            incr nevals
            foreach pat {{*Error on line*} {*unknown subckt*} {*Could not find*} {*cannot open*} {*fatal*} {*Timestep too small*} {*simulation(s) aborted*}} {
                if {[string match -nocase $pat $out]} {
                    set line [lindex [lsearch -inline -all -glob [split $out \n] $pat] 0]
                    if {[string match -nocase *timestep* $pat] || [string match -nocase *aborted* $pat]} {
                        dict set cache $key [dict create ok 0 refused 0 why "ngspice: $line"]
                        break
                    }
                    sim::die "sizing: ngspice reported '[string trim $line]' for {$key} (decks in $ev::work)"
                }
            }
            if {![dict exists $cache $key]} {
                set r [bench::evaluate $out]
                dict set r refused 0
                dict set cache $key $r
            }
        }
    }
    set out {}
    foreach key $keys { lappend out [dict get $cache $key] }
    return $out
}

proc ev::eval1 {w} { lindex [ev::eval_many [list $w]] 0 }

# Would evaluating w start a simulation?  1: yes (new sizing the generator
# accepts); 0: no (result cached, or refused by the generator: the refusal is
# cached here, counted once, exactly as ev::eval_many would).
proc ev::is_new {w} {
    variable cache ; variable nrefused
    set key [ev::key $w]
    if {[dict exists $cache $key]} { return 0 }
    set a $ev::adder
    lassign [adders::cdl $a [dict get $a name]_sz $key] ok txt
    if {!$ok} {
        incr nrefused
        dict set cache $key [dict create ok 0 refused 1 why "generator: $txt"]
        return 0
    }
    return 1
}
# ngspice processes of the pool (simulations that run side by side)
proc ev::width {} { variable ids ; expr {max(1, [llength $ids])} }
