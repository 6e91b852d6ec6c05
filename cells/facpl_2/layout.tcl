# sky130_tallrow__facpl_2: the facpl (CPL full adder) generator.  Drive rule
# (sizing/adders.tcl, reports/sizing.md): Matrix and Pull-up blocks of the
# post-layout minimum-delay point of the facpl curve (on the post-layout bench the
# minimum-size point is the fastest: wider Matrix/Pull-up points laid out were
# slower); Inverter block 2 x (Wn 0.42, Wp 0.63), folded into fingers.
#   sizes: {Wm Wpu Win Wip} = Matrix nfet, Pull-up pfet, output Inverter nfet/pfet (um)
set facpl_name  facpl_2
set facpl_sizes {0.42 0.42 0.84 1.26}
source [file join $::root gen facpl.tcl]
