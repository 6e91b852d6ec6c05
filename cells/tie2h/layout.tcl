# sky130_tallrow__tie2h: tie-high / tie-low outputs (bottom row).
#   HI: pfet_01v8_hvt, source VPWR, gate LO   (pulls HI up)
#   LO: nfet_01v8,     source VGND, gate HI   (pulls LO down)
# The two gates share column 0 but are separate poly: the n gate is
# contacted on the lo level (from HI), the p gate on the hi level (from LO).
tr::frame tie2h 3
tr::slots 3 [dict create 1 $tr::pad_gap 2 $tr::pad_gap]
set W 0.42
tr::strip 0 n    0 [list VGND $W LO]
tr::strip 0 phvt 0 [list HI   $W VPWR]
tr::node_rail 0 n 0
tr::node_rail 0 phvt 1
# gate contacts, each shifted toward the strip of its own net
lassign [tr::gate_contact 0 0 lo -$tr::pad_dx] hx hy
lassign [tr::gate_contact 0 0 hi  $tr::pad_dx] lx ly
tr::gate_poly 0 [lindex [tr::dev_y 0 n $W] 1] $hy
tr::gate_poly 0 $ly [lindex [tr::dev_y 0 p $W] 0]
# HI: p strip (node 0) down to the n gate contact; LO: n strip (node 1) up to the p gate contact
tr::node_li 0 p 0 $hy
tr::li_to_contact [tr::nx 0] $hy $hx $hy
tr::node_li 0 n 1 $ly
tr::li_to_contact [tr::nx 1] $ly $lx $ly
tr::pin HI [tr::nx 0] 1.87 output
set lt [tr::trackx [expr {[tr::nx 1] + 0.23}]]
tr::li_path [list [tr::nx 1] 0.85 $lt 0.85]
tr::pin LO $lt 0.85 output
