# facpl schematic (CDL) for any sizing point -- the hand-written netlist of the
# CPL full adder (paper Figure 2) with its widths as parameters.
#   tclsh gen/facpl_cdl.tcl <name> "<Wm Wpu Win Wip>"
# prints .SUBCKT sky130_tallrow__<name> A B CIN VGND VNB VPB VPWR COUT SUM.
# Blocks: Matrix (20 nfet, Wm), Pull-up (4 pfet, Wpu), Inverter (output
# inverters, 2 nfet Win + 2 pfet Wip) and the fixed input stage (6 inverters,
# 0.42/0.42: each row of the layout makes its own complements, hence the
# separate nets Ab_c/Ab_s etc. of the carry and sum rows).  Net names are the
# generator's, which labels every internal net of the layout with them.
# Pull-up and Inverter devices: one per logical transistor with its total W
# (the layout's parallel fingers are added up by netgen, parallel {w add}).
# Matrix: one device per finger, slice by slice (see below): a folded Matrix is
# nf parallel slices of the adder's pass network (its devices each have W =
# the sum of their fingers over the slices).
# The widths are checked against the generator's bounds (gen/facpl.tcl).
source [file join [file dirname [file normalize [info script]]] facpl.tcl]

proc facpl_cdl {name sizes {L 0.15}} {
    facpl::check_sizes $sizes
    lassign $sizes m pu in ip
    set w0 $::facpl::win_in
    set N sky130_fd_pr__nfet_01v8; set P sky130_fd_pr__pfet_01v8
    set o "* sky130_tallrow__$name : CPL full adder (complementary pass-transistor logic)\n"
    append o "* Matrix (Wn $m)  Pull-up (Wp $pu)  Inverter (Wn $in, Wp $ip)  input stage (Wn $w0, Wp $w0), L $L\n"
    append o ".SUBCKT sky130_tallrow__$name A B CIN VGND VNB VPB VPWR COUT SUM\n"
    append o "*.PININFO A:I B:I CIN:I VGND:I VNB:I VPB:I VPWR:I COUT:O SUM:O\n"
    # input stage: carry row (_c) and sum row (_s) each invert A, B, CIN
    foreach r {c s} {
        foreach {pin out} [list A Ab_$r B Bb_$r CIN Cb_$r] {
            append o "XE[string toupper $r]N$pin $out $pin VGND VNB $N w=$w0 l=$L\n"
            append o "XE[string toupper $r]P$pin $out $pin VPWR VPB $P w=$w0 l=$L\n"
        }
    }
    # Matrix: nf parallel slices, one device per finger (widths from the
    # generator's folding; the slices' finger widths differ by 10 nm steps so
    # that LVS can tell them apart).  Each slice has its own level-1 nodes
    # (OR_i AND_i NOR_i NAND_i X_i XN_i); slices share inputs and outputs.
    set i 0
    foreach w [facpl::fingers $m m] {
        set or OR_$i; set and AND_$i; set nor NOR_$i; set nand NAND_$i
        set x X_$i; set xn XN_$i
        # carry row.  level 1 (select B): OR = B?B:A  AND = B?A:B
        #   NOR = B?Bb:Ab  NAND = B?Ab:Bb ; level 2 (select CIN): CO = CIN?OR:AND,
        #   COb = CIN?NOR:NAND
        foreach {tag d g s} [list \
            1 $or   B      B       2 $or   Bb_c   A \
            3 $and  B      A       4 $and  Bb_c   B \
            5 $nor  B      Bb_c    6 $nor  Bb_c   Ab_c \
            7 $nand B      Ab_c    8 $nand Bb_c   Bb_c \
            9 CO    CIN    $or    10 CO    Cb_c   $and \
           11 COb   CIN    $nor   12 COb   Cb_c   $nand] {
            append o "XMC${tag}_$i $d $g $s VNB $N w=$w l=$L\n"
        }
        # sum row.  level 1 (select B): X = B?Ab:A = A^B, XN = B?A:Ab ;
        #   level 2 (select CIN): S = CIN?XN:X (= SUM), Sb = CIN?X:XN
        foreach {tag d g s} [list \
            1 $x   B      Ab_s    2 $x   Bb_s   A \
            3 $xn  B      A       4 $xn  Bb_s   Ab_s \
            5 S    Cb_s   $x      6 S    CIN    $xn \
            7 Sb   Cb_s   $xn     8 Sb   CIN    $x] {
            append o "XMS${tag}_$i $d $g $s VNB $N w=$w l=$L\n"
        }
        incr i
    }
    # Pull-up block: cross-coupled pfets on each complementary pair
    append o "XPU1 CO COb VPWR VPB $P w=$pu l=$L\n"
    append o "XPU2 COb CO VPWR VPB $P w=$pu l=$L\n"
    append o "XPU3 S Sb VPWR VPB $P w=$pu l=$L\n"
    append o "XPU4 Sb S VPWR VPB $P w=$pu l=$L\n"
    # Inverter block: output inverters
    append o "XIN1 COUT COb VGND VNB $N w=$in l=$L\n"
    append o "XIP1 COUT COb VPWR VPB $P w=$ip l=$L\n"
    append o "XIN2 SUM Sb VGND VNB $N w=$in l=$L\n"
    append o "XIP2 SUM Sb VPWR VPB $P w=$ip l=$L\n"
    append o ".ENDS\n"
    return $o
}
if {[info exists argv0] && [file tail $argv0] eq "facpl_cdl.tcl"} {
    if {[llength $argv] != 2} { puts stderr "usage: tclsh gen/facpl_cdl.tcl <name> \"<Wm Wpu Win Wip>\""; exit 2 }
    if {![regexp {^[a-z0-9_]+$} [lindex $argv 0]]} { puts stderr "facpl_cdl: bad cell name '[lindex $argv 0]'"; exit 2 }
    if {[catch {puts -nonewline [facpl_cdl {*}$argv]} err]} { puts stderr $err; exit 2 }
}
