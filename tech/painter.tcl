# fulladd-tallrow: Magic Tcl painter.
#
# Procedures that paint the double-height frame, transistor strips, contacts,
# wires and pins.  Every number comes from tech/template.tcl (namespace ::tr).
# Geometry is DRC-correct by construction from the rule values; bad input
# (width below the rule minimum, off-grid coordinate, unknown name) raises an
# error that names the rule.  Following the kit's sky130A.tcl style, each
# painting procedure `_draw` has a `_check` that validates its arguments.
#
# Coordinates are micrometres.  Rows: row 0 is the bottom hd row (VGND at
# y=0, VPWR at y=row_h); row 1 is its mirror above (VPWR at row_h, VGND at
# cell_h).  Row-local y values are given for row 0 and mirrored for row 1.
#
# Column model: a cell is a sequence of slots s0,s1,... alternating diffusion
# nodes (even slots, k = slot/2) and gate columns (odd slots, c = (slot-1)/2).
# Slot i+1 lies node_p/2 right of slot i, plus any extra gap the cell asks for
# with tr::slots.  Nodes carry li1 contact strips; gates carry poly.

source [file join [file dirname [info script]] template.tcl]

namespace eval tr {
    variable nodes {}
    variable devs {}
    variable points {}
    variable rowlev {}
    variable has_plain_p 0
    variable slotx {}
    variable cellname ""
    variable width 0
    variable nsites 0
}

proc tr::fail {msg} { error "tallrow painter: $msg" }

# ---- units ------------------------------------------------------------------
proc tr::i {v} {
    # micrometres -> Magic internal units (5 nm with magscale 1 2); must be on grid
    variable grid
    set n [expr {round($v / $grid)}]
    if {abs($n * $grid - $v) > 1e-6} {
        fail "coordinate $v um is off the [expr {$grid*1000}] nm manufacturing grid"
    }
    return $n
}
proc tr::snap {v} { variable grid; return [expr {round($v / $grid) * $grid}] }
proc tr::Y {row y} {
    variable cell_h
    if {$row == 0} { return $y }
    if {$row == 1} { return [expr {$cell_h - $y}] }
    fail "row must be 0 or 1, got '$row'"
}

# ---- primitive: a rectangle on a Magic layer --------------------------------
proc tr::rect_check {layer x1 y1 x2 y2} {
    foreach v [list $x1 $y1 $x2 $y2] {
        if {![string is double -strict $v]} { fail "coordinate '$v' is not a number (layer $layer)" }
        i $v
    }
    if {$x2 <= $x1 || $y2 <= $y1} { fail "empty rectangle on $layer: $x1 $y1 $x2 $y2" }
}
proc tr::rect_draw {layer x1 y1 x2 y2} {
    box values [i $x1] [i $y1] [i $x2] [i $y2]
    paint $layer
}
proc tr::rect {layer x1 y1 x2 y2} {
    set xa [expr {min($x1,$x2)}]; set xb [expr {max($x1,$x2)}]
    set ya [expr {min($y1,$y2)}]; set yb [expr {max($y1,$y2)}]
    rect_check $layer $xa $ya $xb $yb
    rect_draw $layer $xa $ya $xb $yb
}
# rectangle given by centre and size
proc tr::crect {layer cx cy w h} {
    rect $layer [snap [expr {$cx - $w/2.0}]] [snap [expr {$cy - $h/2.0}]] \
                [snap [expr {$cx + $w/2.0}]] [snap [expr {$cy + $h/2.0}]]
}

# ---- slots --------------------------------------------------------------------
# tr::slots n ?gaps?  : n slots; gaps is a dict slotindex -> extra space placed
# before that slot.
# tr::x_org shifts every slot right by a distance (um, a whole number of sites):
# a cell that holds two blocks side by side (accbit) paints the second block's
# script with x_org set to the first block's width.
variable tr::x_org 0
proc tr::slots {n {gaps {}}} {
    variable slotx; variable node_x0; variable node_p; variable x_org
    set slotx {}
    set x [expr {$node_x0 + $x_org}]
    for {set s 0} {$s < $n} {incr s} {
        if {[dict exists $gaps $s]} { set x [expr {$x + [dict get $gaps $s]}] }
        lappend slotx [snap $x]
        set x [expr {$x + $node_p/2.0}]
    }
}
proc tr::nx {k} {
    variable slotx
    set s [expr {2*$k}]
    if {$k < 0 || $s >= [llength $slotx]} { fail "node $k outside the cell's [llength $slotx] slots" }
    return [lindex $slotx $s]
}
proc tr::gx {c} {
    variable slotx
    set s [expr {2*$c+1}]
    if {$c < 0 || $s >= [llength $slotx]} { fail "gate column $c outside the cell's [llength $slotx] slots" }
    return [lindex $slotx $s]
}
# x of the hd li1 track nearest to x
proc tr::trackx {x} {
    variable trk_x0; variable trk_xp
    return [snap [expr {$trk_x0 + round(($x - $trk_x0)/$trk_xp)*$trk_xp}]]
}
proc tr::tracky {y} {
    variable trk_y0; variable trk_yp
    return [snap [expr {$trk_y0 + round(($y - $trk_y0)/$trk_yp)*$trk_yp}]]
}

# ---- frame ------------------------------------------------------------------
proc tr::frame_check {name nsites} {
    if {![regexp {^[a-z0-9_]+$} $name]} { fail "bad cell name '$name'" }
    if {![string is integer -strict $nsites] || $nsites < 1} {
        fail "cell width must be a whole number of sites (>=1), got '$nsites'"
    }
}
proc tr::frame_draw {name nsites {wellports 1}} {
    variable lib; variable site_w; variable cell_h; variable row_h; variable rail_w
    variable li_rail_w; variable rail_via_x0; variable nwell_lo; variable mcon; variable nwell_ovh
    variable cellname; variable width
    set full ${lib}__$name
    set cellname $full
    set width [snap [expr {$nsites * $site_w}]]
    set ::tr::nsites $nsites
    load $full -silent
    select top cell
    # clear anything a previous run left (scripts always paint from scratch)
    box values [i -1] [i -1] [i [expr {$width+1}]] [i [expr {$cell_h+1}]]
    erase
    set W $width
    set hr [expr {$rail_w/2.0}]; set hl [expr {$li_rail_w/2.0}]
    foreach {yc net} [list 0 VGND $row_h VPWR $cell_h VGND] {
        rect metal1 0 [expr {$yc-$hr}] $W [expr {$yc+$hr}]
        rect locali 0 [expr {$yc-$hl}] $W [expr {$yc+$hl}]
        for {set k 0} {$k < $nsites} {incr k} {
            set x [expr {$rail_via_x0 + $k*$site_w}]
            crect viali $x $yc $mcon $mcon
        }
    }
    # n-well band across the middle, flush with the cell sides (abuts hd cells)
    set nwh [expr {$cell_h - $nwell_lo}]
    rect nwell -$nwell_ovh $nwell_lo [expr {$W + $nwell_ovh}] $nwh
    # p-well marks (body of the nfets) under each outer half-row
    rect pwell 0 0 $W [expr {$nwell_lo - 0.0}]
    rect pwell 0 $nwh $W $cell_h
    # pins of the frame
    label_port VGND metal1 [expr {$rail_via_x0}] 0 ground bidirectional 1
    label_port VGND metal1 [expr {$rail_via_x0}] $cell_h ground bidirectional 1
    label_port VPWR metal1 [expr {$rail_via_x0}] $row_h power bidirectional 2
    if {$wellports} {
        label_port VPB nwell [expr {$rail_via_x0}] [expr {$row_h+0.5}] power bidirectional 3
        label_port VNB pwell [expr {$rail_via_x0}] 0.3 ground bidirectional 4
        label_port VNB pwell [expr {$rail_via_x0}] [expr {$cell_h-0.3}] ground bidirectional 4
    } else {
        # a tap ties the wells to the rails inside the cell: plain labels, as the kit's taps
        foreach {n l y} [list VPB nwell [expr {$row_h+0.5}] VNB pwell 0.3 VNB pwell [expr {$cell_h-0.3}]] {
            set h 0.085
            box values [i [snap [expr {$rail_via_x0-$h}]]] [i [snap [expr {$y-$h}]]] [i [snap [expr {$rail_via_x0+$h}]]] [i [snap [expr {$y+$h}]]]
            label $n FreeSans 0.2um 0 0 0 c $l
        }
    }
    property FIXED_BBOX "0 0 [i $W] [i $cell_h]"
    property LEFclass CORE
    property LEFsite unithddbl
    property LEFsymmetry "X Y"
    hint STDCELL [list 0 0 $W $cell_h]
    variable nsdm_band; variable psdm_band
    lassign $nsdm_band a b
    set ns [list 0 $a $W $b 0 [expr {$cell_h-$b}] $W [expr {$cell_h-$a}]]
    lassign $psdm_band a b
    set ps [list 0 $a $W [expr {$cell_h-$a}]]
    implants $ns $ps
}
# mask hint rectangles (um, x1 y1 x2 y2 ...), snapped outward to the grid and
# given to Magic in internal units
proc tr::hint {layer rects} {
    variable grid
    set v {}
    foreach {x1 y1 x2 y2} $rects {
        lappend v [expr {int(floor($x1/$grid + 1e-6))}] [expr {int(floor($y1/$grid + 1e-6))}] \
                  [expr {int(ceil($x2/$grid - 1e-6))}]  [expr {int(ceil($y2/$grid - 1e-6))}]
    }
    property MASKHINTS_$layer {*}$v
}
# implant mask hints (um rectangles)
proc tr::implants {nsdm psdm} {
    hint NSDM $nsdm
    hint PSDM $psdm
}

proc tr::frame {name nsites {wellports 1}} { frame_check $name $nsites; frame_draw $name $nsites $wellports }

# ---- labels / ports -----------------------------------------------------------
variable tr::portnum 4
# real implementation (label rect 0.17 x 0.17 centred on x y, on layer)
proc tr::label_port {net layer x y use dir {num {}}} {
    variable portnum
    set h 0.085
    box values [i [snap [expr {$x-$h}]]] [i [snap [expr {$y-$h}]]] [i [snap [expr {$x+$h}]]] [i [snap [expr {$y+$h}]]]
    label $net FreeSans 0.2um 0 0 0 c $layer
    set lab [lindex [setlabel text] end]
    if {$num eq ""} { incr portnum; set num $portnum }
    port make $num
    port use $use
    port class $dir
    if {$net eq "VGND" || $net eq "VPWR"} { port shape abutment }
}
# signal pin: li1 from the point x,y (on the pin's li1) to the nearest hd track
# point, labelled there
proc tr::pin_to {net x y dir} {
    set tx [trackx $x]; set ty [tracky $y]
    if {abs($tx - $x) > 1e-9 || abs($ty - $y) > 1e-9} { li_path [list $x $y $tx $y $tx $ty] }
    label_port $net locali $tx $ty signal $dir
}
# signal pin on li1 at the hd track point nearest to x,y (must lie on li1)
proc tr::pin {net x y dir} {
    set tx [trackx $x]; set ty [tracky $y]
    label_port $net locali $tx $ty signal $dir
}

# ---- transistor strips ----------------------------------------------------------
# tr::strip row kind first_node spec
#   row   0|1 ; kind n|p|phvt
#   spec  list: node ?gate node?...  where gate is {W} or {W L} (um) and node
#         is a net name ("-" = no contact: shared diffusion only).
# Returns nothing; records node nets for tr::node_y.
proc tr::strip_check {row kind first spec} {
    variable w_min_n; variable w_min_p; variable l_min
    if {$kind ni {n p phvt}} { fail "unknown device kind '$kind' (n|p|phvt)" }
    if {[llength $spec] % 2 != 1} { fail "strip spec must be node gate node ... (odd length): $spec" }
    for {set j 1} {$j < [llength $spec]} {incr j 2} {
        set g [lindex $spec $j]
        set W [lindex $g 0]; set L [expr {[llength $g] > 1 ? [lindex $g 1] : $l_min}]
        if {![string is double -strict $W]} { fail "device width '$W' is not a number" }
        set wmin [expr {$kind eq "n" ? $w_min_n : $w_min_p}]
        set wmax [row_wmax $row [string index $kind 0]]
        if {$W < $wmin - 1e-9} { fail "W=$W below rule minimum $wmin for $kind device (model bin minimum)" }
        if {$W > $wmax + 1e-9} { fail "W=$W above one finger ($wmax um) for $kind in row $row with its contact levels (licon.14 to the gate contacts); fold it into fingers" }
        if {$L < $l_min - 1e-9} { fail "L=$L below rule minimum $l_min (poly.1a)" }
        i $W; i $L
    }
}
proc tr::devtype {kind} {
    switch $kind { n { return nmos } p { return pmos } phvt { return pmoshvt } }
}
# y range of a device of width W in a row (row-local, then mirrored)
proc tr::dev_y {row kind W} {
    variable nd_bot; variable pd_top
    if {$kind eq "n"} { set a $nd_bot; set b [expr {$nd_bot + $W}] } \
    else { set a [expr {$pd_top - $W}]; set b $pd_top }
    set ya [Y $row $a]; set yb [Y $row $b]
    return [list [expr {min($ya,$yb)}] [expr {max($ya,$yb)}]]
}
proc tr::strip_draw {row kind first spec} {
    variable poly_w; variable licon; variable licon_gate_sp; variable diff_enc_licon
    variable poly_endcap; variable l_min; variable li_w; variable li_enc_licon
    variable nodes; variable devs
    set diff [expr {$kind eq "n" ? "ndiff" : "pdiff"}]
    set dc   [expr {$kind eq "n" ? "ndiffc" : "pdiffc"}]
    set nn [expr {([llength $spec]+1)/2}]
    # widths of the devices, per gate index
    set Ws {}; set Ls {}
    for {set j 1} {$j < [llength $spec]} {incr j 2} {
        set g [lindex $spec $j]
        lappend Ws [lindex $g 0]
        lappend Ls [expr {[llength $g] > 1 ? [lindex $g 1] : $l_min}]
    }
    for {set n 0} {$n < $nn} {incr n} {
        set k [expr {$first + $n}]
        set net [lindex $spec [expr {2*$n}]]
        set x [nx $k]
        # node diffusion: from the right edge of the left gate to the left edge
        # of the right gate (or to the contact enclosure at strip ends)
        set wl [expr {$n > 0 ? [lindex $Ws [expr {$n-1}]] : 1e9}]
        set wr [expr {$n < $nn-1 ? [lindex $Ws $n] : 1e9}]
        set W [expr {min($wl,$wr)}]
        set hc [expr {$licon/2.0 + $diff_enc_licon}]
        set xl [expr {$n > 0 ? [gx [expr {$k-1}]] + [lindex $Ls [expr {$n-1}]]/2.0 : $x - $hc}]
        set xr [expr {$n < $nn-1 ? [gx $k] - [lindex $Ls $n]/2.0 : $x + $hc}]
        lassign [dev_y $row $kind $W] ya yb
        rect $diff [snap $xl] $ya [snap $xr] $yb
        # between devices of different width the node also reaches the wider
        # one's full width, keeping poly.4 (0.075) from the narrower gate
        if {$n > 0 && $n < $nn-1 && abs($wl - $wr) > 1e-9} {
            set Wmax [expr {max($wl,$wr)}]
            lassign [dev_y $row $kind $Wmax] ya2 yb2
            if {$wl < $wr} { set xa [expr {$xl + $::tr::poly_diff_sp}]; set xb $xr } else { set xa $xl; set xb [expr {$xr - $::tr::poly_diff_sp}] }
            if {$xb - $xa < 0.25 - 1e-9} { fail "node $net at x=$x: devices of width $wl and $wr meet here; the wider one needs 0.25 um of diffusion past its gate (poly.7) and the narrower 0.075 um from it (poly.4): add [snap [expr {0.25 - ($xb - $xa)}]] um of slot gap here" }
            rect $diff [snap $xa] $ya2 [snap $xb] $yb2
        }
        dict set nodes $row,[string index $kind 0],$k [list $net $ya $yb]
        if {$net ne "-"} {
            # stacked licons, li strip over them
            set nlc [expr {int(floor(($W - 2*$diff_enc_licon + 0.17) / 0.34 + 1e-9))}]
            # keep the li1 strip 0.17 from the gate-contact landings of the channel
            lassign [row_levels_get $row] yl yh
            set k1 [string index $kind 0]
            if {$k1 eq "n"} {
                set room [expr {($yl - ($licon/2.0 + $li_enc_licon) - 0.17) - ($::tr::nd_bot + $diff_enc_licon) - $li_enc_licon}]
            } else {
                set room [expr {(($::tr::pd_top - $diff_enc_licon) - ($yh + $licon/2.0 + $li_enc_licon + 0.17)) - $li_enc_licon}]
            }
            set nlc [expr {min($nlc, int(floor(($room - $licon)/0.34 + 1e-9)) + 1)}]
            if {$nlc < 1} { fail "node $net at x=$x: diffusion $W too short for a contact (licon.5)" }
            # licons anchored at the rail side of the diffusion (n: bottom, p: top
            # in row 0), so the channel stays free for gate contacts
            set span [expr {($nlc-1)*0.34}]
            set railside [expr {($kind eq "n") == ($row == 0)}]
            if {$railside} {
                set yc0 [expr {$ya + $diff_enc_licon + $licon/2.0}]
            } else {
                set yc0 [expr {$yb - $diff_enc_licon - $licon/2.0 - $span}]
            }
            for {set m 0} {$m < $nlc} {incr m} {
                crect $dc $x [snap [expr {$yc0 + $m*0.34}]] $licon $licon
            }
            set lya [snap [expr {$yc0 - $licon/2.0 - $li_enc_licon}]]
            set lyb [snap [expr {$yc0 + $span + $licon/2.0 + $li_enc_licon}]]
            rect locali [expr {$x - $li_w/2.0}] $lya [expr {$x + $li_w/2.0}] $lyb
            dict set nodes $row,[string index $kind 0],$k [list $net $ya $yb $lya $lyb]
        }
    }
    # the devices
    set dt [devtype $kind]
    if {$kind eq "p"} { set ::tr::has_plain_p 1 }
    for {set j 0} {$j < $nn-1} {incr j} {
        set c [expr {$first + $j}]
        set W [lindex $Ws $j]; set L [lindex $Ls $j]
        lassign [dev_y $row $kind $W] ya yb
        set x [gx $c]
        rect $dt [snap [expr {$x - $L/2.0}]] $ya [snap [expr {$x + $L/2.0}]] $yb
        dict set devs $row,[string index $kind 0],$c [list $ya $yb $L]
        # poly end caps past the diffusion
        rect poly [snap [expr {$x - $L/2.0}]] [expr {$ya - $poly_endcap}] [snap [expr {$x + $L/2.0}]] $ya
        rect poly [snap [expr {$x - $L/2.0}]] $yb [snap [expr {$x + $L/2.0}]] [expr {$yb + $poly_endcap}]
    }
}
proc tr::strip {row kind first spec} {
    strip_check $row $kind $first $spec
    strip_draw $row $kind $first $spec
}

# ---- gate poly and gate contacts ------------------------------------------------
# vertical poly of gate column c between two absolute y values
proc tr::gate_poly {c y1 y2 {L {}}} {
    variable poly_w
    if {$L eq ""} { set L $poly_w }
    set x [gx $c]
    rect poly [snap [expr {$x - $L/2.0}]] $y1 [snap [expr {$x + $L/2.0}]] $y2
}
# poly joining the n and p devices of column c in a row (they share a gate)
proc tr::gate_np {row c} {
    variable devs
    foreach k {n p} { if {![dict exists $devs $row,$k,$c]} { fail "column $c of row $row has no $k device" } }
    lassign [dict get $devs $row,n,$c] na nb
    lassign [dict get $devs $row,p,$c] pa pb
    set y1 [expr {min($nb,$pb)}]; set y2 [expr {max($na,$pa)}]
    if {$row == 0} { gate_poly $c $nb $pa } else { gate_poly $c $pb $na }
}
# poly through the middle joining the p devices of column c in both rows
proc tr::gate_mid {c} {
    variable devs
    foreach r {0 1} { if {![dict exists $devs $r,p,$c]} { fail "column $c of row $r has no p device" } }
    gate_poly $c [lindex [dict get $devs 0,p,$c] 1] [lindex [dict get $devs 1,p,$c] 0]
}
# y of a channel level in a row: lo (near n) / hi (near p) / or a number
proc tr::level {row lev} {
    lassign [row_levels_get $row] yl yh
    switch -- $lev { lo { set y $yl } hi { set y $yh } default { set y $lev } }
    return [Y $row $y]
}
# ---- channel contact levels of a row (row-local y of the licon centres) ----------
proc tr::row_levels_get {row} {
    variable rowlev; variable y_lo; variable y_hi
    if {[dict exists $rowlev $row]} { return [dict get $rowlev $row] }
    return [list $y_lo $y_hi]
}
proc tr::row_levels_check {row yl yh} {
    variable licon; variable poly_enc_licon_y; variable poly_sp
    i $yl; i $yh
    set need [expr {$licon + 2*$poly_enc_licon_y + $poly_sp}]
    if {$yh - $yl < $need - 1e-9} { fail "row $row: contact levels $yl/$yh closer than $need um (poly.2 between gate contacts)" }
}
proc tr::row_levels {row yl yh} { row_levels_check $row $yl $yh; dict set ::tr::rowlev $row [list $yl $yh] }
# widest single finger a row can hold with its levels
proc tr::row_wmax {row kind} {
    variable nd_bot; variable pd_top; variable licon; variable pc_diff_sp
    lassign [row_levels_get $row] yl yh
    if {$kind eq "n"} { return [snap [expr {$yl - $licon/2.0 - $pc_diff_sp - $nd_bot}]] }
    return [snap [expr {$pd_top - $yh - $licon/2.0 - $::tr::pc_pdiff_sp}]]
}
# choose the levels of a row for its widest n and p fingers: lo as close to the n
# diffusion as the rules allow (never below the template's y_lo), hi 0.54 above
proc tr::fit_levels {row wn wp} {
    variable nd_bot; variable pd_top; variable licon; variable pc_diff_sp; variable y_lo
    variable poly_enc_licon_y; variable poly_sp
    set yl [snap [expr {max($y_lo, $nd_bot + $wn + $pc_diff_sp + $licon/2.0)}]]
    set yh [snap [expr {$yl + $licon + 2*$poly_enc_licon_y + $poly_sp}]]
    if {$pd_top - $wp < $yh + $licon/2.0 + $::tr::pc_pdiff_sp - 1e-9} {
        fail "row $row cannot hold n $wn um and p $wp um in one finger each (n + p <= [snap [expr {$pd_top - $nd_bot - $licon - $pc_diff_sp - $::tr::pc_pdiff_sp - ($licon + 2*$poly_enc_licon_y + $poly_sp)}]] um)"
    }
    row_levels $row $yl $yh
    return [list $yl $yh]
}
# poly contact on gate column c at level; dx shifts the contact off the gate
# centre.  Paints poly pad, licon (polycont) and the li1 landing (vertical).
proc tr::gate_contact {row c lev {dx 0}} {
    variable licon; variable poly_enc_licon_x; variable poly_enc_licon_y; variable li_enc_licon; variable li_w
    set y [level $row $lev]
    set x [snap [expr {[gx $c] + $dx}]]
    crect poly $x $y [expr {$licon + 2*$poly_enc_licon_x}] [expr {$licon + 2*$poly_enc_licon_y}]
    crect polycont $x $y $licon $licon
    crect locali $x $y $li_w [expr {$licon + 2*$li_enc_licon}]
    return [list $x $y]
}
# li1 from a point to a gate contact's landing, full landing height (no notches)
proc tr::li_to_contact {x y cx cy} {
    variable licon; variable li_enc_licon
    variable li_w
    set h [expr {$licon/2.0 + $li_enc_licon}]
    rect locali [snap [expr {min($x,$cx) - $li_w/2.0}]] [snap [expr {$cy - $h}]] \
                [snap [expr {max($x,$cx) + $li_w/2.0}]] [snap [expr {$cy + $h}]]
}
# ---- wires ------------------------------------------------------------------------
# li1 wire of width li_w along a path of points (Manhattan)
proc tr::li_path {pts {w {}}} { path_draw locali $pts [expr {$w eq "" ? $::tr::li_w : $w}] }
proc tr::m1_path {pts {w {}}} { path_draw metal1 $pts [expr {$w eq "" ? $::tr::m1_w : $w}] }
proc tr::path_draw {layer pts w} {
    if {[llength $pts] < 4 || [llength $pts] % 2} { fail "path on $layer needs x y pairs: $pts" }
    set h [expr {$w/2.0}]
    foreach {x1 y1} [lrange $pts 0 end-2] {x2 y2} [lrange $pts 2 end] {
        if {$x2 eq ""} break
        if {$x1 != $x2 && $y1 != $y2} { fail "non-Manhattan segment on $layer: $x1,$y1 -> $x2,$y2" }
        rect $layer [snap [expr {min($x1,$x2)-$h}]] [snap [expr {min($y1,$y2)-$h}]] \
                    [snap [expr {max($x1,$x2)+$h}]] [snap [expr {max($y1,$y2)+$h}]]
    }
}
# li1 -> met1 contact with met1 pad (enclosure 0.03 / 0.06 in x)
proc tr::mcon_at {x y} {
    variable mcon; variable m1_enc_mcon; variable m1_enc_mcon_end; variable li_w
    crect viali $x $y $mcon $mcon
    crect locali $x $y $li_w $li_w
    crect metal1 $x $y [expr {$mcon + 2*$m1_enc_mcon_end}] [expr {$mcon + 2*$m1_enc_mcon}]
}
# met1 pad oriented vertically (enclosure end 0.06 in y)
proc tr::mcon_v {x y} {
    variable mcon; variable m1_enc_mcon; variable m1_enc_mcon_end; variable li_w
    crect viali $x $y $mcon $mcon
    crect locali $x $y $li_w $li_w
    crect metal1 $x $y [expr {$mcon + 2*$m1_enc_mcon}] [expr {$mcon + 2*$m1_enc_mcon_end}]
}
# li strip of node k (row, kind) extended to y (absolute)
proc tr::node_li {row kind k y} {
    variable nodes; variable li_w
    set kind [string index $kind 0]
    if {![dict exists $nodes $row,$kind,$k]} { fail "no $kind node $k in row $row" }
    lassign [dict get $nodes $row,$kind,$k] net ya yb lya lyb
    if {$lya eq ""} { fail "node $k ($kind, row $row) has no contact" }
    set x [nx $k]
    rect locali [expr {$x - $li_w/2.0}] [expr {min($lya,$y)}] [expr {$x + $li_w/2.0}] [expr {max($lyb,$y)}]
}
# connect node k to its rail (VGND for n, VPWR for p)
proc tr::node_rail {row kind k} {
    variable row_h; variable cell_h
    set kind [string index $kind 0]
    if {$kind eq "n"} { set y [expr {$row == 0 ? 0 : $cell_h}] } else { set y $row_h }
    node_li $row $kind $k $y
}
proc tr::node_info {row kind k} {
    variable nodes
    return [dict get $nodes $row,$kind,$k]
}

# li1 through the channel joining the n and p contact strips of node k
proc tr::node_np {row k} {
    variable nodes; variable li_w
    lassign [dict get $nodes $row,n,$k] net ya yb na nb
    lassign [dict get $nodes $row,p,$k] net ya yb pa pb
    set x [nx $k]
    set y1 [expr {min($na,$nb,$pa,$pb)}]; set y2 [expr {max($na,$nb,$pa,$pb)}]
    rect locali [expr {$x - $li_w/2.0}] $y1 [expr {$x + $li_w/2.0}] $y2
}
# y (absolute) of the far-side met1 link track over a node's contact strip
proc tr::link_y {row kind} {
    variable nd_bot; variable pd_top; variable diff_enc_licon; variable licon; variable rail_w; variable m1_sp; variable m1_enc_mcon; variable mcon; variable row_h
    if {$kind eq "n"} {
        set y [expr {$rail_w/2.0 + $m1_sp + $m1_enc_mcon + $mcon/2.0}]
    } else {
        set y [expr {$row_h - $rail_w/2.0 - $m1_sp - $m1_enc_mcon - $mcon/2.0}]
    }
    return [Y $row [snap $y]]
}
# met1 link between nodes of one kind in a row, over their contact strips
proc tr::node_link {row kind ks} {
    set y [link_y $row [string index $kind 0]]
    set pts {}
    foreach k $ks { mcon_at [nx $k] $y; lappend pts [nx $k] $y }
    m1_path [list [lindex $pts 0] $y [lindex $pts end-1] $y] 0.23
}
# poly bridge between two gate columns at a level (same net)
proc tr::poly_bridge {row c1 c2 lev} {
    variable poly_w
    set y [level $row $lev]
    rect poly [snap [expr {[gx $c1] - $poly_w/2.0}]] [snap [expr {$y - $poly_w/2.0}]] \
              [snap [expr {[gx $c2] + $poly_w/2.0}]] [snap [expr {$y + $poly_w/2.0}]]
}

# well tap: p+ (kind p, ties the p-well to VGND) or n+ (kind n, ties the
# n-well to VPWR) diffusion centred on x, row-local y range ya..yb, stacked
# contacts, li1 strip joined to the rail li1 it overlaps.
proc tr::tap_check {row kind x ya yb} {
    variable licon; variable tap_enc_licon
    if {$kind ni {n p}} { fail "tap kind must be n or p, got '$kind'" }
    if {$yb - $ya < $licon + 2*$tap_enc_licon - 1e-9} { fail "tap height [expr {$yb-$ya}] too short for one contact (licon.7)" }
}
proc tr::tap_draw {row kind x ya yb} {
    variable licon; variable tap_enc_licon; variable li_w; variable tap_w
    set hw [expr {$tap_w/2.0}]
    set d  [expr {$kind eq "p" ? "psubdiff" : "nsubdiff"}]
    set dc [expr {$kind eq "p" ? "psubdiffcont" : "nsubdiffcont"}]
    set y1 [Y $row $ya]; set y2 [Y $row $yb]
    set a [expr {min($y1,$y2)}]; set b [expr {max($y1,$y2)}]
    rect $d [snap [expr {$x-$hw}]] $a [snap [expr {$x+$hw}]] $b
    set n [expr {int(floor(($b - $a - 2*$tap_enc_licon + 0.17)/0.34 + 1e-9))}]
    set span [expr {($n-1)*0.34}]
    set c0 [expr {($a+$b)/2.0 - $span/2.0}]
    for {set m 0} {$m < $n} {incr m} { crect $dc $x [snap [expr {$c0 + $m*0.34}]] $licon $licon }
    rect locali [snap [expr {$x-$li_w/2.0}]] $a [snap [expr {$x+$li_w/2.0}]] $b
    # join the li1 of the rail this tap serves
    variable cell_h; variable row_h
    set yr [expr {$kind eq "n" ? $row_h : ($row == 0 ? 0 : $cell_h)}]
    rect locali [snap [expr {$x-$li_w/2.0}]] [expr {min($a,$yr)}] [snap [expr {$x+$li_w/2.0}]] [expr {max($b,$yr)}]
}
proc tr::tap {row kind x ya yb} { tap_check $row $kind $x $ya $yb; tap_draw $row $kind $x $ya $yb }

# named points of a layout (for damage tests and documentation), written
# beside the layout as <cell>.points: "name x y" per line
proc tr::note {name x y} {
    variable points
    lappend points $name $x $y
}

# ---- finish -------------------------------------------------------------------------
proc tr::finish {outdir} {
    variable cellname; variable points; variable has_plain_p
    # hvtp band across the cell (as hd, so hd neighbours' hvtp meets ours edge
    # to edge); cells with plain pfet_01v8 keep hvtp to their hvt devices only
    if {!$has_plain_p} {
        variable hvtp_band; variable width; variable cell_h
        lassign $hvtp_band a b
        hint HVTP [list 0 $a $width [expr {$cell_h - $a}]]
    }
    file mkdir $outdir
    set f [open [file join $outdir $cellname.points] w]
    foreach {n x y} $points { puts $f "$n $x $y" }
    close $f
    select top cell
    set here [pwd]
    cd $outdir
    save $cellname
    gds write $cellname
    cd $here
    puts "layout $cellname -> [file join $outdir $cellname].gds"
}

# ---- appended for the half adders (gen/ha.tcl) ------------------------------------------
# signal pin labelled on the part of the 0.17 um box around the hd track point
# tx,ty that lies inside the li1 rectangle x1 y1 x2 y2 (the shape the caller
# drew there); the track point itself must lie inside that rectangle
proc tr::pin_in {net tx ty x1 y1 x2 y2 dir} {
    if {$tx < $x1 - 1e-9 || $tx > $x2 + 1e-9 || $ty < $y1 - 1e-9 || $ty > $y2 + 1e-9} {
        fail "pin $net: track point $tx,$ty is outside its li1 shape $x1 $y1 $x2 $y2"
    }
    if {abs([trackx $tx] - $tx) > 1e-9 || abs([tracky $ty] - $ty) > 1e-9} {
        fail "pin $net: $tx,$ty is not an hd li1 track point"
    }
    variable portnum
    set h 0.085
    set a [expr {max($x1, $tx-$h)}]; set b [expr {max($y1, $ty-$h)}]
    set c [expr {min($x2, $tx+$h)}]; set d [expr {min($y2, $ty+$h)}]
    box values [i [snap $a]] [i [snap $b]] [i [snap $c]] [i [snap $d]]
    label $net FreeSans 0.2um 0 0 0 c locali
    incr portnum
    port make $portnum
    port use signal
    port class $dir
}

# ---- appended for the scan flops (cells/sdff_*, sdffr_1, sedff_1, edff_1) ----------------
# A channel grid for dense cells.  Positions p along a row: even p is diffusion
# node k = p/2 (x = tr::nx k), odd p is gate column c = (p-1)/2 (x = tr::gx c).
# Levels (row-local y): L 0.53 and U 2.19 (met1 over an mcon on the n / p node
# strip), lo / hi (the row's gate-contact levels, li1 or met1), H2 1.85 (met1
# only).  The middle rail band (y = row_h) carries li1 under the VPWR met1
# rail; a signal there cuts the rail li1 (tr::band_cut) and p nodes it
# overruns reach VPWR through met1 (tr::vpwr_stub).
variable tr::lev_L 0.53
variable tr::lev_U 2.19
variable tr::lev_H2 1.85
proc tr::ax {p} {
    if {![string is integer -strict $p] || $p < 0} { fail "position '$p' must be a non-negative integer" }
    if {$p % 2 == 0} { return [nx [expr {$p/2}]] }
    return [gx [expr {($p-1)/2}]]
}
# absolute y of a level in a row
proc tr::ly {row lev} {
    variable lev_L; variable lev_U; variable lev_H2
    switch -- $lev {
        L  { return [Y $row $lev_L] }
        U  { return [Y $row $lev_U] }
        H2 { return [Y $row $lev_H2] }
        lo - hi { return [level $row $lev] }
        default { fail "unknown level '$lev' (L lo hi H2 U)" }
    }
}
proc tr::yspan {ya yb h} {
    return [list [snap [expr {min($ya,$yb) - $h}]] [snap [expr {max($ya,$yb) + $h}]]]
}
# li1 run along a level between two positions, as tall as a gate-contact landing
# (0.33) so that it meets landings and node strips without notches
proc tr::li_run {row lev p1 p2} {
    variable li_w; variable licon; variable li_enc_licon
    set h [expr {$li_w/2.0}]
    set v [expr {$licon/2.0 + $li_enc_licon}]
    set y [ly $row $lev]
    set xa [expr {min([ax $p1],[ax $p2]) - $h}]; set xb [expr {max([ax $p1],[ax $p2]) + $h}]
    rect locali [snap $xa] [snap [expr {$y-$v}]] [snap $xb] [snap [expr {$y+$v}]]
}
# li1 rise at a position between two levels
proc tr::li_rise {row p la lb} {
    variable li_w
    set h [expr {$li_w/2.0}]
    set x [ax $p]
    lassign [yspan [ly $row $la] [ly $row $lb] $h] ya yb
    rect locali [snap [expr {$x-$h}]] $ya [snap [expr {$x+$h}]] $yb
}
# met1 run / rise.  Runs on the via levels are as tall as an mcon pad (0.23) so they
# meet pads without notches; H2 runs and rises are 0.14 lines
proc tr::m1_run {row lev p1 p2} {
    variable m1_w; variable mcon; variable m1_enc_mcon
    set h [expr {$lev eq "H2" ? $m1_w/2.0 : $mcon/2.0 + $m1_enc_mcon}]
    set y [ly $row $lev]
    set xa [expr {min([ax $p1],[ax $p2]) - $h}]; set xb [expr {max([ax $p1],[ax $p2]) + $h}]
    rect metal1 [snap $xa] [snap [expr {$y-$h}]] [snap $xb] [snap [expr {$y+$h}]]
}
proc tr::m1_rise {row p la lb} {
    variable m1_w
    set h [expr {$m1_w/2.0}]
    set x [ax $p]
    lassign [yspan [ly $row $la] [ly $row $lb] $h] ya yb
    rect metal1 [snap [expr {$x-$h}]] $ya [snap [expr {$x+$h}]] $yb
}
# li1 -> met1 contact at a position/level; orient h (pad 0.29 wide) or v (0.29 tall)
proc tr::via {row lev p {orient h}} {
    set x [ax $p]; set y [ly $row $lev]
    if {$orient eq "h"} { mcon_at $x $y } elseif {$orient eq "v"} { mcon_v $x $y } else { fail "via orientation '$orient' (h|v)" }
}
# node taps.  n node k of a row: lo (strip raised to the lo level) or L (mcon on
# the strip); p node: hi (strip lowered to the hi level), U (mcon), band (strip
# to the middle rail band)
proc tr::ntap {row k lev {orient h}} {
    variable li_w; variable licon
    set h [expr {$li_w/2.0}]
    switch -- $lev {
        lo { node_li $row n $k [expr {[ly $row lo] + ($row == 0 ? $h : -$h)}] }
        L  { node_li $row n $k [expr {[ly $row L] + ($row == 0 ? $licon/2.0 : -$licon/2.0)}]
             via $row L [expr {2*$k}] $orient }
        default { fail "n tap level '$lev' (lo|L)" }
    }
}
proc tr::ptap {row k lev {orient h}} {
    variable li_w; variable licon; variable row_h
    set h [expr {$li_w/2.0}]
    switch -- $lev {
        hi   { node_li $row p $k [expr {[ly $row hi] - ($row == 0 ? $h : -$h)}] }
        U    { node_li $row p $k [expr {[ly $row U] - ($row == 0 ? $licon/2.0 : -$licon/2.0)}]
               via $row U [expr {2*$k}] $orient }
        band { node_li $row p $k $row_h }
        default { fail "p tap level '$lev' (hi|U|band)" }
    }
}
# li1 along the middle rail band between two positions
proc tr::band_run {p1 p2} {
    variable li_w; variable row_h
    set h [expr {$li_w/2.0}]
    set xa [expr {min([ax $p1],[ax $p2]) - $h}]; set xb [expr {max([ax $p1],[ax $p2]) + $h}]
    rect locali [snap $xa] [snap [expr {$row_h-$h}]] [snap $xb] [snap [expr {$row_h+$h}]]
}
# li1 from the band through an uncontacted p node (or a diffusion-free gap) of a
# row down to that row's hi level
proc tr::band_pass {row p} {
    variable li_w; variable row_h
    set h [expr {$li_w/2.0}]
    set x [ax $p]
    set yh [expr {[ly $row hi] - ($row == 0 ? $h : -$h)}]
    rect locali [snap [expr {$x-$h}]] [snap [expr {min($yh,$row_h)}]] [snap [expr {$x+$h}]] [snap [expr {max($yh,$row_h)}]]
}
# remove the rail li1 (and its mcons) over x1..x2 (um) so signals can use the band
proc tr::band_cut {x1 x2} {
    variable li_rail_w; variable row_h; variable rail_via_x0; variable site_w; variable mcon; variable nsites
    variable width; variable li_sp; variable li_w
    set h [expr {$li_rail_w/2.0}]
    # no rail sliver narrower than a wire at the cell sides
    if {$x1 < $li_sp + $li_w} { set x1 0 }
    if {$x2 > $width - $li_sp - $li_w} { set x2 $width }
    box values [i [snap $x1]] [i [snap [expr {$row_h-$h}]]] [i [snap $x2]] [i [snap [expr {$row_h+$h}]]]
    erase locali
    for {set k 0} {$k < $nsites} {incr k} {
        set xm [expr {$rail_via_x0 + $k*$site_w}]
        if {$xm + $mcon/2.0 > $x1 - 0.17 - 1e-9 && $xm - $mcon/2.0 < $x2 + 0.17 + 1e-9} {
            box values [i [snap [expr {$xm-$mcon/2.0}]]] [i [snap [expr {$row_h-$mcon/2.0}]]] \
                       [i [snap [expr {$xm+$mcon/2.0}]]] [i [snap [expr {$row_h+$mcon/2.0}]]]
            erase viali
        }
    }
    # erasing the contacts opened the met1 rail: close it again
    variable rail_w
    rect metal1 0 [expr {$row_h - $rail_w/2.0}] $width [expr {$row_h + $rail_w/2.0}]
}
# p node to the VPWR met1 rail through an mcon at the U level
proc tr::vpwr_stub {row k} {
    variable row_h; variable rail_w; variable m1_enc_mcon; variable mcon
    ptap $row $k U h
    set x [nx $k]; set y [ly $row U]
    set hw [expr {$mcon/2.0 + $m1_enc_mcon}]
    set r [expr {$row == 0 ? $row_h - $rail_w/2.0 : $row_h + $rail_w/2.0}]
    rect metal1 [snap [expr {$x-$hw}]] [snap [expr {min($y,$r)}]] [snap [expr {$x+$hw}]] [snap [expr {max($y,$r)}]]
}
# poly of gate column c in a row between two row-local y values (0.15 wide)
proc tr::poly_v {row c ya yb {dx 0}} {
    variable poly_w
    set x [expr {[gx $c] + $dx}]
    set a [Y $row $ya]; set b [Y $row $yb]
    rect poly [snap [expr {$x-$poly_w/2.0}]] [snap [expr {min($a,$b)}]] [snap [expr {$x+$poly_w/2.0}]] [snap [expr {max($a,$b)}]]
}
# horizontal poly bar at row-local y between the gate columns c1 and c2
proc tr::poly_h {row y c1 c2} {
    variable poly_w
    set h [expr {$poly_w/2.0}]
    set yy [Y $row $y]
    set xa [expr {min([gx $c1],[gx $c2]) - $h}]; set xb [expr {max([gx $c1],[gx $c2]) + $h}]
    rect poly [snap $xa] [snap [expr {$yy-$h}]] [snap $xb] [snap [expr {$yy+$h}]]
}
# row-local y of a device edge toward the channel: n top / p bottom (bottom-row coordinates)
proc tr::dev_edge {row kind c} {
    variable devs
    set k [string index $kind 0]
    if {![dict exists $devs $row,$k,$c]} { fail "column $c of row $row has no $k device" }
    lassign [dict get $devs $row,$k,$c] ya yb
    # absolute ya..yb -> row-local channel-side edge
    if {$row == 0} { return [expr {$k eq "n" ? $yb : $ya}] }
    return [expr {$k eq "n" ? $::tr::cell_h - $ya : $::tr::cell_h - $yb}]
}
# poly from a device's channel-side edge to row-local y (the gate of one device only)
proc tr::poly_gate {row kind c y {dx 0}} {
    poly_v $row $c [dev_edge $row $kind $c] $y $dx
}
# vertical poly through the middle band at gate column c, from row 0's p device
# to row-local y of row 1 (a break in row 1: the gate continues into row 1's channel)
proc tr::poly_feed {c y1} {
    poly_v 0 $c [dev_edge 0 p $c] [expr {$::tr::cell_h - $y1}]
}
# a contacted diffusion node k (no device of its own) whose diffusion runs to the
# next node k+1 (a gateless stretch of a strip that starts at k+1 with node "-")
proc tr::diff_node {row kind k net W} {
    variable licon; variable diff_enc_licon; variable li_w; variable li_enc_licon; variable nodes
    set diff [expr {$kind eq "n" ? "ndiff" : "pdiff"}]
    set dc   [expr {$kind eq "n" ? "ndiffc" : "pdiffc"}]
    set k1 [string index $kind 0]
    set hc [expr {$licon/2.0 + $diff_enc_licon}]
    lassign [dev_y $row $k1 $W] ya yb
    rect $diff [snap [expr {[nx $k] - $hc}]] $ya [nx [expr {$k+1}]] $yb
    # one licon at the rail side, as tr::strip does for a 0.42 um device
    set railside [expr {($k1 eq "n") == ($row == 0)}]
    set yc [expr {$railside ? $ya + $diff_enc_licon + $licon/2.0 : $yb - $diff_enc_licon - $licon/2.0}]
    crect $dc [nx $k] [snap $yc] $licon $licon
    set lya [snap [expr {$yc - $licon/2.0 - $li_enc_licon}]]; set lyb [snap [expr {$yc + $licon/2.0 + $li_enc_licon}]]
    rect locali [expr {[nx $k] - $li_w/2.0}] $lya [expr {[nx $k] + $li_w/2.0}] $lyb
    dict set nodes $row,$k1,$k [list $net $ya $yb $lya $lyb]
}
# diffusion bridge joining node k1 to node k2 (a gateless stretch, no contact)
proc tr::diff_bridge {row kind k1 k2 W} {
    set diff [expr {$kind eq "n" ? "ndiff" : "pdiff"}]
    lassign [dev_y $row [string index $kind 0] $W] ya yb
    rect $diff [nx $k1] $ya [nx $k2] $yb
}
# fill between neighbouring positions p, p+1 of one net from level a to level b
# (met1 of two rises, or li1 of two lo-hi rises), so they merge without a notch
proc tr::m1_fill {row p la lb} {
    variable m1_w
    set h [expr {$m1_w/2.0}]
    lassign [yspan [ly $row $la] [ly $row $lb] $h] ya yb
    rect metal1 [snap [ax $p]] $ya [snap [ax [expr {$p+1}]]] $yb
}
proc tr::li_fill {row p} {
    variable li_w
    set h [expr {$li_w/2.0}]
    lassign [yspan [ly $row lo] [ly $row hi] $h] ya yb
    rect locali [snap [ax $p]] $ya [snap [ax [expr {$p+1}]]] $yb
}
# a pin's own met1 pad: li1 -> met1 contact at a position/level whose pad is taller by
# `ext` toward level `toward` (a lone mcon pad, 0.29 x 0.23, is below met1.6's 0.083 um2).
# The router lands its via there (block/signoff/pin_access.tcl), so keep the neighbours free.
proc tr::pin_pad {row lev p toward {ext 0.07}} {
    variable mcon; variable m1_enc_mcon; variable m1_enc_mcon_end
    via $row $lev $p
    set x [ax $p]; set y [ly $row $lev]; set yt [ly $row $toward]
    set hx [expr {$mcon/2.0 + $m1_enc_mcon_end}]; set hy [expr {$mcon/2.0 + $m1_enc_mcon}]
    if {$yt > $y} { set ya [expr {$y - $hy}]; set yb [expr {$y + $hy + $ext}] } \
    else          { set ya [expr {$y - $hy - $ext}]; set yb [expr {$y + $hy}] }
    rect metal1 [snap [expr {$x-$hx}]] [snap $ya] [snap [expr {$x+$hx}]] [snap $yb]
}
