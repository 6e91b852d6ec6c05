# sdff generator: rising-edge mux-D scan flip-flop (CLK D SCD SCE -> Q; SCE high selects SCD),
# used by sdff_1, sdff_2 and (D internal) the accbit cells.
#   bottom row (row 0): master and slave latches (gen/flop_latches.tcl, T3 in column 2, T4 in 7)
#     db ~~ db =T3= M0 -C1clk- x -C1d- S -I4- M1 ~~ M1 -T4- S0 -C2clk- y -C2d- S -I5- S1
#     (db is stretched over two gateless columns under the top row's free left end; M1 over
#     one: room for the I4 / T4 contacts around it)
#   top row (row 1): scan mux and buffers
#     sceb -I3- S -mux(sceb/SCE)- a -D- db ~~ db -SCD- b -mux(SCE/sceb)- S -I2- clkp | <I6> -I1- clkn
#       drive 1: Q -I6- S             (13 sites)
#       drive 2: S -I6- Q -I6- S      (14 sites; the two I6 gates share a poly bar)
#     db is stretched over a gateless column between D and SCD: its n and p strips join in
#     li1 there (no met1 over the D and SCD contacts), so each input pin keeps a free met1
#     pad for the router (block/signoff/pin_access.tcl)
#   Poly that crosses the middle rail: I2/T4p (clkn, jogs down to C2clk-n), C2clk-p up
#   through the break in row 1 (clkp contact there), C2d/I6 (S1).
# Wiring: a channel assignment on the grid of tr::ax positions (even = diffusion node,
# odd = gate column) and levels L lo hi H2 U, plus the middle rail band (tech/painter.tcl).
# Inputs (set by the cell script, or by tech/build_gen.tcl: GEN=sdff SIZES=<drive>):
#   sdff_name   cell base name (sky130_tallrow__<name>)
#   sdff_drive  1 | 2: fingers of the Q inverter I6 (default: sdff_sizes)
# Sourced without sdff_name it only defines the procedures: the accbit generator calls
#   sdff::draw <name> <drive> 1   inside the frame it drew, at tr::x_org, with D internal (D is
#                                 the adder's SUM): no D pin, D's met1 pad grown into a met1
#                                 island for the caller's via1; returns the island's centre {x y}
source [file join $::root gen flop_latches.tcl]
# The top row is drawn by the procedures below, column offset sdff::o (0 here; sdffr_1 puts
# the same row two columns right, over its longer latches): node k -> k+o, gate column
# c -> c+o, position p -> p+2o (position 0, where db comes up from the band, stays).
namespace eval sdff { variable o 0 }
proc sdff::N {k} { variable o; expr {$k + $o} }
proc sdff::C {c} { variable o; expr {$c + $o} }
proc sdff::P {p} { variable o; expr {$p >= 1 ? $p + 2*$o : $p} }

proc sdff::sites {drive} { return [expr {12 + $drive}] }
proc sdff::check_drive {drive} {
    if {$drive ni {1 2}} { tr::fail "sdff: drive '$drive' (1 or 2 Q inverter fingers)" }
}

# ---- top row: devices ------------------------------------------------------------------
#   sceb -I3- S -mux- a -D- db ~~ db -SCD- b -mux- S -I2- clkp | <I6 in f fingers> -I1- clkn
proc sdff::mux_devices {f W} {
    tr::strip 1 n    [N 1] [list sceb $W VGND $W - $W db]
    tr::strip 1 phvt [N 1] [list sceb $W VPWR $W - $W db]
    tr::diff_bridge 1 n [N 4] [N 5] $W; tr::diff_bridge 1 phvt [N 4] [N 5] $W
    tr::strip 1 n    [N 5] [list db $W - $W VGND $W clkp]
    tr::strip 1 phvt [N 5] [list db $W - $W VPWR $W clkp]
    if {$f == 1} {
        tr::strip 1 n    [N 9] [list Q $W VGND $W clkn]
        tr::strip 1 phvt [N 9] [list Q $W VPWR $W clkn]
        set out_rails {10}
    } else {
        tr::strip 1 n    [N 9] [list VGND $W Q $W VGND $W clkn]
        tr::strip 1 phvt [N 9] [list VPWR $W Q $W VPWR $W clkn]
        set out_rails {9 11}
    }
    foreach k [concat {2 7} $out_rails] { tr::node_rail 1 n [N $k] }
}
# ---- top row: gate poly and contacts (dx keeps poly pads of neighbouring columns 0.21 apart)
proc sdff::mux_poly {f} {
    tr::gate_np 1 [C 7]                                                ;# I2
    tr::gate_np 1 [C 9]                                                ;# I6
    if {$f == 2} { tr::gate_np 1 [C 10]; tr::poly_h 1 1.24 [C 9] [C 10] }   ;# I6's second finger
    tr::gate_np 1 [C 1]; tr::gate_np 1 [C 3]; tr::gate_np 1 [C 5]; tr::gate_np 1 [C [expr {9 + $f}]]
    tr::poly_gate 1 n [C 2] 0.97; tr::poly_gate 1 p [C 2] 1.51
    tr::poly_gate 1 n [C 6] 0.97; tr::poly_gate 1 p [C 6] 1.51
}
proc sdff::mux_contacts {f} {
    tr::gate_contact 1 [C 7] hi 0.02    ;# clkn I2
    tr::gate_contact 1 [C 8] lo 0.0     ;# clkp C2clkp
    tr::gate_contact 1 [C 1] hi -0.02   ;# SCE I3
    tr::gate_contact 1 [C 2] lo -0.01   ;# sceb mux1n
    tr::gate_contact 1 [C 2] hi 0.0     ;# SCE mux1p
    tr::gate_contact 1 [C 3] lo 0.01    ;# D muxD
    tr::gate_contact 1 [C 5] hi -0.02   ;# SCD muxS
    tr::gate_contact 1 [C 6] lo 0.0     ;# SCE mux4n
    tr::gate_contact 1 [C 6] hi 0.0     ;# sceb mux4p
    tr::gate_contact 1 [C [expr {9 + $f}]] lo 0.0   ;# CLK I1
}
# ---- top row: wiring (the caller has cut the rail li1 over the band's db and clkp runs) ---
proc sdff::mux_wiring {f inner} {
    set ck [expr {10 + $f}]     ;# clkn node (before the offset)
    set qk [expr {8 + $f}]      ;# Q node
    set cp [expr {2*$ck + 1}]   ;# CLK's met1 pad, right of the clkn node
    # ---- VPWR
    tr::vpwr_stub 1 [N 2]
    tr::vpwr_stub 1 [N 7]
    if {$f == 2} { tr::vpwr_stub 1 [N 9] }
    tr::node_rail 1 phvt [N [expr {$ck - 1}]]
    # ---- clkn: I2 gate at hi 15, li1 along hi to the p strip; the n strip over met1 L one
    #      node left and down there, so met1 lo right of the node stays free for CLK's pad
    tr::ptap 1 [N $ck] hi
    tr::ntap 1 [N $ck] L
    tr::li_run 1 hi [P 15] [P [expr {2*$ck}]]
    tr::m1_run 1 L [P [expr {2*$ck - 2}]] [P [expr {2*$ck}]]
    tr::m1_rise 1 [P [expr {2*$ck - 2}]] L hi
    tr::via 1 hi [P [expr {2*$ck - 2}]]
    # ---- clkp: p strip on the band, n strip to the C2clk-p contact in li1, strips joined by met1
    tr::ptap 1 [N 8] band
    tr::ptap 1 [N 8] U
    tr::ntap 1 [N 8] lo
    tr::ntap 1 [N 8] L
    tr::li_run 1 lo [P 16] [P 17]
    tr::m1_rise 1 [P 16] L U
    # ---- Q
    tr::ntap 1 [N $qk] L
    tr::ptap 1 [N $qk] U
    tr::m1_rise 1 [P [expr {2*$qk}]] L U
    # ---- db: down from the band at position 0, met1 L to the n strip at 10; n and p strips
    #      joined in li1 over the gateless column 9
    tr::band_pass 1 0
    tr::li_rise 1 0 lo hi
    tr::via 1 lo 0
    tr::m1_rise 1 0 L lo
    tr::m1_run 1 L 0 [P 10]
    tr::ntap 1 [N 5] L
    tr::ntap 1 [N 5] lo
    tr::li_run 1 lo [P 9] [P 10]
    tr::li_rise 1 [P 9] lo hi
    tr::li_run 1 hi [P 8] [P 9]
    tr::ptap 1 [N 4] hi
    # ---- sceb: n strip in li1 to the mux1n contact, p strip over met1 down to it, met1 H2 to mux4p
    tr::ntap 1 [N 1] lo
    tr::ptap 1 [N 1] U
    tr::li_run 1 lo [P 2] [P 5]
    tr::m1_rise 1 [P 2] lo U
    tr::via 1 lo [P 2]
    tr::m1_run 1 H2 [P 2] [P 13]
    tr::m1_rise 1 [P 13] H2 hi
    tr::via 1 hi [P 13]
    # ---- SCE: I3 and mux1p in li1 along hi, met1 hi 5..9, down at 9, met1 lo 9..13 to mux4n
    tr::li_run 1 hi [P 3] [P 5]
    tr::via 1 hi [P 5]
    tr::m1_run 1 hi [P 5] [P 9]
    tr::m1_rise 1 [P 9] hi lo
    tr::m1_run 1 lo [P 9] [P 13]
    tr::via 1 lo [P 13]
    # ---- D, SCD, CLK: a met1 pad on each contact (the router's access point)
    tr::pin_pad 1 lo [P 7] hi
    if {$inner} {
        # D (= the adder's SUM) is internal: its met1 pad grows into the island of the SUM
        # strap's via1 (0.14 from db's L run, SCE's hi and lo runs)
        tr::rect metal1 [expr {[tr::ax [P 7]] - 0.29}] [tr::Y 1 0.785] [expr {[tr::ax [P 7]] + 0.175}] [tr::Y 1 1.255]
    }
    tr::pin_pad 1 hi [P 11] lo
    tr::li_run 1 lo [P [expr {$cp - 2}]] [P $cp]
    tr::pin_pad 1 lo [P $cp] hi
}
# ---- top row: pins.  The input pins of the scan mux (D only if not inner) ...
proc sdff::mux_pins {inner} {
    tr::pin SCE [tr::ax [P 4]] [tr::ly 1 hi] input
    if {!$inner} { tr::label_port D locali [expr {[tr::ax [P 7]] + 0.01}] [tr::ly 1 lo] signal input }
    tr::label_port SCD locali [expr {[tr::ax [P 11]] - 0.02}] [tr::ly 1 hi] signal input
}
# ... and CLK, Q.  qpin: stub (li1 from the Q n strip to the track left of it) or strip (the
# label on the n strip's li1 at L; the pin is the strip's met1 rise)
proc sdff::clk_q_pins {f qpin} {
    set cp [P [expr {2*(10 + $f) + 1}]]
    set qp [P [expr {2*(8 + $f)}]]
    set cy [tr::ly 1 lo]
    tr::pin_in CLK [tr::trackx [tr::ax [expr {$cp - 1}]]] [tr::tracky [expr {$cy + 0.1}]] [expr {[tr::ax [expr {$cp - 2}]] - 0.085}] [expr {$cy - 0.165}] [expr {[tr::ax $cp] + 0.085}] [expr {$cy + 0.165}] input
    switch -- $qpin {
        stub {
            set qy [tr::tracky [expr {$tr::cell_h - 0.51}]]
            tr::li_path [list [tr::ax $qp] $qy [tr::trackx [expr {[tr::ax $qp] - 0.18}]] $qy]
            tr::pin Q [tr::trackx [expr {[tr::ax $qp] - 0.18}]] $qy output
        }
        strip { tr::label_port Q locali [tr::ax $qp] [tr::ly 1 L] signal output }
        default { tr::fail "sdff: Q pin style '$qpin' (stub|strip)" }
    }
}

# ---- the whole flop --------------------------------------------------------------------
proc sdff::draw {name drive inner} {
    sdff::check_drive $drive
    variable o; set o 0
    if {!$inner} { tr::frame $name [sites $drive] }
    tr::slots [expr {22 + 2*$drive}] [dict create 17 0.065 18 0.065]   ;# row-1 break at column 8 passes the C2clk-p poly
    set W 0.42
    # ---- devices
    flop::latch_devices 2 7 $W
    flop::latch_vgnd 2 7
    mux_devices $drive $W
    # ---- gate poly, gate contacts
    mux_poly $drive
    flop::latch_poly 2 7
    flop::latch_contacts 2 7
    mux_contacts $drive
    # ---- wiring
    tr::band_cut [expr {[tr::ax 0] - 0.255}] [expr {[tr::ax 18] + 0.255}]   ;# db at 0, clkp 4..18 (one cut: no rail sliver between)
    flop::latch_wiring 2 7
    mux_wiring $drive $inner
    # ---- pins: drive 2 has VGND strips on both sides of Q (no room for a li1 stub to an hd track)
    mux_pins $inner
    clk_q_pins $drive [expr {$drive == 1 ? "stub" : "strip"}]
    # a bridge of the master latch node M1 (damage tests cut it)
    tr::note master_cut [tr::ax 13] [expr {([tr::ly 0 lo] + [tr::ly 0 hi]) / 2.0}]
    if {$inner} { return [list [expr {[tr::ax 7] - 0.0575}] [tr::Y 1 1.02]] }
    return {}
}

if {[info exists sdff_name]} {
    if {![info exists sdff_drive]} {
        if {![info exists sdff_sizes]} { tr::fail "gen/sdff.tcl: set sdff_drive (1 or 2)" }
        set sdff_drive [lindex $sdff_sizes 0]
    }
    sdff::draw $sdff_name $sdff_drive 0
}
