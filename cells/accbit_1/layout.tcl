# sky130_tallrow__accbit_1: one accumulator bit (gen/accbit.tcl): the sdff_1 scan flop and
# the fa28 adder at its minimum-size point (as fa28_1), SUM feeding the flop's D inside.
set acc_name       accbit_1
set acc_flop       sdff_1
set acc_fa28_sizes {0.42 0.42 0.42 0.42 0.42 0.42}
source [file join $::root gen accbit.tcl]
