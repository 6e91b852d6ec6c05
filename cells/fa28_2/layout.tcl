# sky130_tallrow__fa28_2: the fa28 generator.  Drive rule (reports/sizing.md):
#   Carry and Sum blocks from the post-layout minimum-delay (MD) point of the
#   fa28 curve; Inverter block 2 x (Wn 0.42, Wp 0.63), folded into fingers.
set fa28_name  fa28_2
set fa28_sizes {0.42 0.615 0.425 0.515 0.84 1.26}
source [file join $::root gen fa28.tcl]
