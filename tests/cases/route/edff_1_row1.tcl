# tools/chanroute.tcl spec: row 1 of edff_1, left part (db, deb, DE, D) with an empty met1 spot
# kept over the D pin (accD) for the block router's pin access; the right part (clkp, Q, clkn,
# CLK) is fixed here as it was before its pin-access rework, which was done by hand in layout.tcl.
set npos 25
set nodes_n {2 deb 4 VGND 8 db 10 db 16 VGND 18 clkp 20 Q 22 VGND 24 clkn}
set nodes_p {2 deb 4 VPWR 8 db 10 db 16 VPWR 18 clkp 20 Q 22 VPWR 24 clkn}
set fixed {
 {DE li lo 5} {deb li hi 5} {deb li lo 13} {DE li hi 13}
 {clkn li hi 17} {clkp li lo 19} {CLK li lo 23}
 {clkp li lo 18} {clkp m1 U 18} {clkp m1 H2 18} {clkp m1 H2 19} {clkp m1 hi 19} {clkp m1 lo 19}
 {Q m1 L 20} {Q m1 L 21} {Q m1 lo 21} {Q m1 hi 21} {Q m1 H2 21} {Q m1 U 20} {Q m1 U 21}
 {clkn li hi 18} {clkn li hi 19} {clkn li hi 20} {clkn li hi 21} {clkn li hi 22} {clkn li hi 23} {clkn li hi 24}
 {clkn m1 L 24} {clkn m1 lo 24} {clkn m1 hi 24}
 {VPWR m1 U 4} {VPWR m1 U 16}
 {db li hi 0}
 {accD m1 hi 8} {D li hi 8}
}
set nets {
 db  {{{li hi 0}} {{li L 8} {li L 10}} {{li U 8} {li U 10}}}
 deb {{{li hi 5}} {{li lo 13}} {{li L 2}} {{li U 2}}}
 DE  {{{li lo 5}} {{li hi 13}} {{or {li lo 3} {li hi 3}}} {{or {li lo 4} {li hi 4}}}}
 Q   {{{m1 L 20}} {{or {li hi 15} {li lo 15}}}}
 D   {{{li hi 8}} {{or {li hi 7} {li lo 7}}}}
}
set order {db deb DE Q D}
