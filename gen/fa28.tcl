# fa28 generator: 28-transistor mirror full adder, the Sum stage uses CO-bar.
#   bottom row (row 0): Carry block  CB = !(A.B + CIN.(A+B)), COUT inverter
#   top row    (row 1): Sum block    SB = !(A.B.CIN + CB.(A+B+CIN)), SUM inverter
# Inputs (set by the cell script or tech/build_gen.tcl):
#   fa28_name   cell base name (sky130_tallrow__<name>)
#   fa28_sizes  {Wn_carry Wp_carry Wn_sum Wp_sum Wn_inv Wp_inv} in um
#   fa28_inner  (optional, default 0) 1: paint into the frame the caller drew, at
#               tr::x_org, and leave SUM unlabelled (it feeds a flop inside the
#               caller's cell: accbit)
set name $fa28_name
source [file join $::root gen fa28_plan.tcl]
set plan [fa28_plan $fa28_sizes]
lassign $fa28_sizes Wcn Wcp Wsn Wsp
dict with plan {}
set o $off                          ;# core shift right by the extra SUM inverter fingers
foreach r {0 1} { dict with row$r { set FN($r) $fn; set FP($r) $fp; set WN($r) $wn; set WP($r) $wp; set LEV($r) $levels } }

set inner [expr {[info exists fa28_inner] && $fa28_inner}]
if {!$inner} { tr::frame $name $sites }
# node k of the core sits at slot 2(k+o); extra room beside contacts that sit
# next to the through-channel li1 of SUM (core node 0), CB (2) and COUT (7)
# node 1 (top: SUM inverter meets the Sum block) and node 6 (bottom: the Carry
# block meets the COUT inverter) get room for two device widths
tr::slots $nslots [dict create [expr {2*$o+1}] $tr::pad_gap [expr {2*$o+2}] $tr::step_gap [expr {2*$o+5}] $tr::pad_gap \
                               [expr {2*$o+12}] $tr::step_gap [expr {2*$o+14}] $tr::pad_gap]
foreach r {0 1} { tr::row_levels $r {*}$LEV($r) }
proc K {k} { return [expr {$k + $::o}] }     ;# core node / column index -> cell index

# ---- devices -------------------------------------------------------------------
# core columns (top/bottom):  0:SB/-  1:CIN/CIN  2:A/A  3:CIN/B  4:B/B  5:A/A  6:CB/CB  7:B/-
# inverter fingers  n: VGND -g- OUT -g- VGND ...   (p likewise with VPWR)
proc inv_tail {fingers w sup out} {
    set l {}
    for {set j 0} {$j < $fingers} {incr j} { lappend l $w [expr {$j % 2 ? $sup : $out}] }
    return $l
}
# Carry, row 0, core nodes 1..6 then the COUT inverter fingers from node 6:
#   x2 -CIN- CB -A- x1 -B- VGND -B- x2 -A- VGND -CB- COUT -CB- VGND ...
tr::strip 0 n    [K 1] [concat [list x2n $Wcn CB $Wcn - $Wcn VGND $Wcn x2n $Wcn VGND] [inv_tail $FN(0) $WN(0) VGND COUT]]
tr::strip 0 phvt [K 1] [concat [list x2p $Wcp CB $Wcp - $Wcp VPWR $Wcp x2p $Wcp VPWR] [inv_tail $FP(0) $WP(0) VPWR COUT]]
# Sum, row 1: SUM inverter fingers ending at core node 1, then the Sum block:
#   ... VGND -SB- SUM -SB- VGND -CIN- y3 -A- VGND -CIN- y2 -B- y1 -A- SB -CB- y3 -B- VGND
proc inv_head {fingers w sup out} {
    set l [list $sup]
    for {set j $fingers} {$j > 0} {incr j -1} { lappend l $w [expr {$j % 2 ? $out : $sup}] }
    # l = sup w (out|sup) w ... ending at the node before core node 1; reverse
    return [lreverse [lrange $l 1 end]]
}
set sn [concat [inv_head $FN(1) $WN(1) VGND SUM] [list VGND $Wsn y3n $Wsn VGND $Wsn - $Wsn - $Wsn SB $Wsn y3n $Wsn VGND]]
set sp [concat [inv_head $FP(1) $WP(1) VPWR SUM] [list VPWR $Wsp y3p $Wsp VPWR $Wsp - $Wsp - $Wsp SB $Wsp y3p $Wsp VPWR]]
tr::strip 1 n    [expr {[K 1] - $FN(1)}] $sn
tr::strip 1 phvt [expr {[K 1] - $FP(1)}] $sp

# ---- gate poly -------------------------------------------------------------------
# n to p inside each row, and through the middle where a column carries one net
foreach c {1 2 3 4 5} { tr::gate_np 0 [K $c] }
foreach c {1 2 3 4 5 6 7} { tr::gate_np 1 [K $c] }
foreach c {1 2 4 5 6} { tr::gate_mid [K $c] }
# B: bottom column 3 joins column 4 in poly
tr::poly_bridge 0 [K 3] [K 4] lo
# inverter fingers: gates joined by a poly bar on one level
proc inv_gates {row c0 dir fn fp lev} {
    set f [expr {max($fn,$fp)}]
    for {set j 0} {$j < $f} {incr j} {
        set c [expr {$c0 + $dir*$j}]
        if {$j < $fn && $j < $fp} { tr::gate_np $row $c } else {
            # a column with only one kind: poly from that device to the bar
            set k [expr {$j < $fn ? "n" : "p"}]
            lassign [dict get $::tr::devs $row,$k,$c] ya yb
            set yl [tr::level $row $lev]
            tr::gate_poly $c [expr {min($ya,$yb,$yl)}] [expr {max($ya,$yb,$yl)}]
        }
    }
    if {$f > 1} { tr::poly_bridge $row [expr {min($c0, $c0+$dir*($f-1))}] [expr {max($c0, $c0+$dir*($f-1))}] $lev }
}
# an inverter output node: n and p strips joined through the channel where both exist
proc cout_np {k} {
    if {[dict exists $::tr::nodes 0,n,$k] && [dict exists $::tr::nodes 0,p,$k]} { tr::node_np 0 $k } else {
        set kind [expr {[dict exists $::tr::nodes 0,n,$k] ? "n" : "p"}]
        tr::node_li 0 $kind $k [tr::level 0 hi]
    }
}
proc sum_np {k} {
    if {[dict exists $::tr::nodes 1,n,$k] && [dict exists $::tr::nodes 1,p,$k]} { tr::node_np 1 $k } else {
        set kind [expr {[dict exists $::tr::nodes 1,n,$k] ? "n" : "p"}]
        tr::node_li 1 $kind $k [tr::level 1 lo]
    }
}

# ---- wiring: carry row -------------------------------------------------------------
foreach k {4 6} { tr::node_rail 0 n [K $k]; tr::node_rail 0 phvt [K $k] }
inv_gates 0 [K 6] 1 $FN(0) $FP(0) lo
# COUT fingers: supplies to the rails, outputs through the channel, joined on the hi level
set couts {}
for {set j 0} {$j < max($FN(0),$FP(0))} {incr j} {
    set k [expr {[K 7] + $j}]
    if {$j % 2 == 0} { lappend couts $k; continue }
    foreach kind {n p} f [list $FN(0) $FP(0)] { if {$j < $f} { tr::node_rail 0 $kind $k } }
}
tr::node_link 0 n    [list [K 1] [K 5]]   ;# x2 (n side)
tr::node_link 0 phvt [list [K 1] [K 5]]   ;# x2 (p side)
tr::node_np 0 [K 2]                       ;# CB
foreach k $couts { cout_np $k }
if {[llength $couts] > 1} {
    set yh [tr::level 0 hi]
    tr::li_path [list [tr::nx [lindex $couts 0]] $yh [tr::nx [lindex $couts end]] $yh]
}
# A: contacts on columns 2 and 5, li1 run on the hi level
lassign [tr::gate_contact 0 [K 2] hi $tr::pad_dx] ax1 ay
lassign [tr::gate_contact 0 [K 5] hi] ax2 ay
tr::li_path [list $ax1 $ay $ax2 $ay]
# CB: from its through-channel strip along the lo level to column 6 (feeds the
# COUT inverter and, through the shared poly, the Sum block's CB gate)
lassign [tr::gate_contact 0 [K 6] lo -$tr::pad_dx] cbx cby
tr::li_path [list [tr::nx [K 2]] $cby $cbx $cby]
tr::note cb_gate_contact $cbx $cby      ;# the only contact from CB to poly

# ---- wiring: sum row ------------------------------------------------------------------
foreach k {1 3 8} { tr::node_rail 1 n [K $k]; tr::node_rail 1 phvt [K $k] }
inv_gates 1 [K 0] -1 $FN(1) $FP(1) hi
# SUM fingers (leftwards from core node 0): outputs through the channel, joined on the lo level
set sums {}
for {set j 0} {$j < max($FN(1),$FP(1))} {incr j} {
    set k [expr {[K 0] - $j}]
    if {$j % 2 == 0} { lappend sums $k; continue }
    foreach kind {n p} f [list $FN(1) $FP(1)] { if {$j < $f} { tr::node_rail 1 $kind $k } }
}
tr::node_link 1 n    [list [K 2] [K 7]]   ;# y3 (n side)
tr::node_link 1 phvt [list [K 2] [K 7]]   ;# y3 (p side)
foreach k $sums { sum_np $k }
if {[llength $sums] > 1} {
    set yl1 [tr::level 1 lo]
    tr::li_path [list [tr::nx [lindex $sums end]] $yl1 [tr::nx [lindex $sums 0]] $yl1]
}
# SB: n and p strips joined in met1 between the y3 links, leaving the hi level
# free in li1 for B
set ysn [expr {[tr::link_y 1 n] - 2*($tr::mcon/2.0 + $tr::m1_enc_mcon) - $tr::m1_sp}]
set ysp [expr {[tr::link_y 1 p] + 2*($tr::mcon/2.0 + $tr::m1_enc_mcon) + $tr::m1_sp}]
set sbx [tr::nx [K 6]]
tr::node_li 1 n [K 6] [expr {$ysn - $tr::mcon/2.0}]
tr::node_li 1 p [K 6] [expr {$ysp + $tr::mcon/2.0}]
tr::mcon_at $sbx $ysn; tr::mcon_at $sbx $ysp
tr::m1_path [list $sbx $ysn $sbx $ysp]
# CIN: contacts on columns 1 and 3, li1 run on the lo level
lassign [tr::gate_contact 1 [K 1] lo] cx1 cy
lassign [tr::gate_contact 1 [K 3] lo] cx2 cy
tr::li_path [list $cx1 $cy $cx2 $cy]
# B: contacts on columns 4 and 7 (hi level), joined in li1 along their n-side
# edge, clear of the SB met1 stub below
lassign [tr::gate_contact 1 [K 4] hi] bx1 by
lassign [tr::gate_contact 1 [K 7] hi] bx2 by
set byr [expr {$by + $tr::li_enc_licon}]
tr::li_path [list $bx1 $byr $bx2 $byr]
# SB: met1 from its strip along the lo level, up to the inverter contact (column 0, hi)
lassign [tr::gate_contact 1 [K 0] hi $tr::pad_dx] sx sy
tr::mcon_v $sx $sy
tr::m1_path [list $sbx $cy $sx $cy $sx $sy]

# ---- pins ----------------------------------------------------------------------------------
tr::pin_to A [tr::trackx [expr {($ax1+$ax2)/2.0}]] $ay input
# B pin: li1 stub from the column-4 contact to the nearest track
set bt [tr::trackx [expr {$bx1 + 0.2}]]
tr::li_path [list $bx1 $by $bt $by]
tr::pin B    $bt $by input
# CIN pin: li1 stub from the lo run toward the middle, to the track nearest the
# hi level, where met1 above it is free for the router's via (the SB strap runs
# over the lo run itself)
set ct [tr::trackx [expr {($cx1+$cx2)/2.0}]]
set cty [tr::tracky [tr::level 1 hi]]
tr::li_path [list $ct $cy $ct $cty]
tr::pin CIN  $ct $cty input
if {!$inner} { tr::pin SUM  [tr::nx [K 0]] [tr::Y 1 1.19] output }
# COUT pin: li1 stub from its strip to the next track on the right
if {[llength $couts] > 1} {
    # on the hi-level li1 joining the COUT fingers
    # on the hi-level li1 joining the COUT fingers, widened over the whole
    # span to the nearest track row (no notches between the fingers)
    set x0 [tr::nx [lindex $couts 0]]; set x1 [tr::nx [lindex $couts end]]
    set yh [tr::level 0 hi]; set ty [tr::tracky $yh]
    set h [expr {$tr::li_w/2.0}]
    tr::rect locali [expr {$x0-$h}] [expr {min($ty,$yh)-$h}] [expr {$x1+$h}] [expr {max($ty,$yh)+$h}]
    tr::label_port COUT locali [tr::trackx [expr {($x0+$x1)/2.0}]] $ty signal output
} else {
    set ot [tr::trackx [expr {[tr::nx [K 7]] + 0.23}]]
    tr::li_path [list [tr::nx [K 7]] 1.19 $ot 1.19]
    tr::pin COUT $ot 1.19 output
}
