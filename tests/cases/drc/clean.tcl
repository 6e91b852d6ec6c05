# clean: li1 strap and a met1 strap joined by one mcon; must pass Magic and KLayout DRC.
source [file join [file dirname [info script]] common.tcl]
case_begin
r locali 0 0 0.34 1.0
r metal1 0 0.2 0.34 0.8
r mcon 0.085 0.415 0.255 0.585
case_end
