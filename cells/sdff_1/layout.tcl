# sky130_tallrow__sdff_1: rising-edge mux-D scan flip-flop (CLK D SCD SCE -> Q), 13 sites:
# the sdff generator (gen/sdff.tcl) with the Q inverter in one finger.
set sdff_name  sdff_1
set sdff_drive 1
source [file join $::root gen sdff.tcl]
