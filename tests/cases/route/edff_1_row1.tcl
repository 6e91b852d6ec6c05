# tools/chanroute.tcl spec: row 1 of edff_1 (the wiring in cells/edff_1/layout.tcl came from this)
# row 1 of edff (25 positions): deb(1) -c1 I3- rail(2) -c2 (lo DE/hi deb)- a -c3 D- db(4)~db(5)~db(6) -c6 (lo deb/hi DE)- b -c7 Q- rail(8) -c8 I2- clkp(9) | Q(10) -c10 I6- rail -c11 I1- clkn(12)
set npos 25
set nodes_n {2 deb 4 VGND 8 db 10 db 12 db 16 VGND 18 clkp 20 Q 22 VGND 24 clkn}
set nodes_p {2 deb 4 VPWR 8 db 10 db 12 db 16 VPWR 18 clkp 20 Q 22 VPWR 24 clkn}
set fixed {
 {DE li lo 5} {deb li hi 5} {deb li lo 13} {DE li hi 13}
 {clkn li hi 17} {clkp li lo 19} {CLK li lo 23}
 {clkp li lo 18} {clkp m1 U 18} {clkp m1 H2 18} {clkp m1 H2 19} {clkp m1 hi 19} {clkp m1 lo 19}
 {Q m1 L 20} {Q m1 L 21} {Q m1 lo 21} {Q m1 hi 21} {Q m1 H2 21} {Q m1 U 20} {Q m1 U 21}
 {clkn li hi 18} {clkn li hi 19} {clkn li hi 20} {clkn li hi 21} {clkn li hi 22} {clkn li hi 23} {clkn li hi 24}
 {clkn m1 L 24} {clkn m1 lo 24} {clkn m1 hi 24}
 {VPWR m1 U 4} {VPWR m1 U 16}
 {db li hi 0}
}
proc pins {} { set l {or}; foreach p {0 2 4 6 8 10 12 14} { foreach v {lo hi} { lappend l [list li $v $p] } }; return $l }
set nets {}
lappend nets db  {{{li hi 0}} {{or {li L 8} {li L 10} {li L 12}}} {{or {li U 8} {li U 10} {li U 12}}}}
lappend nets deb {{{li hi 5}} {{li lo 13}} {{li L 2}} {{li U 2}}}
lappend nets DE  [list {{li lo 5}} {{li hi 13}} {{or {li lo 3} {li hi 3}}} [list [pins]]]
lappend nets Q   {{{m1 L 20}} {{or {li hi 15} {li lo 15}}}}
lappend nets D   [list {{or {li hi 7} {li lo 7}}} [list [pins]]]
set order {db deb DE Q D}
