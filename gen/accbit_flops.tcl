# accbit's scan flops: the layouts of sdff_1 and sdff_2 (same devices, poly and wiring as
# cells/sdff_1/layout.tcl and cells/sdff_2/layout.tcl, the floorplan with a free met1 pad on
# every input contact) with D internal: no D label, and D's met1 pad grown into a met1 island
# where the accbit generator puts the via1 of the SUM strap.  Each procedure paints at
# tr::x_org = 0 and returns the x y of the island's centre.
set acc_flop_sites {sdff_1 13 sdff_2 14}

proc acc_flop_sdff_1 {} {
    tr::slots 24 [dict create 17 0.065 18 0.065]   ;# row-1 break at column 8 passes the C2clk-p poly
    set W 0.42
    # ---- devices ---------------------------------------------------------------
    tr::strip 0 n    2 [list - $W M0 $W - $W VGND $W M1]
    tr::strip 0 phvt 2 [list - $W M0 $W - $W VPWR $W M1]
    tr::strip 0 n    7 [list M1 $W S0 $W - $W VGND $W S1]
    tr::strip 0 phvt 7 [list M1 $W S0 $W - $W VPWR $W S1]
    tr::diff_node 0 n 0 db $W; tr::diff_node 0 phvt 0 db $W
    tr::diff_bridge 0 n 1 2 $W; tr::diff_bridge 0 phvt 1 2 $W
    tr::diff_bridge 0 n 6 7 $W; tr::diff_bridge 0 phvt 6 7 $W
    tr::strip 1 n    1 [list sceb $W VGND $W - $W db]
    tr::strip 1 phvt 1 [list sceb $W VPWR $W - $W db]
    tr::diff_bridge 1 n 4 5 $W; tr::diff_bridge 1 phvt 4 5 $W
    tr::strip 1 n    5 [list db $W - $W VGND $W clkp]
    tr::strip 1 phvt 5 [list db $W - $W VPWR $W clkp]
    tr::strip 1 n    9 [list Q $W VGND $W clkn]
    tr::strip 1 phvt 9 [list Q $W VPWR $W clkn]
    foreach k {5 10} { tr::node_rail 0 n $k }
    foreach k {2 7 10} { tr::node_rail 1 n $k }
    # ---- gate poly -------------------------------------------------------------
    tr::poly_gate 0 n 2 0.97
    tr::poly_gate 0 p 2 1.51
    tr::poly_gate 0 n 3 0.97; tr::poly_gate 0 p 3 1.51
    tr::gate_np 0 4
    tr::gate_np 0 5
    tr::poly_gate 0 n 7 0.97
    tr::gate_np 1 7; tr::gate_mid 7
    tr::poly_gate 0 p 7 1.51; tr::poly_h 0 1.51 7 8; tr::poly_gate 0 n 8 1.51
    tr::poly_feed 8 0.97
    tr::gate_np 0 9; tr::gate_mid 9; tr::gate_np 1 9
    tr::gate_np 0 10
    tr::gate_np 1 1; tr::gate_np 1 3; tr::gate_np 1 5; tr::gate_np 1 10
    tr::poly_gate 1 n 2 0.97; tr::poly_gate 1 p 2 1.51
    tr::poly_gate 1 n 6 0.97; tr::poly_gate 1 p 6 1.51
    # ---- gate contacts (dx keeps poly pads of neighbouring columns 0.21 apart) -------
    tr::gate_contact 0 2 lo -0.01   ;# clkn T3n
    tr::gate_contact 0 2 hi -0.02   ;# clkp T3p
    tr::gate_contact 0 3 lo 0.01   ;# clkp C1clkn
    tr::gate_contact 0 3 hi 0.0   ;# clkn C1clkp
    tr::gate_contact 0 4 hi 0.02   ;# M1 C1d
    tr::gate_contact 0 5 lo 0.0   ;# M0 I4
    tr::gate_contact 0 7 lo -0.02   ;# clkp T4n
    tr::gate_contact 1 7 hi 0.02   ;# clkn I2
    tr::gate_contact 0 8 lo 0.0   ;# clkn I2
    tr::gate_contact 1 8 lo 0.0   ;# clkp C2clkp
    tr::gate_contact 0 9 lo 0.02   ;# S1 C2d
    tr::gate_contact 0 10 hi 0.0   ;# S0 I5
    tr::gate_contact 1 1 hi -0.02   ;# SCE I3
    tr::gate_contact 1 2 lo -0.01   ;# sceb mux1n
    tr::gate_contact 1 2 hi 0.0   ;# SCE mux1p
    tr::gate_contact 1 3 lo 0.01   ;# D muxD
    tr::gate_contact 1 5 hi -0.02   ;# SCD muxS
    tr::gate_contact 1 6 lo 0.0   ;# SCE mux4n
    tr::gate_contact 1 6 hi 0.0   ;# sceb mux4p
    tr::gate_contact 1 10 lo 0.0   ;# CLK I1
    # ---- wiring ------------------------------------------------------------------
    tr::band_cut [expr {[tr::ax 0] - 0.255}] [expr {[tr::ax 18] + 0.255}]   ;# db at 0, clkp 4..18 (one cut: no rail sliver between)
    # ---- M0
    tr::ptap 0 3 U
    tr::ntap 0 3 L
    tr::m1_run 0 L 3 11
    tr::m1_run 0 U 3 6
    tr::m1_rise 0 3 L U
    tr::m1_rise 0 11 L lo
    tr::via 0 lo 11
    # ---- M1
    tr::ptap 0 6 hi
    tr::ntap 0 7 L
    tr::li_run 0 hi 9 13
    tr::li_rise 0 13 lo hi
    tr::m1_run 0 L 13 14
    tr::m1_rise 0 13 L lo
    tr::via 0 lo 13
    # ---- S0
    tr::ptap 0 8 U
    tr::ntap 0 8 L
    tr::li_run 0 hi 20 21
    tr::m1_run 0 L 16 20
    tr::m1_run 0 hi 19 20
    tr::m1_run 0 U 16 19
    tr::m1_rise 0 19 hi U
    tr::m1_rise 0 20 L hi
    tr::via 0 hi 20
    # ---- S1
    tr::ntap 0 11 lo
    tr::ntap 0 11 L
    tr::ptap 0 11 U
    tr::li_run 0 lo 19 22
    tr::m1_rise 0 22 L U
    tr::via 0 lo 22
    # ---- VPWR
    tr::vpwr_stub 0 5
    tr::node_rail 0 phvt 10
    tr::vpwr_stub 1 2
    tr::vpwr_stub 1 7
    tr::node_rail 1 phvt 10
    # ---- clkn (row 0; joins row 1 through the I2/T4p poly at column 7)
    tr::m1_run 0 lo 5 7
    tr::m1_run 0 H2 7 17
    tr::m1_rise 0 7 lo H2
    tr::m1_rise 0 17 lo H2
    tr::via 0 lo 5
    tr::via 0 hi 7
    tr::via 0 lo 17
    # ---- clkn (row 1): I2 gate at hi 15, li1 along hi to the p strip; the n strip over met1 L
    #      to column 20 and down there, so met1 lo at 22 stays free for CLK's pad
    tr::ptap 1 11 hi
    tr::ntap 1 11 L
    tr::li_run 1 hi 15 22
    tr::m1_run 1 L 20 22
    tr::m1_rise 1 20 L hi
    tr::via 1 hi 20
    # ---- clkp (row 0 and the band)
    tr::li_run 0 lo 7 9
    tr::li_run 0 hi 4 5
    tr::li_run 0 hi 15 18
    tr::li_rise 0 15 lo hi
    tr::band_pass 0 4
    tr::band_pass 0 18
    tr::band_run 4 18
    tr::m1_run 0 hi 9 15
    tr::m1_rise 0 9 lo hi
    tr::via 0 lo 9
    tr::via 0 hi 15
    # ---- clkp (row 1): p strip on the band, n strip to the C2clk-p contact in li1, strips joined by met1
    tr::ptap 1 8 band
    tr::ptap 1 8 U
    tr::ntap 1 8 lo
    tr::ntap 1 8 L
    tr::li_run 1 lo 16 17
    tr::m1_rise 1 16 L U
    # ---- Q
    tr::ntap 1 9 L
    tr::ptap 1 9 U
    tr::m1_rise 1 18 L U
    # ---- db: row 0 node 0 to the band, band down to row 1 at position 0, met1 L to the
    #      n strip at 10; n and p strips joined in li1 over the gateless column 9
    tr::ptap 0 0 hi
    tr::ptap 0 0 band
    tr::ntap 0 0 lo
    tr::li_rise 0 0 lo hi
    tr::band_pass 1 0
    tr::li_rise 1 0 lo hi
    tr::via 1 lo 0
    tr::m1_rise 1 0 L lo
    tr::m1_run 1 L 0 10
    tr::ntap 1 5 L
    tr::ntap 1 5 lo
    tr::li_run 1 lo 9 10
    tr::li_rise 1 9 lo hi
    tr::li_run 1 hi 8 9
    tr::ptap 1 4 hi
    # ---- sceb: n strip in li1 to the mux1n contact, p strip over met1 down to it, met1 H2 to mux4p
    tr::ntap 1 1 lo
    tr::ptap 1 1 U
    tr::li_run 1 lo 2 5
    tr::m1_rise 1 2 lo U
    tr::via 1 lo 2
    tr::m1_run 1 H2 2 13
    tr::m1_rise 1 13 H2 hi
    tr::via 1 hi 13
    # ---- SCE: I3 and mux1p in li1 along hi, met1 hi 5..9, down at 9, met1 lo 9..13 to mux4n
    tr::li_run 1 hi 3 5
    tr::via 1 hi 5
    tr::m1_run 1 hi 5 9
    tr::m1_rise 1 9 hi lo
    tr::m1_run 1 lo 9 13
    tr::via 1 lo 13
    # ---- SCD, CLK: a met1 pad on each contact (the router's access point); D: see below
    tr::pin_pad 1 lo 7 hi
    # D (= the adder's SUM) is internal: its met1 pad grows into the island of the SUM strap's
    # via1 (0.14 from db's L run, SCE's hi and lo runs)
    tr::rect metal1 [expr {[tr::ax 7] - 0.29}] [tr::Y 1 0.785] [expr {[tr::ax 7] + 0.175}] [tr::Y 1 1.255]
    tr::pin_pad 1 hi 11 lo
    tr::li_run 1 lo 21 23
    tr::pin_pad 1 lo 23 hi
    # ---- pins --------------------------------------------------------------------------
    tr::pin SCE [tr::ax 4] [tr::ly 1 hi] input
    tr::label_port SCD locali [expr {[tr::ax 11] - 0.02}] [tr::ly 1 hi] signal input
    set cy [tr::ly 1 lo]
    tr::pin_in CLK [tr::trackx [tr::ax 22]] [tr::tracky [expr {$cy + 0.1}]] [expr {[tr::ax 21] - 0.085}] [expr {$cy - 0.165}] [expr {[tr::ax 23] + 0.085}] [expr {$cy + 0.165}] input
    # Q: a stub from the Q n strip to the track left of it
    set qy [tr::tracky [expr {$tr::cell_h - 0.51}]]
    tr::li_path [list [tr::ax 18] $qy [tr::trackx [expr {[tr::ax 18] - 0.18}]] $qy]
    tr::pin Q [tr::trackx [expr {[tr::ax 18] - 0.18}]] $qy output
    # a bridge of the master latch node M1 (damage tests cut it)
    tr::note master_cut [tr::ax 13] [expr {([tr::ly 0 lo] + [tr::ly 0 hi]) / 2.0}]
    return [list [expr {[tr::ax 7] - 0.0575}] [tr::Y 1 1.02]]
}

proc acc_flop_sdff_2 {} {
    # sdff_2: the Q inverter in two fingers (Q drive 2x)
    tr::slots 26 [dict create 17 0.065 18 0.065]   ;# row-1 break at column 8 passes the C2clk-p poly
    set W 0.42
    # ---- devices ---------------------------------------------------------------
    tr::strip 0 n    2 [list - $W M0 $W - $W VGND $W M1]
    tr::strip 0 phvt 2 [list - $W M0 $W - $W VPWR $W M1]
    tr::strip 0 n    7 [list M1 $W S0 $W - $W VGND $W S1]
    tr::strip 0 phvt 7 [list M1 $W S0 $W - $W VPWR $W S1]
    tr::diff_node 0 n 0 db $W; tr::diff_node 0 phvt 0 db $W
    tr::diff_bridge 0 n 1 2 $W; tr::diff_bridge 0 phvt 1 2 $W
    tr::diff_bridge 0 n 6 7 $W; tr::diff_bridge 0 phvt 6 7 $W
    tr::strip 1 n    1 [list sceb $W VGND $W - $W db]
    tr::strip 1 phvt 1 [list sceb $W VPWR $W - $W db]
    tr::diff_bridge 1 n 4 5 $W; tr::diff_bridge 1 phvt 4 5 $W
    tr::strip 1 n    5 [list db $W - $W VGND $W clkp]
    tr::strip 1 phvt 5 [list db $W - $W VPWR $W clkp]
    tr::strip 1 n    9 [list VGND $W Q $W VGND $W clkn]
    tr::strip 1 phvt 9 [list VPWR $W Q $W VPWR $W clkn]
    foreach k {5 10} { tr::node_rail 0 n $k }
    foreach k {2 7 9 11} { tr::node_rail 1 n $k }
    # ---- gate poly -------------------------------------------------------------
    tr::poly_gate 0 n 2 0.97
    tr::poly_gate 0 p 2 1.51
    tr::poly_gate 0 n 3 0.97; tr::poly_gate 0 p 3 1.51
    tr::gate_np 0 4
    tr::gate_np 0 5
    tr::poly_gate 0 n 7 0.97
    tr::gate_np 1 7; tr::gate_mid 7
    tr::poly_gate 0 p 7 1.51; tr::poly_h 0 1.51 7 8; tr::poly_gate 0 n 8 1.51
    tr::poly_feed 8 0.97
    tr::gate_np 0 9; tr::gate_mid 9; tr::gate_np 1 9; tr::gate_np 1 10; tr::poly_h 1 1.24 9 10
    tr::gate_np 0 10
    tr::gate_np 1 1; tr::gate_np 1 3; tr::gate_np 1 5; tr::gate_np 1 11
    tr::poly_gate 1 n 2 0.97; tr::poly_gate 1 p 2 1.51
    tr::poly_gate 1 n 6 0.97; tr::poly_gate 1 p 6 1.51
    # ---- gate contacts (dx keeps poly pads of neighbouring columns 0.21 apart) -------
    tr::gate_contact 0 2 lo -0.01   ;# clkn T3n
    tr::gate_contact 0 2 hi -0.02   ;# clkp T3p
    tr::gate_contact 0 3 lo 0.01   ;# clkp C1clkn
    tr::gate_contact 0 3 hi 0.0   ;# clkn C1clkp
    tr::gate_contact 0 4 hi 0.02   ;# M1 C1d
    tr::gate_contact 0 5 lo 0.0   ;# M0 I4
    tr::gate_contact 0 7 lo -0.02   ;# clkp T4n
    tr::gate_contact 1 7 hi 0.02   ;# clkn I2
    tr::gate_contact 0 8 lo 0.0   ;# clkn I2
    tr::gate_contact 1 8 lo 0.0   ;# clkp C2clkp
    tr::gate_contact 0 9 lo 0.02   ;# S1 C2d
    tr::gate_contact 0 10 hi 0.0   ;# S0 I5
    tr::gate_contact 1 1 hi -0.02   ;# SCE I3
    tr::gate_contact 1 2 lo -0.01   ;# sceb mux1n
    tr::gate_contact 1 2 hi 0.0   ;# SCE mux1p
    tr::gate_contact 1 3 lo 0.01   ;# D muxD
    tr::gate_contact 1 5 hi -0.02   ;# SCD muxS
    tr::gate_contact 1 6 lo 0.0   ;# SCE mux4n
    tr::gate_contact 1 6 hi 0.0   ;# sceb mux4p
    tr::gate_contact 1 11 lo 0.0   ;# CLK I1
    # ---- wiring ------------------------------------------------------------------
    tr::band_cut [expr {[tr::ax 0] - 0.255}] [expr {[tr::ax 18] + 0.255}]   ;# db at 0, clkp 4..18 (one cut: no rail sliver between)
    # ---- M0
    tr::ptap 0 3 U
    tr::ntap 0 3 L
    tr::m1_run 0 L 3 11
    tr::m1_run 0 U 3 6
    tr::m1_rise 0 3 L U
    tr::m1_rise 0 11 L lo
    tr::via 0 lo 11
    # ---- M1
    tr::ptap 0 6 hi
    tr::ntap 0 7 L
    tr::li_run 0 hi 9 13
    tr::li_rise 0 13 lo hi
    tr::m1_run 0 L 13 14
    tr::m1_rise 0 13 L lo
    tr::via 0 lo 13
    # ---- S0
    tr::ptap 0 8 U
    tr::ntap 0 8 L
    tr::li_run 0 hi 20 21
    tr::m1_run 0 L 16 20
    tr::m1_run 0 hi 19 20
    tr::m1_run 0 U 16 19
    tr::m1_rise 0 19 hi U
    tr::m1_rise 0 20 L hi
    tr::via 0 hi 20
    # ---- S1
    tr::ntap 0 11 lo
    tr::ntap 0 11 L
    tr::ptap 0 11 U
    tr::li_run 0 lo 19 22
    tr::m1_rise 0 22 L U
    tr::via 0 lo 22
    # ---- VPWR
    tr::vpwr_stub 0 5
    tr::node_rail 0 phvt 10
    tr::vpwr_stub 1 2
    tr::vpwr_stub 1 7
    tr::vpwr_stub 1 9
    tr::node_rail 1 phvt 11
    # ---- clkn (row 0; joins row 1 through the I2/T4p poly at column 7)
    tr::m1_run 0 lo 5 7
    tr::m1_run 0 H2 7 17
    tr::m1_rise 0 7 lo H2
    tr::m1_rise 0 17 lo H2
    tr::via 0 lo 5
    tr::via 0 hi 7
    tr::via 0 lo 17
    # ---- clkn (row 1): I2 gate at hi 15, li1 along hi to the p strip; the n strip over met1 L
    #      to column 22 and down there, so met1 lo at 24 stays free for CLK's pad
    tr::ptap 1 12 hi
    tr::ntap 1 12 L
    tr::li_run 1 hi 15 24
    tr::m1_run 1 L 22 24
    tr::m1_rise 1 22 L hi
    tr::via 1 hi 22
    # ---- clkp (row 0 and the band)
    tr::li_run 0 lo 7 9
    tr::li_run 0 hi 4 5
    tr::li_run 0 hi 15 18
    tr::li_rise 0 15 lo hi
    tr::band_pass 0 4
    tr::band_pass 0 18
    tr::band_run 4 18
    tr::m1_run 0 hi 9 15
    tr::m1_rise 0 9 lo hi
    tr::via 0 lo 9
    tr::via 0 hi 15
    # ---- clkp (row 1): p strip on the band, n strip to the C2clk-p contact in li1, strips joined by met1
    tr::ptap 1 8 band
    tr::ptap 1 8 U
    tr::ntap 1 8 lo
    tr::ntap 1 8 L
    tr::li_run 1 lo 16 17
    tr::m1_rise 1 16 L U
    # ---- Q
    tr::ntap 1 10 L
    tr::ptap 1 10 U
    tr::m1_rise 1 20 L U
    # ---- db: row 0 node 0 to the band, band down to row 1 at position 0, met1 L to the
    #      n strip at 10; n and p strips joined in li1 over the gateless column 9
    tr::ptap 0 0 hi
    tr::ptap 0 0 band
    tr::ntap 0 0 lo
    tr::li_rise 0 0 lo hi
    tr::band_pass 1 0
    tr::li_rise 1 0 lo hi
    tr::via 1 lo 0
    tr::m1_rise 1 0 L lo
    tr::m1_run 1 L 0 10
    tr::ntap 1 5 L
    tr::ntap 1 5 lo
    tr::li_run 1 lo 9 10
    tr::li_rise 1 9 lo hi
    tr::li_run 1 hi 8 9
    tr::ptap 1 4 hi
    # ---- sceb: n strip in li1 to the mux1n contact, p strip over met1 down to it, met1 H2 to mux4p
    tr::ntap 1 1 lo
    tr::ptap 1 1 U
    tr::li_run 1 lo 2 5
    tr::m1_rise 1 2 lo U
    tr::via 1 lo 2
    tr::m1_run 1 H2 2 13
    tr::m1_rise 1 13 H2 hi
    tr::via 1 hi 13
    # ---- SCE: I3 and mux1p in li1 along hi, met1 hi 5..9, down at 9, met1 lo 9..13 to mux4n
    tr::li_run 1 hi 3 5
    tr::via 1 hi 5
    tr::m1_run 1 hi 5 9
    tr::m1_rise 1 9 hi lo
    tr::m1_run 1 lo 9 13
    tr::via 1 lo 13
    # ---- SCD, CLK: a met1 pad on each contact (the router's access point); D: see below
    tr::pin_pad 1 lo 7 hi
    # D (= the adder's SUM) is internal: its met1 pad grows into the island of the SUM strap's
    # via1 (0.14 from db's L run, SCE's hi and lo runs)
    tr::rect metal1 [expr {[tr::ax 7] - 0.29}] [tr::Y 1 0.785] [expr {[tr::ax 7] + 0.175}] [tr::Y 1 1.255]
    tr::pin_pad 1 hi 11 lo
    tr::li_run 1 lo 23 25
    tr::pin_pad 1 lo 25 hi
    # ---- pins --------------------------------------------------------------------------
    tr::pin SCE [tr::ax 4] [tr::ly 1 hi] input
    tr::label_port SCD locali [expr {[tr::ax 11] - 0.02}] [tr::ly 1 hi] signal input
    set cy [tr::ly 1 lo]
    tr::pin_in CLK [tr::trackx [tr::ax 24]] [tr::tracky [expr {$cy + 0.1}]] [expr {[tr::ax 23] - 0.085}] [expr {$cy - 0.165}] [expr {[tr::ax 25] + 0.085}] [expr {$cy + 0.165}] input
    # Q: labelled on its n strip (the pin is the strip's met1 rise; VGND strips on both sides
    # leave no room for a li1 stub to an hd track)
    tr::label_port Q locali [tr::ax 20] [tr::ly 1 L] signal output
    # a bridge of the master latch node M1 (damage tests cut it)
    tr::note master_cut [tr::ax 13] [expr {([tr::ly 0 lo] + [tr::ly 0 hi]) / 2.0}]
    return [list [expr {[tr::ax 7] - 0.0575}] [tr::Y 1 1.02]]
}
