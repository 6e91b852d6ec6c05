# sky130_tallrow__sedff_1: rising-edge scan flip-flop with data enable
#   (CLK D DE SCD SCE -> Q; SCE high loads SCD, else DE high loads D, DE low holds Q).
# Input stage (the kit's sedfxtp topology): an inverting enable mux drives ym = !(DE ? D : Q)
#   (2-high both sides), a transmission gate (sceb n / SCE p) passes ym to db, and a
#   tristate SCD stage (SCE.SCD n / sceb'.SCD' p) drives db when SCE is high:
#   db = !( SCE ? SCD : (DE ? D : Q) )
#   (until 2026-12-16 y and yp were two nodes: one complex gate with three pull-ups in
#   series; joining them at position 14 made it the mux + TG, same 40 devices)
#   bottom row (row 0): master and slave latches, as edff_1 (and sdff_1), with a longer
#     gateless M1 stretch
#   top row (row 1), left to right:
#     scan part:   sceb -I3s- S -(SCE n / sceb p)- c -SCD- db ~ db ~ db -(sceb n / SCE p)- ym
#                  (the edff_1 mux half with SCE for DE and SCD for D; db to the band at x0)
#     | break (one empty node) |
#     enable part: deb -I3- S -(DE n / deb p)- a -D- ym ~ ym ~ ym -(deb n / DE p)- b -Q- S -I2- clkp | Q -I6- S -I1- clkn
#   ym: met1 hi (n) and met1 U/H2 (p) from the end of the scan part to the enable stretch,
#   joined by the met1 rise L..U at position 14.
# Wiring of the scan part: the router solution of edff_1's mux half; of the enable part:
# tools/chanroute.tcl with the scan part fixed (spec in tests/cases/route/sedff_1_row1.tcl).
# Status: NOT in the cell table.  DRC 0 between taps (Magic, kit deck), LVS match, func-seq
# tt 66/66, ss 125C post-RC 58/66 (three-pull-up version: 52/66; the CDL, which has no junction
# or wire C, passes ss 66/66).  Failing case: DE rises 1 ns before the edge with D=0: at the
# edge ym is at 1.29 V, db 1.09 V, M0 0.77 V, and M1 (the master's output, a gateless diffusion
# 11 pitches long in row 0) has not fallen when C1 closes, so the master falls back.  The load
# is what is too slow, not the stack: in the RC netlist, junction area and perimeter of ym and
# db x0.5 -> ss 66/66; x0.75 -> 58/66; their p side alone x0.4 -> 58/66; M1 alone x0.2 -> 58/66;
# M1 x0.4 with ym/db p x0.45 -> 66/66; M1 area x0.45 (a narrow M1 bridge) with ym p x0.5 -> 58/66.
# Also tried on the netlist, no effect: D on the rail side of the D pull-up pair, I2p 0.42 and
# I1n L 0.25 (later T3 close), I4n 0.61.  Row 1 p is at its one-finger maximum (0.615 um).
# The fix is a cell without the gateless stretches: cells/sedff_1/draft_18sites.tcl (18 sites,
# 45.04 um2; devices, poly, contacts, row 0 and the clock/output part done, Magic DRC clean but
# for the lone-cell tap rules) needs its row-1 wiring; tools/chanroute.tcl does not close it
# (tests/cases/route/sedff_1_row1_18.tcl says why).
tr::frame sedff_1 22
tr::slots 41 [dict create 35 0.065 36 0.065]   ;# row-1 break at column 17 passes the C2clk-p poly
set W 0.42
set Wp 0.61   ;# row-1 pull-ups (enable mux, TG p, SCD tristate), I3s, I3 and I2: the one-finger maximum of row 1
# ---- devices ---------------------------------------------------------------
# row 0: latches
tr::strip 0 n    1 [list - $W M0 $W - $W VGND $W M1]
tr::strip 0 phvt 1 [list - $W M0 $W - $W VPWR $W M1]
tr::strip 0 n    16 [list M1 $W S0 $W - $W VGND $W S1]
tr::strip 0 phvt 16 [list M1 $W S0 $W - $W VPWR $W S1]
tr::diff_node 0 n 0 db $W; tr::diff_node 0 phvt 0 db $W
tr::diff_bridge 0 n 5 16 $W; tr::diff_bridge 0 phvt 5 16 $W
# row 1, scan part: I3s, scan half of the gate (db stretch), ends on y/yp
tr::strip 1 n    1 [list sceb $W VGND $W - $W db]
tr::strip 1 phvt 1 [list sceb $Wp VPWR $Wp - $Wp db]
tr::diff_bridge 1 n 4 5 $W; tr::diff_bridge 1 phvt 4 5 $Wp
tr::diff_node 1 n 5 db $W; tr::diff_node 1 phvt 5 db $Wp
tr::strip 1 n    6 [list - $W y]
tr::strip 1 phvt 6 [list - $Wp yp]
# row 1, enable part: I3, enable half (y stretch), I2; then I6, I1
tr::strip 1 n    9 [list deb $W VGND $W - $W y]
tr::strip 1 phvt 9 [list deb $Wp VPWR $Wp - $Wp yp]
tr::diff_bridge 1 n 12 13 $W; tr::diff_bridge 1 phvt 12 13 $Wp
tr::diff_node 1 n 13 y $W; tr::diff_node 1 phvt 13 yp $Wp
tr::strip 1 n    14 [list - $W - $W VGND $W clkp]
tr::strip 1 phvt 14 [list - $Wp - $Wp VPWR $Wp clkp]
tr::strip 1 n    18 [list Q $W VGND $W clkn]
tr::strip 1 phvt 18 [list Q $W VPWR $W clkn]
foreach k {4 19} { tr::node_rail 0 n $k }
foreach k {2 10 16 19} { tr::node_rail 1 n $k }
# ---- gate poly -------------------------------------------------------------
# row 0 (edff_1 columns 8-11 are 16-19 here)
tr::poly_gate 0 n 1 0.97
tr::poly_gate 0 p 1 1.51
tr::poly_gate 0 n 2 0.97; tr::poly_gate 0 p 2 1.51
tr::gate_np 0 3
tr::gate_np 0 4
tr::poly_gate 0 n 16 0.97
tr::gate_np 1 16; tr::gate_mid 16
tr::poly_gate 0 p 16 1.51; tr::poly_h 0 1.51 16 17; tr::poly_gate 0 n 17 1.51
tr::poly_feed 17 0.97
tr::gate_np 0 18; tr::gate_mid 18; tr::gate_np 1 18
tr::gate_np 0 19
# row 1: scan part, enable part
tr::gate_np 1 1; tr::gate_np 1 3
tr::poly_gate 1 n 2 0.97; tr::poly_gate 1 p 2 1.51
tr::poly_gate 1 n 6 0.97; tr::poly_gate 1 p 6 1.51
tr::gate_np 1 9; tr::gate_np 1 11; tr::gate_np 1 15; tr::gate_np 1 19
tr::poly_gate 1 n 10 0.97; tr::poly_gate 1 p 10 1.51
tr::poly_gate 1 n 14 0.97; tr::poly_gate 1 p 14 1.51
# ---- gate contacts (dx keeps poly pads of neighbouring columns 0.21 apart) -------
tr::gate_contact 0 1 lo -0.01   ;# clkn T3n
tr::gate_contact 0 1 hi -0.02   ;# clkp T3p
tr::gate_contact 0 2 lo 0.01    ;# clkp C1clkn
tr::gate_contact 0 2 hi 0.0     ;# clkn C1clkp
tr::gate_contact 0 3 hi 0.02    ;# M1 C1d
tr::gate_contact 0 4 lo 0.0     ;# M0 I4
tr::gate_contact 0 16 lo -0.02  ;# clkp T4n
tr::gate_contact 1 16 hi 0.01   ;# clkn I2
tr::gate_contact 0 17 lo 0.0    ;# clkn C2clkn
tr::gate_contact 1 17 lo 0.0    ;# clkp C2clkp
tr::gate_contact 0 18 lo 0.02   ;# S1 C2d
tr::gate_contact 0 19 hi 0.0    ;# S0 I5
tr::gate_contact 1 1 lo -0.01   ;# SCE I3s
tr::gate_contact 1 2 lo 0.01    ;# SCE scan n (with SCD)
tr::gate_contact 1 2 hi -0.01   ;# sceb scan p (with SCD)
tr::gate_contact 1 3 hi 0.01    ;# SCD
tr::gate_contact 1 6 lo -0.01   ;# sceb scan n (with y)
tr::gate_contact 1 6 hi 0.0     ;# SCE scan p (with yp)
tr::gate_contact 1 9 lo -0.02   ;# DE I3
tr::gate_contact 1 10 lo 0.0    ;# DE enable n (with D)
tr::gate_contact 1 10 hi 0.0    ;# deb enable p (with D)
tr::gate_contact 1 11 lo 0.02   ;# D
tr::gate_contact 1 14 lo 0.0    ;# deb enable n (with Q)
tr::gate_contact 1 14 hi -0.03  ;# DE enable p (with Q)
tr::gate_contact 1 15 hi -0.01  ;# Q (hold)
tr::gate_contact 1 19 lo 0.0    ;# CLK I1
# ---- wiring: row 0 and the middle band (edff_1, columns 8-11 -> 16-19) -----------
tr::band_cut [expr {[tr::ax 2] - 0.255}] [expr {[tr::ax 36] + 0.255}]   ;# clkp
tr::band_cut [expr {[tr::ax 0] - 0.255}] [expr {[tr::ax 0] + 0.255}]   ;# db
# ---- M0
tr::ptap 0 2 U
tr::ntap 0 2 L
tr::m1_run 0 L 1 9
tr::m1_run 0 U 1 4
tr::m1_rise 0 1 L U
tr::m1_rise 0 9 L lo
tr::via 0 lo 9
# ---- M1
tr::ptap 0 5 hi
tr::ntap 0 16 L
tr::li_run 0 hi 7 11
tr::li_rise 0 11 lo hi
tr::m1_run 0 L 11 32
tr::m1_rise 0 11 L lo
tr::via 0 lo 11
# ---- S0
tr::ptap 0 17 U
tr::ntap 0 17 L
tr::li_run 0 hi 38 39
tr::m1_run 0 L 34 38
tr::m1_run 0 hi 37 38
tr::m1_run 0 U 34 37
tr::m1_rise 0 37 hi U
tr::m1_rise 0 38 L hi
tr::via 0 hi 38
# ---- S1
tr::ntap 0 20 lo
tr::ntap 0 20 L
tr::ptap 0 20 U
tr::li_run 0 lo 37 40
tr::m1_rise 0 40 L U
tr::via 0 lo 40
# ---- VPWR
tr::vpwr_stub 0 4
tr::node_rail 0 phvt 19
tr::vpwr_stub 1 2
tr::vpwr_stub 1 10
tr::vpwr_stub 1 16
tr::node_rail 1 phvt 19
# ---- clkn (row 1: I1 -> I2 gate; row 0 through the column-16 poly)
tr::ptap 1 20 hi
tr::ntap 1 20 L
tr::li_run 1 hi 33 40
tr::m1_rise 1 40 L hi
tr::via 1 hi 40
tr::m1_run 0 lo 3 5
tr::m1_run 0 H2 5 35
tr::m1_rise 0 5 lo H2
tr::m1_rise 0 35 lo H2
tr::via 0 lo 3
tr::via 0 hi 5
tr::via 0 lo 35
# ---- clkp
tr::ntap 1 17 lo
tr::ptap 1 17 U
tr::ptap 1 17 band
tr::li_run 0 lo 5 7
tr::li_run 0 hi 2 3
tr::li_run 0 hi 33 36
tr::li_rise 0 33 lo hi
tr::li_run 1 lo 34 35
tr::band_pass 0 2
tr::band_pass 0 36
tr::band_run 2 36
tr::m1_run 0 hi 7 33
tr::m1_rise 0 7 lo hi
tr::via 0 lo 7
tr::via 0 hi 33
tr::m1_run 1 H2 34 35
tr::m1_rise 1 34 H2 U
tr::m1_rise 1 35 lo H2
tr::via 1 lo 35
# ---- db (row 0 node 0 to the band; the scan part reaches it at position 0)
tr::ptap 0 0 hi
tr::ptap 0 0 band
tr::ntap 0 0 lo
tr::li_rise 0 0 lo hi
tr::band_pass 1 0
# ---- wiring: row 1, scan part (edff_1's router solution) --------------------------
# ---- db
tr::ntap 1 5 lo
tr::ptap 1 5 hi
tr::li_rise 1 10 lo hi
tr::ptap 1 4 U
tr::ptap 1 5 U
tr::m1_run 1 U 6 10
tr::m1_rise 1 6 H2 U
tr::m1_run 1 H2 0 6
tr::m1_rise 1 0 hi H2
tr::via 1 hi 0
# ---- sceb
tr::ptap 1 1 hi
tr::li_run 1 hi 2 5
tr::ntap 1 1 L
tr::m1_rise 1 2 L hi
tr::via 1 hi 2
tr::m1_run 1 L 2 12
tr::m1_rise 1 12 L lo
tr::via 1 lo 12
tr::li_run 1 lo 12 13
# ---- SCE
tr::li_run 1 lo 3 5
tr::via 1 lo 4
tr::m1_rise 1 4 lo hi
tr::m1_run 1 hi 4 12
tr::via 1 hi 12
tr::li_run 1 hi 12 13
# ---- SCD
tr::li_run 1 hi 7 8
# ---- wiring: row 1, enable part (router, scan part fixed) --------------------------
# ---- ym, n side: scan-part end node to the enable stretch, met1 hi
tr::ntap 1 7 L
tr::m1_rise 1 14 L U   ;# y and yp are one node (ym)
tr::m1_run 1 hi 14 26
tr::via 1 hi 26
tr::li_rise 1 26 lo hi
tr::ntap 1 13 lo
# ---- ym, p side: met1 U / H2 / U around the VPWR stub of the enable part (joined to the n side at 14)
tr::ptap 1 7 U
tr::m1_run 1 U 14 18
tr::m1_rise 1 18 H2 U
tr::m1_run 1 H2 18 22
tr::m1_rise 1 22 H2 U
tr::m1_run 1 U 22 24
tr::ptap 1 12 U
# ---- deb (I3 output to the D-side p select and the Q-side n select)
tr::ptap 1 9 hi
tr::li_run 1 hi 17 21
tr::li_rise 1 17 lo hi
tr::via 1 lo 17
tr::m1_rise 1 17 L lo
tr::ntap 1 9 L
tr::m1_run 1 L 17 30
tr::m1_rise 1 30 L lo
tr::via 1 lo 30
tr::li_run 1 lo 29 30
# ---- DE (I3 gate, D-side n select, Q-side p select)
tr::li_run 1 lo 19 21
tr::via 1 lo 21
tr::m1_run 1 lo 21 28
tr::m1_rise 1 28 lo hi
tr::via 1 hi 28
tr::li_run 1 hi 28 29
# ---- D
tr::li_run 1 lo 23 24
# ---- Q (output inverter node to the hold gate)
tr::ptap 1 18 U
tr::ntap 1 18 L
tr::m1_run 1 L 36 37
tr::m1_run 1 U 36 37
tr::m1_rise 1 37 L U
tr::m1_run 1 L 32 36
tr::m1_rise 1 32 L hi
tr::m1_run 1 hi 31 32
tr::via 1 hi 31
# ---- pins (li1 holding an hd track point) ---------------------------------------
tr::pin SCE [expr {[tr::ax 4] - 0.05}] [tr::ly 1 lo] input
tr::pin SCD [expr {[tr::ax 8] - 0.05}] [tr::ly 1 hi] input
tr::pin DE  [expr {[tr::ax 20] - 0.05}] [tr::ly 1 lo] input
tr::pin D   [expr {[tr::ax 24] - 0.05}] [tr::ly 1 lo] input
set cx [tr::ax 39]; set cy [tr::ly 1 lo]
tr::pin_in CLK [tr::trackx [expr {$cx + 0.05}]] [tr::tracky [expr {$cy + 0.1}]] [expr {$cx - 0.085}] [expr {$cy - 0.165}] [expr {$cx + 0.085}] [expr {$cy + 0.165}] input
# Q: a stub from the Q n strip to the track left of it
set qy [tr::tracky [expr {$tr::cell_h - 0.51}]]
tr::li_path [list [tr::ax 36] $qy [tr::trackx [expr {[tr::ax 36] - 0.18}]] $qy]
tr::pin Q [tr::trackx [expr {[tr::ax 36] - 0.18}]] $qy output
# a bridge of the master latch node M1 (damage tests cut it)
tr::note master_cut [tr::ax 11] [expr {([tr::ly 0 lo] + [tr::ly 0 hi]) / 2.0}]
