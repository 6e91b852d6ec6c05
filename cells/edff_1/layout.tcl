# sky130_tallrow__edff_1: rising-edge flip-flop with data enable (CLK D DE -> Q; DE low holds Q).
#   bottom row (row 0): master and slave latches of gen/flop_latches.tcl (T3 in column 1,
#     T4 in 8: the gateless M1 stretch four positions longer than sdff_1's, columns 5-7
#     carry no gate)
#     db =T3= M0 -C1clk- x -C1d- S -I4- M1 ~~~~~~ M1 -T4- S0 -C2clk- y -C2d- S -I5- S1
#   top row (row 1): enable mux, buffers
#     deb -I3- S -mux(DE n / deb p)- a -D- db ~ db ~ db -mux(deb n / DE p)- b -Q- S -I2- clkp | Q -I6- S -I1- clkn
#   The mux is the sdff_1 scan mux with Q as its second data input: the hold path
#   (deb.Q / !DE.!Q) sits on the right, next to the I2 column, so the Q feedback
#   runs on met1 over the n strip (level L) from the output inverter.  The db node
#   is a gateless stretch (columns 4-5 carry no poly): room for the select crossing.
#   Poly across the middle rail as sdff_1: I2/T4p (clkn), C2clk-p up through the
#   break in row 1 (clkp contact there), C2d/I6 (S1).
# Row-1 wiring of the mux from the channel router (tools/chanroute.tcl, spec
# tests/cases/route/edff_1_row1.tcl), with an empty met1 spot kept over the D pin; the
# clock/output part reworked by hand so CLK gets a met1 pad right of the clkn node (pin
# access for the block router, block/signoff/pin_access.tcl); row 0 as sdff_1.
tr::frame edff_1 14
tr::slots 26 [dict create 19 0.065 20 0.065]   ;# row-1 break at column 9 passes the C2clk-p poly; slot 25: CLK's pad
set W 0.42
# ---- devices ---------------------------------------------------------------
source [file join $::root gen flop_latches.tcl]
flop::latch_devices 1 8 $W
# row 1: I3, mux, I2 (one strip with the db stretch), then I6, I1
tr::strip 1 n    1 [list deb $W VGND $W - $W db]
tr::strip 1 phvt 1 [list deb $W VPWR $W - $W db]
tr::diff_bridge 1 n 4 5 $W; tr::diff_bridge 1 phvt 4 5 $W
tr::diff_node 1 n 5 db $W; tr::diff_node 1 phvt 5 db $W
tr::strip 1 n    6 [list - $W - $W VGND $W clkp]
tr::strip 1 phvt 6 [list - $W - $W VPWR $W clkp]
flop::buffers_devices 8 $W
flop::latch_vgnd 1 8
foreach k {2 8} { tr::node_rail 1 n $k }
# ---- gate poly -------------------------------------------------------------
flop::latch_poly 1 8
# row 1
flop::buffers_poly 8
tr::gate_np 1 1; tr::gate_np 1 3; tr::gate_np 1 7
tr::poly_gate 1 n 2 0.97; tr::poly_gate 1 p 2 1.51
tr::poly_gate 1 n 6 0.97; tr::poly_gate 1 p 6 1.51
# ---- gate contacts (dx keeps poly pads of neighbouring columns 0.21 apart) -------
flop::latch_contacts 1 8
flop::buffers_contacts 8
tr::gate_contact 1 1 lo -0.01   ;# DE I3
tr::gate_contact 1 2 lo 0.01    ;# DE mux n (with D)
tr::gate_contact 1 2 hi -0.01   ;# deb mux p (with D)
tr::gate_contact 1 3 hi 0.01    ;# D
tr::gate_contact 1 6 lo -0.01   ;# deb mux n (with Q)
tr::gate_contact 1 6 hi 0.0     ;# DE mux p (with Q)
tr::gate_contact 1 7 lo 0.01    ;# Q (hold)
# ---- wiring: row 0 and the middle band (gen/flop_latches.tcl) --------------------
tr::band_cut [expr {[tr::ax 2] - 0.255}] [expr {[tr::ax 20] + 0.255}]   ;# clkp
tr::band_cut [expr {[tr::ax 0] - 0.255}] [expr {[tr::ax 0] + 0.255}]   ;# db
flop::latch_wiring 1 8
# ---- VPWR (row 1)
tr::vpwr_stub 1 2
tr::vpwr_stub 1 8
# ---- clkn, clkp, Q and CLK's pad over the slave (gen/flop_latches.tcl)
flop::buffers_wiring 8
# ---- db (row 1 reaches row 0's db at position 0 through the band)
tr::band_pass 1 0
# ---- wiring: row 1 (router output; an empty met1 spot is kept over the D pin) ------
# ---- db
tr::ntap 1 5 lo
tr::ptap 1 5 hi
tr::li_rise 1 10 lo hi
tr::ptap 1 5 U
tr::m1_run 1 U 9 10
tr::m1_rise 1 9 H2 U
tr::m1_run 1 H2 0 9
tr::m1_rise 1 0 hi H2
tr::via 1 hi 0
# ---- deb (I3 output to the D-side p select and the Q-side n select)
tr::ptap 1 1 hi
tr::li_run 1 hi 2 5
tr::ntap 1 1 L
tr::m1_rise 1 2 L hi
tr::via 1 hi 2
tr::via 1 hi 5
tr::m1_run 1 hi 5 6
tr::m1_rise 1 6 lo hi
tr::m1_run 1 lo 6 12
tr::via 1 lo 12
tr::li_run 1 lo 12 13
# ---- DE (I3 gate, D-side n select, Q-side p select)
tr::li_run 1 lo 3 5
tr::via 1 lo 4
tr::m1_rise 1 4 L lo
tr::m1_run 1 L 4 14
tr::m1_rise 1 14 L hi
tr::via 1 hi 14
tr::li_run 1 hi 13 14
# ---- D
tr::li_run 1 hi 7 8
# ---- Q (output inverter node at 20 to the hold gate, met1 over the n strip)
tr::m1_run 1 L 16 20
tr::m1_rise 1 16 L lo
tr::via 1 lo 16
tr::li_run 1 lo 15 16
# ---- pins (li1 holding an hd track point) ---------------------------------------
tr::pin DE  [expr {[tr::ax 4] - 0.05}] [tr::ly 1 lo] input
tr::pin D   [expr {[tr::ax 8] - 0.05}] [tr::ly 1 hi] input
flop::buffers_pins 8   ;# CLK (on its pad's li1), Q (stub to a track)
# a bridge of the master latch node M1 (damage tests cut it)
tr::note master_cut [tr::ax 11] [expr {([tr::ly 0 lo] + [tr::ly 0 hi]) / 2.0}]
