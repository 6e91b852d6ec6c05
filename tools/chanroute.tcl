# tools/chanroute.tcl -- a small maze router for one device row of a dense cell
# (the flops' channel grid of tech/painter.tcl: tr::ax positions x levels).
#
#   tclsh tools/chanroute.tcl <spec.tcl>      prints tr:: wiring commands
#
# A design aid, not part of the build: its output is pasted into a cell's
# layout.tcl (wiring section) and checked there by the harness (DRC, LVS).
#
# Grid of one row: positions 0..npos-1 (even = diffusion node, odd = gate column)
# x levels L lo hi H2 U (row-local, L near the n strip, U near the p strip).
# Layers: li (horizontal only at lo/hi; vertical lo<->hi anywhere, L<->lo at a
# contacted n node, U<->hi at a contacted p node) and m1 (everywhere).
# Contacts li<->m1 at lo/hi anywhere, at L/U on a contacted node strip.
# Spacing model: a point taken by a net keeps every other shape off the same
# layer and level at the neighbouring positions (0.23 um apart is closer than
# li 0.17+0.17 and met1 0.14+0.14); the same net at a neighbour is joined.
# Not modelled: poly pads of gate contacts on neighbouring columns at one level
# (0.19 um apart, poly.2 wants 0.21): give them dx offsets in the cell script.
# Search: Dijkstra per net (tree to nearest group), negotiated congestion over all
# nets (present-use price x1.3 per pass, history on shared points, shuffled order,
# fixed seed), at most 400 passes; exit 1 with the occupancy map when it fails.
#
# Spec (Tcl, sourced):
#   set npos N
#   set nodes_n {p net ...}       contacted n node strips (li at L)
#   set nodes_p {p net ...}       contacted p node strips (li at U)
#   set fixed  {{net layer lev p} ...}   pre-drawn shapes (contact landings, prewires)
#   set nets   {net {group ...} ...}     a group is a list of points {layer lev p}
#                                        already connected; the router joins the groups
#   set order  {net ...}                 routing order
# A point may be given as "any of" with the word "or": {or {li lo 3} {m1 L 4}}.

set levels {L lo hi H2 U}
proc lidx {l} { return [lsearch -exact $::levels $l] }

proc key {layer lev p} { return "$layer,$lev,$p" }

proc occ_get {k} { if {[dict exists $::occ $k]} { return [dict get $::occ $k] }; return "" }

# may net N hold point layer/lev/p (coming from point 'from', a key or "")
proc free {N layer lev p} {
    if {$p < 0 || $p >= $::npos} { return 0 }
    set o [occ_get [key $layer $lev $p]]
    if {$o ne "" && $o ne $N} { return 0 }
    foreach q [list [expr {$p-1}] [expr {$p+1}]] {
        set o [occ_get [key $layer $lev $q]]
        if {$o ne "" && $o ne $N} { return 0 }
    }
    if {$layer eq "li" && $lev in {L U}} {
        # li at L/U only on the net's own node strip
        set d [expr {$lev eq "L" ? $::nn : $::pn}]
        if {![dict exists $d $p] || [dict get $d $p] ne $N} { return 0 }
    }
    return 1
}

# neighbours of a point with the cost of the step
proc nbrs {N layer lev p} {
    set out {}
    set li [lidx $lev]
    if {$layer eq "m1"} {
        foreach q [list [expr {$p-1}] [expr {$p+1}]] { lappend out [list m1 $lev $q 1.0] }
        if {$li > 0} { lappend out [list m1 [lindex $::levels [expr {$li-1}]] $p 1.0] }
        if {$li < 4} { lappend out [list m1 [lindex $::levels [expr {$li+1}]] $p 1.0] }
        if {$lev in {lo hi}} { lappend out [list li $lev $p 3.0] }
        if {$lev eq "L" && [dict exists $::nn $p]} { lappend out [list li L $p 3.0] }
        if {$lev eq "U" && [dict exists $::pn $p]} { lappend out [list li U $p 3.0] }
    } else {
        if {$lev in {lo hi}} {
            foreach q [list [expr {$p-1}] [expr {$p+1}]] { lappend out [list li $lev $q 0.9] }
            lappend out [list li [expr {$lev eq "lo" ? "hi" : "lo"}] $p 1.5]
            lappend out [list m1 $lev $p 3.0]
        }
        if {$lev eq "lo" && [dict exists $::nn $p]} { lappend out [list li L $p 1.0] }
        if {$lev eq "hi" && [dict exists $::pn $p]} { lappend out [list li U $p 1.0] }
        if {$lev eq "L"} { lappend out [list li lo $p 1.0] [list m1 L $p 3.0] }
        if {$lev eq "U"} { lappend out [list li hi $p 1.0] [list m1 U $p 3.0] }
    }
    return $out
}

proc expand_group {g} {
    # a group: list of points or {or ...}; returns list of alternatives (each a list of points)
    return $g
}

# hard block for net N at a point: other nets' fixed shapes there or next to it, li rules
proc hard {N layer lev p} {
    if {$p < 0 || $p >= $::npos} { return 1 }
    foreach q [list $p [expr {$p-1}] [expr {$p+1}]] {
        set k [key $layer $lev $q]
        if {[dict exists $::occ0 $k] && [dict get $::occ0 $k] ne $N} { return 1 }
    }
    if {$layer eq "li" && $lev in {L U}} {
        set d [expr {$lev eq "L" ? $::nn : $::pn}]
        if {![dict exists $d $p] || [dict get $d $p] ne $N} { return 1 }
    }
    return 0
}
# soft cost: other routed nets at the point or its neighbours, plus history
proc soft {N k layer lev p} {
    set c 0.0
    foreach q [list $p [expr {$p-1}] [expr {$p+1}]] {
        set kk [key $layer $lev $q]
        if {[dict exists $::use $kk]} {
            foreach n [dict get $::use $kk] { if {$n ne $N} { set c [expr {$c + $::pres}] } }
        }
    }
    if {[dict exists $::hist $k]} { set c [expr {$c + [dict get $::hist $k]}] }
    return $c
}
# Dijkstra from the tree (keys) to any target key; returns path keys
proc search {N tree targets} {
    set dist [dict create]; set prev [dict create]
    set open {}
    foreach k $tree { dict set dist $k 0.0; lappend open [list 0.0 $k] }
    set tset [dict create]; foreach t $targets { dict set tset $t 1 }
    while {[llength $open]} {
        set open [lsort -real -index 0 $open]
        lassign [lindex $open 0] d k
        set open [lrange $open 1 end]
        if {$d > [dict get $dist $k] + 1e-9} continue
        if {[dict exists $tset $k]} {
            set path [list $k]
            while {[dict exists $prev $k]} { set k [dict get $prev $k]; lappend path $k }
            return [lreverse $path]
        }
        lassign [split $k ,] layer lev p
        foreach nb [nbrs $N $layer $lev $p] {
            lassign $nb l2 v2 q c
            set k2 [key $l2 $v2 $q]
            # a target (the net's own contact or strip) is reachable even when drawn beside
            # another fixed shape on purpose (e.g. a contact moved off its column by dx)
            if {![dict exists $tset $k2] && [hard $N $l2 $v2 $q]} continue
            set nd [expr {$d + $c + [soft $N $k2 $l2 $v2 $q]}]
            if {![dict exists $dist $k2] || $nd < [dict get $dist $k2] - 1e-9} {
                dict set dist $k2 $nd; dict set prev $k2 $k
                lappend open [list $nd $k2]
            }
        }
    }
    return {}
}
proc use_add {k N} {
    if {![dict exists $::use $k] || [lsearch -exact [dict get $::use $k] $N] < 0} { dict lappend ::use $k $N }
}
# route one net; its points go to ::use, its edges to ::edges
proc route_net {N} {
    set gkeys {}; set gor {}
    foreach g [dict get $::nets $N] {
        set ks {}; set isor 0
        foreach pt $g {
            if {[lindex $pt 0] eq "or"} {
                set isor 1
                foreach a [lrange $pt 1 end] { lappend ks [key {*}$a] }
            } else { lappend ks [key {*}$pt] }
        }
        lappend gkeys $ks; lappend gor $isor
    }
    # start from a group that is not an "any of" group: an "or" group as the start would
    # mark all of its alternatives as used (and block them for other nets)
    set i0 [lsearch -exact $gor 0]
    if {$i0 < 0} {
        # every group is an "or": start from the first alternative of the first one
        set i0 0; lset gkeys 0 [list [lindex $gkeys 0 0]]; lset gor 0 0
    }
    if {$i0 > 0} {
        set gkeys [linsert [lreplace $gkeys $i0 $i0] 0 [lindex $gkeys $i0]]
        set gor [linsert [lreplace $gor $i0 $i0] 0 0]
    }
    set tree [lindex $gkeys 0]
    foreach k $tree { use_add $k $N }
    set rest [lrange $gkeys 1 end]; set ror [lrange $gor 1 end]
    while {[llength $rest]} {
        set path [search $N $tree [concat {*}$rest]]
        if {![llength $path]} { return 0 }
        foreach k $path { use_add $k $N }
        foreach a [lrange $path 0 end-1] b [lrange $path 1 end] { dict set ::edges "$a $b" $N }
        set hit [lindex $path end]
        set nr {}; set nor {}
        foreach r $rest o $ror {
            if {[lsearch -exact $r $hit] >= 0} {
                if {!$o} { set tree [concat $tree $r]; foreach k $r { use_add $k $N } }
            } else { lappend nr $r; lappend nor $o }
        }
        set tree [concat $tree $path]
        set rest $nr; set ror $nor
    }
    return 1
}
# conflicting points (a point used by two nets, or next to another net's point)
proc conflicts {} {
    set bad {}
    dict for {k ns} $::use {
        lassign [split $k ,] l v p
        set kk [key $l $v [expr {$p+1}]]
        foreach {a b} [list $k $k $k $kk] {
            # two points: the nets on them; two fixed shapes beside each other are the cell's own business
            if {$a ne $b && [dict exists $::occ0 $a] && [dict exists $::occ0 $b]} continue
            set all {}
            foreach x [list $a $b] {
                if {[dict exists $::use $x]} { set all [concat $all [dict get $::use $x]] }
                if {[dict exists $::occ0 $x]} { lappend all [dict get $::occ0 $x] }
            }
            if {[llength [lsort -unique $all]] > 1} { lappend bad $k; break }
        }
    }
    return $bad
}
# ---- main ---------------------------------------------------------------------
set spec [lindex $argv 0]
if {$spec eq "" || ![file readable $spec]} { puts stderr "usage: tclsh tools/chanroute.tcl <spec.tcl>"; exit 2 }
set row 1; set maxit 400; expr {srand(7)}   ;# fixed seed: repeatable results
source $spec
set occ [dict create]
set nn [dict create]; foreach {p n} $nodes_n { dict set nn $p $n; dict set occ [key li L $p] $n }
set pn [dict create]; foreach {p n} $nodes_p { dict set pn $p $n; dict set occ [key li U $p] $n }
foreach f $fixed { lassign $f n layer lev p; dict set occ [key $layer $lev $p] $n }
set occ0 $occ
# negotiated congestion: route all nets, raise the price of shared points, repeat
set hist [dict create]; set pres 0.5
set ok 0
for {set it 0} {$it < $::maxit} {incr it} {
    set use [dict create]; set edges [dict create]
    foreach N $order {
        if {![route_net $N]} { puts stderr "FAIL route $N: blocked by fixed shapes"; exit 1 }
    }
    set bad [conflicts]
    if {![llength $bad]} { set ok 1; break }
    foreach k $bad { dict set hist $k [expr {([dict exists $hist $k] ? [dict get $hist $k] : 0.0) + 1.0}] }
    set pres [expr {min($pres * 1.3, 200.0)}]
    set order [lsort -command {apply {{a b} {expr {rand() < 0.5 ? -1 : 1}}}} $order]
}
proc dump {} {
    foreach layer {li m1} {
        foreach lev [lreverse $::levels] {
            set s [format "%-3s %-3s " $layer $lev]
            for {set p 0} {$p < $::npos} {incr p} {
                set k [key $layer $lev $p]; set t ""
                if {[dict exists $::occ0 $k]} { set t [dict get $::occ0 $k] }
                if {[dict exists $::use $k]} { set t [join [lsort -unique [concat $t [dict get $::use $k]]] /] }
                append s [format "%-6s" [expr {$t eq "" ? "." : [string range $t 0 4]}]]
            }
            puts stderr $s
        }
    }
}
if {!$ok} { dump; puts stderr "FAIL: conflicts left after $it iterations: $bad"; exit 1 }
puts "# routed after [expr {$it+1}] iteration(s)"
# occupancy for the emitter: fixed shapes and routed points
set occ $occ0
dict for {k ns} $use { dict set occ $k [lindex $ns 0] }
# ---- emit ------------------------------------------------------------------------
# merged runs: horizontal edges per net/layer/level into intervals, m1 rises per position
proc runs {ps} {
    set ps [lsort -integer -unique $ps]
    set out {}; set a ""; set b ""
    foreach p $ps {
        if {$a eq ""} { set a $p; set b [expr {$p+1}]; continue }
        if {$p == $b} { set b [expr {$p+1}] } else { lappend out [list $a $b]; set a $p; set b [expr {$p+1}] }
    }
    if {$a ne ""} { lappend out [list $a $b] }
    return $out
}
foreach N $order {
    puts "# ---- $N"
    # which alternative of each "any of" group the net took (contact levels, pin points)
    foreach g [dict get $nets $N] {
        foreach pt $g {
            if {[lindex $pt 0] ne "or"} continue
            foreach a [lrange $pt 1 end] {
                set k [key {*}$a]
                if {[dict exists $use $k] && $N in [dict get $use $k]} { puts "# chosen $N $a" }
            }
        }
    }
    set H [dict create]; set V [dict create]; set out {}
    dict for {e n} $edges {
        if {$n ne $N} continue
        lassign $e a b
        lassign [split $a ,] la va pa
        lassign [split $b ,] lb vb pb
        if {$pa > $pb || ($pa == $pb && [lidx $va] > [lidx $vb])} { lassign [list $la $va $pa $lb $vb $pb] lb vb pb la va pa }
        if {$la eq $lb && $va eq $vb} {
            dict lappend H "$la $va" $pa
        } elseif {$la eq $lb} {
            if {$la eq "m1"} { dict lappend V $pa [lidx $va] } \
            elseif {$va eq "L"} { lappend out "tr::ntap $row [expr {$pa/2}] lo" } \
            elseif {$vb eq "U"} { lappend out "tr::ptap $row [expr {$pa/2}] hi" } \
            else { lappend out "tr::li_rise $row $pa $va $vb" }
        } else {
            if {$va eq "L"} { lappend out "tr::ntap $row [expr {$pa/2}] L" } \
            elseif {$va eq "U"} { lappend out "tr::ptap $row [expr {$pa/2}] U" } \
            else { lappend out "tr::via $row $va $pa" }
        }
    }
    # same-net neighbours that no edge joins are joined too (no notch between them)
    dict for {k n} $occ {
        if {$n ne $N} continue
        lassign [split $k ,] l v p
        set k2 [key $l $v [expr {$p+1}]]
        if {[occ_get $k2] eq $N && !($l eq "li" && $v in {L U})} { dict lappend H "$l $v" $p }
    }
    dict for {lv ps} $H {
        lassign $lv l v
        foreach r [runs $ps] { lappend out "tr::[expr {$l eq "li" ? "li_run" : "m1_run"}] $row $v [lindex $r 0] [lindex $r 1]" }
    }
    dict for {p is} $V {
        foreach r [runs $is] { lappend out "tr::m1_rise $row $p [lindex $::levels [lindex $r 0]] [lindex $::levels [lindex $r 1]]" }
    }
    foreach l [lsort -unique $out] { puts $l }
}
