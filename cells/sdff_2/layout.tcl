# sky130_tallrow__sdff_2: rising-edge mux-D scan flip-flop (CLK D SCD SCE -> Q), 14 sites:
# the sdff generator (gen/sdff.tcl) with the Q inverter in two fingers (Q drive 2x),
# otherwise the floorplan of sdff_1.
set sdff_name  sdff_2
set sdff_drive 2
source [file join $::root gen sdff.tcl]
