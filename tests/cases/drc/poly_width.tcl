# poly_width: a poly line 0.10um wide (poly.1a needs 0.15um).
source [file join [file dirname [info script]] common.tcl]
case_begin
r poly 0 0 0.10 1.0
case_end
