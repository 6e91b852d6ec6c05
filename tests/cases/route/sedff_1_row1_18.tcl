# DOES NOT ROUTE YET (tools/chanroute.tcl, 400 passes, seeds 7/3/11: conflicts left around
# positions 2-11 and 17-23).  Why: around db (position 8) the scan select column (3) and the TG
# column (4) are both split (n/p gates of different nets), so db cannot leave on a met1 rise at
# 8 without blocking sceb's and SCE's contacts at 7 and 9; the same happens to ym at 20 between
# columns 8 and 11 with deb, DE and Q.  Routable variants need a free column beside db and ym
# (which is what the 22-site layout's gateless stretches bought, at the cost of the junction
# capacitance that fails ss), or db crossing the middle band somewhere else than position 0.
# Layout skeleton that goes with it: cells/sedff_1/layout.tcl (the 18-site cell, wired by hand with met2 straps for db, ym and DE).
# tools/chanroute.tcl spec: row 1 of sedff_1 (18 sites).  Left to right:
# tools/chanroute.tcl spec: row 1 of sedff_1 (18 sites).  Left to right:
#   sceb -I3s- S -SCD- x -(SCE n/sceb p)- db -TG(sceb n/SCE p)- ym | break |
#   deb -I3- S -(DE n/deb p)- a -D- ym -Q- b -(deb n/DE p)- S -I2- clkp  (then edff_1's clock/output part)
# Empty met1 spots kept over the D and DE pins (acc*) for the block router's pin access (SCE, SCD: none yet).
set npos 34
set nodes_n {2 sceb 4 VGND 8 db 10 ym 14 deb 16 VGND 20 ym 24 VGND 26 clkp 28 Q 30 VGND 32 clkn}
set nodes_p {2 sceb 4 VPWR 8 db 10 ym 14 deb 16 VPWR 20 ym 24 VPWR 26 clkp 28 Q 30 VPWR 32 clkn}
set fixed {
 {SCE li lo 3} {SCD li hi 5} {SCE li lo 7} {sceb li hi 7} {sceb li lo 9} {SCE li hi 9}
 {DE li lo 15} {DE li lo 17} {deb li hi 17} {D li hi 19} {Q li lo 21} {deb li lo 23} {DE li hi 23}
 {SCE li lo 4} {SCE li lo 5} {SCE li lo 6} {SCD li hi 4}
 {D li hi 20} {accD m1 hi 20} {DE li lo 16} {accDE m1 lo 16}
 {clkn li hi 25} {clkp li lo 27} {CLK li lo 31}
 {clkp li lo 26} {clkp m1 lo 26} {clkp m1 hi 26} {clkp m1 H2 26} {clkp m1 U 26}
 {Q m1 L 28} {Q m1 lo 28} {Q m1 hi 28} {Q m1 H2 28} {Q m1 U 28}
 {clkn li hi 26} {clkn li hi 27} {clkn li hi 28} {clkn li hi 29} {clkn li hi 30} {clkn li hi 31} {clkn li hi 32}
 {clkn m1 L 30} {clkn m1 L 31} {clkn m1 L 32} {clkn m1 lo 30} {clkn m1 hi 30}
 {CLK li lo 32} {CLK li lo 33} {CLK m1 lo 32} {CLK m1 lo 33}
 {VPWR m1 U 4} {VPWR m1 U 16} {VPWR m1 U 24}
 {db li hi 0}
}
set nets {
 db   {{{li hi 0}} {{li L 8}} {{li U 8}}}
 sceb {{{li L 2}} {{li U 2}} {{li hi 7}} {{li lo 9}}}
 SCE  {{{li lo 3} {li lo 4} {li lo 5} {li lo 6} {li lo 7}} {{li hi 9}}}
 ym   {{{li L 10}} {{li U 10}} {{li L 20}} {{li U 20}}}
 deb  {{{li L 14}} {{li U 14}} {{li hi 17}} {{li lo 23}}}
 DE   {{{li lo 15} {li lo 16} {li lo 17}} {{li hi 23}}}
 Q    {{{m1 L 28}} {{li lo 21}}}
}
set order {db ym sceb SCE deb DE Q}
