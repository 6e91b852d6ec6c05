# accbit's scan flops: the layouts of sdff_1 and sdff_2 (same devices, poly and wiring as
# cells/sdff_1/layout.tcl and cells/sdff_2/layout.tcl) with D internal: no D pin, and D's li1
# brought to an mcon on the top row's U level at x = 1.66 (position 6), where the accbit generator
# puts the met1 island and via1 of the SUM strap.  sdff_1's copy has one more change to make room
# for D's li1 rise at position 6: SCE's two hi-level gate contacts (I3, mux1p) become one poly
# block between columns 1 and 2 with one contact.  Each procedure paints at tr::x_org = 0 and
# returns the x of the island.  Both keep their originals' pin positions, so they share their
# pin-access limits (CLK and SCD under the flop's met1; block/signoff/pin_access.tcl).
set acc_flop_sites {sdff_1 12 sdff_2 13}

proc acc_flop_sdff_1 {} {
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
    return [tr::ax 6]
}

proc acc_flop_sdff_2 {} {
    # sdff_2: the Q inverter in two fingers (Q drive 2x)
    tr::slots 23 [dict create 15 0.065 16 0.065]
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
    tr::strip 1 n    8 [list VGND $W Q $W VGND $W clkn]
    tr::strip 1 phvt 8 [list VPWR $W Q $W VPWR $W clkn]
    foreach k {4 9} { tr::node_rail 0 n $k }
    foreach k {2 6 8 10} { tr::node_rail 1 n $k }
    # ---- gate poly -------------------------------------------------------------
    tr::poly_gate 0 n 1 0.97
    tr::poly_gate 0 p 1 1.51
    tr::poly_gate 0 n 2 0.97
    tr::poly_gate 0 p 2 1.51
    tr::gate_np 0 3
    tr::gate_np 0 4
    tr::poly_gate 0 n 6 0.97
    tr::gate_np 1 6; tr::gate_mid 6
    tr::poly_gate 0 p 6 1.51; tr::poly_h 0 1.51 6 7; tr::poly_gate 0 n 7 1.51
    tr::poly_feed 7 1.51
    tr::gate_np 0 8; tr::gate_mid 8; tr::gate_np 1 8; tr::gate_np 1 9; tr::poly_h 1 1.24 8 9
    tr::gate_np 0 9
    tr::gate_np 1 1
    tr::poly_gate 1 n 2 0.97
    tr::poly_gate 1 p 2 1.51
    tr::gate_np 1 3
    tr::gate_np 1 4
    tr::poly_gate 1 n 5 0.97
    tr::poly_gate 1 p 5 1.51
    tr::gate_np 1 10
    # ---- gate contacts (dx keeps poly pads of neighbouring columns 0.21 apart) -------
    tr::gate_contact 0 1 lo -0.01   ;# clkn T3n
    tr::gate_contact 0 1 hi -0.02   ;# clkp T3p
    tr::gate_contact 0 2 lo 0.01   ;# clkp C1clkn
    tr::gate_contact 0 2 hi 0.0   ;# clkn C1clkp
    tr::gate_contact 0 3 hi 0.02   ;# M1 C1d
    tr::gate_contact 0 4 lo 0.0   ;# M0 I4
    tr::gate_contact 0 6 lo -0.02   ;# clkp T4n
    tr::gate_contact 1 6 lo 0.01   ;# clkn I2
    tr::gate_contact 0 7 lo 0.0   ;# clkn I2
    tr::gate_contact 1 7 hi 0.0   ;# clkp C2clkp
    tr::gate_contact 0 8 lo 0.02   ;# S1 C2d
    tr::gate_contact 0 9 hi 0.0   ;# S0 I5
    tr::gate_contact 1 1 hi -0.01   ;# SCE I3
    tr::gate_contact 1 2 lo -0.01   ;# sceb mux1n
    tr::gate_contact 1 2 hi 0.01   ;# SCE mux1p
    tr::gate_contact 1 3 lo 0.01   ;# D muxD
    tr::gate_contact 1 4 hi -0.01   ;# SCD muxS
    tr::gate_contact 1 5 lo -0.01   ;# SCE mux4n
    tr::gate_contact 1 5 hi 0.01   ;# sceb mux4p
    tr::gate_contact 1 10 lo 0.0   ;# CLK I1
    # ---- wiring (channel assignment on tr::ax positions / levels) ----------------
    tr::band_cut [expr {[tr::ax 2] - 0.255}] [expr {[tr::ax 16] + 0.255}]   ;# clkp
    tr::band_cut [expr {[tr::ax 0] - 0.255}] [expr {[tr::ax 0] + 0.255}]   ;# db
    # ---- CLK
    # ---- D (= the adder's SUM): li1 from the muxD contact (lo) up beside column 3 to the U
    # level (0.17 from sceb's lo run and SCD's hi run), mcon there under the met1 island of the
    # SUM strap (acc_strap)
    tr::li_run 1 lo 7 8
    tr::rect locali [expr {[tr::ax 7] - 0.195}] [tr::Y 1 [expr {$tr::lev_U + 0.085}]] [expr {[tr::ax 7] - 0.025}] [tr::Y 1 [expr {$tr::y_lo - 0.165}]]
    tr::via 1 U 6
    # ---- M0
    tr::ntap 0 2 L
    tr::ptap 0 2 U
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
    tr::ptap 1 9 hi
    tr::ntap 1 9 L
    tr::li_run 1 hi 18 19
    tr::m1_run 1 L 17 18
    tr::m1_run 1 hi 17 18
    tr::m1_rise 1 17 L hi
    tr::via 1 hi 18
    # ---- S0
    tr::ntap 0 7 L
    tr::ptap 0 7 U
    # contact S0 ('li', 0, 'hi', 19)
    tr::li_run 0 hi 18 19
    tr::m1_run 0 L 14 17
    tr::m1_run 0 hi 17 18
    tr::m1_run 0 U 14 17
    tr::m1_rise 0 17 L U
    tr::via 0 hi 18
    # ---- S1
    tr::ptap 0 10 U
    tr::ntap 0 10 lo
    tr::ntap 0 10 L
    # contact S1 ('li', 0, 'lo', 17)
    tr::li_run 0 lo 17 20
    tr::m1_rise 0 20 L U
    tr::via 0 lo 20
    # ---- SCD
    tr::li_run 1 hi 8 9
    # ---- SCE
    # contact SCE ('li', 1, 'hi', 5)
    # contact SCE ('li', 1, 'hi', 3)
    # contact SCE ('li', 1, 'lo', 11)
    tr::li_run 1 lo 10 11
    tr::li_run 1 hi 3 5
    tr::m1_run 1 lo 5 10
    tr::m1_rise 1 5 lo hi
    tr::via 1 hi 5
    tr::via 1 lo 10
    # ---- VPWR_0_4
    tr::vpwr_stub 0 4
    # ---- VPWR_0_9
    tr::node_rail 0 phvt 9
    # ---- VPWR_1_10
    tr::node_rail 1 phvt 10
    # ---- VPWR_1_2
    tr::vpwr_stub 1 2
    # ---- VPWR_1_6
    tr::vpwr_stub 1 6
    # ---- VPWR_1_8
    tr::vpwr_stub 1 8
    # ---- clkn
    tr::ptap 1 11 U
    tr::ntap 1 11 L
    # contact clkn ('li', 0, 'hi', 5)
    # contact clkn ('li', 0, 'lo', 3)
    # contact clkn ('li', 1, 'lo', 13)
    # contact clkn ('li', 0, 'lo', 15)
    tr::li_run 1 lo 13 19
    tr::m1_run 0 lo 3 5
    tr::m1_run 0 H2 5 15
    tr::m1_rise 0 5 lo H2
    tr::m1_rise 0 15 lo H2
    tr::via 0 lo 3
    tr::via 0 hi 5
    tr::via 0 lo 15
    tr::m1_run 1 lo 19 22
    tr::m1_rise 1 22 L U
    tr::via 1 lo 19
    # ---- clkp
    tr::ptap 1 7 hi
    tr::ptap 1 7 band
    tr::ntap 1 7 L
    # contact clkp ('li', 0, 'lo', 5)
    # contact clkp ('li', 0, 'lo', 13)
    # contact clkp ('li', 0, 'hi', 3)
    # contact clkp ('li', 1, 'hi', 15)
    tr::li_run 0 lo 5 7
    tr::li_run 0 hi 2 3
    tr::li_run 0 hi 13 16
    tr::li_rise 0 13 lo hi
    tr::li_run 1 hi 14 15
    tr::band_pass 0 2
    tr::band_pass 0 16
    tr::band_run 2 16
    tr::m1_run 0 hi 7 13
    tr::m1_rise 0 7 lo hi
    tr::via 0 lo 7
    tr::via 0 hi 13
    tr::m1_run 1 L 14 15
    tr::m1_rise 1 15 L hi
    tr::via 1 hi 15
    # ---- db
    tr::ptap 0 0 hi
    tr::ptap 0 0 band
    tr::ntap 1 4 L
    tr::ptap 1 4 U
    tr::ntap 0 0 lo
    tr::li_rise 0 0 lo hi
    tr::li_run 1 hi 0 1
    tr::band_pass 1 0
    tr::m1_run 1 L 1 12
    tr::m1_run 1 lo 12 13
    tr::m1_run 1 H2 10 13
    tr::m1_run 1 U 8 10
    tr::m1_rise 1 1 L hi
    tr::m1_rise 1 10 H2 U
    tr::m1_rise 1 12 L lo
    tr::m1_rise 1 13 lo H2
    tr::via 1 hi 1
    # ---- sceb
    tr::ntap 1 1 lo
    tr::ptap 1 1 U
    # contact sceb ('li', 1, 'lo', 5)
    # contact sceb ('li', 1, 'hi', 11)
    tr::li_run 1 lo 2 5
    tr::m1_run 1 hi 7 11
    tr::m1_run 1 H2 2 7
    tr::m1_rise 1 2 H2 U
    tr::m1_rise 1 3 lo H2
    tr::m1_rise 1 7 hi H2
    tr::via 1 lo 3
    tr::via 1 hi 11
    tr::pin_in CLK 5.29 4.59 [expr {[tr::ax 21] - 0.085}] 4.305 [expr {[tr::ax 21] + 0.085}] 4.635 input
    tr::pin_in SCD 2.07 3.91 [expr {[tr::ax 8] - 0.085}] 3.765 [expr {[tr::ax 9] + 0.085}] 4.095 input
    tr::pin_in SCE 1.15 3.91 [expr {[tr::ax 3] - 0.085}] 3.765 [expr {[tr::ax 5] + 0.085}] 4.095 input
    tr::pin_in Q 4.83 3.91 [expr {[tr::ax 18] - 0.085}] 3.765 [expr {[tr::ax 19] + 0.085}] 4.095 output
    tr::note master_cut [tr::ax 11] [expr {([tr::ly 0 lo] + [tr::ly 0 hi]) / 2.0}]
    return [tr::ax 6]
}
