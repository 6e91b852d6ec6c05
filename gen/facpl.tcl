# facpl generator: CPL (complementary pass-transistor logic) full adder,
# after the paper's Figure 2 (Matrix, Pull-up and Inverter blocks).
#
#   bottom row (row 0): carry   CO  = CIN ? (A|B) : (A&B),  COb its complement
#   top row    (row 1): sum     S   = CIN ? !(A^B) : (A^B), Sb  its complement
#
# Blocks (sizing variables, um):
#   Matrix  (Wm)  20 nfet_01v8 pass transistors.  Level 1 is selected by B/Bb:
#                 X = A^B, XN = !X (sum row); OR, AND, NOR, NAND of A,B (carry
#                 row).  Level 2 is selected by CIN/Cb: S, Sb, CO, COb.
#   Pull-up (Wpu) 4 pfet_01v8 (not hvt), cross-coupled on S/Sb and CO/COb,
#                 restoring the high level the nfets pass degraded.
#   Inverter(Win, Wip) the two output inverters SUM = !Sb, COUT = !COb.
#   Input stage   (fixed, minimum size 0.42/0.42, not a sizing variable): the
#                 Matrix needs complementary inputs, so each row makes its own
#                 Ab, Bb, Cb with three inverters (6 in all, 12 devices).  The
#                 inverter pairs of one input share a gate column through both
#                 rows, so A, B, CIN reach both rows in poly.
#
# Layout (row-local y; the top row is the mirror image):
#   left to right in each row: input stage | Matrix | Pull-up | Inverter; the
#   input stage and the Pull-up blocks sit at one x in both rows.
#   Matrix gates: B of both rows joins one poly trunk under the VPWR rail
#   (0.15 wide at 2.72, nothing else reaches that band over the Matrix);
#   C, Bb, Cb each have an li1 trunk at 1.58, 1.92, 2.26 carrying their pads,
#   so the Matrix gates need no routing.  Chains are ordered so that
#   neighbouring pads of different nets are >= 0.54 apart (C next to Cb only).
#
# Folding: a width above one finger (n 0.69: n diff up to 0.34 from the
# n-well, poly contacts at >= 1.24; p 0.885: poly contact at 1.24 to p diff
# >= 0.235) is split in fingers:
#   Matrix: nf slices of the chain, each its own strip with its own level-1
#     nodes; the slices' finger widths differ by 10 nm (LVS tells the slices
#     apart by W only; netgen's tolerance is 1 %), nf the smallest that allows
#     it.  The sum row's slices may be cut in two (it has room to spare).
#   Pull-up: the cross-coupled pair repeated nf times, mirrored, sharing nodes.
#   Inverter: a strip of nf fingers joined by one poly bar with one contact.
#   Pull-up and Inverter fingers are equal (W/nf on the 5 nm grid, nf the
#   smallest count that allows it): a strip of unequal fingers would step its
#   diffusion beside a gate (poly.7).
# Supported widths: facpl_bounds (min, max, gaps); facpl_snap rounds a width
# to the nearest buildable one.  The cell width is (node positions + 1) sites.
#
# Routing: each row's nets are routed on li1 and met1 over a grid (x: the
# diffusion node pitch 0.46; y: 0.51 0.85 1.24 1.58 1.92 2.26, no via at 2.26)
# by a negotiated-congestion (PathFinder) maze router below; gate contacts
# that are not on trunks choose their level among the legal ones.  Rows meet
# only through poly (the input columns and the B trunk).  If a placement does
# not route, other placements are tried (wider or closer sum-row slices,
# spare positions between blocks; up to 6).
#
# Inputs (set by the cell script or tech/build_gen.tcl):
#   facpl_name   cell base name (sky130_tallrow__<name>)
#   facpl_sizes  {Wm Wpu Win Wip} in um
# Without facpl_name set this file only defines procedures (facpl_bounds,
# facpl::fingers, facpl::check_sizes; gen/facpl_cdl.tcl uses them).

namespace eval facpl {
    variable fmax_n 0.69       ;# widest n finger of an output inverter (as the Matrix; poly bar and contact at 1.24)
    variable fmax_m 0.69       ;# widest Matrix finger: n diff up to 0.965 (0.34 from the n-well), pads >= 1.24
    variable fmax_p 0.885      ;# widest p finger (poly contact at 1.24 to p diff 0.235, licon.9 + psdm.5a)
    variable wmin   0.42       ;# model-bin minimum W (template w_min_n / w_min_p)
    variable win_in 0.42       ;# input-stage inverters, n and p
    # supported sizing range per variable (um): min max kind
    variable vars {Wm {0.42 1.37 m} Wpu {0.42 2.65 p} Win {0.42 2.56 n} Wip {0.42 2.65 p}}
    # row-local routing tracks (hd li1 tracks) and gate contact levels
    # (0.51, 0.85 are hd tracks; above, 0.34 apart from 1.24 so that a gate
    # contact at 1.24 clears a 0.69 Matrix finger and the trunks fit under the
    # B poly trunk; no via at 2.26, too near the VPWR rail)
    variable tracks {0.51 0.85 1.24 1.58 1.92 2.26}
    variable levels {0.51 0.85 0.99 1.24 1.58 1.92 2.26}
    variable inidx  0          ;# index of the input stage among the blocks of a row
    variable yp_li  1.835      ;# p nodes' li1 reaches down to here (covers the 1.92 track)
    variable ybar   1.24       ;# poly bar joining the fingers of an output inverter
    variable ypoly  2.72       ;# poly trunk of the B gates of both rows, under the VPWR rail
    variable wpoly  0.15       ;# its width (0.22 from the pads at 2.26 of either row)
    variable align  {{0 0} {3 2}} ;# blocks at one offset in row 0 / row 1: input stage, Pull-up
}

# ---- sizing bounds ------------------------------------------------------------------
# facpl_bounds -> dict  var -> {min <um> max <um> gaps {{lo hi} ...}}
#   a width W is realisable iff min <= W <= max, W on the 5 nm grid and W not
#   inside an open gap (lo, hi).  n widths: one finger covers 0.42..0.64, two
#   fingers start at 0.84, so (0.64, 0.84) cannot be built with W >= 0.42 fingers.
proc facpl_bounds {} {
    # scanned on the 5 nm grid with the folding procedure itself: a gap is an
    # open interval of widths it cannot build
    variable ::facpl::bounds_cache
    if {[info exists ::facpl::bounds_cache]} { return $::facpl::bounds_cache }
    set d [dict create]
    foreach {v spec} $::facpl::vars {
        lassign $spec lo hi kind
        set gaps {}; set last ""; set open ""
        for {set u [expr {round($lo/0.005)}]} {$u <= round($hi/0.005)} {incr u} {
            set W [format %.3f [expr {$u * 0.005}]]
            set ok [expr {![catch {facpl::fingers $W $kind 0}]}]
            if {!$ok && $open eq ""} { set open $last }
            if {$ok && $open ne ""} { lappend gaps [list $open $W]; set open "" }
            if {$ok} { set last $W }
        }
        if {$open ne ""} { error "facpl: internal: $v max $hi is not realisable" }
        dict set d $v [dict create min $lo max $hi gaps $gaps \
            grid [expr {$kind eq "m" ? "0.005" : "W/nf on 0.005 for some finger count nf"}]]
    }
    set ::facpl::bounds_cache $d
    return $d
}
# nearest realisable width (for a sizing loop): clamps to the bounds and moves a
# width inside a gap to the nearer gap edge (ties go up)
proc facpl_snap {var W} {
    set b [dict get [facpl_bounds] $var]
    set W [expr {max([dict get $b min], min([dict get $b max], $W))}]
    foreach g [dict get $b gaps] {
        lassign $g lo hi
        if {$W > $lo && $W < $hi} { set W [expr {($W - $lo) < ($hi - $W) ? $lo : $hi}] }
    }
    # nearest width on the grid that folds into equal fingers
    set kind [lindex [dict get $::facpl::vars $var] 2]
    set u [expr {round($W / 0.005)}]
    for {set d 0} {$d < 40} {incr d} {
        foreach c [list [expr {$u - $d}] [expr {$u + $d}]] {
            set w [format %.3f [expr {$c * 0.005}]]
            if {$w < [dict get $b min] - 1e-9 || $w > [dict get $b max] + 1e-9} continue
            if {![catch {facpl::fingers $w $kind}]} { return $w }
        }
    }
    error "facpl_snap: no realisable $var near $W"
}
# finger widths of one device of total width W (kind n|p): list of nf widths
proc facpl::fingers {W kind {strict 1}} {
    # kind n (output inverter nfet), m (Matrix nfet), p (pfet).  Equal fingers
    # (5 nm grid), except the Matrix: its nf slices need distinct finger
    # widths (10 nm apart, netgen tolerates 1 %), since LVS tells the slices apart only by W; the
    # smallest nf that allows it is taken.
    variable fmax_n; variable fmax_m; variable fmax_p; variable wmin
    if {![string is double -strict $W]} { error "facpl: width '$W' is not a number" }
    set u [expr {round($W / 0.005)}]
    if {abs($u * 0.005 - $W) > 1e-6} { error "facpl: width $W um is off the 5 nm grid" }
    set fmax [dict get [list n $fmax_n m $fmax_m p $fmax_p] $kind]
    set fu [expr {round($fmax / 0.005)}]
    set mu [expr {round($wmin / 0.005)}]
    set nf [expr {($u + $fu - 1) / $fu}]
    if {$kind ne "m" || $nf == 1} {
        # equal fingers (a strip of unequal ones would step its diffusion
        # beside a gate: poly.7)
        set base [expr {$u / $nf}]; set r [expr {$u % $nf}]
        if {$base < $mu} {
            error "facpl: $kind width $W um cannot be folded into fingers of $wmin..$fmax um"
        }
        if {$r && $strict} {
            # more fingers, if some count splits W evenly
            for {set n2 [expr {$nf + 1}]} {$n2 * $mu <= $u} {incr n2} {
                if {$u % $n2 == 0} { set nf $n2; set base [expr {$u / $nf}]; set r 0; break }
            }
            if {$r} {
                error "facpl: $kind width $W um does not split into equal fingers of $wmin..$fmax um on the 5 nm grid (facpl_snap gives the nearest width that does)"
            }
        }
        set l {}
        for {set i 0} {$i < $nf} {incr i} { lappend l [format %.3f [expr {($base + ($i < $r ? 1 : 0)) * 0.005}]] }
        return $l
    }
    # slices 10 nm apart: netgen's property tolerance is 1 %
    for {} {$nf * $mu <= $u} {incr nf} {
        set a [expr {($u - $nf*($nf-1)) / $nf}]; set ra [expr {($u - $nf*($nf-1)) % $nf}]
        if {$a >= $mu && $a + 2*($nf - 1) + ($ra > 0 ? 1 : 0) <= $fu} {
            set l {}
            for {set i 0} {$i < $nf} {incr i} {
                lappend l [format %.3f [expr {($a + 2*$i + ($i >= $nf - $ra ? 1 : 0)) * 0.005}]]
            }
            return $l
        }
    }
    error "facpl: Matrix width $W um cannot be folded into slices of distinct finger widths $wmin..$fmax um"
}
# validate a sizing point {Wm Wpu Win Wip}; error names the variable and bound
proc facpl::check_sizes {sizes} {
    variable vars
    if {[llength $sizes] != 4} { error "facpl: need 4 widths {Wm Wpu Win Wip}, got '$sizes'" }
    set b [facpl_bounds]
    foreach {v spec} $vars W $sizes {
        lassign $spec lo hi kind
        if {![string is double -strict $W]} { error "facpl: $v = '$W' is not a number" }
        if {$W < $lo - 1e-9 || $W > $hi + 1e-9} { error "facpl: $v = $W um outside the supported range $lo .. $hi um" }
        foreach g [dict get $b $v gaps] {
            lassign $g glo ghi
            if {$W > $glo + 1e-9 && $W < $ghi - 1e-9} {
                error "facpl: $v = $W um lies in the gap ($glo, $ghi) um that the folding cannot build (facpl_snap gives the nearest width)"
            }
        }
        fingers $W $kind
    }
}

# ---- circuit (one row each) ---------------------------------------------------------------
# Chains are node gate node ... lists; every device lies between its two nodes.
# The gate nets of the Matrix have fixed contact levels (row-local y), each an
# li1 trunk along the Matrix: B 1.19, C 1.53, Bb 1.87, Cb 2.21.  Neighbouring
# gate columns of different nets need pads >= 0.54 apart, so the chains are
# ordered with C next to Cb only, Bb next to B only (B may also meet Cb):
# Carry row, CO side:  AND -Bb- B -B- OR -Bb- A -B- AND -Cb- CO -C- OR
#   OR = B ? B : A, AND = B ? A : B, CO = CIN ? OR : AND
# Carry row, COb side: NAND -Bb- Bb -B- NOR -Bb- Ab -B- NAND -Cb- COb -C- NOR
# Sum row (an Euler circuit through XN):
#   XN -Bb- Ab -B- X -Bb- A -B- XN -Cb- Sb -C- X -Cb- S -C- XN
#   X = B ? Ab : A = A^B, XN = !X, S = CIN ? XN : X (= SUM), Sb = !S
# (data inputs near the left end, where the input stage is; outputs near the
# right end, where the Pull-up and Inverter blocks are.)
# A folded Matrix is nf slices of its chain, alternately mirrored; the level-1
# nodes (OR AND NOR NAND X XN) belong to their slice and are shared only where
# two slices abut (gen/facpl_cdl.tcl writes the same slices).
proc facpl::chains {} {
    return [dict create \
        co   {{AND Bb_c B B OR Bb_c A B AND Cb_c CO C OR} {OR AND}} \
        cob  {{NAND Bb_c Bb_c B NOR Bb_c Ab_c B NAND Cb_c COb C NOR} {NOR NAND}} \
        sum  {{XN Bb_s Ab_s B X Bb_s A B XN Cb_s Sb C X Cb_s S C XN} {X XN}} \
        puc  {{CO COb VPWR CO COb} {}} \
        pus  {{S Sb VPWR S Sb} {}}]
}
proc facpl::gate_level {net row} {
    # B rides a poly trunk under the VPWR rail (frees li1 at 1.19)
    if {$net eq "B"} { return poly }
    switch -glob -- $net { C { return 1.58 } Bb_* { return 1.92 } Cb_* { return 2.26 } }
    error "facpl: internal: no trunk level for gate net $net"
}

# nf copies of a chain, alternately mirrored so that neighbours share an end
# node; fingers = list of nf finger widths; internal = nets local to a copy
# (named <net>_<copy>, merged where copies share a node).  Returns a strip spec
# (node W node W ... node) and the list of gate nets per column.
proc facpl::repeat {chain internal fingers} {
    set rev {}
    for {set i [expr {[llength $chain] - 1}]} {$i >= 0} {incr i -1} { lappend rev [lindex $chain $i] }
    set nodes {}; set ws {}; set gates {}
    set i 0
    foreach w $fingers {
        set c [expr {$i % 2 ? $rev : $chain}]
        set first [expr {$i == 0 ? 0 : 2}]
        if {$i == 0} { lappend nodes [list [lindex $c 0] $i] }
        foreach {g n} [lrange $c 1 end] { lappend ws $w; lappend nodes [list $n $i]; lappend gates $g }
        incr i
    }
    # internal nets: copy i's node n is n_i; a shared end node joins two copies
    set parent [dict create]
    proc ::facpl::uf_find {pv x} { upvar $pv p; while {[dict exists $p $x] && [dict get $p $x] ne $x} { set x [dict get $p $x] }; return $x }
    set per [expr {([llength $chain] - 1) / 2}]
    for {set i 1} {$i < [llength $fingers]} {incr i} {
        set n [lindex $nodes [expr {$i * $per} ] 0]
        if {$n in $internal} {
            set a [uf_find parent ${n}_[expr {$i-1}]]; set b [uf_find parent ${n}_$i]
            if {$a ne $b} { dict set parent $b $a }
        }
    }
    # within a copy a net that opens and closes the chain is one node
    set spec {}
    set k 0
    foreach nd $nodes {
        lassign $nd n i
        if {$n in $internal} {
            # the end node at a junction belongs to the earlier copy
            set n [uf_find parent ${n}_$i]
        }
        if {$k > 0} { lappend spec [lindex $ws [expr {$k-1}]] }
        lappend spec $n
        incr k
    }
    return [list $spec $gates]
}

# ---- blocks --------------------------------------------------------------------------------
# A block: dict  n {{first spec gates} ...}  p {...}  islands {{net cols kind} ...}
#   positions relative to the block; gates: gate net per column of the strip
#   island kind: "free" (one column, contact level chosen by the router),
#   "bar" (columns joined by a poly bar at ybar, one contact on it),
#   "span" (column through both rows: input stage)
proc facpl::blk_strip {blkvar kind first spec gates {maxlc 99}} {
    upvar $blkvar b
    dict lappend b $kind [list $first $spec $gates $maxlc]
}
proc facpl::input_block {row} {
    variable win_in
    set s [expr {$row == 0 ? "_c" : "_s"}]
    set w $win_in
    set b [dict create n {} p {} islands {}]
    blk_strip b n 0 [list Cb$s $w VGND $w Ab$s] {C A}
    blk_strip b n 4 [list VGND $w Bb$s] {B}
    blk_strip b p 0 [list Cb$s $w VPWR $w Ab$s] {C A}
    blk_strip b p 4 [list VPWR $w Bb$s] {B}
    dict set b islands [list {C {0} span} {A {1} span} {B {4} span}]
    return $b
}
proc facpl::matrix_block {chain fingers {gap 1} {split 0}} {
    # nf slices of the chain, each its own strip (gap empty node positions
    # between slices) with its own level-1 nodes <net>_<slice>; split: the
    # chain is cut at its middle node into two strips (one empty position
    # between them), which leaves room to reach the nodes in between
    lassign $chain ch internal
    set b [dict create n {} p {} islands {}]
    set per [expr {([llength $ch] - 1) / 2}]
    if {$split} {
        set h [expr {$per / 2}]
        set parts [list [lrange $ch 0 [expr {2*$h}]] [lrange $ch [expr {2*$h}] end]]
    } else {
        set parts [list $ch]
    }
    set first 0; set i 0
    foreach w $fingers {
        set pi 0
        foreach part $parts {
            set spec {}; set gates {}
            foreach {n g} [concat $part {{}}] {
                if {$n in $internal} { set n ${n}_$i }
                lappend spec $n
                if {$g ne ""} { lappend spec $w; lappend gates $g }
            }
            # one contact per node: the li1 track at 0.85 stays free for routing
            blk_strip b n $first $spec $gates 1
            set c $first
            foreach g $gates { dict lappend b islands [list $g [list $c] trunk]; incr c }
            incr pi
            set first [expr {$first + [llength $gates] + 1 + ($pi < [llength $parts] ? 1 : $gap)}]
        }
        incr i
    }
    return $b
}
proc facpl::pullup_block {chain fingers} {
    lassign $chain ch internal
    lassign [repeat $ch $internal $fingers] spec gates
    set b [dict create n {} p {} islands {}]
    blk_strip b p 0 $spec $gates
    set c 0
    foreach g $gates { dict lappend b islands [list $g [list $c] free]; incr c }
    return $b
}
# output inverter in -> out: nf_n n fingers, nf_p p fingers, right-aligned, the
# output node at the right end of both strips; one poly bar, one contact
proc facpl::inverter_block {in out fn fp} {
    set nn [llength $fn]; set np [llength $fp]
    set m [expr {max($nn, $np)}]
    set b [dict create n {} p {} islands {}]
    foreach kind {n p} f [list $fn $fp] rail {VGND VPWR} {
        set k [llength $f]
        # nodes from the right: out rail out rail ...
        set nodes {}
        for {set i 0} {$i <= $k} {incr i} { set nodes [linsert $nodes 0 [expr {$i % 2 ? $rail : $out}]] }
        set spec [list [lindex $nodes 0]]; set gates {}
        for {set i 0} {$i < $k} {incr i} { lappend spec [lindex $f $i] [lindex $nodes [expr {$i+1}]]; lappend gates $in }
        blk_strip b $kind [expr {$m - $k}] $spec $gates
    }
    set cols {}
    for {set c 0} {$c < $m} {incr c} { lappend cols $c }
    dict set b islands [list [list $in $cols bar]]
    return $b
}
proc facpl::blk_span {b kind} {
    set lo {}; set hi {}
    foreach s [dict get $b $kind] {
        lassign $s first spec
        set last [expr {$first + ([llength $spec] - 1) / 2}]
        if {$lo eq "" || $first < $lo} { set lo $first }
        if {$hi eq "" || $last > $hi} { set hi $last }
    }
    return [list $lo $hi]
}
# place blocks left to right: n strips and p strips of different blocks keep
# one empty node position between them (diffusion spacing); blocks may touch
# at one position when one has only n and the other only p there.
# spread: extra empty positions between blocks.  Returns list of offsets.
proc facpl::pack {blocks spread {force {}}} {
    set lastn -100; set lastp -100; set rmax -1
    set offs {}
    set first 1
    set idx -1
    foreach b $blocks {
        incr idx
        lassign [blk_span $b n] na nb
        lassign [blk_span $b p] pa pb
        set rlo [expr {min([expr {$na eq "" ? 1e9 : $na}], [expr {$pa eq "" ? 1e9 : $pa}])}]
        set o 0
        if {!$first} {
            set o [expr {$rmax + 1 - $rlo + $spread}]
            if {$na ne ""} { set o [expr {max($o, $lastn + 2 - $na)}] }
            if {$pa ne ""} { set o [expr {max($o, $lastp + 2 - $pa)}] }
        }
        set first 0
        if {[dict exists $force $idx]} {
            if {[dict get $force $idx] < $o} { error "facpl: internal: block $idx cannot sit at [dict get $force $idx]" }
            set o [dict get $force $idx]
        }
        lappend offs [expr {int($o)}]
        if {$nb ne ""} { set lastn [expr {$o + $nb}] }
        if {$pb ne ""} { set lastp [expr {$o + $pb}] }
        set rmax [expr {max($rmax, max([expr {$nb eq "" ? -1 : $nb}], [expr {$pb eq "" ? -1 : $pb}]) + $o)}]
    }
    return [list $offs [expr {int($rmax)}]]
}

# =====================================================================================
# Router: negotiated congestion (PathFinder) on a two-layer grid per row.
#   states  L,k,j (li1)  M,k,j (met1)  at x = node k, y = track j (row-local)
#   C,i,n   virtual: candidate n of gate island i (contact level + li1 landing)
# =====================================================================================
namespace eval facpl::rt {
    variable K 0
    variable J 6
    variable fixed     ;# dict state -> net (node strips, rails)
    variable terms     ;# dict net -> list of terminals {node {states}} | {isl id}
    variable isl       ;# dict id -> {net c cands}   cands: list of {y pts} (pts: L states)
    variable occ       ;# dict res -> dict net count
    variable hist      ;# dict res -> history cost
    variable route     ;# dict net -> dict pts edges vias cands
    variable pres 0.5
    variable fpads {}   ;# fixed pads {col y net} (Matrix trunks)
    variable pt2cand    ;# dict net,state -> {island cand ...} contacts landing on that li1 point
    variable hinc 1.0
    variable pgrow 1.3
}

# --- binary heap of {cost state} --------------------------------------------------------
proc facpl::rt::hpush {hv cost item} {
    upvar $hv h
    lappend h [list $cost $item]
    set i [expr {[llength $h] - 1}]
    while {$i > 0} {
        set p [expr {($i - 1) / 2}]
        if {[lindex $h $p 0] <= $cost} break
        set t [lindex $h $p]; lset h $p [lindex $h $i]; lset h $i $t
        set i $p
    }
}
proc facpl::rt::hpop {hv} {
    upvar $hv h
    set top [lindex $h 0]
    set last [lindex $h end]
    set h [lreplace $h end end]
    set n [llength $h]
    if {$n == 0} { return $top }
    lset h 0 $last
    set i 0
    set c [lindex $last 0]
    while {1} {
        set l [expr {2*$i + 1}]; set r [expr {$l + 1}]; set m $i; set mc $c
        if {$l < $n && [lindex $h $l 0] < $mc} { set m $l; set mc [lindex $h $l 0] }
        if {$r < $n && [lindex $h $r 0] < $mc} { set m $r; set mc [lindex $h $r 0] }
        if {$m == $i} break
        set t [lindex $h $m]; lset h $m [lindex $h $i]; lset h $i $t
        set i $m
    }
    return $top
}

proc facpl::rt::others {res net} {
    variable occ
    if {![dict exists $occ $res]} { return 0 }
    set n 0
    dict for {nn c} [dict get $occ $res] { if {$nn ne $net && $c > 0} { incr n } }
    return $n
}
proc facpl::rt::rescost {res net} {
    variable hist; variable pres
    set h [expr {[dict exists $hist $res] ? [dict get $hist $res] : 0.0}]
    return [expr {(1.0 + $h) * (1.0 + $pres * [others $res $net])}]
}
proc facpl::rt::ptcost {s net} {
    variable fixed
    if {[dict exists $fixed $s] && [dict get $fixed $s] ne $net} { return {} }
    return [rescost $s $net]
}
proc facpl::rt::viacost {k j net} {
    variable J
    set c [rescost V,$k,$j $net]
    if {$j > 0}        { set c [expr {$c + [rescost VP,$k,[expr {$j-1}] $net] - 1.0}] }
    if {$j < $J - 1}   { set c [expr {$c + [rescost VP,$k,$j $net] - 1.0}] }
    return $c
}
# resources a via at k,j takes: its own marker and the two vertical pairs
proc facpl::rt::viares {k j} {
    variable J
    set r [list V,$k,$j]
    if {$j > 0}      { lappend r VP,$k,[expr {$j-1}] }
    if {$j < $J - 1} { lappend r VP,$k,$j }
    return $r
}
# pads of neighbour columns conflict when closer than 0.54 um in y (0.33 pad +
# 0.21 poly spacing); same net may share the level exactly (pads are joined)
proc facpl::rt::padcost {id n} {
    # pads of neighbouring columns must be >= 0.54 um apart in y (0.33 pad +
    # 0.21 poly spacing), unless they are one net at one level (joined)
    variable isl; variable route; variable pres; variable hist; variable fpads
    lassign [dict get $isl $id] net cols cands
    lassign [lindex $cands $n] y pts mycols
    set c 0.0
    dict for {pnet r} $route {
        foreach ch [dict get $r cands] {
            lassign $ch pid pn
            if {$pid == $id && $pn == $n} continue
            lassign [lindex [dict get $isl $pid] 2 $pn] py ppts pc
            set dy [expr {abs($py - $y)}]
            if {$dy >= 0.54 - 1e-9 || ($pnet eq $net && $dy < 1e-9)} continue
            set near 0
            foreach a $mycols { foreach b $pc { if {abs($a - $b) <= 1} { set near 1 } } }
            if {!$near} continue
            if {$pnet eq $net} { return {} }
            set key P,[expr {min([lindex $mycols 0], [lindex $pc 0])}]
            set h [expr {[dict exists $hist $key] ? [dict get $hist $key] : 0.0}]
            set c [expr {$c + (1.0 + $h) * $pres * 4.0}]
        }
    }
    foreach fp $fpads {
        lassign $fp pc py pnet
        set dy [expr {abs($py - $y)}]
        if {$dy >= 0.54 - 1e-9 || ($pnet eq $net && $dy < 1e-9)} continue
        foreach a $mycols { if {abs($a - $pc) <= 1} { return {} } }
    }
    return $c
}

proc facpl::rt::neighbours {s} {
    variable K; variable J
    lassign [split $s ,] L k j
    set out {}
    if {$k > 0}        { lappend out $L,[expr {$k-1}],$j }
    if {$k < $K - 1}   { lappend out $L,[expr {$k+1}],$j }
    if {$j > 0}        { lappend out $L,$k,[expr {$j-1}] }
    if {$j < $J - 1}   { lappend out $L,$k,[expr {$j+1}] }
    return $out
}

# route one net: Prim-style, each step a Dijkstra from the tree to the nearest
# unconnected terminal.  Islands are graph nodes I,<id>, entered and left
# through their contact candidates C,<id>,<n>.  Returns 1 on success.
proc facpl::rt::route_net {net} {
    variable terms; variable isl; variable route; variable pt2cand
    set tl [dict get $terms $net]
    dict set route $net [dict create pts {} edges {} vias {} cands {}]
    set tree [dict create]
    set done [dict create]
    # start from the first terminal
    set t0 [lindex $tl 0]
    if {[lindex $t0 0] eq "node"} {
        foreach s [lindex $t0 1] { dict set tree $s 1 }
        dict set route $net pts [lindex $t0 1]
    } else {
        dict set tree I,[lindex $t0 1] 1
    }
    dict set done 0 1
    while {[dict size $done] < [llength $tl]} {
        set tgt [dict create]
        set i 0
        foreach t $tl {
            if {![dict exists $done $i]} {
                if {[lindex $t 0] in {node any}} {
                    foreach s [lindex $t 1] { dict set tgt $s $i }
                } else {
                    dict set tgt I,[lindex $t 1] $i
                }
            }
            incr i
        }
        set h {}
        set dist [dict create]; set prev [dict create]
        foreach s [dict keys $tree] { dict set dist $s 0.0; dict set prev $s ""; hpush h 0.0 $s }
        set found ""
        while {[llength $h]} {
            lassign [hpop h] d s
            if {$d > [dict get $dist $s] + 1e-12} continue
            if {[dict exists $tgt $s] && ![dict exists $tree $s]} { set found $s; break }
            foreach {nb c} [expand $s $net] {
                set nd [expr {$d + $c}]
                if {![dict exists $dist $nb] || $nd < [dict get $dist $nb] - 1e-12} {
                    dict set dist $nb $nd; dict set prev $nb $s
                    hpush h $nd $nb
                }
            }
        }
        if {$found eq ""} { return 0 }
        set path {}
        set s $found
        while {$s ne ""} { set path [linsert $path 0 $s]; set s [dict get $prev $s] }
        commit_path $net $path tree
        set ti [dict get $tgt $found]
        dict set done $ti 1
        set t [lindex $tl $ti]
        if {[lindex $t 0] eq "node"} {
            foreach s [lindex $t 1] {
                dict set tree $s 1
                dict set route $net pts [concat [dict get $route $net pts] [list $s]]
            }
        }
    }
    return 1
}
proc facpl::rt::candcost {id n net} {
    variable isl
    lassign [lindex [dict get $isl $id] 2 $n] y pts
    set c 0.3
    foreach p $pts {
        set pc [ptcost $p $net]
        if {$pc eq ""} { return "" }
        set c [expr {$c + $pc}]
    }
    set pc [padcost $id $n]
    if {$pc eq ""} { return "" }
    return [expr {$c + $pc}]
}
# chosen candidates of island id in the net's current route
proc facpl::rt::chosen {net id} {
    variable route
    set l {}
    foreach ch [dict get $route $net cands] { if {[lindex $ch 0] == $id} { lappend l [lindex $ch 1] } }
    return $l
}
# moves from state s: list of neighbour cost
proc facpl::rt::expand {s net} {
    variable isl; variable pt2cand
    set out {}
    lassign [split $s ,] L a b
    if {$L eq "I"} {
        # leave an island through a contact (one contact only, unless the
        # island allows several)
        lassign [dict get $isl $a] inet cols cands kind multi
        if {!$multi && [llength [chosen $net $a]]} { return {} }
        set n 0
        foreach cand $cands {
            set cc [candcost $a $n $net]
            if {$cc ne ""} { lappend out C,$a,$n $cc }
            incr n
        }
        return $out
    }
    if {$L eq "C"} {
        # a contact leads into its island and onto its li1 points
        lappend out I,$a 0.0
        foreach p [lindex [dict get $isl $a] 2 $b 1] { lappend out $p 0.0 }
        return $out
    }
    set k $a; set j $b
    foreach nb [neighbours $s] {
        set pc [ptcost $nb $net]
        if {$pc eq ""} continue
        set base [expr {$L eq "L" ? 1.6 : 1.0}]
        lappend out $nb [expr {$base * $pc}]
    }
    set o [expr {$L eq "L" ? "M" : "L"}]
    set pc [ptcost $o,$k,$j $net]
    if {$pc ne "" && $j < 5} { lappend out $o,$k,$j [expr {1.2 * $pc + [viacost $k $j $net]}] }
    # contacts of this net's islands on this li1 point
    if {$L eq "L" && [dict exists $pt2cand $net,$s]} {
        foreach {id n} [dict get $pt2cand $net,$s] {
            lassign [dict get $isl $id] inet cols cands kind multi
            if {!$multi && [llength [chosen $net $id]] && $n ni [chosen $net $id]} continue
            set cc [candcost $id $n $net]
            if {$cc ne ""} { lappend out C,$id,$n $cc }
        }
    }
    return $out
}
proc facpl::rt::commit_path {net path treevar} {
    variable route; variable isl
    upvar $treevar tree
    set r [dict get $route $net]
    set prevs ""
    foreach s $path {
        lassign [split $s ,] L a b
        if {$L eq "I"} {
            dict set tree $s 1
        } elseif {$L eq "C"} {
            if {[list $a $b] ni [dict get $r cands]} { dict lappend r cands [list $a $b] }
            dict set tree $s 1
            foreach p [lindex [dict get $isl $a] 2 $b 1] {
                dict set tree $p 1
                dict lappend r pts $p
            }
        } else {
            dict set tree $s 1
            dict lappend r pts $s
            if {$prevs ne "" && [string match {[LM],*} $prevs]} {
                lassign [split $prevs ,] L0 a0 b0
                if {$L0 ne $L} {
                    dict lappend r vias $a,$b
                } else {
                    dict lappend r edges [list $prevs $s]
                }
            }
        }
        dict set route $net $r
        set prevs $s
    }
    dict set route $net $r
}
# resources used by a net's route
proc facpl::rt::net_res {net} {
    variable route
    set res [dict create]
    set r [dict get $route $net]
    foreach p [dict get $r pts] { dict set res $p 1 }
    foreach v [dict get $r vias] { lassign [split $v ,] k j; foreach x [viares $k $j] { dict set res $x 1 } }
    return [dict keys $res]
}
proc facpl::rt::occ_add {net sign} {
    variable occ
    foreach x [net_res $net] {
        if {![dict exists $occ $x $net]} { dict set occ $x $net 0 }
        dict set occ $x $net [expr {[dict get $occ $x $net] + $sign}]
        if {[dict get $occ $x $net] <= 0} { dict unset occ $x $net }
    }
}
# overused resources and pad conflicts: list of resource names
proc facpl::rt::conflicts {} {
    variable occ; variable isl; variable route; variable fpads
    set bad {}
    dict for {x d} $occ { if {[dict size $d] > 1} { lappend bad $x } }
    set pads {}
    dict for {net r} $route {
        foreach ch [dict get $r cands] {
            lassign $ch id n
            lassign [lindex [dict get $isl $id] 2 $n] y pts cols
            lappend pads [list $id,$n $net $y $cols]
        }
    }
    set i 0
    foreach fp $fpads {
        lassign $fp c y n
        lappend pads [list F[incr i] $n $y [list $c]]
    }
    foreach a $pads {
        foreach b $pads {
            lassign $a ia na ya ca; lassign $b ib nb yb cb
            if {[string compare $ia $ib] >= 0} continue
            set dy [expr {abs($ya - $yb)}]
            if {$dy >= 0.54 - 1e-9 || ($na eq $nb && $dy < 1e-9)} continue
            set near 0
            foreach x $ca { foreach y $cb { if {abs($x - $y) <= 1} { set near 1 } } }
            if {$near} { lappend bad P,[expr {min([lindex $ca 0], [lindex $cb 0])}] }
        }
    }
    return $bad
}
proc facpl::rt::run {nets maxit} {
    variable route; variable occ; variable hist; variable pres
    set route [dict create]; set occ [dict create]; set hist [dict create]
    set pres 0.5
    for {set it 1} {$it <= $maxit} {incr it} {
        foreach net $nets {
            if {[dict exists $route $net]} { occ_add $net -1 }
            if {![route_net $net]} { return [list 0 "net $net has no path (iteration $it)"] }
            occ_add $net 1
        }
        set bad [conflicts]
        if {[llength $bad] == 0} { return [list 1 $it] }
        # next order: nets in conflict first (rotated each iteration), then the rest
        set hot {}
        foreach x $bad {
            if {[dict exists $occ $x]} { foreach n [dict keys [dict get $occ $x]] { if {$n ni $hot} { lappend hot $n } } }
        }
        if {[llength $hot]} {
            set r [expr {$it % [llength $hot]}]
            set hot [concat [lrange $hot $r end] [lrange $hot 0 [expr {$r-1}]]]
        }
        set rest {}
        foreach n $nets { if {$n ni $hot} { lappend rest $n } }
        set nets [concat $hot $rest]
        foreach x $bad {
            dict set hist $x [expr {([dict exists $hist $x] ? [dict get $hist $x] : 0.0) + $::facpl::rt::hinc}]
        }
        set pres [expr {$pres * $::facpl::rt::pgrow}]
    }
    return [list 0 "[llength $bad] conflicts left after $maxit iterations: [lrange $bad 0 7]"]
}

# =====================================================================================
# Build
# =====================================================================================
proc facpl::gy {j} { return [lindex $::facpl::tracks $j] }

# diffusion rectangles of a row (row-local y): list of {x1 y1 x2 y2}
proc facpl::strip_boxes {kind first spec} {
    set out {}
    set nn [expr {([llength $spec] + 1) / 2}]
    set Ws {}
    for {set j 1} {$j < [llength $spec]} {incr j 2} { lappend Ws [lindex $spec $j] }
    for {set n 0} {$n < $nn} {incr n} {
        set k [expr {$first + $n}]
        set x [tr::nx $k]
        set wl [expr {$n > 0 ? [lindex $Ws [expr {$n-1}]] : 1e9}]
        set wr [expr {$n < $nn-1 ? [lindex $Ws $n] : 1e9}]
        set xl [expr {$n > 0 ? [tr::gx [expr {$k-1}]] + 0.075 : $x - 0.145}]
        set xr [expr {$n < $nn-1 ? [tr::gx $k] - 0.075 : $x + 0.145}]
        set hl [expr {$n > 0 ? [lindex $Ws [expr {$n-1}]] : [lindex $Ws $n]}]
        set hr [expr {$n < $nn-1 ? [lindex $Ws $n] : [lindex $Ws [expr {$n-1}]]}]
        lassign [devy $kind $hl] ya yb
        lappend out [list $xl $ya $x $yb $kind]
        lassign [devy $kind $hr] ya yb
        lappend out [list $x $ya $xr $yb $kind]
    }
    for {set j 0} {$j < $nn - 1} {incr j} {
        set x [tr::gx [expr {$first + $j}]]
        lassign [devy $kind [lindex $Ws $j]] ya yb
        lappend out [list [expr {$x - 0.075}] $ya [expr {$x + 0.075}] $yb $kind]
    }
    return $out
}
proc facpl::devy {kind W} {
    if {$kind eq "n"} { return [list $tr::nd_bot [expr {$tr::nd_bot + $W}]] }
    return [list [expr {$tr::pd_top - $W}] $tr::pd_top]
}
# separation of two boxes (>= 0 apart in the worse axis; negative if overlapping)
proc facpl::sep {a b} {
    lassign $a ax1 ay1 ax2 ay2; lassign $b bx1 by1 bx2 by2
    set dx [expr {max($bx1 - $ax2, $ax1 - $bx2)}]
    set dy [expr {max($by1 - $ay2, $ay1 - $by2)}]
    return [expr {max($dx, $dy)}]
}
# li1 extent (row-local y) of a node's contact strip, as facpl::strip_draw paints it
proc facpl::node_li {kind W {maxlc 99}} {
    set nlc [expr {min($maxlc, int(floor(($W - 0.12 + 0.17) / 0.34 + 1e-9)))}]
    if {$kind eq "n"} {
        set c0 [expr {$tr::nd_bot + 0.145}]
        return [list [expr {$c0 - 0.165}] [expr {$c0 + ($nlc-1)*0.34 + 0.165}]]
    }
    set c0 [expr {$tr::pd_top - 0.145}]
    # p nodes reach down to the 1.92 track (no via fits at 2.26)
    return [list [expr {min($c0 - ($nlc-1)*0.34 - 0.165, $::facpl::yp_li)}] [expr {$c0 + 0.165}]]
}

# a transistor strip on shared diffusion (spec: node W node W ... node), as
# tr::strip_draw paints it but with every contact the node's diffusion holds
# (the generator's router knows each node's li1 extent from facpl::node_li and
# keeps the gate contacts clear of it).  Records tr::nodes / tr::devs so that
# tr::node_rail works on these strips.
proc facpl::strip_draw {row kind first spec {maxlc 99}} {
    set diff [expr {$kind eq "n" ? "ndiff" : "pdiff"}]
    set dc   [expr {$kind eq "n" ? "ndiffc" : "pdiffc"}]
    set nn [expr {([llength $spec] + 1) / 2}]
    set Ws {}
    for {set j 1} {$j < [llength $spec]} {incr j 2} { lappend Ws [lindex $spec $j] }
    for {set n 0} {$n < $nn} {incr n} {
        set k [expr {$first + $n}]
        set net [lindex $spec [expr {2*$n}]]
        set x [tr::nx $k]
        set wl [expr {$n > 0 ? [lindex $Ws [expr {$n-1}]] : 1e9}]
        set wr [expr {$n < $nn-1 ? [lindex $Ws $n] : 1e9}]
        set W [expr {min($wl, $wr)}]
        set xl [expr {$n > 0 ? [tr::gx [expr {$k-1}]] + 0.075 : $x - 0.145}]
        set xr [expr {$n < $nn-1 ? [tr::gx $k] - 0.075 : $x + 0.145}]
        # each half of the node as high as the device beside it, so that the
        # extracted W of every device is its own (fingers of distinct widths)
        set hl [expr {$n > 0 ? [lindex $Ws [expr {$n-1}]] : [lindex $Ws $n]}]
        set hr [expr {$n < $nn-1 ? [lindex $Ws $n] : [lindex $Ws [expr {$n-1}]]}]
        lassign [devy $kind $hl] ya yb
        rrect $diff $row $xl $ya $x $yb
        lassign [devy $kind $hr] ya yb
        rrect $diff $row $x $ya $xr $yb
        lassign [devy $kind $W] ya yb
        set nlc [expr {min($maxlc, int(floor(($W - 0.12 + 0.17) / 0.34 + 1e-9)))}]
        if {$nlc < 1} { error "facpl: node $net at x=$x: diffusion $W too short for a contact (licon.5)" }
        set span [expr {($nlc - 1) * 0.34}]
        if {$kind eq "n"} { set yc0 [expr {$ya + 0.145}] } else { set yc0 [expr {$yb - 0.145 - $span}] }
        for {set m 0} {$m < $nlc} {incr m} {
            set yc [tr::snap [expr {$yc0 + $m * 0.34}]]
            rrect $dc $row [expr {$x - 0.085}] [expr {$yc - 0.085}] [expr {$x + 0.085}] [expr {$yc + 0.085}]
        }
        set lya [tr::snap [expr {$yc0 - 0.165}]]; set lyb [tr::snap [expr {$yc0 + $span + 0.165}]]
        if {$kind eq "p"} { set lya [expr {min($lya, $::facpl::yp_li)}] }
        rrect locali $row [expr {$x - 0.085}] $lya [expr {$x + 0.085}] $lyb
        set a [tr::Y $row $ya]; set b [tr::Y $row $yb]
        set la [tr::Y $row $lya]; set lb [tr::Y $row $lyb]
        dict set ::tr::nodes $row,$kind,$k [list $net [expr {min($a,$b)}] [expr {max($a,$b)}] [expr {min($la,$lb)}] [expr {max($la,$lb)}]]
    }
    set dt [expr {$kind eq "n" ? "nmos" : "pmos"}]
    # plain pfet_01v8: tr::finish must not lay the hd hvtp band over the cell
    if {$kind eq "p"} { set ::tr::has_plain_p 1 }
    for {set j 0} {$j < $nn - 1} {incr j} {
        set c [expr {$first + $j}]
        set W [lindex $Ws $j]
        set x [tr::gx $c]
        lassign [devy $kind $W] ya yb
        rrect $dt $row [expr {$x - 0.075}] $ya [expr {$x + 0.075}] $yb
        rrect poly $row [expr {$x - 0.075}] [expr {$ya - 0.13}] [expr {$x + 0.075}] $ya
        rrect poly $row [expr {$x - 0.075}] $yb [expr {$x + 0.075}] [expr {$yb + 0.13}]
        set a [tr::Y $row $ya]; set b [tr::Y $row $yb]
        dict set ::tr::devs $row,$kind,$c [list [expr {min($a,$b)}] [expr {max($a,$b)}] 0.15]
    }
}

# the blocks of both rows for one placement variant
proc facpl::rowsof {ch fm fpu fin fip sgap split} {
    return [dict create \
        0 [list [facpl::input_block 0] [facpl::matrix_block [dict get $ch co] $fm] [facpl::matrix_block [dict get $ch cob] $fm] \
                [facpl::pullup_block [dict get $ch puc] $fpu] [facpl::inverter_block COb COUT $fin $fip]] \
        1 [list [facpl::input_block 1] [facpl::matrix_block [dict get $ch sum] $fm $sgap $split] \
                [facpl::pullup_block [dict get $ch pus] $fpu] [facpl::inverter_block Sb SUM $fin $fip]]]
}

proc facpl::build {name sizes} {
    variable tracks; variable levels; variable ybar
    check_sizes $sizes
    lassign $sizes Wm Wpu Win Wip
    set fm [fingers $Wm m]; set fpu [fingers $Wpu p]
    set fin [fingers $Win n]; set fip [fingers $Wip p]
    set ch [chains]
    # placement variants, tried in turn until both rows route: spare node
    # positions between blocks, between the sum row's slices, and whether the
    # sum slices are cut in two (their row has room to spare)
    set attempts {}
    foreach spread {0 1 2} {
        if {[llength $fm] == 1} { lappend attempts [list $spread 1 0]; continue }
        # the widest spacing of the sum slices that keeps the cell width
        set K0 [lindex [place [rowsof $ch $fm $fpu $fin $fip 1 0] $spread] 1]
        set g 1
        while {$g < 12 && [lindex [place [rowsof $ch $fm $fpu $fin $fip [expr {$g+1}] 1] $spread] 1] <= $K0} { incr g }
        foreach at [list [list $spread $g 1] [list $spread 1 0]] { if {$at ni $attempts} { lappend attempts $at } }
    }
    set err ""
    foreach at $attempts {
        lassign $at spread sgap split
        set rows [rowsof $ch $fm $fpu $fin $fip $sgap $split]
        if {[catch {build_try $name $rows $spread} err] == 0} { return $err }
        if {![string match "*ROUTE*" $err]} { error $err $::errorInfo }
        puts "facpl: $name {$sizes}: placement {$at}: $err"
    }
    error "facpl: $name {$sizes}: routing failed in every placement: $err"
}

proc facpl::place {rows spread} {
    # ---- placement -------------------------------------------------------------
    set K 0
    set placed [dict create]
    # the input stage shares its gate columns between the rows, and the B
    # poly trunk under the VPWR rail needs the Pull-up blocks (p devices next
    # to the rail) of both rows beyond the Matrix: those blocks sit at one
    # offset in both rows (the larger of the two natural ones)
    set force [dict create 0 {} 1 {}]
    for {set pass 0} {$pass < 4} {incr pass} {
        set offs0 [lindex [pack [dict get $rows 0] $spread [dict get $force 0]] 0]
        set offs1 [lindex [pack [dict get $rows 1] $spread [dict get $force 1]] 0]
        set changed 0
        foreach pr $::facpl::align {
            lassign $pr i0 i1
            set o [expr {max([lindex $offs0 $i0], [lindex $offs1 $i1])}]
            foreach row {0 1} i [list $i0 $i1] {
                if {![dict exists $force $row $i] || [dict get $force $row $i] != $o} { dict set force $row $i $o; set changed 1 }
            }
        }
        if {!$changed} break
    }
    foreach row {0 1} {
        lassign [pack [dict get $rows $row] $spread [dict get $force $row]] offs rmax
        dict set placed $row $offs
        set K [expr {max($K, $rmax + 1)}]
    }
    return [list $placed $K]
}

proc facpl::build_try {name rows spread} {
    variable tracks; variable levels; variable ybar
    lassign [place $rows $spread] placed K
    set nsites [expr {$K + 1}]
    tr::slots [expr {2*$K - 1}]

    # absolute strips, islands and gate columns per row
    set strips {}        ;# {row kind first spec}
    set islands {}       ;# {row net cols kind}
    set colgate [dict create]   ;# row,c -> net
    foreach row {0 1} {
        foreach b [dict get $rows $row] o [dict get $placed $row] {
            foreach kind {n p} {
                foreach s [dict get $b $kind] {
                    lassign $s first spec gates maxlc
                    set f [expr {$first + $o}]
                    lappend strips [list $row $kind $f $spec $maxlc]
                    if {[info exists ::env(FACPL_DEBUG)]} { puts "strip row $row $kind at $f: $spec" }
                    set c $f
                    foreach g $gates {
                        if {[dict exists $colgate $row,$c] && [dict get $colgate $row,$c] ne $g} {
                            error "facpl: internal: column $c of row $row has gates $g and [dict get $colgate $row,$c]"
                        }
                        dict set colgate $row,$c $g
                        incr c
                    }
                }
            }
            foreach is [dict get $b islands] {
                lassign $is net cols kind
                set ac {}
                foreach c $cols { lappend ac [expr {$c + $o}] }
                if {$kind eq "span"} {
                    if {$row == 0} { lappend islands [list 0 $net $ac span] }
                } else {
                    lappend islands [list $row $net $ac $kind $o]
                }
            }
        }
    }
    # ---- devices ----------------------------------------------------------------
    set boxes [dict create 0 {} 1 {}]
    set devW [dict create]   ;# row,kind,c -> W
    foreach s $strips {
        lassign $s row kind first spec maxlc
        set k [expr {$kind eq "n" ? "n" : "p"}]
        dict set boxes $row [concat [dict get $boxes $row] [strip_boxes $k $first $spec]]
        set c $first
        for {set j 1} {$j < [llength $spec]} {incr j 2} { dict set devW $row,$k,$c [lindex $spec $j]; incr c }
    }
    # ---- router set-up, per row --------------------------------------------------
    set ::facpl::rt::K $K
    set result [dict create]
    set ptcols [dict create 0 {} 1 {}]
    set rails {}
    foreach row {0 1} {
        set fixed [dict create]
        set terms [dict create]
        set isl [dict create]
        # node strips
        foreach s $strips {
            lassign $s r kind first spec maxlc
            if {$r != $row} continue
            set nn [expr {([llength $spec] + 1) / 2}]
            for {set n 0} {$n < $nn} {incr n} {
                set net [lindex $spec [expr {2*$n}]]
                set wl [expr {$n > 0 ? [lindex $spec [expr {2*$n-1}]] : 1e9}]
                set wr [expr {$n < $nn-1 ? [lindex $spec [expr {2*$n+1}]] : 1e9}]
                lassign [node_li $kind [expr {min($wl,$wr)}] $maxlc] la lb
                set k [expr {$first + $n}]
                # li1 points on the node's strip are the node's; points closer
                # than li1 spacing without touching it are nobody's
                set pts {}; set blk {}
                for {set j 0} {$j < 6} {incr j} {
                    set y [gy $j]
                    set gap [expr {max($la - ($y + 0.085), ($y - 0.085) - $lb)}]
                    if {$gap < 0} { lappend pts L,$k,$j } elseif {$gap < 0.17 - 1e-9} { lappend blk L,$k,$j }
                }
                foreach p $pts {
                    if {[dict exists $fixed $p] && [dict get $fixed $p] ne $net} { error "facpl: internal: $p of $net and [dict get $fixed $p]" }
                    dict set fixed $p $net
                }
                foreach p $blk {
                    if {![dict exists $fixed $p]} { dict set fixed $p !blk }
                }
                if {$net in {VGND VPWR}} {
                    lappend rails [list $row $kind $k]
                } else {
                    dict lappend terms $net [list node $pts]
                }
            }
        }
        # gate islands: candidates (level, li1 points, columns)
        set id 0
        set trunks [dict create]
        set ptrunks [dict create]
        set fpads {}
        foreach is $islands {
            lassign $is r net cols kind
            if {$kind ne "span" && $r != $row} continue
            if {($kind eq "trunk" || $kind eq "span") && $net eq "B"} {
                dict lappend ptrunks $net [list [lindex $cols 0] $kind]
                continue
            }
            if {$kind eq "trunk"} {
                set blk [lindex $is 4]
                set y [gate_level $net $row]
                set c [lindex $cols 0]
                if {![cand_ok $row $c $y free $devW [dict get $boxes $row]]} {
                    error "facpl: internal: Matrix gate $net column $c row $row cannot take its contact at $y"
                }
                lappend fpads [list $c $y $net]
                set tk [list $net]   ;# one trunk per net and row: the Matrix blocks are adjacent
                if {![dict exists $trunks $tk]} { dict set trunks $tk [list $c $c] }
                lassign [dict get $trunks $tk] lo hi
                dict set trunks $tk [list [expr {min($lo,$c)}] [expr {max($hi,$c)}]]
                continue
            }
            set cands {}
            set levs [expr {$kind eq "bar" ? [list $ybar] : $levels}]
            foreach c $cols {
                foreach y $levs {
                    if {![cand_ok $row $c $y $kind $devW [dict get $boxes $row]]} continue
                    set pts {}
                    foreach k [list $c [expr {$c+1}]] {
                        for {set j 0} {$j < 6} {incr j} {
                            if {abs([gy $j] - $y) < 0.34 - 1e-9} { lappend pts L,$k,$j }
                        }
                    }
                    lappend cands [list $y $pts [list $c]]
                }
            }
            if {![llength $cands]} { error "facpl: internal: no legal contact level for $net at columns $cols row $row" }
            dict set isl $id [list $net $cols $cands $kind 0]
            incr id
        }
        # the poly trunk (B): one island over both rows; in this row contacts
        # on any of its columns, as many as routing wants
        dict for {net cl} $ptrunks {
            set cands {}; set cols {}
            foreach ck $cl {
                lassign $ck c kind
                lappend cols $c
                set levs [expr {$kind eq "span" ? $levels : {0.99 1.24}}]
                set ckind [expr {$kind eq "span" ? "span" : "free"}]
                foreach y $levs {
                    if {![cand_ok $row $c $y $ckind $devW [dict get $boxes $row]]} continue
                    set pts {}
                    foreach k [list $c [expr {$c+1}]] {
                        for {set j 0} {$j < 6} {incr j} { if {abs([gy $j] - $y) < 0.34 - 1e-9} { lappend pts L,$k,$j } }
                    }
                    lappend cands [list $y $pts [list $c]]
                }
                if {$kind eq "span"} continue
                # the column itself, up to the trunk, must clear all diffusion
                set gx [tr::gx $c]
                set top [expr {$tr::nd_bot + [dict get $devW $row,n,$c] + 0.13}]
                foreach bx [dict get $boxes $row] {
                    if {abs(([lindex $bx 0] + [lindex $bx 2])/2.0 - $gx) < 1e-6 && abs([lindex $bx 2] - [lindex $bx 0] - 0.15) < 1e-6} continue
                    if {[sep [list [expr {$gx-0.075}] $top [expr {$gx+0.075}] $::facpl::ypoly] $bx] < 0.075 - 1e-9} {
                        error "facpl: internal: poly trunk column $c row $row too close to diffusion"
                    }
                }
            }
            dict set isl $id [list $net $cols $cands ptrunk 1]
            dict set ptcols $row $cols
            incr id
        }
        # Matrix gate trunks: li1 along the trunk level, one terminal each
        dict for {tk lh} $trunks {
            set net [lindex $tk 0]
            lassign $lh lo hi
            set j [lsearch -real $tracks [gate_level $net $row]]
            set pts {}
            for {set k $lo} {$k <= $hi + 1} {incr k} {
                set p L,$k,$j
                if {[dict exists $fixed $p] && [dict get $fixed $p] ne $net} { error "facpl: internal: trunk $net crosses [dict get $fixed $p] at $p" }
                dict set fixed $p $net
                lappend pts $p
            }
            dict lappend terms $net [list node $pts]
            if {[info exists ::env(FACPL_DEBUG)]} { puts "trunk $tk row $row track $j: $lo..$hi" }
        }
        # every island is a terminal of its net in this row; a spanning input
        # column only where the net has other terminals in this row
        dict for {i v} $isl {
            lassign $v net cols cands kind
            if {$kind ne "span"} { dict lappend terms $net [list isl $i] }
        }
        dict for {i v} $isl {
            lassign $v net cols cands kind
            if {$kind ne "span"} continue
            if {![dict exists $terms $net]} { dict unset isl $i; continue }
            dict lappend terms $net [list isl $i]
        }
        # a port's net reaches an li1 point on the 0.51 / 0.85 hd tracks of its pin row
        foreach {pnet prow} {A 1 B 0 C 1 SUM 1 COUT 0} {
            if {$prow != $row || ![dict exists $terms $pnet]} continue
            # not needed when the net has an n node (its strip is on the 0.51 track)
            set has0 0
            foreach t [dict get $terms $pnet] {
                if {[lindex $t 0] eq "node"} { foreach q [lindex $t 1] { if {[string match L,*,0 $q]} { set has0 1 } } }
            }
            if {$has0} continue
            set pp {}
            for {set k 0} {$k < $K} {incr k} {
                foreach j {0 1} {
                    if {![dict exists $fixed L,$k,$j] || [dict get $fixed L,$k,$j] eq $pnet} { lappend pp L,$k,$j }
                }
            }
            dict lappend terms $pnet [list any $pp]
        }
        dict for {net tl} $terms {
            if {[llength $tl] == 1 && [lindex $tl 0 0] eq "isl" && [lindex [dict get $isl [lindex $tl 0 1]] 3] ne "ptrunk"} {
                error "facpl: internal: gate net $net has no other terminal in row $row"
            }
        }
        set ::facpl::rt::fixed $fixed
        set ::facpl::rt::terms $terms
        set ::facpl::rt::isl $isl
        set ::facpl::rt::fpads $fpads
        set p2c [dict create]
        dict for {i v} $isl {
            set n 0
            foreach cand [lindex $v 2] {
                foreach p [lindex $cand 1] { dict lappend p2c [lindex $v 0],$p $i $n }
                incr n
            }
        }
        set ::facpl::rt::pt2cand $p2c
        # nets: most terminals first
        set nets {}
        dict for {net tl} $terms { if {[llength $tl] > 1} { lappend nets [list $net [llength $tl]] } }
        set nets [lmap x [lsort -integer -decreasing -index 1 $nets] {lindex $x 0}]
        lassign [facpl::rt::run $nets 150] ok info
        if {[info exists ::env(FACPL_DEBUG)]} { puts "row $row:"; facpl::rt::dump }
        if {!$ok} { error "ROUTE row $row: $info" }
        dict set result $row [dict create route $::facpl::rt::route isl $isl trunks $trunks fpads $fpads fixed $fixed]
        puts "facpl: row $row routed ([llength $nets] nets, $info iterations)"
    }
    # ---- paint -------------------------------------------------------------------------
    tr::frame $name $nsites
    set ::tr::points {}
    foreach s $strips {
        lassign $s row kind first spec maxlc
        strip_draw $row $kind $first $spec $maxlc
    }
    foreach r $rails { tr::node_rail {*}$r }
    foreach row {0 1} {
        set route [dict get $result $row route]
        set isl [dict get $result $row isl]
        paint_row $row $route $isl $devW [dict get $result $row trunks] [dict get $result $row fpads] [dict get $result $row fixed]
    }
    # the B poly trunk under the VPWR rail; nothing else may reach its band
    set pc [concat [dict get $ptcols 0] [dict get $ptcols 1]]
    if {[llength $pc]} {
        set cmin [tcl::mathfunc::min {*}$pc]; set cmax [tcl::mathfunc::max {*}$pc]
        foreach is $islands {
            lassign $is r net cols kind
            if {$net eq "B"} continue
            foreach c $cols {
                if {$c >= $cmin && $c <= $cmax && $kind ne "trunk"} {
                    error "facpl: internal: $kind column $c ($net, row $r) under the B poly trunk"
                }
            }
        }
        set h [expr {$::facpl::wpoly / 2.0}]
        tr::rect poly [expr {[tr::gx $cmin] - 0.075}] [tr::snap [expr {$::facpl::ypoly - $h}]] [expr {[tr::gx $cmax] + 0.075}] [tr::snap [expr {$::facpl::ypoly + $h}]]
    }
    # spanning input columns: one poly line from the row-0 n device to the row-1 n device
    foreach is $islands {
        lassign $is r net cols kind
        if {$kind ne "span"} continue
        set c [lindex $cols 0]
        foreach {ya yb} [list \
                [expr {$tr::nd_bot + [dict get $devW 0,n,$c]}] [expr {$tr::pd_top - [dict get $devW 0,p,$c]}] \
                $tr::pd_top [tr::Y 1 $tr::pd_top] \
                [tr::Y 1 [expr {$tr::pd_top - [dict get $devW 1,p,$c]}]] [tr::Y 1 [expr {$tr::nd_bot + [dict get $devW 1,n,$c]}]]] {
            tr::gate_poly $c $ya $yb
        }
    }
    # ---- net names: every internal net gets a label (its CDL name) -----------------------
    foreach row {0 1} {
        dict for {net r} [dict get $result $row route] {
            if {$net in {A B C SUM COUT VGND VPWR}} continue
            # an li1 point without a via, else any li1 point
            set lp {}
            foreach p [lsort -unique [dict get $r pts]] {
                lassign [split $p ,] L k j
                if {$L ne "L"} continue
                if {"$k,$j" in [dict get $r vias]} { lappend lp $p } else { set lp [linsert $lp 0 $p] }
            }
            foreach p [lrange $lp 0 0] {
                lassign [split $p ,] L k j
                set h 0.085
                set x [tr::nx $k]; set y [tr::Y $row [gy $j]]
                box values [tr::i [tr::snap [expr {$x-$h}]]] [tr::i [tr::snap [expr {$y-$h}]]] [tr::i [tr::snap [expr {$x+$h}]]] [tr::i [tr::snap [expr {$y+$h}]]]
                label $net FreeSans 0.1um 0 0 0 c locali
                break
            }
        }
    }
    # ---- pins ----------------------------------------------------------------------------
    pin_at {1 0} $result A input
    pin_at {0 1} $result B input
    pin_at {1 0} $result C input CIN
    pin_at 1 $result SUM output
    pin_at 0 $result COUT output
    return "facpl: $name: $nsites sites ($K positions)"
}

# is a contact at level y on column c of row legal (poly and licon clear of diffusion)?
proc facpl::cand_ok {row c y kind devW boxes} {
    set gx [tr::gx $c]
    set pad [list [expr {$gx - 0.135}] [expr {$y - 0.165}] [expr {$gx + 0.135}] [expr {$y + 0.165}]]
    set lic [list [expr {$gx - 0.085}] [expr {$y - 0.085}] [expr {$gx + 0.085}] [expr {$y + 0.085}]]
    set polys [list $pad]
    if {$kind ne "span"} {
        # poly line from the device(s) of this column to the pad
        if {[dict exists $devW $row,n,$c]} {
            set top [expr {$tr::nd_bot + [dict get $devW $row,n,$c] + 0.13}]
            if {$y - 0.165 > $top} { lappend polys [list [expr {$gx-0.075}] $top [expr {$gx+0.075}] [expr {$y - 0.165}]] }
            if {$y < $top} { return 0 }
        }
        if {[dict exists $devW $row,p,$c]} {
            set bot [expr {$tr::pd_top - [dict get $devW $row,p,$c] - 0.13}]
            if {$y + 0.165 < $bot} { lappend polys [list [expr {$gx-0.075}] [expr {$y + 0.165}] [expr {$gx+0.075}] $bot] }
            if {$y > $bot} { return 0 }
        }
    }
    foreach b $boxes {
        # poly contact to diffusion: 0.19 (n), 0.235 to p (licon.9 + psdm.5a)
        set ls [expr {[lindex $b 4] eq "p" ? 0.235 : 0.19}]
        # skip the channel of this column's own devices (the poly line starts past its end cap)
        lassign $b bx1 by1 bx2 by2
        if {abs(($bx1 + $bx2)/2.0 - $gx) < 1e-6 && abs($bx2 - $bx1 - 0.15) < 1e-6} {
            if {[sep $lic $b] < $ls - 1e-9} { return 0 }
            if {[sep $pad $b] < 0.075 - 1e-9} { return 0 }
            continue
        }
        if {[sep $lic $b] < $ls - 1e-9} { return 0 }
        foreach p $polys { if {[sep $p $b] < 0.075 - 1e-9} { return 0 } }
    }
    return 1
}

proc facpl::rrect {layer row x1 y1 x2 y2} {
    # row-local y -> absolute
    set a [tr::Y $row $y1]; set b [tr::Y $row $y2]
    tr::rect $layer [tr::snap $x1] [tr::snap [expr {min($a,$b)}]] [tr::snap $x2] [tr::snap [expr {max($a,$b)}]]
}

proc facpl::paint_row {row route isl devW trunks fpads fixed} {
    # Matrix trunks and their pads
    dict for {tk lh} $trunks {
        set net [lindex $tk 0]
        lassign $lh lo hi
        set y [gate_level $net $row]
        rrect locali $row [expr {[tr::nx $lo] - 0.085}] [expr {$y - 0.085}] [expr {[tr::nx [expr {$hi+1}]] + 0.085}] [expr {$y + 0.085}]
    }
    foreach fp $fpads {
        lassign $fp c y net
        set gx [tr::gx $c]
        rrect poly $row [expr {$gx - 0.135}] [expr {$y - 0.165}] [expr {$gx + 0.135}] [expr {$y + 0.165}]
        rrect polycont $row [expr {$gx - 0.085}] [expr {$y - 0.085}] [expr {$gx + 0.085}] [expr {$y + 0.085}]
        set top [expr {$tr::nd_bot + [dict get $devW $row,n,$c]}]
        rrect poly $row [expr {$gx - 0.075}] $top [expr {$gx + 0.075}] $y
    }
    # gate contacts and poly first
    dict for {net r} $route {
        foreach ch [dict get $r cands] {
            lassign $ch id n
            lassign [dict get $isl $id] inet cols cands kind
            lassign [lindex $cands $n] y pts ccols
            set c [lindex $ccols 0]
            set gx [tr::gx $c]
            rrect poly $row [expr {$gx - 0.135}] [expr {$y - 0.165}] [expr {$gx + 0.135}] [expr {$y + 0.165}]
            rrect polycont $row [expr {$gx - 0.085}] [expr {$y - 0.085}] [expr {$gx + 0.085}] [expr {$y + 0.085}]
            rrect locali $row [expr {[tr::nx $c] - 0.085}] [expr {$y - 0.085}] [expr {[tr::nx [expr {$c+1}]] + 0.085}] [expr {$y + 0.085}]
            set gxy [tr::Y $row $y]
            if {$kind eq "bar"} {
                tr::note [dict get {Sb sum COb cout} $net]_inv_gate_contact $gx $gxy
            }
            # join used li1 points that the landing does not overlap
            foreach p $pts {
                if {[lsearch -exact [dict get $r pts] $p] < 0} continue
                lassign [split $p ,] _ k j
                set yj [gy $j]
                if {abs($yj - $y) > 1e-9} {
                    set x [tr::nx $k]
                    rrect locali $row [expr {$x - 0.085}] [expr {min($y,$yj) - 0.085}] [expr {$x + 0.085}] [expr {max($y,$yj) + 0.085}]
                }
            }
            # poly line(s) to the device(s)
            if {$kind in {free ptrunk}} {
                if {[dict exists $devW $row,n,$c]} {
                    set top [expr {$tr::nd_bot + [dict get $devW $row,n,$c]}]
                    rrect poly $row [expr {$gx - 0.075}] $top [expr {$gx + 0.075}] $y
                }
                if {[dict exists $devW $row,p,$c]} {
                    set bot [expr {$tr::pd_top - [dict get $devW $row,p,$c]}]
                    rrect poly $row [expr {$gx - 0.075}] $y [expr {$gx + 0.075}] $bot
                }
            }
        }
    }
    # poly trunks: every column up to the trunk, the trunk across them
    dict for {id v} $isl {
        lassign $v net cols cands kind
        if {$kind ne "ptrunk"} continue
        set yp $::facpl::ypoly
        foreach c $cols {
            if {[dict exists $devW $row,p,$c]} continue ;# the input column: drawn whole
            set gx [tr::gx $c]
            rrect poly $row [expr {$gx - 0.075}] [expr {$tr::nd_bot + [dict get $devW $row,n,$c]}] [expr {$gx + 0.075}] $yp
        }
    }
    # poly bars of output inverters, and each of their columns n..p
    dict for {id v} $isl {
        lassign $v net cols cands kind
        if {$kind ne "bar"} continue
        set c0 [lindex $cols 0]; set c1 [lindex $cols end]
        rrect poly $row [expr {[tr::gx $c0] - 0.075}] [expr {$::facpl::ybar - 0.075}] [expr {[tr::gx $c1] + 0.075}] [expr {$::facpl::ybar + 0.075}]
        foreach c $cols {
            set gx [tr::gx $c]
            set y1 [expr {[dict exists $devW $row,n,$c] ? $tr::nd_bot + [dict get $devW $row,n,$c] : $::facpl::ybar}]
            set y2 [expr {[dict exists $devW $row,p,$c] ? $tr::pd_top - [dict get $devW $row,p,$c] : $::facpl::ybar}]
            rrect poly $row [expr {$gx - 0.075}] $y1 [expr {$gx + 0.075}] $y2
        }
    }
    # same-net neighbour pads at one level: join them
    set pads $fpads
    dict for {net r} $route {
        foreach ch [dict get $r cands] {
            lassign $ch id n
            lassign [lindex [dict get $isl $id] 2 $n] y pts ccols
            lappend pads [list [lindex $ccols 0] $y $net]
        }
    }
    foreach a $pads {
        foreach b $pads {
            lassign $a ca ya na; lassign $b cb yb nb
            if {$cb == $ca + 1 && abs($ya - $yb) < 1e-9 && $na eq $nb} {
                rrect poly $row [tr::gx $ca] [expr {$ya - 0.165}] [tr::gx $cb] [expr {$ya + 0.165}]
            }
        }
    }
    # wires
    dict for {net r} $route {
        set vias [dict get $r vias]
        foreach p [lsort -unique [dict get $r pts]] {
            lassign [split $p ,] L k j
            if {$L eq "L"} {
                set x [tr::nx $k]; set y [gy $j]
                rrect locali $row [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
            }
        }
        foreach e [dict get $r edges] {
            lassign $e a b
            lassign [split $a ,] L ka ja; lassign [split $b ,] _ kb jb
            set h [expr {$L eq "L" ? 0.085 : 0.07}]
            set lay [expr {$L eq "L" ? "locali" : "metal1"}]
            set xa [tr::nx $ka]; set xb [tr::nx $kb]
            set ya [gy $ja]; set yb [gy $jb]
            rrect $lay $row [expr {min($xa,$xb) - $h}] [expr {min($ya,$yb) - $h}] [expr {max($xa,$xb) + $h}] [expr {max($ya,$yb) + $h}]
        }
        # li1 points that only land a via (no li1 wire, contact or strip
        # there): widen to li1's minimum area
        set ledge [dict create]
        foreach e [dict get $r edges] {
            foreach q $e { if {[string match L,* $q]} { dict set ledge $q 1 } }
        }
        set cpts [dict create]
        foreach ch [dict get $r cands] {
            lassign $ch id n
            foreach q [lindex [dict get $isl $id] 2 $n 1] { dict set cpts $q 1 }
        }
        foreach v [lsort -unique $vias] {
            lassign [split $v ,] k j
            set q L,$k,$j
            if {![dict exists $ledge $q] && ![dict exists $cpts $q] && ![dict exists $fixed $q]} {
                set x [tr::nx $k]; set y [gy $j]
                rrect locali $row [expr {$x - 0.175}] [expr {$y - 0.085}] [expr {$x + 0.175}] [expr {$y + 0.085}]
            }
        }
        foreach v [lsort -unique $vias] {
            lassign [split $v ,] k j
            set x [tr::nx $k]; set y [gy $j]
            rrect viali $row [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
            rrect locali $row [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
            rrect metal1 $row [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
            # a same-net via right above: fill the met1 between the pads
            set up $k,[expr {$j+1}]
            if {[lsearch -exact $vias $up] >= 0} {
                rrect metal1 $row [expr {$x - 0.145}] $y [expr {$x + 0.145}] [gy [expr {$j+1}]]
            }
        }
    }
}

# label a port on an li1 point of the net in a row, at the hd track point next
# to it (li1 patch over the label box)
proc facpl::pin_at {rows result net dir {label {}}} {
    # the label box sits on an hd track point: li1 of the net on the 0.51 or
    # 0.85 track (hd tracks), else on the 1.24 track with the li1 widened to
    # the 1.19 hd track; the li1 is widened over the label box.  Rows are
    # tried in the order given.
    if {$label eq ""} { set label $net }
    set best ""
    foreach row $rows {
        set route [dict get $result $row route]
        if {![dict exists $route $net]} continue
        foreach want {0 1 2} {
            foreach p [lsort -unique [dict get $route $net pts]] {
                lassign [split $p ,] L k j
                if {$L eq "L" && $j == $want} { set best $p; break }
            }
            if {$best ne ""} break
        }
        if {$best ne ""} break
    }
    if {$best eq ""} { error "facpl: internal: net $net has no li1 on a low track in rows $rows for its pin" }
    lassign [split $best ,] L k j
    set x [tr::nx $k]; set y [gy $j]
    set tx [tr::trackx $x]; set ty [tr::tracky $y]
    # (at least 0.35 x 0.17: a via landing alone would be below li1's minimum area)
    rrect locali $row [expr {min($tx - 0.085, $x - 0.175)}] [expr {min($y,$ty) - 0.085}] [expr {max($tx + 0.085, $x + 0.175)}] [expr {max($y,$ty) + 0.085}]
    tr::label_port $label locali $tx [tr::Y $row $ty] signal $dir
}

# debug: print the routed grid of the last routed row (env FACPL_DEBUG=1)
proc facpl::rt::dump {} {
    variable K; variable J; variable route; variable fixed; variable isl
    set g [dict create]
    dict for {net r} $route {
        foreach p [dict get $r pts] { dict lappend g $p $net }
        foreach v [dict get $r vias] { dict lappend g V,$v $net }
    }
    foreach L {M L} {
        for {set j [expr {$J-1}]} {$j >= 0} {incr j -1} {
            set line [format "%s%d " $L $j]
            for {set k 0} {$k < $K} {incr k} {
                set s "."
                if {[dict exists $fixed $L,$k,$j]} { set s [string tolower [dict get $fixed $L,$k,$j]] }
                if {[dict exists $g $L,$k,$j]} { set s [join [lsort -unique [dict get $g $L,$k,$j]] /] }
                if {[dict exists $g V,$k,$j]} { append s * }
                append line [format "%-7s" [string range $s 0 6]]
            }
            puts $line
        }
    }
    dict for {net r} $route {
        foreach ch [dict get $r cands] {
            lassign $ch id n
            lassign [lindex [dict get $isl $id] 2 $n] y pts cols
            puts "  pad $net col $cols y $y"
        }
    }
}

if {[info exists facpl_name]} {
    puts [facpl::build $facpl_name $facpl_sizes]
}
