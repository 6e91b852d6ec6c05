# Build one sizing point from a generator (Magic Tcl):
#   GEN=fa28|facpl NAME=<base name> SIZES="<W ...>" OUT=<dir> \
#   magic -dnull -noconsole -rcfile <sky130A.magicrc> tech/build_gen.tcl
# Writes OUT/sky130_tallrow__<NAME>.mag/.gds; on any error nothing is left in OUT.
set root [file normalize [file join [file dirname [info script]] ..]]
foreach v {GEN NAME SIZES OUT} {
    if {![info exists ::env($v)]} { puts stderr "build_gen: set $v"; quit -noprompt; exit 2 }
}
set gen $::env(GEN)
set script [file join $root gen $gen.tcl]
if {![file exists $script]} { puts stderr "build_gen: unknown generator '$gen' (no $script)"; quit -noprompt; exit 2 }
if {[catch {tech name} tn] || $tn ne "sky130A"} {
    puts stderr "FAIL build_gen: Magic has no sky130A technology loaded"; quit -noprompt; exit 2
}
units internal
snap internal
set ${gen}_name  $::env(NAME)
set ${gen}_sizes $::env(SIZES)
if {[catch {
    source [file join $root tech painter.tcl]
    source $script
    tr::finish $::env(OUT)
} err]} {
    puts stderr "FAIL build_gen $gen $::env(NAME) {$::env(SIZES)}: $err"
    foreach f [glob -nocomplain [file join $::env(OUT) sky130_tallrow__$::env(NAME).*]] { file delete $f }
    quit -noprompt
    exit 1
}
quit -noprompt
