# Damage a copy of a built layout (Magic Tcl).  env:
#   SRC   built .mag (e.g. build/cells/fa28_1/sky130_tallrow__fa28_1.mag)
#   OUT   output directory for the damaged copy (.mag + .gds, same cell name)
#   KIND  spacing   : a met1 bar 0.10 um above the VGND rail (met1.2 needs 0.14)
#         cb_contact: erase the only poly contact of the CO-bar (CB) net
set src $::env(SRC); set out $::env(OUT); set kind $::env(KIND)
if {![file exists $src]} { puts stderr "damage: no layout $src"; quit -noprompt; exit 2 }
file mkdir $out
set cell [file rootname [file tail $src]]
units internal
snap internal
# no file lock: make test runs Magic steps side by side on the same build/ layouts, and a
# locked .mag would open read-only (not editable); nothing here writes the source layout back
locking disable
path search [concat [file dirname $src] [path search]]
load $cell -silent
select top cell
set pts {}
set pf [file rootname $src].points
if {[file exists $pf]} { set f [open $pf]; foreach line [split [read $f] \n] { if {[llength $line] == 3} { dict set pts [lindex $line 0] [lrange $line 1 2] } }; close $f }
proc u {v} { return [expr {round($v / 0.005)}] }
switch $kind {
    spacing {
        # rail top edge is at 0.24 um; bar from 0.34 to 0.48, x 1.0 .. 2.0
        box values [u 1.0] [u 0.34] [u 2.0] [u 0.48]
        paint metal1
    }
    cb_contact {
        if {![dict exists $pts cb_gate_contact]} { puts stderr "damage: $pf has no cb_gate_contact"; quit -noprompt; exit 2 }
        lassign [dict get $pts cb_gate_contact] x y
        box values [u [expr {$x-0.085}]] [u [expr {$y-0.085}]] [u [expr {$x+0.085}]] [u [expr {$y+0.085}]]
        erase polycont
        paint locali
    }
    default { puts stderr "damage: unknown KIND '$kind'"; quit -noprompt; exit 2 }
}
cd $out
save $cell
gds write $cell
quit -noprompt
