# m1_floating: a met1 shape touching no contact or via (kit deck m1.x with floating_met=1).
# Magic has no such rule: only the KLayout run must catch it.
source [file join [file dirname [info script]] common.tcl]
case_begin
r metal1 0 0 0.34 1.0
case_end
