# sky130_tallrow__facpl_2: the facpl (CPL full adder) generator.  Drive rule:
#   Matrix and Pull-up blocks at the minimum-size (MS) point (on the post-layout
#   bench, wider Matrix/Pull-up points were not faster: reports/facpl_swing.md
#   and the facpl_2 vs fa_2 compare report); Inverter block 2 x MS
#   (Wn 0.84, Wp 0.84 = 2 x 0.42), folded into two fingers each; same 29 sites.
#   sizes: {Wm Wpu Win Wip} = Matrix nfet, Pull-up pfet, output Inverter nfet/pfet (um)
set facpl_name  facpl_2
set facpl_sizes {0.42 0.42 0.84 0.84}
source [file join $::root gen facpl.tcl]
