# block/dont_touch_pdn.tcl -- ORFS PRE_PDN_TCL: release the structural instances so pdngen
# connects their power pins (block/dont_touch.tcl; POST_PDN_TCL holds them again).
set dt_mode release
source [file join [file dirname [info script]] dont_touch.tcl]
