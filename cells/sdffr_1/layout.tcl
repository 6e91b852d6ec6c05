# sky130_tallrow__sdffr_1: rising-edge mux-D scan flop with active-low asynchronous reset
# (CLK D RESET_B SCD SCE -> Q), 17 sites.  Base: cells/sdff_1/layout.tcl.
#   bottom row (row 0): master and slave latches, positions P (even = node, odd = gate column)
#     n: db~~db =T3= M0 -C1clk- c1n -C1d- c1r -RB- VGND -I4n- M1 ~~ M1 ~~ M1 -T4- S0 -C2clk- c2n
#        -C2d- VGND -RB- ndb -S0- S1 ~~ S1
#     p: db~~db =T3= M0 -C1clk- c1p -C1d- VPWR -RB- c1p' | break | VPWR -I4p- M1 ~~ M1 -T4- S0
#        -C2clk- c2p -C2d- VPWR -RB- S1 -S0- VPWR
#     I4 has its n gate in column 6 and its p gate in column 7 (the p strip breaks under
#     column 6: c1p carries three devices), joined by a poly bar at the lo level.
#     c1p and c1p' are joined by a met2 strap; RESET_B's two gates (columns 5 and 12) by
#     another (the RESET_B pin is that met2 strap).
#   top row (row 1): sdff_1's top row (gen/sdff.tcl, drawn with column offset sdff::o = 2) moved
#     two columns right (its db stretch kept at one gateless column: a longer one loads db
#     and fails ss), so I2 / the C2clk-p poly feed / I6 sit over T4 / C2clk / C2d (columns 9,
#     10, 11); I1 in column 12.
# Wiring: the tr::ax channel grid of tech/painter.tcl, row 0 by hand.
tr::frame sdffr_1 17
# slot 14 (row-0 node 7): p diffusion break c1p' | VPWR; slots 21/22: the row-1 break at
# column 10 passes the C2clk-p poly
tr::slots 32 [dict create 14 0.10 21 0.065 22 0.065]
set W 0.42
source [file join $::root gen sdff.tcl]     ;# procedures only (gen/flop_latches.tcl with them)
set sdff::o 2                               ;# sdff_1's top row, two columns right
# a lone contacted node k (a strip's bridged end): diffusion around its contact, as tr::diff_node
proc lone_node {row kind k net W} {
    set hc [expr {$tr::licon/2.0 + $tr::diff_enc_licon}]
    set k1 [string index $kind 0]
    set diff [expr {$k1 eq "n" ? "ndiff" : "pdiff"}]
    set dc   [expr {$k1 eq "n" ? "ndiffc" : "pdiffc"}]
    lassign [tr::dev_y $row $k1 $W] ya yb
    tr::rect $diff [tr::snap [expr {[tr::nx $k] - $hc}]] $ya [tr::snap [expr {[tr::nx $k] + $hc}]] $yb
    set railside [expr {($k1 eq "n") == ($row == 0)}]
    set yc [expr {$railside ? $ya + $tr::diff_enc_licon + $tr::licon/2.0 : $yb - $tr::diff_enc_licon - $tr::licon/2.0}]
    tr::crect $dc [tr::nx $k] [tr::snap $yc] $tr::licon $tr::licon
    set lya [tr::snap [expr {$yc - $tr::licon/2.0 - $tr::li_enc_licon}]]; set lyb [tr::snap [expr {$yc + $tr::licon/2.0 + $tr::li_enc_licon}]]
    tr::rect locali [expr {[tr::nx $k] - $tr::li_w/2.0}] $lya [expr {[tr::nx $k] + $tr::li_w/2.0}] $lyb
    dict set tr::nodes $row,$k1,$k [list $net $ya $yb $lya $lyb]
}
# ---- devices: row 0 ------------------------------------------------------------------
tr::diff_node 0 n 0 db $W; tr::diff_node 0 phvt 0 db $W
tr::diff_bridge 0 n 1 2 $W; tr::diff_bridge 0 phvt 1 2 $W
tr::strip 0 n    2 [list - $W M0 $W - $W - $W VGND $W -]
tr::strip 0 phvt 2 [list - $W M0 $W c1p $W VPWR $W c1p2]
tr::diff_bridge 0 n 7 8 $W
lone_node 0 n 8 M1 $W
tr::strip 0 phvt 7 [list VPWR $W M1]
tr::diff_bridge 0 n 8 9 $W; tr::diff_bridge 0 phvt 8 9 $W
tr::strip 0 n    9 [list - $W S0 $W - $W VGND $W - $W -]
tr::strip 0 phvt 9 [list - $W S0 $W - $W VPWR $W S1 $W VPWR]
tr::diff_bridge 0 n 14 15 $W
lone_node 0 n 15 S1 $W
# ---- devices: row 1 (sdff_1's, two columns right; nodes 0..2 left free) -----------------
sdff::mux_devices 1 $W
foreach k {6 12} { tr::node_rail 0 n $k }
# ---- gate poly -----------------------------------------------------------------------
tr::poly_gate 0 n 2 0.97; tr::poly_gate 0 p 2 1.51        ;# T3
tr::poly_gate 0 n 3 0.97; tr::poly_gate 0 p 3 1.51        ;# C1clk
tr::gate_np 0 4                                            ;# C1d (M1)
tr::gate_np 0 5                                            ;# RESET_B (master)
tr::poly_gate 0 n 6 0.97                                   ;# I4n
tr::poly_gate 0 p 7 0.97; tr::poly_h 0 0.97 6 7            ;# I4p, bar to I4n
tr::poly_gate 0 n 9 0.97                                   ;# T4n
tr::gate_mid 9                                             ;# T4p = I2 (clkn)
tr::poly_gate 0 p 9 1.51; tr::poly_h 0 1.51 9 10; tr::poly_gate 0 n 10 1.51   ;# T4p -> C2clk-n
tr::poly_feed 10 0.97                                      ;# C2clk-p up to row 1's break
tr::gate_np 0 11; tr::gate_mid 11                          ;# C2d = I6 (S1)
tr::gate_np 0 12                                           ;# RESET_B (slave NAND)
tr::gate_np 0 13                                           ;# S0 (slave NAND)
sdff::mux_poly 1                                           ;# row 1
# ---- gate contacts -------------------------------------------------------------------
tr::gate_contact 0 2 lo -0.01   ;# clkn T3n
tr::gate_contact 0 2 hi -0.02   ;# clkp T3p
tr::gate_contact 0 3 lo 0.01    ;# clkp C1clk-n
tr::gate_contact 0 3 hi 0.0     ;# clkn C1clk-p
tr::gate_contact 0 4 hi 0.02    ;# M1 C1d
tr::gate_contact 0 5 lo -0.02   ;# RESET_B master
tr::gate_contact 0 6 lo 0.0     ;# M0 I4
tr::gate_contact 0 9 lo -0.02   ;# clkp T4n
tr::gate_contact 0 10 lo 0.0    ;# clkn C2clk-n
tr::gate_contact 0 11 hi 0.0    ;# S1 C2d
tr::gate_contact 0 12 lo -0.01  ;# RESET_B slave
tr::gate_contact 0 13 lo 0.01   ;# S0 NAND
sdff::mux_contacts 1   ;# row 1
# ---- met2: via1 on a met1 island around an mcon (flop::via1_island, gen/flop_latches.tcl) ---
# ---- wiring: row 0 -------------------------------------------------------------------------
tr::band_cut [expr {[tr::ax 0] - 0.255}] [expr {[tr::ax 20] + 0.255}]   ;# db at 0, clkp 4..20
# ---- db (row 0 node 0 to the band, down into row 1 at position 0)
tr::ptap 0 0 hi
tr::ptap 0 0 band
tr::ntap 0 0 lo
tr::li_rise 0 0 lo hi
# ---- M0: n and p strips at 6, met1 L to the I4n contact at 13 (the bar feeds I4p)
tr::ptap 0 3 U
tr::ntap 0 3 L
tr::m1_run 0 L 3 13
tr::m1_run 0 U 3 6
tr::m1_rise 0 3 L U
tr::m1_rise 0 13 L lo
tr::via 0 lo 13
# ---- M1: C1d contact at 9, li1 hi to node 16 whose n and p strips join in li1
tr::li_run 0 hi 9 16
tr::node_np 0 8
# ---- c1p: p nodes 8 and 12 over a met2 strap at the U level
tr::ptap 0 4 U
tr::ptap 0 6 U
set yc1p [tr::Y 0 [expr {$tr::lev_U + 0.01}]]
flop::via1_island [tr::ax 8] $yc1p h
flop::via1_island [tr::ax 12] $yc1p h
tr::path_draw metal2 [list [tr::ax 8] $yc1p [tr::ax 12] $yc1p] 0.14
# ---- VPWR / VGND
tr::vpwr_stub 0 5
tr::vpwr_stub 0 7
tr::node_rail 0 phvt 12
tr::node_rail 0 phvt 14
# ---- clkn (row 0; joins row 1 through the T4p/I2 poly at column 9)
tr::via 0 lo 5
tr::m1_run 0 lo 5 7
tr::m1_rise 0 7 lo H2
tr::via 0 hi 7
tr::m1_run 0 H2 7 21
tr::m1_rise 0 21 lo H2
tr::via 0 lo 21
# ---- clkp (row 0 and the band)
tr::li_run 0 hi 4 5
tr::band_pass 0 4
tr::band_run 4 20
tr::band_pass 0 18
tr::li_run 0 hi 18 19
tr::li_rise 0 19 lo hi
tr::li_run 0 lo 7 9
tr::via 0 lo 9
tr::m1_rise 0 9 lo hi
tr::m1_run 0 hi 9 19
tr::via 0 hi 19
# ---- S0: n (L) and p (U) strips at 20, joined at 23, met1 L to the NAND contact at 27
tr::ntap 0 10 L
tr::ptap 0 10 U
tr::m1_run 0 L 20 27
tr::m1_run 0 U 20 23
tr::m1_rise 0 23 L U
tr::m1_rise 0 27 L lo
tr::via 0 lo 27
# ---- S1: C2d contact at 23 hi, li1 hi to p node 26 and to n node 30
tr::li_run 0 hi 23 30
tr::ptap 0 13 hi
tr::ntap 0 15 lo
tr::li_rise 0 30 lo hi
# ---- RESET_B: the two gate contacts (lo at 11 and 25) joined by a met2 strap
set ylo [tr::ly 0 lo]
tr::via 0 lo 11
tr::via 0 lo 25
flop::via1_island [tr::ax 11] $ylo v
flop::via1_island [tr::ax 25] $ylo v
tr::path_draw metal2 [list [tr::ax 11] $ylo [tr::ax 25] $ylo] 0.14
# ---- wiring: row 1 (sdff_1's, two columns right) ------------------------------------------
sdff::mux_wiring 1 0
# ---- pins ------------------------------------------------------------------------------------
sdff::mux_pins 0                                                 ;# SCE D SCD
tr::label_port RESET_B locali [tr::ax 25] $ylo signal input
# Q: labelled on its n strip's li1 at the L level (a stub to the track left of it would come
# too close to clkp's n strip)
sdff::clk_q_pins 1 strip
tr::note master_bar [expr {([tr::ax 13] + [tr::ax 15]) / 2.0}] [tr::ly 0 lo]
tr::note rb_strap [expr {([tr::ax 11] + [tr::ax 25]) / 2.0}] $ylo
