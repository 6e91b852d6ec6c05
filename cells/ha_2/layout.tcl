# sky130_tallrow__ha_2: the ha generator with 2x output inverters
# (each folded into two 0.42 um fingers).
#   sizes: Wn Wp of the NAND2 and OAI21, Wn Wp of each output inverter (um)
set ha_name  ha_2
set ha_sizes {0.42 0.42 0.84 0.84}
source [file join $::root gen ha.tcl]
