# fa28 plan: how a sizing point is built (pure Tcl, no Magic).  Shared by the
# layout generator, the CDL template and the sizing loop, so all three agree.
#   fa28_plan {Wcn Wcp Wsn Wsp Win Wip}  ->  dict, or an error saying why the
#   generator cannot build the point.
# The Carry and Sum blocks are single fingers in their rows (a row holds
# n + p <= 1.08 um across its channel); the Inverter block folds into fingers
# (n and p may take different finger counts) beside its row's block.  The row's
# contact levels are placed for its widest n and p fingers.
source [file join [file dirname [info script]] .. tech template.tcl]

proc fa28_snap {v} { return [format %.3f [expr {round($v / $::tr::grid) * $::tr::grid}]] }

# levels for a row holding n and p fingers of width wn, wp; "" if impossible
proc fa28_levels {row wn wp} {
    set pc [expr {$::tr::licon/2.0 + $::tr::pc_diff_sp}]
    set pcp [expr {$::tr::licon/2.0 + $::tr::pc_pdiff_sp}]
    set yl [fa28_snap [expr {max($::tr::y_lo, $::tr::nd_bot + $wn + $pc)}]]
    set yh [fa28_snap [expr {$yl + $::tr::licon + 2*$::tr::poly_enc_licon_y + $::tr::poly_sp}]]
    if {$::tr::pd_top - $wp < $yh + $pcp - 1e-9} { return "" }
    # top row: B runs along the n-side edge of its hi contacts, 0.17 um clear of
    # the SB met1 stub below the y3 p link (see gen/fa28.tcl)
    if {$row == 1} {
        set link [expr {$::tr::row_h - $::tr::rail_w/2.0 - $::tr::m1_sp - $::tr::m1_enc_mcon - $::tr::mcon/2.0}]
        set stub [expr {$link - 2*($::tr::mcon/2.0 + $::tr::m1_enc_mcon) - $::tr::m1_sp - $::tr::mcon/2.0}]
        set brun [expr {$yh - $::tr::li_enc_licon + $::tr::li_w/2.0}]
        if {$brun > $stub - $::tr::li_sp + 1e-9} { return "" }
    }
    return [list $yl $yh]
}

proc fa28_plan {sizes} {
    if {[llength $sizes] != 6} { error "fa28: need 6 widths {Wcn Wcp Wsn Wsp Win Wip}, got '$sizes'" }
    foreach w $sizes {
        if {![string is double -strict $w]} { error "fa28: width '$w' is not a number" }
        if {$w < $::tr::w_min_n - 1e-9} { error "fa28: width $w below the 0.42 um minimum (model bin)" }
        if {abs([fa28_snap $w] - $w) > 1e-9} { error "fa28: width $w off the 5 nm grid" }
    }
    lassign $sizes Wcn Wcp Wsn Wsp Win Wip
    set plan [dict create sizes $sizes]
    foreach {row bn bp} [list 0 $Wcn $Wcp 1 $Wsn $Wsp] {
        set found 0
        for {set f 1} {$f <= 12 && !$found} {incr f} {
            for {set fn 1} {$fn <= $f && !$found} {incr fn} {
                for {set fp 1} {$fp <= $f && !$found} {incr fp} {
                    if {max($fn,$fp) != $f} continue
                    set wn [fa28_snap [expr {$Win / $fn}]]; set wp [fa28_snap [expr {$Wip / $fp}]]
                    if {$wn < $::tr::w_min_n - 1e-9 || $wp < $::tr::w_min_p - 1e-9} continue
                    set lev [fa28_levels $row [expr {max($bn,$wn)}] [expr {max($bp,$wp)}]]
                    if {$lev eq ""} continue
                    dict set plan row$row [dict create levels $lev fn $fn fp $fp wn $wn wp $wp]
                    set found 1
                }
            }
        }
        if {!$found} {
            set blk [expr {$row == 0 ? "Carry" : "Sum"}]
            error "fa28: the $blk row cannot hold Wn $bn / Wp $bp with inverter $Win / $Wip (single-finger blocks need n + p within the channel; see gen/fa28_plan.tcl)"
        }
    }
    # columns: core 8; SUM inverter fingers add to the left, COUT fingers to the right
    set fs [expr {max([dict get $plan row1 fn], [dict get $plan row1 fp])}]
    set fc [expr {max([dict get $plan row0 fn], [dict get $plan row0 fp])}]
    set off [expr {$fs - 1}]
    set lastnode [expr {max(8 + $off, 6 + $fc + $off)}]
    set nslots [expr {2*$lastnode + 1}]
    # cell width: last node + contact enclosure + diffusion-to-edge margin
    set gaps [expr {3 * $::tr::pad_gap + 2 * $::tr::step_gap}]
    set xlast [expr {$::tr::node_x0 + $lastnode * $::tr::node_p + $gaps}]
    set xr [expr {$xlast + $::tr::licon/2.0 + $::tr::diff_enc_licon + $::tr::diff_edge}]
    set sites [expr {int(ceil($xr / $::tr::site_w - 1e-9))}]
    dict set plan off $off
    dict set plan fs $fs
    dict set plan fc $fc
    dict set plan nslots $nslots
    dict set plan sites $sites
    # actual inverter totals (fingers x rounded finger width)
    dict set plan actual [list $Wcn $Wcp $Wsn $Wsp \
        [list [dict get $plan row0 fn] [dict get $plan row0 wn] [dict get $plan row1 fn] [dict get $plan row1 wn]] \
        [list [dict get $plan row0 fp] [dict get $plan row0 wp] [dict get $plan row1 fp] [dict get $plan row1 wp]]]
    return $plan
}
# the generator's bounds, for the sizing loop: per variable min/max it can build
# on its own (combinations are checked by fa28_plan)
proc fa28_bounds {} {
    return {{0.42 0.66} {0.42 0.66} {0.42 0.505} {0.42 0.64} {0.42 4.0} {0.42 6.0}}
}
if {[info exists argv0] && [file tail $argv0] eq "fa28_plan.tcl"} {
    if {[catch {puts [fa28_plan $argv]} err]} { puts stderr $err; exit 1 }
}
