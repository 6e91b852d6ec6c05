# block/core_area.tcl -- die and core area for a target utilisation, from the synthesised area.
#   tclsh block/core_area.tcl <synth_stat.txt> <utilisation 0..1>
# Prints two make assignments: CORE_AREA=... DIE_AREA=... (um).  The core is near square, its
# height a whole number of double rows (5.44 um), its width a whole number of sites (0.46 um);
# the core sits one double row (5.44 um) and 12 sites (5.52 um) in from the die edge so the
# rows start with a VGND rail at the core's lower edge (the sky130hd row 0 is R0).
lassign $argv stat util
if {$stat eq "" || $util eq ""} { puts stderr "usage: core_area.tcl <synth_stat.txt> <utilisation>"; exit 1 }
if {![file readable $stat]} { puts stderr "core_area: $stat not found"; exit 1 }
if {![string is double -strict $util] || $util <= 0 || $util >= 1} { puts stderr "core_area: utilisation $util not in (0,1)"; exit 1 }
set f [open $stat]; set t [read $f]; close $f
if {![regexp {Chip area for (?:top )?module[^:]*:\s*([0-9.]+)} $t -> area]} { puts stderr "core_area: no 'Chip area' in $stat"; exit 1 }
set h2 5.44; set sw 0.46
set a [expr {$area / $util}]
set nrows [expr {max(2, int(ceil(sqrt($a) / $h2)))}]
set h [expr {$nrows * $h2}]
set nsites [expr {int(ceil($a / $h / $sw))}]
set w [expr {$nsites * $sw}]
set mx 5.52; set my 5.44
puts [format "CORE_AREA=%.2f %.2f %.2f %.2f" $mx $my [expr {$mx + $w}] [expr {$my + $h}]]
puts [format "DIE_AREA=0 0 %.2f %.2f" [expr {2 * $mx + $w}] [expr {2 * $my + $h}]]
