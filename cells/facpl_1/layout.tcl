# sky130_tallrow__facpl_1: the facpl (CPL full adder) generator at the
# minimum-size (MS) point.
#   sizes: {Wm Wpu Win Wip} = Matrix nfet, Pull-up pfet, output Inverter nfet/pfet (um)
set facpl_name  facpl_1
set facpl_sizes {0.42 0.42 0.42 0.42}
source [file join $::root gen facpl.tcl]
