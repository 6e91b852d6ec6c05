# accbit generator: one accumulator bit in one double-height frame.
#   left  (13/14 sites): the scan flop of sdff_1 or sdff_2 (the sdff generator, gen/sdff.tcl, with
#                     its D input internal): Q <= SCE ? SCD : SUM at the rising edge of CLK
#   right (fa28 sites): the fa28 full adder at a chosen sizing; its SUM is not a pin
#   SUM -> D: a met1 island on D's met1 pad and an mcon + met1 island on SUM's p strip, via1
#             on each, one met2 strap between them (the only met2 of the cell; the flop's
#             top-row met1 between D and the adder is fully used by its own wiring)
# Pins (kit names): A B CIN (adder inputs), COUT, CLK SCD SCE, Q (accumulator output and scan
# out).  A chain: COUT(i) -> CIN(i+1) (ripple), Q(i) -> SCD(i+1) (scan); Q(i) -> A(i) makes
# it an accumulator of B.
# Inputs (set by the cell script):
#   acc_name        cell base name
#   acc_flop        sdff_1 | sdff_2 (the flop's drive in gen/sdff.tcl)
#   acc_fa28_sizes  fa28 sizing {Wcn Wcp Wsn Wsp Win Wip} (um)
source [file join $::root gen sdff.tcl]     ;# procedures only (no sdff_name set)
source [file join $::root gen fa28_plan.tcl]
set acc_flops {sdff_1 1 sdff_2 2}          ;# flop cell -> the generator's drive
if {![dict exists $acc_flops $acc_flop]} { tr::fail "accbit: unknown flop '$acc_flop' ([dict keys $acc_flops])" }
set flop_sites [sdff::sites [dict get $acc_flops $acc_flop]]
set acc_plan [fa28_plan $acc_fa28_sizes]
tr::frame $acc_name [expr {$flop_sites + [dict get $acc_plan sites]}]

# ---- the flop, D internal (d_x d_y: the centre of D's met1 island) -----------------------------
set tr::x_org 0
lassign [sdff::draw $acc_name [dict get $acc_flops $acc_flop] 1] d_x d_y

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
# the flop's island (met1 drawn by the flop procedure): via1 and met2 pad only
tr::crect via1 $d_x $d_y 0.26 0.26
tr::crect metal2 $d_x $d_y 0.32 0.26
acc_via1 $s_x $ys
tr::path_draw metal2 [list $d_x $d_y $s_x $d_y $s_x $ys] 0.14
tr::note sum_strap [expr {($d_x + $s_x)/2.0}] $d_y
