# ha generator: 14-transistor static CMOS half adder on the painter.
#   bottom row (row 0): CB = !(A.B) (NAND2), COUT inverter fingers
#   top row    (row 1): SB = !(CB.(A+B)) (OAI21: A xnor B), SUM inverter fingers
# CB, B and A reach both rows in poly through the middle (gate columns 1..3).
# Inputs (set by the cell script or tech/build_gen.tcl):
#   ha_name   cell base name (sky130_tallrow__<name>)
#   ha_sizes  {Wn Wp Win Wip} in um (see gen/ha_plan.tcl)
set name $ha_name
source [file join $::root gen ha_plan.tcl]
set plan [ha_plan $ha_sizes]
lassign $ha_sizes Wn Wp
set f  [dict get $plan f]
set wn [dict get $plan wn]; set wp [dict get $plan wp]
set o  [dict get $plan o]

tr::frame $name [dict get $plan sites]
tr::slots [dict get $plan nslots] [dict get $plan gaps]
foreach r {0 1} { tr::row_levels $r {*}[dict get $plan levels] }
proc K {k} { return [expr {$k + $::o}] }     ;# core node / column index -> cell index

# ---- devices ---------------------------------------------------------------------
# bottom, from node 1:  ... VGND -CB- COUT -CB- VGND -B- m -A- CB      (n)
#                       ... VPWR -CB- COUT -CB- VPWR -B- CB -A- VPWR   (p)
# inverter fingers: node k <= K(2) is COUT when K(2)-k is odd, else the supply
proc fingers {first last ref out sup w} {
    set l {}
    for {set k $first} {$k <= $last} {incr k} {
        lappend l [expr {($ref - $k) % 2 ? $out : $sup}]
        if {$k < $last} { lappend l $w }
    }
    return $l
}
set b0 [expr {[K 2] - $f}]
tr::strip 0 n    $b0 [concat [fingers $b0 [K 2] [K 2] COUT VGND $wn] [list $Wn - $Wn CBn]]
tr::strip 0 phvt $b0 [concat [fingers $b0 [K 2] [K 2] COUT VPWR $wp] [list $Wp CBp $Wp VPWR]]
# top, from node 0:     ... VGND -SB- SUM -SB- VGND -CB- y -B- SB -A- y      (n)
#                       ... VPWR -SB- SUM -SB- VPWR -CB- SB -B- z -A- VPWR   (p)
tr::strip 1 n    0 [concat [fingers 0 [K 1] [K 1] SUM VGND $wn] [list $Wn yn $Wn SBn $Wn yn]]
tr::strip 1 phvt 0 [concat [fingers 0 [K 1] [K 1] SUM VPWR $wp] [list $Wp SBp $Wp - $Wp VPWR]]

# ---- gate poly ---------------------------------------------------------------------
for {set c [expr {[K 2] - $f}]} {$c <= [K 3]} {incr c} { tr::gate_np 0 $c }
for {set c 0} {$c <= [K 3]} {incr c} { tr::gate_np 1 $c }
foreach c {1 2 3} { tr::gate_mid [K $c] }
# inverter fingers: gates joined by a poly bar (bottom on lo, top on hi)
if {$f > 1} {
    tr::poly_bridge 0 [expr {[K 2] - $f}] [K 1] lo
    tr::poly_bridge 1 0 [K 0] hi
}

# ---- wiring: bottom row (NAND2 + COUT) -----------------------------------------------
set couts {}
for {set k $b0} {$k <= [K 2]} {incr k} {
    if {([K 2] - $k) % 2} { lappend couts $k; tr::node_np 0 $k } else { tr::node_rail 0 n $k; tr::node_rail 0 phvt $k }
}
tr::node_rail 0 phvt [K 4]
set ylo0 [tr::level 0 lo]; set yhi0 [tr::level 0 hi]
# CB: n strip (node 4) up to lo, p strip (node 3) down to lo, joined on lo;
# from node 3 along hi to the contact on column 1 (poly through the middle
# carries CB to the top row's OAI21)
tr::node_li 0 n [K 4] $ylo0
tr::node_li 0 p [K 3] $ylo0
tr::li_to_contact [tr::nx [K 3]] $ylo0 [tr::nx [K 4]] $ylo0
lassign [tr::gate_contact 0 [K 1] hi $tr::pad_dx] cbx cby
tr::li_to_contact [tr::nx [K 3]] $cby $cbx $cby
tr::note cb_gate_contact $cbx $cby      ;# the only contact from CB to poly
# inputs: B on column 2 (lo), A on column 3 (hi), each moved off the CB strip
lassign [tr::gate_contact 0 [K 2] lo -$tr::pad_dx] bx by
lassign [tr::gate_contact 0 [K 3] hi  $tr::pad_dx] ax ay
tr::note b_gate_contact $bx $by
tr::note a_gate_contact $ax $ay
if {[llength $couts] > 1} {
    tr::li_path [list [tr::nx [lindex $couts 0]] $yhi0 [tr::nx [lindex $couts end]] $yhi0]
}

# ---- wiring: top row (OAI21 + SUM) ----------------------------------------------------
set sums {}
for {set k 0} {$k <= [K 1]} {incr k} {
    if {([K 1] - $k) % 2} { lappend sums $k; tr::node_np 1 $k } else { tr::node_rail 1 n $k; tr::node_rail 1 phvt $k }
}
tr::node_rail 1 phvt [K 4]
tr::node_link 1 n [list [K 2] [K 4]]    ;# y (n side)
set ylo1 [tr::level 1 lo]
# SB: n strip (node 3) and p strip (node 2) to the lo level, along it to the
# inverter contact on column 0
tr::node_li 1 n [K 3] $ylo1
tr::node_li 1 p [K 2] $ylo1
lassign [tr::gate_contact 1 [K 0] lo $tr::pad_dx] sbx sby
tr::li_to_contact [tr::nx [K 3]] $sby $sbx $sby
tr::note sb_gate_contact $sbx $sby
if {[llength $sums] > 1} {
    tr::li_path [list [tr::nx [lindex $sums 0]] $ylo1 [tr::nx [lindex $sums end]] $ylo1]
}

# ---- pins ----------------------------------------------------------------------------------
# A: the contact landing widened right to the next track (clear of the CB strip
# on the left), full landing height so no notch
set at [tr::trackx [expr {$ax + $tr::trk_xp/2.0}]]
tr::li_to_contact $at $ay $ax $ay
set hy [expr {$tr::licon/2.0 + $tr::li_enc_licon}]
tr::pin_in A $at [tr::tracky $ay] [expr {$ax - $tr::li_w/2.0}] [expr {$ay-$hy}] [expr {$at + $tr::li_w/2.0}] [expr {$ay+$hy}] input
# B: a track point lies on its contact landing
set hx [expr {$tr::li_w/2.0}]; set hy [expr {$tr::licon/2.0 + $tr::li_enc_licon}]
tr::pin_in B [tr::trackx $bx] [tr::tracky $by] [expr {$bx-$hx}] [expr {$by-$hy}] [expr {$bx+$hx}] [expr {$by+$hy}] input
# COUT: one finger: stub left from its through-channel strip to the track; more
# fingers: on the hi-level li1 joining them
if {[llength $couts] == 1} {
    tr::pin_to COUT [tr::nx [lindex $couts 0]] [tr::tracky $ylo0] output
} else {
    set x0 [tr::nx [lindex $couts 0]]; set x1 [tr::nx [lindex $couts end]]
    tr::pin COUT [tr::trackx [expr {($x0+$x1)/2.0}]] $yhi0 output
}
# SUM: on the through-channel strip of the SUM node next to the core
tr::pin SUM [tr::nx [K 0]] [tr::Y 1 1.19] output
