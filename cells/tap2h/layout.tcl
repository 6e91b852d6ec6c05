# sky130_tallrow__tap2h: well tap for a double row.  The n-well band is tied to
# VPWR by one n+ tap under the middle rail; each p-well (bottom and top half)
# is tied to VGND by a p+ tap under its outer rail.
tr::frame tap2h 1
set x  [expr {$tr::site_w / 2.0}]
# p+ taps at the outer rails (row-local y 0.14 .. 0.76), n+ tap across the middle
foreach row {0 1} {
    tr::tap $row p $x 0.14 0.76
}
tr::tap 0 n $x [expr {$tr::row_h - 0.56}] [expr {$tr::row_h + 0.56}]
