# sky130_tallrow__accbit_2: one accumulator bit (gen/accbit.tcl) at drive 2: the sdff_2 scan
# flop (Q inverter in two fingers) and the fa28 adder at the fa28_2 point (Carry/Sum from the
# minimum-delay point, Inverter block 2x: COUT), SUM feeding the flop's D inside.
set acc_name       accbit_2
set acc_flop       sdff_2
set acc_fa28_sizes {0.42 0.615 0.42 0.5 0.84 1.26}
source [file join $::root gen accbit.tcl]
