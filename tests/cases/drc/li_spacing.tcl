# li_spacing: two li1 shapes 0.10um apart (li.3 needs 0.17um).
source [file join [file dirname [info script]] common.tcl]
case_begin
r locali 0 0 0.34 1.0
r locali 0.44 0 0.78 1.0
case_end
