# sky130_tallrow__tap2h: well tap for a double row.  The n-well band is tied to
# VPWR by one n+ tap under the middle rail; each p-well (bottom and top half)
# is tied to VGND by a p+ tap beside its outer rail.
tr::frame tap2h 1 0   ;# wells tied inside: VPB/VNB are labels, not ports
set x  [expr {$tr::site_w / 2.0}]
set H  $tr::cell_h
# p+ taps (row-local y 0.315 .. 0.82) and the n+ tap across the middle
foreach row {0 1} { tr::tap $row p $x 0.315 0.82 }
tr::tap 0 n $x [expr {$tr::row_h - 0.56}] [expr {$tr::row_h + 0.56}]
# implants: p+ over the p taps, n+ over the n tap and the rails (as the hd taps)
set W [expr {$tr::site_w}]
proc b {y1 y2} { return [list 0 $y1 $::W $y2] }
tr::implants [concat [b -0.19 0.19] [b 2.035 3.405] [b [expr {$H-0.19}] [expr {$H+0.19}]]] \
             [concat [b 0.19 0.975] [b [expr {$H-0.975}] [expr {$H-0.19}]]]
