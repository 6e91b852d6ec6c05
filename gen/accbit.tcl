# accbit generator: one accumulator bit in one double-height frame.
#   left  (12 sites): the scan flop of sdff_1 (same devices, poly and wiring), its D input
#                     internal: Q <= SCE ? SCD : SUM at the rising edge of CLK
#   right (fa28 sites): the fa28 full adder at a chosen sizing; its SUM is not a pin
#   SUM -> D: mcon and a met1 island on SUM's p strip and on D's li1, via1 on each, one
#             met2 strap along the U level of the top row (the only met2 of the cell; the
#             top row's met1 around D is fully used by the flop's scan-mux wiring)
# Pins (kit names): A B CIN (adder inputs), COUT, CLK SCD SCE, Q (accumulator output and scan
# out).  A chain: COUT(i) -> CIN(i+1) (ripple), Q(i) -> SCD(i+1) (scan); Q(i) -> A(i) makes
# it an accumulator of B.
# Inputs (set by the cell script):
#   acc_name        cell base name
#   acc_fa28_sizes  fa28 sizing {Wcn Wcp Wsn Wsp Win Wip} (um)
set flop_sites 12
source [file join $::root gen fa28_plan.tcl]
set acc_plan [fa28_plan $acc_fa28_sizes]
tr::frame $acc_name [expr {$flop_sites + [dict get $acc_plan sites]}]

# ---- the flop (sky130_tallrow__sdff_1's layout; see cells/sdff_1/layout.tcl) ----------------
set tr::x_org 0
tr::slots 21 [dict create 15 0.065 16 0.065]   ;# row-1 break at column 7 passes the C2clk-p poly
set W 0.42
# ---- devices ---------------------------------------------------------------
tr::strip 0 n    1 [list - $W M0 $W - $W VGND $W M1]
tr::strip 0 phvt 1 [list - $W M0 $W - $W VPWR $W M1]
tr::strip 0 n    6 [list M1 $W S0 $W - $W VGND $W S1]
tr::strip 0 phvt 6 [list M1 $W S0 $W - $W VPWR $W S1]
tr::diff_node 0 n 0 db $W; tr::diff_node 0 phvt 0 db $W
tr::diff_bridge 0 n 5 6 $W; tr::diff_bridge 0 phvt 5 6 $W
tr::strip 1 n    1 [list sceb $W VGND $W - $W db $W - $W VGND $W clkp]
tr::strip 1 phvt 1 [list sceb $W VPWR $W - $W db $W - $W VPWR $W clkp]
tr::strip 1 n    8 [list Q $W VGND $W clkn]
tr::strip 1 phvt 8 [list Q $W VPWR $W clkn]
foreach k {4 9} { tr::node_rail 0 n $k }
foreach k {2 6 9} { tr::node_rail 1 n $k }
# ---- gate poly -------------------------------------------------------------
tr::poly_gate 0 n 1 0.97
tr::poly_gate 0 p 1 1.51
tr::poly_gate 0 n 2 0.97; tr::poly_gate 0 p 2 1.51
tr::gate_np 0 3
tr::gate_np 0 4
tr::poly_gate 0 n 6 0.97
tr::gate_np 1 6; tr::gate_mid 6
tr::poly_gate 0 p 6 1.51; tr::poly_h 0 1.51 6 7; tr::poly_gate 0 n 7 1.51
tr::poly_feed 7 0.97
tr::gate_np 0 8; tr::gate_mid 8; tr::gate_np 1 8
tr::gate_np 0 9
tr::gate_np 1 1; tr::gate_np 1 3; tr::gate_np 1 4; tr::gate_np 1 9
tr::poly_gate 1 n 2 0.97; tr::poly_gate 1 p 2 1.51
tr::poly_gate 1 n 5 0.97; tr::poly_gate 1 p 5 1.51
# ---- gate contacts (dx keeps poly pads of neighbouring columns 0.21 apart) -------
tr::gate_contact 0 1 lo -0.01   ;# clkn T3n
tr::gate_contact 0 1 hi -0.02   ;# clkp T3p
tr::gate_contact 0 2 lo 0.01   ;# clkp C1clkn
tr::gate_contact 0 2 hi 0.0   ;# clkn C1clkp
tr::gate_contact 0 3 hi 0.02   ;# M1 C1d
tr::gate_contact 0 4 lo 0.0   ;# M0 I4
tr::gate_contact 0 6 lo -0.02   ;# clkp T4n
tr::gate_contact 1 6 hi 0.01   ;# clkn I2
tr::gate_contact 0 7 lo 0.0   ;# clkn I2
tr::gate_contact 1 7 lo 0.0   ;# clkp C2clkp
tr::gate_contact 0 8 lo 0.02   ;# S1 C2d
tr::gate_contact 0 9 hi 0.0   ;# S0 I5
tr::gate_contact 1 2 lo 0.0   ;# sceb mux1n
# SCE: I3 (column 1) and mux1p (column 2, p) share one poly block on the hi level and one
# contact between them (so the D net can rise beside it at position 6)
tr::rect poly [expr {[tr::gx 1] - $tr::poly_w/2.0}] [tr::Y 1 [expr {$tr::y_hi + 0.165}]] \
             [expr {[tr::gx 2] + $tr::poly_w/2.0}] [tr::Y 1 [expr {$tr::y_hi - 0.165}]]
tr::gate_contact 1 1 hi 0.22   ;# SCE I3 + mux1p (npc.2: 0.27 from the D contact's NPC)
tr::gate_contact 1 5 lo 0.01   ;# SCE mux4n
tr::gate_contact 1 5 hi -0.01   ;# sceb mux4p
tr::gate_contact 1 9 lo 0.0   ;# CLK I1
tr::gate_contact 1 3 hi 0.02   ;# D muxD
tr::gate_contact 1 4 lo -0.01   ;# SCD muxS
# ---- wiring ------------------------------------------------------------------
tr::band_cut [expr {[tr::ax 2] - 0.255}] [expr {[tr::ax 16] + 0.255}]   ;# clkp
tr::band_cut [expr {[tr::ax 0] - 0.255}] [expr {[tr::ax 0] + 0.255}]   ;# db
# ---- CLK
# ---- D (= the adder's SUM): li1 from the muxD contact left to position 6, up to the U
# level, mcon and a met1 island there, via1 to the met2 strap from SUM (acc_strap below)
tr::li_run 1 hi 6 8
tr::li_rise 1 6 hi U
tr::via 1 U 6
# ---- M0
tr::ptap 0 2 U
tr::ntap 0 2 L
# contact M0 ('li', 0, 'lo', 9)
tr::m1_run 0 L 1 9
tr::m1_run 0 U 1 4
tr::m1_rise 0 1 L U
tr::m1_rise 0 9 L lo
tr::via 0 lo 9
# ---- M1
tr::ptap 0 5 hi
tr::ntap 0 6 L
# contact M1 ('li', 0, 'hi', 7)
tr::li_run 0 hi 7 11
tr::li_rise 0 11 lo hi
tr::m1_run 0 L 11 12
tr::m1_rise 0 11 L lo
tr::via 0 lo 11
# ---- Q
tr::ptap 1 8 U
tr::ntap 1 8 L
tr::m1_run 1 L 16 17
tr::m1_run 1 U 16 17
tr::m1_rise 1 17 L U
# ---- S0
tr::ptap 0 7 U
tr::ntap 0 7 L
# contact S0 ('li', 0, 'hi', 19)
tr::li_run 0 hi 18 19
tr::m1_run 0 L 14 18
tr::m1_run 0 hi 17 18
tr::m1_run 0 U 14 17
tr::m1_rise 0 17 hi U
tr::m1_rise 0 18 L hi
tr::via 0 hi 18
# ---- S1
tr::ntap 0 10 lo
tr::ntap 0 10 L
tr::ptap 0 10 U
# contact S1 ('li', 0, 'lo', 17)
tr::li_run 0 lo 17 20
tr::m1_rise 0 20 L U
tr::via 0 lo 20
# ---- SCD
tr::li_run 1 lo 8 9
# ---- SCE
# contact SCE ('li', 1, 'hi', 5)
# contact SCE ('li', 1, 'lo', 11)
# contact SCE ('li', 1, 'hi', 3)
tr::m1_run 1 lo 4 11
tr::m1_rise 1 4 lo hi
tr::via 1 hi 4
tr::via 1 lo 11
# ---- VPWR_0_4
tr::vpwr_stub 0 4
# ---- VPWR_0_9
tr::node_rail 0 phvt 9
# ---- VPWR_1_2
tr::vpwr_stub 1 2
# ---- VPWR_1_6
tr::vpwr_stub 1 6
# ---- VPWR_1_9
tr::node_rail 1 phvt 9
# ---- clkn
tr::ptap 1 10 hi
tr::ntap 1 10 L
# contact clkn ('li', 0, 'lo', 3)
# contact clkn ('li', 0, 'hi', 5)
# contact clkn ('li', 1, 'hi', 13)
# contact clkn ('li', 0, 'lo', 15)
tr::li_run 1 hi 13 20
tr::m1_run 0 lo 3 5
tr::m1_run 0 H2 5 15
tr::m1_rise 0 5 lo H2
tr::m1_rise 0 15 lo H2
tr::via 0 lo 3
tr::via 0 hi 5
tr::via 0 lo 15
tr::m1_rise 1 20 L hi
tr::via 1 hi 20
# ---- clkp
tr::ntap 1 7 lo
tr::ptap 1 7 U
tr::ptap 1 7 band
# contact clkp ('li', 0, 'lo', 5)
# contact clkp ('li', 0, 'hi', 3)
# contact clkp ('li', 0, 'lo', 13)
# contact clkp ('li', 1, 'lo', 15)
tr::li_run 0 lo 5 7
tr::li_run 0 hi 2 3
tr::li_run 0 hi 13 16
tr::li_rise 0 13 lo hi
tr::li_run 1 lo 14 15
tr::band_pass 0 2
tr::band_pass 0 16
tr::band_run 2 16
tr::m1_run 0 hi 7 13
tr::m1_rise 0 7 lo hi
tr::via 0 lo 7
tr::via 0 hi 13
tr::m1_run 1 H2 14 15
tr::m1_rise 1 14 H2 U
tr::m1_rise 1 15 lo H2
tr::via 1 lo 15
# ---- db
tr::ptap 1 4 U
tr::ntap 1 4 L
tr::ptap 0 0 hi
tr::ptap 0 0 band
tr::ntap 0 0 lo
tr::li_rise 0 0 lo hi
tr::li_rise 1 0 lo hi
tr::band_pass 1 0
tr::m1_run 1 L 0 13
tr::m1_run 1 hi 12 13
tr::m1_run 1 H2 10 12
tr::m1_run 1 U 8 10
tr::m1_rise 1 0 L lo
tr::m1_rise 1 10 H2 U
tr::m1_rise 1 12 hi H2
tr::m1_rise 1 13 L hi
tr::via 1 lo 0
# ---- sceb
tr::ptap 1 1 U
tr::ntap 1 1 lo
# contact sceb ('li', 1, 'hi', 11)
# contact sceb ('li', 1, 'lo', 5)
tr::li_run 1 lo 2 5
tr::li_run 1 hi 10 11
tr::m1_run 1 hi 6 10
tr::m1_run 1 H2 2 6
tr::m1_rise 1 2 lo U
tr::m1_rise 1 6 hi H2
tr::via 1 lo 2
tr::via 1 hi 10
set sy [tr::ly 1 hi]
tr::pin_in SCE 1.15 [tr::tracky $sy] [expr {[tr::ax 4] - 0.085}] [expr {$sy - 0.165}] [expr {[tr::gx 1] + 0.22 + 0.085}] [expr {$sy + 0.165}] input
set cx [tr::ax 19]; set cy [tr::ly 1 lo]
tr::pin_in CLK [tr::trackx [expr {$cx + 0.05}]] [tr::tracky [expr {$cy + 0.1}]] [expr {$cx - 0.085}] [expr {$cy - 0.165}] [expr {$cx + 0.085}] [expr {$cy + 0.165}] input
tr::pin SCD [expr {[tr::ax 8] - 0.05}] [tr::ly 1 lo] input
set qy [tr::tracky [expr {$tr::cell_h - 0.51}]]
tr::li_path [list [tr::ax 16] $qy [tr::trackx [expr {[tr::ax 16] - 0.18}]] $qy]
tr::pin Q [tr::trackx [expr {[tr::ax 16] - 0.18}]] $qy output
tr::note master_cut [tr::ax 11] [expr {([tr::ly 0 lo] + [tr::ly 0 hi]) / 2.0}]
set d_x [tr::ax 6]

# ---- the adder, right of the flop ------------------------------------------------------------
set tr::nodes {}; set tr::devs {}; set tr::rowlev {}
set tr::x_org [expr {$flop_sites * $tr::site_w}]
set fa28_name  $acc_name
set fa28_sizes $acc_fa28_sizes
set fa28_inner 1
source [file join $::root gen fa28.tcl]
set tr::x_org 0
# the leftmost SUM node of the top row (its p strip carries the strap's via)
set sum_k {}
dict for {key v} $tr::nodes {
    lassign [split $key ,] r kd k
    if {$r == 1 && $kd eq "p" && [lindex $v 0] eq "SUM" && [llength $v] == 5 && ($sum_k eq "" || $k < $sum_k)} { set sum_k $k }
}
if {$sum_k eq ""} { tr::fail "accbit: no contacted SUM p node in the adder's top row" }
set s_x [tr::nx $sum_k]

# ---- SUM -> D: met2 strap on the top row's U level -------------------------------------------
proc acc_via1 {x y} {
    # mcon already there; met1 island 0.35 x 0.28 (0.14 from the flop's scan-mux met1 and the
    # VPWR rail), via1 0.26 (Magic draws the via with its 0.055 enclosure), met2 pad
    tr::crect metal1 $x $y 0.35 0.28
    tr::crect via1 $x $y 0.26 0.26
    tr::crect metal2 $x $y 0.32 0.26
}
set ys [tr::Y 1 [expr {$tr::lev_U + 0.01}]]   ;# island 3.10..3.38: 0.14 from the rail and from the H2 met1
tr::ptap 1 $sum_k U
acc_via1 $d_x $ys
acc_via1 $s_x $ys
tr::path_draw metal2 [list $d_x $ys $s_x $ys] 0.14
tr::note sum_strap [expr {($d_x + $s_x)/2.0}] $ys
