# The bottom row (row 0) the mux-D flops share: master and slave latches of a
# rising-edge flop, as laid out first for sdff_1 and reused by sdff_2, accbit (through
# gen/sdff.tcl), edff_1 and sedff_1.  (sdffr_1's latches carry the reset devices and
# are drawn in its own script.)
#
#   db ~ db =T3= M0 -C1clk- x -C1d- S -I4- M1 ~~ M1 -T4- S0 -C2clk- y -C2d- S -I5- S1
#
# m = gate column of T3 (the master's first gate; node 0 is the db contact, a gateless
#     db stretch runs from node 1 to node m when m > 1)
# s = gate column of T4 (the slave's first gate; a gateless M1 stretch runs from node
#     m+4 to node s)
# Gate columns: T3 m, C1clk m+1, C1d m+2, I4 m+3 | T4 s, C2clk s+1, C2d s+2, I5 s+3.
# Poly crossing the middle rail: T4p joins the I2 gate above it (column s), C2clk-p is fed
# up into a break of row 1 (column s+1: its gate contact is the caller's, in row 1), C2d
# joins the I6 gate above it (column s+2).  The caller draws row 1 (I2 in column s, I6 in
# column s+2, the clkp node over column s+1) before flop::latch_poly.
# Nets: db (data in, node 0), clkp / clkn (the clock pair: clkp reaches the middle band at
# positions 2m and 2s+4, the caller cuts the rail li1 there first), S1 (slave output, node
# s+4, drives I6's gate through C2d), M1 (the damage tests' master_cut sits on its M1 run).
# Positions (tr::ax): node k at 2k, gate column c at 2c+1.
namespace eval flop {}

# ---- devices -------------------------------------------------------------------------
proc flop::latch_devices {m s W} {
    tr::strip 0 n    $m [list - $W M0 $W - $W VGND $W M1]
    tr::strip 0 phvt $m [list - $W M0 $W - $W VPWR $W M1]
    tr::strip 0 n    $s [list M1 $W S0 $W - $W VGND $W S1]
    tr::strip 0 phvt $s [list M1 $W S0 $W - $W VPWR $W S1]
    tr::diff_node 0 n 0 db $W; tr::diff_node 0 phvt 0 db $W
    if {$m > 1} { tr::diff_bridge 0 n 1 $m $W; tr::diff_bridge 0 phvt 1 $m $W }
    tr::diff_bridge 0 n [expr {$m+4}] $s $W; tr::diff_bridge 0 phvt [expr {$m+4}] $s $W
}
# the VGND nodes of the two latches (I4, I5 pull-downs)
proc flop::latch_vgnd {m s} {
    foreach k [list [expr {$m+3}] [expr {$s+3}]] { tr::node_rail 0 n $k }
}

# ---- gate poly (row 1 must hold its I2 and I6 devices in columns s and s+2) --------------
proc flop::latch_poly {m s} {
    set m1 [expr {$m+1}]; set s1 [expr {$s+1}]
    tr::poly_gate 0 n $m 0.97                                  ;# T3n (clkn)
    tr::poly_gate 0 p $m 1.51                                  ;# T3p (clkp)
    tr::poly_gate 0 n $m1 0.97; tr::poly_gate 0 p $m1 1.51     ;# C1clk
    tr::gate_np 0 [expr {$m+2}]                                ;# C1d (M1)
    tr::gate_np 0 [expr {$m+3}]                                ;# I4 (M0)
    tr::poly_gate 0 n $s 0.97                                  ;# T4n (clkp)
    tr::gate_mid $s                                            ;# T4p = I2 above (clkn)
    tr::poly_gate 0 p $s 1.51; tr::poly_h 0 1.51 $s $s1; tr::poly_gate 0 n $s1 1.51   ;# T4p -> C2clk-n
    tr::poly_feed $s1 0.97                                     ;# C2clk-p up to row 1's break
    tr::gate_np 0 [expr {$s+2}]; tr::gate_mid [expr {$s+2}]    ;# C2d = I6 above (S1)
    tr::gate_np 0 [expr {$s+3}]                                ;# I5 (S0)
}
# row-0 gate contacts (dx keeps poly pads of neighbouring columns 0.21 apart)
proc flop::latch_contacts {m s} {
    tr::gate_contact 0 $m lo -0.01                 ;# clkn T3n
    tr::gate_contact 0 $m hi -0.02                 ;# clkp T3p
    tr::gate_contact 0 [expr {$m+1}] lo 0.01       ;# clkp C1clkn
    tr::gate_contact 0 [expr {$m+1}] hi 0.0        ;# clkn C1clkp
    tr::gate_contact 0 [expr {$m+2}] hi 0.02       ;# M1 C1d
    tr::gate_contact 0 [expr {$m+3}] lo 0.0        ;# M0 I4
    tr::gate_contact 0 $s lo -0.02                 ;# clkp T4n
    tr::gate_contact 0 [expr {$s+1}] lo 0.0        ;# clkn C2clkn
    tr::gate_contact 0 [expr {$s+2}] lo 0.02       ;# S1 C2d
    tr::gate_contact 0 [expr {$s+3}] hi 0.0        ;# S0 I5
}

# ---- wiring of row 0 (the caller has cut the rail li1 over the band's clkp run) --------
proc flop::latch_wiring {m s} {
    set P [expr {2*$m}]; set Q [expr {2*$s}]   ;# positions of the T3 / T4 source nodes' left
    # ---- M0: n (L) and p (U) strips joined at the T3 column, met1 L to the I4 contact
    tr::ptap 0 [expr {$m+1}] U
    tr::ntap 0 [expr {$m+1}] L
    tr::m1_run 0 L [expr {$P-1}] [expr {$P+7}]
    tr::m1_run 0 U [expr {$P-1}] [expr {$P+2}]
    tr::m1_rise 0 [expr {$P-1}] L U
    tr::m1_rise 0 [expr {$P+7}] L lo
    tr::via 0 lo [expr {$P+7}]
    # ---- M1: the C1d contact and the master's output nodes; met1 L over the M1 stretch
    tr::ptap 0 [expr {$m+4}] hi
    tr::ntap 0 $s L
    tr::li_run 0 hi [expr {$P+5}] [expr {$P+9}]
    tr::li_rise 0 [expr {$P+9}] lo hi
    tr::m1_run 0 L [expr {$P+9}] $Q
    tr::m1_rise 0 [expr {$P+9}] L lo
    tr::via 0 lo [expr {$P+9}]
    # ---- S0
    tr::ptap 0 [expr {$s+1}] U
    tr::ntap 0 [expr {$s+1}] L
    tr::li_run 0 hi [expr {$Q+6}] [expr {$Q+7}]
    tr::m1_run 0 L [expr {$Q+2}] [expr {$Q+6}]
    tr::m1_run 0 hi [expr {$Q+5}] [expr {$Q+6}]
    tr::m1_run 0 U [expr {$Q+2}] [expr {$Q+5}]
    tr::m1_rise 0 [expr {$Q+5}] hi U
    tr::m1_rise 0 [expr {$Q+6}] L hi
    tr::via 0 hi [expr {$Q+6}]
    # ---- S1
    tr::ntap 0 [expr {$s+4}] lo
    tr::ntap 0 [expr {$s+4}] L
    tr::ptap 0 [expr {$s+4}] U
    tr::li_run 0 lo [expr {$Q+5}] [expr {$Q+8}]
    tr::m1_rise 0 [expr {$Q+8}] L U
    tr::via 0 lo [expr {$Q+8}]
    # ---- VPWR
    tr::vpwr_stub 0 [expr {$m+3}]
    tr::node_rail 0 phvt [expr {$s+3}]
    # ---- clkn (row 0; joins row 1 through the T4p/I2 poly at column s)
    tr::m1_run 0 lo [expr {$P+1}] [expr {$P+3}]
    tr::m1_run 0 H2 [expr {$P+3}] [expr {$Q+3}]
    tr::m1_rise 0 [expr {$P+3}] lo H2
    tr::m1_rise 0 [expr {$Q+3}] lo H2
    tr::via 0 lo [expr {$P+1}]
    tr::via 0 hi [expr {$P+3}]
    tr::via 0 lo [expr {$Q+3}]
    # ---- clkp (row 0 and the band)
    tr::li_run 0 lo [expr {$P+3}] [expr {$P+5}]
    tr::li_run 0 hi $P [expr {$P+1}]
    tr::li_run 0 hi [expr {$Q+1}] [expr {$Q+4}]
    tr::li_rise 0 [expr {$Q+1}] lo hi
    tr::band_pass 0 $P
    tr::band_pass 0 [expr {$Q+4}]
    tr::band_run $P [expr {$Q+4}]
    tr::m1_run 0 hi [expr {$P+5}] [expr {$Q+1}]
    tr::m1_rise 0 [expr {$P+5}] lo hi
    tr::via 0 lo [expr {$P+5}]
    tr::via 0 hi [expr {$Q+1}]
    # ---- db (row 0 node 0 to the band; row 1 reaches it at position 0)
    tr::ptap 0 0 hi
    tr::ptap 0 0 band
    tr::ntap 0 0 lo
    tr::li_rise 0 0 lo hi
}

# ---- met2 for flops whose met1 is full (sdffr_1, sedff_1) ----------------------------------
# via1 on a met1 island around an mcon (island 0.33 along `dir` (h|v) x 0.26; met2 pad 0.32 x 0.26)
proc flop::via1_island {x y dir} {
    if {$dir eq "h"} { tr::crect metal1 $x $y 0.33 0.26 } else { tr::crect metal1 $x $y 0.26 0.33 }
    tr::crect via1 $x $y 0.26 0.26
    tr::crect metal2 $x $y 0.32 0.26
}

# ---- top row over the slave, as edff_1 and sedff_1 draw it ---------------------------------
#   ... -I2- clkp | Q -I6- S -I1- clkn     (I2 in column s, the caller's strip ends with clkp at
#   node s+1; I6 in column s+2, I1 in column s+3).  CLK: li1 from the I1 contact past the
#   clkn node to a met1 pad (the block router's access point), Q: a li1 stub to the track
#   left of the Q node.  (sdff's buffers are gen/sdff.tcl's, joined differently.)
proc flop::buffers_devices {s W} {
    set k [expr {$s+2}]
    tr::strip 1 n    $k [list Q $W VGND $W clkn]
    tr::strip 1 phvt $k [list Q $W VPWR $W clkn]
    tr::node_rail 1 n [expr {$s+3}]
}
proc flop::buffers_poly {s} {
    tr::gate_np 1 $s; tr::gate_np 1 [expr {$s+2}]   ;# I2, I6 (joined to T4p, C2d below)
    tr::gate_np 1 [expr {$s+3}]                      ;# I1
}
proc flop::buffers_contacts {s} {
    tr::gate_contact 1 $s hi 0.01                    ;# clkn I2
    tr::gate_contact 1 [expr {$s+1}] lo 0.0          ;# clkp C2clkp
    tr::gate_contact 1 [expr {$s+3}] lo 0.0          ;# CLK I1
}
proc flop::buffers_wiring {s} {
    set Q [expr {2*$s}]
    tr::node_rail 1 phvt [expr {$s+3}]
    # ---- clkn (I1 -> I2 gate along li1 hi; the n strip over met1 L to position 2s+6 and up
    #      there, so that CLK's met1 pad right of the clkn node has room; row 0 joins through
    #      the column-s poly)
    tr::ptap 1 [expr {$s+4}] hi
    tr::ntap 1 [expr {$s+4}] L
    tr::li_run 1 hi [expr {$Q+1}] [expr {$Q+8}]
    tr::m1_run 1 L [expr {$Q+6}] [expr {$Q+8}]
    tr::m1_rise 1 [expr {$Q+6}] L hi
    tr::via 1 hi [expr {$Q+6}]
    # ---- clkp (row 1): strips joined over the node itself (met1 stays off position 2s+3)
    tr::ntap 1 [expr {$s+1}] lo
    tr::ptap 1 [expr {$s+1}] U
    tr::ptap 1 [expr {$s+1}] band
    tr::li_run 1 lo [expr {$Q+2}] [expr {$Q+3}]
    tr::m1_rise 1 [expr {$Q+2}] lo U
    tr::via 1 lo [expr {$Q+2}]
    # ---- Q: output node strips joined over met1 at position 2s+4
    tr::ptap 1 [expr {$s+2}] U
    tr::ntap 1 [expr {$s+2}] L
    tr::m1_rise 1 [expr {$Q+4}] L U
    # ---- CLK's pad
    tr::li_run 1 lo [expr {$Q+7}] [expr {$Q+9}]
    tr::via 1 lo [expr {$Q+9}]
    tr::m1_run 1 lo [expr {$Q+8}] [expr {$Q+9}]   ;# met1.6: the pad alone is below the minimum area
}
proc flop::buffers_pins {s} {
    set Q [expr {2*$s}]
    set cy [tr::ly 1 lo]
    tr::pin_in CLK [tr::trackx [tr::ax [expr {$Q+8}]]] [tr::tracky [expr {$cy + 0.1}]] [expr {[tr::ax [expr {$Q+7}]] - 0.085}] [expr {$cy - 0.165}] [expr {[tr::ax [expr {$Q+9}]] + 0.085}] [expr {$cy + 0.165}] input
    # Q: a stub from the Q n strip to the track left of it
    set qx [tr::ax [expr {$Q+4}]]
    set qy [tr::tracky [expr {$tr::cell_h - 0.51}]]
    tr::li_path [list $qx $qy [tr::trackx [expr {$qx - 0.18}]] $qy]
    tr::pin Q [tr::trackx [expr {$qx - 0.18}]] $qy output
}
