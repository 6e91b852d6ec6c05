# checks/dc_tests.tcl -- stated DC tests for the cells with no logic function.
#
#   tclsh checks/dc_tests.tcl <cell> <corner tt|ss> <rc-netlist.spice | - for tap/fill>
#
# tie2h  (ngspice on the RC-extracted netlist, models from
#         libs.tech/combined/sky130.lib.spice):
#         VPWR ramps 0 -> VDD in 100 ns from all nodes at 0 V; at 290 ns
#         HI >= 0.9 VDD and LO <= 0.1 VDD; then 1 uA is drawn from HI and
#         pushed into LO (from 300 ns) and at 600 ns the same limits hold.
#         (A plain .op is not used: the cross-coupled pair has a second,
#         unpowered solution that only the supply ramp rules out.)
# tap2h  the extracted netlist (made without parasitics from the layout) must
#         merge the n-well (label VPB) into VPWR and both p-wells (label VNB)
#         into VGND: one node each (Magic's .ext 'equiv' of the two labels) and
#         a .subckt with exactly VGND and VPWR.  As a control, the same
#         extraction of fill2h_1 must keep VPB and VNB apart.
# fill2h_* continuity: in the GDS, met1 and li1 of every rail (y = 0, 2.72,
#         5.44) and the n-well band run from the left cell edge to the right
#         one without a break, and the RC netlist carries VGND and VPWR.
# Prints PASS/FAIL dc-<corner> <cell> ...; exit 1 on failure, 2 on bad input.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tech template.tcl]
source [file join $root tech cells.tcl]

proc bad {msg} { puts "FAIL dc $msg"; exit 2 }
# sim::models: the kit's corner section as a flat include (as .lib sky130.lib.spice <corner>, ~9 s CPU faster)
source [file join $root checks sim common.tcl]
proc ::sim::die {msg} { bad $msg }
if {[llength $argv] != 3} { bad "usage: tclsh checks/dc_tests.tcl <cell> <tt|ss> <netlist.spice>" }
lassign $argv cell corner net
if {[catch {tr::cell_class $cell} class]} { bad $class }
if {$corner ni {tt ss}} { bad "unknown corner '$corner' (tt|ss)" }
if {$class eq "tie" && ![file readable $net]} { bad "netlist $net not found" }
set name sky130_tallrow__$cell
array set VDD {tt 1.80 ss 1.60}
array set TEMP {tt 25 ss 125}
set vdd $VDD($corner)
set lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice
set work [file join $root build cells $cell dc]
file mkdir $work

proc subckt_ports {file name} {
    set f [open $file]; set txt [read $f]; close $f
    set txt [string map {"\n+" " "} $txt]
    foreach line [split $txt \n] {
        if {[regexp -nocase "^\\.subckt\\s+$name\\s+(.*)$" $line -> ports]} { return [lsort $ports] }
    }
    error "no .subckt $name in $file"
}

proc ngspice_run {deck} {
    set f [open $deck.cir w]; puts $f $::decktext; close $f
    if {[catch {exec ngspice -b $deck.cir > $deck.log 2>@1} err]} {
        puts "FAIL dc-$::corner $::cell ngspice failed: see $deck.log"; exit 1
    }
    set f [open $deck.log]; set log [read $f]; close $f
    set vals {}
    foreach line [split $log \n] {
        if {[regexp {^\s*(\w+)\s*=\s*([-+0-9.eE]+)} $line -> k v]} { dict set vals [string tolower $k] $v }
    }
    return $vals
}

set fails 0
proc check {what ok detail} {
    global corner cell fails
    if {$ok} { puts "  ok   $what: $detail" } else { puts "  FAIL $what: $detail"; incr fails }
}

switch $class {
    tie {
        set ports [list VGND VNB VPB VPWR HI LO]
        # power-up ramp, then 1 uA loads applied once the supply is up
        set ::decktext "* tie2h power-up and DC load, $corner
[sim::models $corner]
.include $net
.temp $TEMP($corner)
Vp vpwr 0 pwl(0 0 100n $vdd)
Vg vgnd 0 0
X1 vgnd vgnd vpwr vpwr hi lo $name
Ihi hi 0 pwl(0 0 300n 0 310n 1u)
Ilo vpwr lo pwl(0 0 300n 0 310n 1u)
.ic v(hi)=0 v(lo)=0
.control
tran 1n 600n uic
meas tran vhi0 find v(hi) at=290n
meas tran vlo0 find v(lo) at=290n
meas tran vhi find v(hi) at=600n
meas tran vlo find v(lo) at=600n
.endc
.end"
        set v [ngspice_run [file join $work tie_$corner]]
        foreach k {vhi0 vlo0 vhi vlo} {
            if {![dict exists $v $k]} { puts "FAIL dc-$corner $cell no $k in $work/tie_$corner.log"; exit 1 }
        }
        set hi0 [dict get $v vhi0]; set lo0 [dict get $v vlo0]
        set hi [dict get $v vhi]; set lo [dict get $v vlo]
        check "after power-up ramp" [expr {$hi0 >= 0.9*$vdd && $lo0 <= 0.1*$vdd}] [format "HI=%.4f V LO=%.4f V (VDD %.2f)" $hi0 $lo0 $vdd]
        check "with 1 uA loads" [expr {$hi >= 0.9*$vdd && $lo <= 0.1*$vdd}] [format "HI=%.4f V LO=%.4f V" $hi $lo]
        set summary [format "HI %.3f V, LO %.3f V at %.2f V %s C" $hi $lo $vdd $TEMP($corner)]
    }
    tap - fill {
        # extraction without parasitics of this cell and of the fill2h_1 control
        set magic [list magic -dnull -noconsole -rcfile $::env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc]
        foreach c [list $cell fill2h_1] {
            # (locking disable: other harness steps may have the same .mag open)
            set d [file join $root build cells $c dcx]
            file delete -force $d; file mkdir $d
            set f [open $d/x.tcl w]
            puts $f "locking disable\nload [file join $root build cells $c sky130_tallrow__$c.mag]\nextract path $d\nextract all\next2spice lvs\next2spice -p $d -o $d/x.spice\nquit -noprompt"
            close $f
            if {[catch {exec {*}$magic $d/x.tcl < /dev/null >& $d/x.log}] && ![file exists $d/x.spice]} {
                puts "FAIL dc-$corner $cell extraction of $c failed: see $d/x.log"; exit 1
            }
            set P($c) [subckt_ports $d/x.spice sky130_tallrow__$c]
            # Magic writes 'equiv "A" "B"' when two labels name one node
            set E($c) {}
            foreach ext [glob -nocomplain $d/*.ext] {
                set f [open $ext]
                foreach line [split [read $f] \n] {
                    if {[regexp {^equiv "([^"]+)" "([^"]+)"} $line -> a b]} { lappend E($c) [lsort [list $a $b]] }
                }
                close $f
            }
        }
        if {$class eq "tap"} {
            set tiedn [expr {[lsort {VPB VPWR}] in $E($cell)}]
            set tiedp [expr {[lsort {VGND VNB}] in $E($cell)}]
            check "n-well tied to VPWR, p-wells to VGND" [expr {[llength $P($cell)] == 2 && $tiedn && $tiedp}] "ports $P($cell); one node VPB=VPWR: $tiedn, VNB=VGND: $tiedp"
            check "control: fill2h_1 keeps the wells apart" [expr {"VPB" in $P(fill2h_1) && "VNB" in $P(fill2h_1) && [llength $E(fill2h_1)] == 0}] "fill2h_1 ports: $P(fill2h_1), equivalences: $E(fill2h_1)"
            set summary "n-well = VPWR, p-wells = VGND (ports $P($cell))"
        } else {
            check "supplies present" [expr {"VGND" in $P($cell) && "VPWR" in $P($cell)}] "ports $P($cell)"
            # geometric continuity in the GDS (KLayout)
            set gds [file join $root build cells $cell $name.gds]
            set py [file join $work cont.py]
            set f [open $py w]
            puts $f [string map [list @GDS@ $gds @RH@ $tr::row_h @CH@ $tr::cell_h] {import pya
l=pya.Layout(); l.read('@GDS@'); c=l.top_cell()
bi=l.find_layer(235,4)
if bi is None: raise SystemExit('no cell boundary (235/4) in @GDS@')
W=pya.Region(c.begin_shapes_rec(bi)).bbox().right
bad=[]
def reg(ln,dt):
    i=l.find_layer(ln,dt)
    return pya.Region() if i is None else pya.Region(c.begin_shapes_rec(i)).merged()
for (ln,dt,nm,ys) in [(68,20,'met1',[0,@RH@,@CH@]),(67,20,'li1',[0,@RH@,@CH@]),(64,20,'nwell',[@CH@/2])]:
    r=reg(ln,dt)
    for y in ys:
        yi=int(round(y*1000))
        probe=pya.Region(pya.Box(0,yi-5,W,yi+5))
        if not (probe - r).is_empty(): bad.append('%s at y=%.2f'%(nm,y))
print('CONT', 'ok' if not bad else ';'.join(bad), W/1000.0)
}]
            close $f
            set out [exec klayout -b -r $py]
            regexp {CONT (\S+)} $out -> res
            check "rails and n-well edge to edge" [expr {$res eq "ok"}] $out
            set summary "rails continuous"
        }
    }
    default { bad "$cell has a logic function; use checks/sim/func.tcl" }
}
if {$fails} { puts "FAIL dc-$corner $cell $fails check(s) failed"; exit 1 }
puts "PASS dc-$corner $cell $summary"
