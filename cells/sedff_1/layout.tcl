# sky130_tallrow__sedff_1: rising-edge scan flip-flop with data enable
#   (CLK D DE SCD SCE -> Q; SCE high loads SCD, else DE high loads D, DE low holds Q).
# Input stage (the kit's sedfxtp topology): an inverting enable mux drives ym = !(DE ? D : Q)
#   (2-high both sides), a transmission gate (sceb n / SCE p) passes ym to db while SCE is
#   low, a tristate SCD stage (SCD.SCE n / SCD'.sceb' p) drives db while SCE is high:
#   db = !( SCE ? SCD : (DE ? D : Q) )
#   bottom row (row 0): master and slave latches of gen/flop_latches.tcl (T3 in column 1,
#     T4 in 12: the slave columns of edff_1 moved four right)
#     db =T3= M0 -C1clk- x -C1d- S -I4- M1 ~~~~ M1 -T4- S0 -C2clk- y -C2d- S -I5- S1
#   top row (row 1), left to right:
#     sceb -I3s- S -SCD- x -(SCE n/sceb p)- db -TG(sceb n/SCE p)- ym | break |
#     deb -I3- S -(DE n/deb p)- a -D- ym -Q- b -(deb n/DE p)- S -I2- clkp | Q -I6- S -I1- clkn
#   No gateless diffusion stretch on db or ym (their junction capacitance made the 22-site
#   version of this cell miss the 1 ns setup of the bench at ss 125 C: 58/66; this one 66/66);
#   the mux is ordered selects-outside (D and Q meet at ym) so that D gets a pin spot next to
#   its contact, and the SCD stage has SCD on the rail side (the CDL follows both stacks).
# Row-1 wiring by hand (tools/chanroute.tcl does not close it in met1, see
# tests/cases/route/sedff_1_row1_18.tcl): the select crossings at columns 3/4 (SCE n / sceb p,
# sceb n / SCE p) need met1 pads at 7 hi, 9 lo and 9 hi, so db's n and p strips at 8 cannot
# join in met1; they join over a met2 strap that runs along U to position 0 (the li1 from the
# band, where row 0's db node comes up).  ym (10 and 20) crosses the enable part on two met2
# straps (L and U), and DE (I3 and mux-n contacts at 15/17 lo, mux-p at 23 hi) on a met2
# strap along lo; deb runs on met1 H2, SCE on met1 H2 over the scan part, Q on met1 L.
# Pins: SCE and DE are met1/met2 networks (the router takes their met1 pads at 1 and 16), SCD
# has its own met1 pad at 5, D an empty met1 spot at 20 hi.
tr::frame sedff_1 18
tr::slots 34 [dict create 27 0.065 28 0.065]   ;# row-1 break at column 13 passes the C2clk-p poly; slot 33: CLK's pad
set W 0.42
set Wp 0.61   ;# row-1 pull-ups of the scan stage, TG, enable mux, I3s, I3 and I2 (row 1's one-finger maximum)
# ---- devices ---------------------------------------------------------------
source [file join $::root gen flop_latches.tcl]
flop::latch_devices 1 12 $W
# row 1: I3s + scan stage + TG | I3 + enable mux + I2 | I6, I1
tr::strip 1 n    1 [list sceb $W VGND $W - $W db $W ym]
tr::strip 1 phvt 1 [list sceb $Wp VPWR $Wp - $Wp db $Wp ym]
tr::strip 1 n    7 [list deb $W VGND $W - $W ym $W - $W VGND $W clkp]
tr::strip 1 phvt 7 [list deb $Wp VPWR $Wp - $Wp ym $Wp - $Wp VPWR $Wp clkp]
flop::buffers_devices 12 $W
flop::latch_vgnd 1 12
foreach k {2 8 12} { tr::node_rail 1 n $k }
# ---- gate poly -------------------------------------------------------------
flop::latch_poly 1 12
# row 1
flop::buffers_poly 12
tr::gate_np 1 1; tr::gate_np 1 2; tr::gate_np 1 7; tr::gate_np 1 9; tr::gate_np 1 10
foreach c {3 4 8 11} { tr::poly_gate 1 n $c 0.97; tr::poly_gate 1 p $c 1.51 }
# ---- gate contacts (dx keeps poly pads of neighbouring columns 0.21 apart) -------
flop::latch_contacts 1 12
flop::buffers_contacts 12
tr::gate_contact 1 1 lo 0.0     ;# SCE I3s
tr::gate_contact 1 2 hi -0.02   ;# SCD
tr::gate_contact 1 3 lo -0.01   ;# SCE scan n
tr::gate_contact 1 3 hi 0.04    ;# sceb scan p (right: room for SCD's pin stub)
tr::gate_contact 1 4 lo 0.01    ;# sceb TG n
tr::gate_contact 1 4 hi 0.06    ;# SCE TG p (poly.2 to the pad at column 3)
tr::gate_contact 1 7 lo -0.01   ;# DE I3
tr::gate_contact 1 8 lo 0.01    ;# DE mux n (with D)
tr::gate_contact 1 8 hi -0.01   ;# deb mux p (with D)
tr::gate_contact 1 9 hi 0.01    ;# D
tr::gate_contact 1 10 lo -0.01  ;# Q (hold)
tr::gate_contact 1 11 lo 0.01   ;# deb mux n (with Q)
tr::gate_contact 1 11 hi -0.01  ;# DE mux p (with Q)
# ---- wiring: row 0 and the middle band (gen/flop_latches.tcl) --------------------
tr::band_cut [expr {[tr::ax 2] - 0.255}] [expr {[tr::ax 28] + 0.255}]   ;# clkp
tr::band_cut [expr {[tr::ax 0] - 0.255}] [expr {[tr::ax 0] + 0.255}]   ;# db
flop::latch_wiring 1 12
# ---- VPWR (row 1)
tr::vpwr_stub 1 2
tr::vpwr_stub 1 8
tr::vpwr_stub 1 12
# ---- clkn, clkp, Q (joined over met1 at 28, the hold route below) and CLK's pad over the
#      slave (gen/flop_latches.tcl, as edff_1)
flop::buffers_wiring 12
# ---- db (row 1 reaches row 0's db at position 0 through the band)
tr::band_pass 1 0
# ---- wiring: row 1, by hand (met2 for db, ym and DE; see the header) -------------------
# via1 on a met1 island around an mcon: flop::via1_island (gen/flop_latches.tcl)
proc m2_at {p lev} { flop::via1_island [tr::ax $p] [tr::ly 1 $lev] h }
proc m2_run {lev p1 p2} { tr::path_draw metal2 [list [tr::ax $p1] [tr::ly 1 $lev] [tr::ax $p2] [tr::ly 1 $lev]] 0.14 }
proc m2_rise {p la lb} { tr::path_draw metal2 [list [tr::ax $p] [tr::ly 1 $la] [tr::ax $p] [tr::ly 1 $lb]] 0.14 }
# ---- db: n and p strips at 8 (mcons L, U) joined in met2, met2 along U to position 0,
#      down to the li1 that comes up from the band there
tr::ntap 1 4 L
tr::ptap 1 4 U
tr::via 1 U 0
m2_at 8 L; m2_at 8 U; m2_at 0 U
m2_rise 8 L U
m2_run U 0 8
# ---- SCE: li1 lo from 1 to the scan-n contact at 7 (I3s gate at 3), met1 up at 1,
#      along H2 to 9 and down to the TG-p contact at 9 hi
tr::li_run 1 lo 1 7
tr::via 1 lo 1
tr::m1_rise 1 1 lo H2
tr::m1_run 1 H2 1 9
tr::m1_rise 1 9 H2 hi
tr::via 1 hi 9
# ---- sceb: I3s p strip over li1 hi to 3, met1 up to L (n strip at 2), along L to 6,
#      down to lo, along lo to the TG-n contact at 9, up at 7 to the scan-p contact
tr::ptap 1 1 hi
tr::li_run 1 hi 2 3
tr::via 1 hi 3
tr::m1_rise 1 3 hi L
tr::ntap 1 1 L
tr::m1_run 1 L 2 6
tr::m1_rise 1 6 L lo
tr::m1_run 1 lo 6 9
tr::via 1 lo 9
tr::m1_rise 1 7 lo hi
tr::via 1 hi 7
# ---- ym: n and p strips at 10 over met1 L / U to 12 (joined there), met2 along L and U
#      to the strips at 20
tr::ntap 1 5 L
tr::ptap 1 5 U
tr::m1_run 1 L 10 12
tr::m1_run 1 U 10 12
tr::m1_rise 1 12 L U
m2_at 12 L; m2_at 12 U
tr::ntap 1 10 L
tr::ptap 1 10 U
m2_at 20 L; m2_at 20 U
m2_run L 12 20
m2_run U 12 20
# ---- deb: I3 p strip over li1 hi to the mux-p contact at 17, met1 up from the n strip
#      at 14 to H2, along H2 to 24, down to lo and li1 to the mux-n contact at 23
tr::ptap 1 7 hi
tr::li_run 1 hi 14 17
tr::ntap 1 7 L
tr::m1_rise 1 14 L H2
tr::via 1 hi 14
tr::m1_run 1 H2 14 24
tr::m1_rise 1 24 H2 lo
tr::via 1 lo 24
tr::li_run 1 lo 23 24
# ---- DE: li1 lo over the I3 and mux-n contacts (15, 17), met1 pad at 16 (the pin's
#      access), met2 along lo to 22 and up to hi, li1 hi to the mux-p contact at 23
tr::li_run 1 lo 15 17
tr::via 1 lo 16
m2_at 16 lo
m2_run lo 16 22
m2_rise 22 lo hi
tr::via 1 hi 22
m2_at 22 hi
tr::li_run 1 hi 22 23
# ---- D: li1 hi from its contact at 19 to 20 (an empty met1 spot there for the router)
tr::li_run 1 hi 19 20
# ---- Q: met1 L from the output node at 28 to 22, down to lo and to the hold contact at 21
tr::m1_run 1 L 22 28
tr::m1_rise 1 22 L lo
tr::m1_run 1 lo 21 22
tr::via 1 lo 21
# ---- SCD: its own met1 pad over the contact at 5
tr::pin_pad 1 hi 5 lo
# ---- pins (li1 holding an hd track point) ---------------------------------------
tr::pin SCE [tr::trackx [tr::ax 4]] [tr::ly 1 lo] input
# SCD: li1 from its contact down to the track row below hi and right to the track at 1.61
# (the bar 0.02 above the track row: li.3 to the VPWR stub li at 4)
set sy [tr::tracky [expr {[tr::ly 1 hi] - 0.34}]]
set sb [expr {$sy + 0.02}]
tr::li_path [list [expr {[tr::ax 5] - 0.02}] [tr::ly 1 hi] [expr {[tr::ax 5] - 0.02}] $sb [tr::trackx [expr {[tr::ax 5] + 0.1}]] $sb]
tr::pin SCD [tr::trackx [expr {[tr::ax 5] + 0.1}]] $sy input
tr::pin DE [tr::trackx [tr::ax 16]] [tr::ly 1 lo] input
tr::pin D [tr::trackx [tr::ax 20]] [tr::ly 1 hi] input
flop::buffers_pins 12   ;# CLK (on its pad's li1), Q (stub to a track)
# a bridge of the master latch node M1 (damage tests cut it)
tr::note master_cut [tr::ax 11] [expr {([tr::ly 0 lo] + [tr::ly 0 hi]) / 2.0}]
