# sky130_tallrow__ha_1: the ha generator; output pull-ups widened to 0.615 (fits the 6-site frame) for a balanced SUM edge.
#   sizes: Wn Wp of the NAND2 and OAI21, Wn Wp of each output inverter (um)
set ha_name  ha_1
set ha_sizes {0.42 0.42 0.42 0.615}
source [file join $::root gen ha.tcl]
