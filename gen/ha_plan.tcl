# ha plan: how a half-adder sizing point is built (pure Tcl, no Magic).
# Shared by the layout generator (gen/ha.tcl) and the CDL template
# (gen/ha_cdl.tcl), so both agree on fingers and widths.
#   ha_plan {Wn Wp Win Wip}  ->  dict, or an error saying why it cannot be built
#     Wn, Wp    NAND2 and XNOR (OAI21) devices, one finger each
#     Win, Wip  each output inverter (COUT and SUM), total width, folded
#               into f equal fingers (the same f for both inverters)
# Circuit (14 devices):
#   bottom row: CB = !(A.B) (NAND2), COUT = !CB
#   top row:    SB = !(CB.(A+B)) (OAI21, = A xnor B), SUM = !SB
# Columns (core index; the cell index is core + o, o = f - 1):
#   0: SB (top; extra SUM fingers leftwards)   1: CB (both rows, poly through the middle)
#   2: B (both rows)   3: A (both rows)
#   bottom COUT fingers: core column 1 and leftwards (core column 0 is free for f = 1)
source [file join [file dirname [info script]] .. tech template.tcl]

proc ha_snap {v} { return [format %.3f [expr {round($v / $::tr::grid) * $::tr::grid}]] }

# contact levels for a row holding n and p fingers of width wn, wp; "" if impossible
proc ha_levels {wn wp} {
    set pc  [expr {$::tr::licon/2.0 + $::tr::pc_diff_sp}]
    set pcp [expr {$::tr::licon/2.0 + $::tr::pc_pdiff_sp}]
    set yl [ha_snap [expr {max($::tr::y_lo, $::tr::nd_bot + $wn + $pc)}]]
    set yh [ha_snap [expr {$yl + $::tr::licon + 2*$::tr::poly_enc_licon_y + $::tr::poly_sp}]]
    if {$::tr::pd_top - $wp < $yh + $pcp - 1e-9} { return "" }
    return [list $yl $yh]
}

proc ha_plan {sizes} {
    if {[llength $sizes] != 4} { error "ha: need 4 widths {Wn Wp Win Wip}, got '$sizes'" }
    foreach w $sizes {
        if {![string is double -strict $w]} { error "ha: width '$w' is not a number" }
        if {$w < $::tr::w_min_n - 1e-9} { error "ha: width $w below the 0.42 um minimum (model bin)" }
        if {abs([ha_snap $w] - $w) > 1e-9} { error "ha: width $w off the 5 nm grid" }
    }
    lassign $sizes Wn Wp Win Wip
    set found 0
    for {set f 1} {$f <= 8 && !$found} {incr f} {
        set wn [ha_snap [expr {$Win / $f}]]; set wp [ha_snap [expr {$Wip / $f}]]
        if {$wn < $::tr::w_min_n - 1e-9 || $wp < $::tr::w_min_p - 1e-9} break
        set lev [ha_levels [expr {max($Wn,$wn)}] [expr {max($Wp,$wp)}]]
        if {$lev ne ""} { set found 1; break }
    }
    if {!$found} {
        error "ha: a row cannot hold Wn $Wn / Wp $Wp beside inverter fingers of $Win / $Wip (single-finger core needs n + p within the channel; see gen/ha_plan.tcl)"
    }
    set o [expr {$f - 1}]
    # slot gaps: pad gaps beside the gate contacts that sit next to through-channel
    # li1 (SB contact by SUM, CB contact by COUT, B and A contacts by the CB strip);
    # step gaps where inverter fingers meet core devices of another width
    set gaps [dict create [expr {2*$o+1}] $::tr::pad_gap [expr {2*$o+3}] $::tr::pad_gap \
                          [expr {2*$o+6}] $::tr::pad_gap [expr {2*$o+7}] $::tr::pad_gap]
    if {abs($wn - $Wn) > 1e-9 || abs($wp - $Wp) > 1e-9} {
        dict set gaps [expr {2*$o+2}] $::tr::step_gap
        dict set gaps [expr {2*$o+4}] $::tr::step_gap
    }
    set lastnode [expr {$o + 4}]
    set g 0.0; dict for {s v} $gaps { set g [expr {$g + $v}] }
    set xlast [expr {$::tr::node_x0 + $lastnode * $::tr::node_p + $g}]
    set xr [expr {$xlast + $::tr::licon/2.0 + $::tr::diff_enc_licon + $::tr::diff_edge}]
    set sites [expr {int(ceil($xr / $::tr::site_w - 1e-9))}]
    return [dict create sizes $sizes f $f wn $wn wp $wp levels $lev o $o gaps $gaps \
                nslots [expr {2*$lastnode + 1}] sites $sites]
}
if {[info exists argv0] && [file tail $argv0] eq "ha_plan.tcl"} {
    if {[catch {puts [ha_plan $argv]} err]} { puts stderr $err; exit 1 }
}
