# fa28 schematic (CDL) for any sizing point — the hand-written netlist of the
# 28-transistor mirror adder with its widths as parameters.
#   tclsh gen/fa28_cdl.tcl <name> "<Wn_carry Wp_carry Wn_sum Wp_sum Wn_inv Wp_inv>"
# prints .SUBCKT sky130_tallrow__<name> A B CIN VGND VNB VPB VPWR COUT SUM.
# Blocks (the paper's): Carry (10 devices), Sum (14), Inverter (4).
source [file join [file dirname [info script]] fa28_plan.tcl]
proc fa28_cdl {name sizes {L 0.15}} {
    # the plan says how the Inverter block folds into fingers (as the layout does)
    set plan [fa28_plan $sizes]
    lassign $sizes cn cp sn sp in ip
    set N sky130_fd_pr__nfet_01v8; set P sky130_fd_pr__pfet_01v8_hvt
    set o "* sky130_tallrow__$name : 28-transistor mirror full adder (Sum stage uses CB = CO-bar)\n"
    append o "* Carry (Wn $cn, Wp $cp)  Sum (Wn $sn, Wp $sp)  Inverter (Wn $in, Wp $ip), L $L\n"
    append o "* Inverter fingers: COUT n [dict get $plan row0 fn] x [dict get $plan row0 wn], p [dict get $plan row0 fp] x [dict get $plan row0 wp]; SUM n [dict get $plan row1 fn] x [dict get $plan row1 wn], p [dict get $plan row1 fp] x [dict get $plan row1 wp]\n"
    append o ".SUBCKT sky130_tallrow__$name A B CIN VGND VNB VPB VPWR COUT SUM\n"
    append o "*.PININFO A:I B:I CIN:I VGND:I VNB:I VPB:I VPWR:I COUT:O SUM:O\n"
    foreach {side M sup b wc ws wi} [list n $N VGND VNB $cn $sn $in p $P VPWR VPB $cp $sp $ip] {
        # Carry: CB = !(A.B + CIN.(A+B))
        append o "XC${side}1 CB CIN x2$side $b $M w=$wc l=$L\n"
        append o "XC${side}2 CB A x1$side $b $M w=$wc l=$L\n"
        append o "XC${side}3 x1$side B $sup $b $M w=$wc l=$L\n"
        append o "XC${side}4 x2$side B $sup $b $M w=$wc l=$L\n"
        append o "XC${side}5 x2$side A $sup $b $M w=$wc l=$L\n"
        # Sum: SB = !(A.B.CIN + CB.(A+B+CIN))
        append o "XS${side}1 SB A y1$side $b $M w=$ws l=$L\n"
        append o "XS${side}2 y1$side B y2$side $b $M w=$ws l=$L\n"
        append o "XS${side}3 y2$side CIN $sup $b $M w=$ws l=$L\n"
        append o "XS${side}4 SB CB y3$side $b $M w=$ws l=$L\n"
        append o "XS${side}5 y3$side A $sup $b $M w=$ws l=$L\n"
        append o "XS${side}6 y3$side B $sup $b $M w=$ws l=$L\n"
        append o "XS${side}7 y3$side CIN $sup $b $M w=$ws l=$L\n"
        # Inverter block, in fingers
        set f [expr {$side eq "n" ? "fn" : "fp"}]
        set w [expr {$side eq "n" ? "wn" : "wp"}]
        foreach {row out in} {row0 COUT CB row1 SUM SB} {
            for {set j 1} {$j <= [dict get $plan $row $f]} {incr j} {
                append o "XI${side}${out}$j $out $in $sup $b $M w=[dict get $plan $row $w] l=$L\n"
            }
        }
    }
    append o ".ENDS\n"
    return $o
}
if {[info exists argv0] && [file tail $argv0] eq "fa28_cdl.tcl"} {
    if {[llength $argv] != 2} { puts stderr "usage: tclsh gen/fa28_cdl.tcl <name> \"<6 widths>\""; exit 2 }
    if {[catch {puts -nonewline [fa28_cdl {*}$argv]} err]} { puts stderr $err; exit 2 }
}
