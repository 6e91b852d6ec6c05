# tools/chanroute.tcl spec: row 0 of a proposed sdffr_1 (16 sites; see cells/sdffr_1/FLOORPLAN.md).
# RESET_B as two met1 pads (RBa, RBb) for a met2 strap. Does NOT route yet: 10 conflicts left after 400 passes.
set npos 29
# master: db~~ -[T3]M0[C1clk]c1n/c1p[M1g]c1r/VPWR[RB]VGND/c1p'[I4n|p-break]M1/VPWR[n-bridge|I4p]M1[gateless]M1[T4]S0[C2clk]-[C2d]VGND/VPWR[RB]ndb/S1[S0g]S1/VPWR
set nodes_n {0 db 6 M0 12 VGND 14 M1 18 M1 20 S0 24 VGND 28 S1}
set nodes_p {0 db 6 M0 8 c1p 10 VPWR 12 c1p 14 VPWR 16 M1 18 M1 20 S0 24 VPWR 26 S1 28 VPWR}
set fixed {
 {db li lo 0} {db li hi 0}
 {VPWR m1 U 10} {VPWR m1 U 14}
 {clkp li hi 4} {clkp li hi 22}
 {clkn li lo 5} {clkp li hi 5} {clkp li lo 7} {clkn li hi 7}
 {clkp li lo 19} {clkn li lo 21}
 {M0 li lo 13}
}
proc pins {ps lv} { set l {or}; foreach p $ps { foreach v $lv { lappend l [list m1 $v $p] } }; return $l }
set nets {}
lappend nets M0   {{{li lo 13}} {{li L 6}} {{li U 6}}}
lappend nets M1   {{{or {li U 16} {li U 18}}} {{or {li L 14} {li L 18}}} {{or {li lo 9} {li hi 9}}}}
lappend nets S0   {{{li L 20}} {{li U 20}} {{or {li lo 27} {li hi 27}}}}
lappend nets S1   {{{li L 28}} {{li U 26}} {{or {li lo 23} {li hi 23}}}}
lappend nets clkn {{{li lo 5}} {{li hi 7}} {{li lo 21}}}
lappend nets clkp {{{li hi 4} {li hi 22}} {{li hi 5}} {{li lo 7}} {{li lo 19}}}
lappend nets c1p  {{{li U 8}} {{li U 12}}}
lappend nets RBa  [list {{or {li lo 11} {li hi 11}}} [list [pins {10 11 12} {lo hi}]]]
lappend nets RBb  [list {{or {li lo 25} {li hi 25}}} [list [pins {24 25 26} {lo hi}]]]
set order {clkp clkn M0 M1 S0 S1 c1p RBa RBb}
