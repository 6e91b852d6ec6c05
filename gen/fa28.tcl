# fa28 generator: 28-transistor mirror full adder, the Sum stage uses CO-bar.
#   bottom row (row 0): Carry block  CB = !(A.B + CIN.(A+B)), COUT inverter
#   top row    (row 1): Sum block    SB = !(A.B.CIN + CB.(A+B+CIN)), SUM inverter
# Inputs (set by the cell script or tech/build_gen.tcl):
#   fa28_name   cell base name (sky130_tallrow__<name>)
#   fa28_sizes  {Wn_carry Wp_carry Wn_sum Wp_sum Wn_inv Wp_inv} in um
set name $fa28_name
lassign $fa28_sizes Wcn Wcp Wsn Wsp Win Wip

tr::frame $name 10
# 9 diffusion nodes, 8 gate columns; extra room beside contacts that sit next to
# the through-channel li1 of SUM (node 0), CB (node 2) and COUT (node 7).
tr::slots 17 [dict create 1 $tr::pad_gap 5 $tr::pad_gap 14 $tr::pad_gap]

# ---- devices -------------------------------------------------------------------
# columns (top/bottom):  0:SB/-  1:CIN/CIN  2:A/A  3:CIN/B  4:B/B  5:A/A  6:CB/CB  7:B/-
# Carry, row 0, nodes 1..7:  x2 -CIN- CB -A- x1 -B- VGND -B- x2 -A- VGND -CB- COUT
tr::strip 0 n    1 [list x2n $Wcn CB $Wcn - $Wcn VGND $Wcn x2n $Wcn VGND $Win COUT]
tr::strip 0 phvt 1 [list x2p $Wcp CB $Wcp - $Wcp VPWR $Wcp x2p $Wcp VPWR $Wip COUT]
# Sum, row 1, nodes 0..8: SUM -SB- VGND -CIN- y3 -A- VGND -CIN- y2 -B- y1 -A- SB -CB- y3 -B- VGND
tr::strip 1 n    0 [list SUM $Win VGND $Wsn y3n $Wsn VGND $Wsn - $Wsn - $Wsn SB $Wsn y3n $Wsn VGND]
tr::strip 1 phvt 0 [list SUM $Wip VPWR $Wsp y3p $Wsp VPWR $Wsp - $Wsp - $Wsp SB $Wsp y3p $Wsp VPWR]

# ---- gate poly -------------------------------------------------------------------
# n to p inside each row, and through the middle where a column carries one net
foreach c {1 2 3 4 5 6}   { tr::gate_np 0 $c }
foreach c {0 1 2 3 4 5 6 7} { tr::gate_np 1 $c }
foreach c {1 2 4 5 6} { tr::gate_mid $c }
# B: bottom column 3 joins column 4 in poly
tr::poly_bridge 0 3 4 lo

# ---- wiring: carry row -------------------------------------------------------------
foreach k {4 6} { tr::node_rail 0 n $k; tr::node_rail 0 phvt $k }
tr::node_link 0 n    {1 5}           ;# x2 (n side)
tr::node_link 0 phvt {1 5}           ;# x2 (p side)
tr::node_np 0 2                      ;# CB
tr::node_np 0 7                      ;# COUT
# A: contacts on columns 2 and 5, li1 run on the hi level
lassign [tr::gate_contact 0 2 hi $tr::pad_dx] ax1 ay
lassign [tr::gate_contact 0 5 hi] ax2 ay
tr::li_path [list $ax1 $ay $ax2 $ay]
# CB: from its through-channel strip along the lo level to column 6 (feeds the
# COUT inverter and, through the shared poly, the Sum block's CB gate)
lassign [tr::gate_contact 0 6 lo -$tr::pad_dx] cbx cby
tr::li_path [list [tr::nx 2] $cby $cbx $cby]
tr::note cb_gate_contact $cbx $cby      ;# the only contact from CB to poly

# ---- wiring: sum row ------------------------------------------------------------------
foreach k {1 3 8} { tr::node_rail 1 n $k; tr::node_rail 1 phvt $k }
tr::node_link 1 n    {2 7}           ;# y3 (n side)
tr::node_link 1 phvt {2 7}           ;# y3 (p side)
tr::node_np 1 0                      ;# SUM
# SB: n and p strips joined in met1 between the y3 links, leaving the hi level
# free in li1 for B
set ysn [expr {[tr::link_y 1 n] - 2*($tr::mcon/2.0 + $tr::m1_enc_mcon) - $tr::m1_sp}]
set ysp [expr {[tr::link_y 1 p] + 2*($tr::mcon/2.0 + $tr::m1_enc_mcon) + $tr::m1_sp}]
set sbx [tr::nx 6]
tr::node_li 1 n 6 [expr {$ysn - $tr::mcon/2.0}]
tr::node_li 1 p 6 [expr {$ysp + $tr::mcon/2.0}]
tr::mcon_at $sbx $ysn; tr::mcon_at $sbx $ysp
tr::m1_path [list $sbx $ysn $sbx $ysp]
# CIN: contacts on columns 1 and 3, li1 run on the lo level
lassign [tr::gate_contact 1 1 lo] cx1 cy
lassign [tr::gate_contact 1 3 lo] cx2 cy
tr::li_path [list $cx1 $cy $cx2 $cy]
# B: contacts on columns 4 and 7 (hi level), joined in li1 along their n-side
# edge, clear of the SB met1 stub below
lassign [tr::gate_contact 1 4 hi] bx1 by
lassign [tr::gate_contact 1 7 hi] bx2 by
set byr [expr {$by + $tr::li_enc_licon}]
tr::li_path [list $bx1 $byr $bx2 $byr]
# SB: met1 from its strip along the lo level, up to the inverter contact (column 0, hi)
lassign [tr::gate_contact 1 0 hi $tr::pad_dx] sx sy
tr::mcon_v $sx $sy
tr::m1_path [list $sbx $cy $sx $cy $sx $sy]

# ---- pins ----------------------------------------------------------------------------------
tr::pin A    [expr {($ax1+$ax2)/2.0}] $ay input
# B pin: li1 stub from the column-4 contact to the nearest track
set bt [tr::trackx [expr {$bx1 + 0.2}]]
tr::li_path [list $bx1 $by $bt $by]
tr::pin B    $bt $by input
# CIN pin: li1 stub from the lo run up to the next track
set ct [tr::trackx [expr {($cx1+$cx2)/2.0}]]
set cty [expr {[tr::tracky $cy] > $cy ? [tr::tracky $cy] : [tr::tracky [expr {$cy + 0.34}]]}]
tr::li_path [list $ct $cy $ct $cty]
tr::pin CIN  $ct $cty input
tr::pin SUM  [tr::nx 0] [tr::Y 1 1.19] output
# COUT pin: li1 stub from its strip to the next track on the right
set ot [tr::trackx [expr {[tr::nx 7] + 0.23}]]
tr::li_path [list [tr::nx 7] 1.19 $ot 1.19]
tr::pin COUT $ot 1.19 output
