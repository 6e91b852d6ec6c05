# DRAFT, not built (the build reads cells/sedff_1/layout.tcl only): an 18-site sedff_1 (45.04 um2)
# with no gateless diffusion on db or ym.  Devices, poly, contacts, row 0, the band and edff_1's
# clock/output part are complete; the row-1 wiring of the scan stage, TG and enable mux is missing:
# tools/chanroute.tcl does not close tests/cases/route/sedff_1_row1_18.tcl (see there).
#
# sky130_tallrow__sedff_1: rising-edge scan flip-flop with data enable
#   (CLK D DE SCD SCE -> Q; SCE high loads SCD, else DE high loads D, DE low holds Q).
# Input stage (the kit's sedfxtp topology): an inverting enable mux drives ym = !(DE ? D : Q)
#   (2-high both sides), a transmission gate (sceb n / SCE p) passes ym to db while SCE is
#   low, a tristate SCD stage (SCD.SCE n / SCD'.sceb' p) drives db while SCE is high:
#   db = !( SCE ? SCD : (DE ? D : Q) )
#   bottom row (row 0): master and slave latches, as edff_1 (columns 8-11 are 12-15 here)
#     db =T3= M0 -C1clk- x -C1d- S -I4- M1 ~~~~ M1 -T4- S0 -C2clk- y -C2d- S -I5- S1
#   top row (row 1), left to right:
#     sceb -I3s- S -SCD- x -(SCE n/sceb p)- db -TG(sceb n/SCE p)- ym | break |
#     deb -I3- S -(DE n/deb p)- a -D- ym -Q- b -(deb n/DE p)- S -I2- clkp | Q -I6- S -I1- clkn
#   No gateless diffusion stretch on db or ym (their junction capacitance made the 22-site
#   version of this cell miss the 1 ns setup of the bench at ss 125 C); the mux is ordered
#   selects-outside (D and Q meet at ym) so that D gets a pin spot next to its contact.
#   db reaches the master latch through the band at position 0, as edff_1.
# Row-1 wiring from the channel router (tools/chanroute.tcl, spec tests/cases/route/sedff_1_row1.tcl);
# the clock/output part and row 0 are edff_1's, eight positions right.
tr::frame sedff_1 18
tr::slots 34 [dict create 27 0.065 28 0.065]   ;# row-1 break at column 13 passes the C2clk-p poly; slot 33: CLK's pad
set W 0.42
set Wp 0.61   ;# row-1 pull-ups of the scan stage, TG, enable mux, I3s, I3 and I2 (row 1's one-finger maximum)
# ---- devices ---------------------------------------------------------------
# row 0: latches
tr::strip 0 n    1 [list - $W M0 $W - $W VGND $W M1]
tr::strip 0 phvt 1 [list - $W M0 $W - $W VPWR $W M1]
tr::strip 0 n    12 [list M1 $W S0 $W - $W VGND $W S1]
tr::strip 0 phvt 12 [list M1 $W S0 $W - $W VPWR $W S1]
tr::diff_node 0 n 0 db $W; tr::diff_node 0 phvt 0 db $W
tr::diff_bridge 0 n 5 12 $W; tr::diff_bridge 0 phvt 5 12 $W
# row 1: I3s + scan stage + TG | I3 + enable mux + I2 | I6, I1
tr::strip 1 n    1 [list sceb $W VGND $W - $W db $W ym]
tr::strip 1 phvt 1 [list sceb $Wp VPWR $Wp - $Wp db $Wp ym]
tr::strip 1 n    7 [list deb $W VGND $W - $W ym $W - $W VGND $W clkp]
tr::strip 1 phvt 7 [list deb $Wp VPWR $Wp - $Wp ym $Wp - $Wp VPWR $Wp clkp]
tr::strip 1 n    14 [list Q $W VGND $W clkn]
tr::strip 1 phvt 14 [list Q $W VPWR $W clkn]
foreach k {4 15} { tr::node_rail 0 n $k }
foreach k {2 8 12 15} { tr::node_rail 1 n $k }
# ---- gate poly -------------------------------------------------------------
# row 0
tr::poly_gate 0 n 1 0.97
tr::poly_gate 0 p 1 1.51
tr::poly_gate 0 n 2 0.97; tr::poly_gate 0 p 2 1.51
tr::gate_np 0 3
tr::gate_np 0 4
tr::poly_gate 0 n 12 0.97
tr::gate_np 1 12; tr::gate_mid 12
tr::poly_gate 0 p 12 1.51; tr::poly_h 0 1.51 12 13; tr::poly_gate 0 n 13 1.51
tr::poly_feed 13 0.97
tr::gate_np 0 14; tr::gate_mid 14; tr::gate_np 1 14
tr::gate_np 0 15
# row 1
tr::gate_np 1 1; tr::gate_np 1 2; tr::gate_np 1 7; tr::gate_np 1 9; tr::gate_np 1 10; tr::gate_np 1 15
foreach c {3 4 8 11} { tr::poly_gate 1 n $c 0.97; tr::poly_gate 1 p $c 1.51 }
# ---- gate contacts (dx keeps poly pads of neighbouring columns 0.21 apart) -------
tr::gate_contact 0 1 lo -0.01   ;# clkn T3n
tr::gate_contact 0 1 hi -0.02   ;# clkp T3p
tr::gate_contact 0 2 lo 0.01    ;# clkp C1clkn
tr::gate_contact 0 2 hi 0.0     ;# clkn C1clkp
tr::gate_contact 0 3 hi 0.02    ;# M1 C1d
tr::gate_contact 0 4 lo 0.0     ;# M0 I4
tr::gate_contact 0 12 lo -0.02  ;# clkp T4n
tr::gate_contact 1 12 hi 0.01   ;# clkn I2
tr::gate_contact 0 13 lo 0.0    ;# clkn C2clkn
tr::gate_contact 1 13 lo 0.0    ;# clkp C2clkp
tr::gate_contact 0 14 lo 0.02   ;# S1 C2d
tr::gate_contact 0 15 hi 0.0    ;# S0 I5
tr::gate_contact 1 1 lo 0.0     ;# SCE I3s
tr::gate_contact 1 2 hi -0.02   ;# SCD
tr::gate_contact 1 3 lo -0.01   ;# SCE scan n
tr::gate_contact 1 3 hi 0.0     ;# sceb scan p
tr::gate_contact 1 4 lo 0.01    ;# sceb TG n
tr::gate_contact 1 4 hi 0.02    ;# SCE TG p
tr::gate_contact 1 7 lo -0.01   ;# DE I3
tr::gate_contact 1 8 lo 0.01    ;# DE mux n (with D)
tr::gate_contact 1 8 hi -0.01   ;# deb mux p (with D)
tr::gate_contact 1 9 hi 0.01    ;# D
tr::gate_contact 1 10 lo -0.01  ;# Q (hold)
tr::gate_contact 1 11 lo 0.01   ;# deb mux n (with Q)
tr::gate_contact 1 11 hi -0.01  ;# DE mux p (with Q)
tr::gate_contact 1 15 lo 0.0    ;# CLK I1
# ---- wiring: row 0 and the middle band (edff_1, columns 8-11 -> 12-15) -----------
tr::band_cut [expr {[tr::ax 2] - 0.255}] [expr {[tr::ax 28] + 0.255}]   ;# clkp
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
tr::ntap 0 12 L
tr::li_run 0 hi 7 11
tr::li_rise 0 11 lo hi
tr::m1_run 0 L 11 24
tr::m1_rise 0 11 L lo
tr::via 0 lo 11
# ---- S0
tr::ptap 0 13 U
tr::ntap 0 13 L
tr::li_run 0 hi 30 31
tr::m1_run 0 L 26 30
tr::m1_run 0 hi 29 30
tr::m1_run 0 U 26 29
tr::m1_rise 0 29 hi U
tr::m1_rise 0 30 L hi
tr::via 0 hi 30
# ---- S1
tr::ntap 0 16 lo
tr::ntap 0 16 L
tr::ptap 0 16 U
tr::li_run 0 lo 29 32
tr::m1_rise 0 32 L U
tr::via 0 lo 32
# ---- VPWR
tr::vpwr_stub 0 4
tr::node_rail 0 phvt 15
tr::vpwr_stub 1 2
tr::vpwr_stub 1 8
tr::vpwr_stub 1 12
tr::node_rail 1 phvt 15
# ---- clkn (row 1: I1 -> I2 gate along li1 hi; the n strip over met1 L to position 30 and
#      up there, so that CLK's met1 pad right of the clkn node has room; row 0 through the
#      column-12 poly)
tr::ptap 1 16 hi
tr::ntap 1 16 L
tr::li_run 1 hi 25 32
tr::m1_run 1 L 30 32
tr::m1_rise 1 30 L hi
tr::via 1 hi 30
tr::m1_run 0 lo 3 5
tr::m1_run 0 H2 5 27
tr::m1_rise 0 5 lo H2
tr::m1_rise 0 27 lo H2
tr::via 0 lo 3
tr::via 0 hi 5
tr::via 0 lo 27
# ---- clkp
tr::ntap 1 13 lo
tr::ptap 1 13 U
tr::ptap 1 13 band
tr::li_run 0 lo 5 7
tr::li_run 0 hi 2 3
tr::li_run 0 hi 25 28
tr::li_rise 0 25 lo hi
tr::li_run 1 lo 26 27
tr::band_pass 0 2
tr::band_pass 0 28
tr::band_run 2 28
tr::m1_run 0 hi 7 25
tr::m1_rise 0 7 lo hi
tr::via 0 lo 7
tr::via 0 hi 25
tr::m1_rise 1 26 lo U   ;# row-1 strips joined over the node itself (met1 stays off position 27)
tr::via 1 lo 26
# ---- db (row 0 node 0 to the band; row 1 reaches it at position 0)
tr::ptap 0 0 hi
tr::ptap 0 0 band
tr::ntap 0 0 lo
tr::li_rise 0 0 lo hi
tr::band_pass 1 0
# ---- Q: output node strips joined over met1 at position 28 (the hold route below)
tr::ptap 1 14 U
tr::ntap 1 14 L
tr::m1_rise 1 28 L U
# ---- wiring: row 1, scan stage, TG, enable mux, Q hold: MISSING (router spec tests/cases/route/sedff_1_row1_18.tcl)
# ---- pins (li1 holding an hd track point) ---------------------------------------
# CLK: li1 from the I1 contact past the clkn node to a met1 pad (the router's access point, as edff_1)
set cy [tr::ly 1 lo]
tr::li_run 1 lo 31 33
tr::via 1 lo 33
tr::m1_run 1 lo 32 33   ;# met1.6: the pad alone is below the minimum area
tr::pin_in CLK [tr::trackx [tr::ax 32]] [tr::tracky [expr {$cy + 0.1}]] [expr {[tr::ax 31] - 0.085}] [expr {$cy - 0.165}] [expr {[tr::ax 33] + 0.085}] [expr {$cy + 0.165}] input
# Q: a stub from the Q n strip to the track left of it
set qy [tr::tracky [expr {$tr::cell_h - 0.51}]]
tr::li_path [list [tr::ax 28] $qy [tr::trackx [expr {[tr::ax 28] - 0.18}]] $qy]
tr::pin Q [tr::trackx [expr {[tr::ax 28] - 0.18}]] $qy output
# a bridge of the master latch node M1 (damage tests cut it)
tr::note master_cut [tr::ax 11] [expr {([tr::ly 0 lo] + [tr::ly 0 hi]) / 2.0}]
