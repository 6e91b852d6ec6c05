# Damage a copy of a built facpl layout (Magic Tcl): cut the input of the SUM
# output inverter (the restoring inverter SUM = !Sb).
#   env SRC  built .mag (e.g. build/cells/facpl_1/sky130_tallrow__facpl_1.mag),
#            with its .points file beside it (written by tr::finish)
#   env OUT  output directory for the damaged copy (.mag + .gds, same cell name)
# The generator joins the inverter's gate fingers by one poly bar with a single
# poly contact and records it as the named point sum_inv_gate_contact.  The
# script erases that contact (li1 repainted over the hole, as damage.tcl does
# for cb_contact), so the inverter gate floats: LVS must fail (the inverter's
# gate is no longer Sb) and so must the function test (SUM is not driven).
# Run:
#   SRC=... OUT=... magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#       tests/cases/damage/facpl_inverter.tcl </dev/null
# (plain exit: "quit" would end Magic with status 0)
proc die {msg} { puts stderr "facpl_inverter: $msg"; exit 2 }
foreach v {SRC OUT} {
    if {![info exists ::env($v)] || $::env($v) eq ""} { die "env $v not set" }
}
set src [file normalize $::env(SRC)]; set out [file normalize $::env(OUT)]
if {![file readable $src]} { die "no layout $src" }
if {[catch {tech name} tn] || $tn ne "sky130A"} { die "Magic has no sky130A technology loaded (use the kit magicrc)" }
set cell [file rootname [file tail $src]]
set pf [file rootname $src].points
if {![file readable $pf]} { die "no named points $pf beside $src" }
set pts [dict create]
set f [open $pf]
foreach line [split [read $f] \n] { if {[llength $line] == 3} { dict set pts [lindex $line 0] [lrange $line 1 2] } }
close $f
if {![dict exists $pts sum_inv_gate_contact]} { die "$pf has no sum_inv_gate_contact (not a facpl layout?)" }
lassign [dict get $pts sum_inv_gate_contact] x y

units internal
snap internal
# no file lock: make test runs Magic steps side by side on the same build/ layouts, and a
# locked .mag would open read-only (not editable); nothing here writes the source layout back
locking disable
path search [concat [file dirname $src] [path search]]
load $cell -silent
if {[cellname list window] ne $cell} { die "could not load $cell from $src" }
proc u {v} { return [expr {round($v / 0.005)}] }
box values [u [expr {$x-0.085}]] [u [expr {$y-0.085}]] [u [expr {$x+0.085}]] [u [expr {$y+0.085}]]
# the contact must be there (else the point is stale and the test proves nothing)
select clear
select area polycont
set found [llength [lindex [what -list] 0]]
select clear
if {!$found} {
    die "no poly contact at sum_inv_gate_contact ($x, $y) in $src"
}
erase polycont
paint locali
file mkdir $out
cd $out
save $cell
gds write $cell
puts "facpl_inverter: erased the SUM inverter's gate contact at ($x, $y) -> [file join $out $cell].mag"
quit -noprompt
