# sky130_tallrow__fa28_1: the fa28 generator at the minimum-size (MS) point.
#   sizes: Wn/Wp of the Carry, Sum and Inverter blocks (um)
set fa28_name  fa28_1
set fa28_sizes {0.42 0.42 0.42 0.42 0.42 0.42}
source [file join $::root gen fa28.tcl]
