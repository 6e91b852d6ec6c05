# ha schematic (CDL) for any sizing point: the hand-written netlist of the
# 14-transistor half adder with its widths as parameters.
#   tclsh gen/ha_cdl.tcl <name> "<Wn Wp Win Wip>"
# prints .SUBCKT sky130_tallrow__<name> A B VGND VNB VPB VPWR COUT SUM.
#   NAND2:  CB = !(A.B)                      COUT = !CB  (inverter, f fingers)
#   OAI21:  SB = !(CB.(A+B)) = !(A xor B)    SUM  = !SB  (inverter, f fingers)
source [file join [file dirname [info script]] ha_plan.tcl]
proc ha_cdl {name sizes {L 0.15}} {
    set plan [ha_plan $sizes]
    lassign $sizes Wn Wp Win Wip
    set f [dict get $plan f]; set wn [format %g [dict get $plan wn]]; set wp [format %g [dict get $plan wp]]
    set N sky130_fd_pr__nfet_01v8; set P sky130_fd_pr__pfet_01v8_hvt
    set o "* sky130_tallrow__$name : 14-transistor half adder (NAND2 + OAI21 + two inverters)\n"
    append o "* NAND2/OAI21 Wn $Wn Wp $Wp; inverters Wn $Win Wp $Wip as $f finger(s) of $wn / $wp; L $L\n"
    append o ".SUBCKT sky130_tallrow__$name A B VGND VNB VPB VPWR COUT SUM\n"
    append o "*.PININFO A:I B:I VGND:I VNB:I VPB:I VPWR:I COUT:O SUM:O\n"
    append o "* --- NAND2: CB = !(A.B)\n"
    append o "XNN1 CB A m VNB $N w=$Wn l=$L\n"
    append o "XNN2 m B VGND VNB $N w=$Wn l=$L\n"
    append o "XNP1 CB A VPWR VPB $P w=$Wp l=$L\n"
    append o "XNP2 CB B VPWR VPB $P w=$Wp l=$L\n"
    append o "* --- OAI21: SB = !(CB.(A+B))\n"
    append o "XON1 SB A y VNB $N w=$Wn l=$L\n"
    append o "XON2 SB B y VNB $N w=$Wn l=$L\n"
    append o "XON3 y CB VGND VNB $N w=$Wn l=$L\n"
    append o "XOP1 SB CB VPWR VPB $P w=$Wp l=$L\n"
    append o "XOP2 SB B z VPB $P w=$Wp l=$L\n"
    append o "XOP3 z A VPWR VPB $P w=$Wp l=$L\n"
    append o "* --- output inverters\n"
    foreach {out in} {COUT CB SUM SB} {
        for {set j 1} {$j <= $f} {incr j} {
            append o "XI${out}N$j $out $in VGND VNB $N w=$wn l=$L\n"
            append o "XI${out}P$j $out $in VPWR VPB $P w=$wp l=$L\n"
        }
    }
    append o ".ENDS\n"
    return $o
}
if {[info exists argv0] && [file tail $argv0] eq "ha_cdl.tcl"} {
    if {[llength $argv] != 2} { puts stderr "usage: tclsh gen/ha_cdl.tcl <name> \"<Wn Wp Win Wip>\""; exit 2 }
    if {[catch {puts -nonewline [ha_cdl {*}$argv]} err]} { puts stderr $err; exit 2 }
}
