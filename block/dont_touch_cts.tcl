# block/dont_touch_cts.tcl -- ORFS PRE_CTS_TCL: release the clocked structural instances so
# clock tree synthesis can reconnect their CLK pins (block/dont_touch.tcl; POST_CTS_TCL holds them again).
set dt_mode clock
source [file join [file dirname [info script]] dont_touch.tcl]
