# checks/sim/seq/selftest.tcl -- shows that checks/sim/func_seq.tcl passes good
# flops and FAILS (exit 1) broken ones.  DUTs: the kit's sdfxtp_1, sdfrtp_1 and
# edfxtp_1 extracted (R+C) from the kit GDS with checks/extract_rc.tcl; the
# broken netlists are text edits of those, under build/sim/seq_selftest/.
#
# Usage: tclsh checks/sim/seq/selftest.tcl ?-corner tt|ss? ?-damage?
#   -damage  also run the layout damage scripts tests/cases/damage/seq_swap_d_scd.tcl and
#            seq_cut_node.tcl on a kit sdfxtp_1 stand-in (a .mag written from the kit GDS
#            into build/sim/seq_selftest/standin/, never into the repo), extract the copies
#            and show func_seq.tcl and a netgen comparison against the kit netlist FAIL them.
#            The cut point (li1 of the master node a_933_413, between the master transmission
#            gate's nfet drain and the rest of the node) is the stand-in's stand-in for the
#            master_cut point our flop layouts record with tr::note.
# One line per case; exit 1 if any case does not behave, 2 on bad input.

set here [file dirname [file normalize [info script]]]
source [file join $here .. common.tcl]
source [file join $here seqlib.tcl]
proc ::sim::die {msg} { seq::bad $msg }

if {[catch {
set t0 [clock milliseconds]
set corner tt
if {[set i [lsearch $argv -corner]] >= 0} { set corner [lindex $argv [expr {$i + 1}]] }
sim::corner $corner
set pdk  [sim::pdk]
set kit  $pdk/libs.ref/sky130_fd_sc_hd
set work $sim::root/build/sim/seq_selftest
file delete -force $work
file mkdir $work
set bench $sim::root/checks/sim/func_seq.tcl

proc extract {cell} {
    global pdk kit work
    set ports [seq::spice_ports $kit/spice/sky130_fd_sc_hd.spice $cell]
    if {[catch {exec env CELL=$cell LAYOUT=$kit/gds/sky130_fd_sc_hd.gds OUT=$work PORTS=$ports \
            magic -dnull -noconsole -rcfile $pdk/libs.tech/magic/sky130A.magicrc \
            $::sim::root/checks/extract_rc.tcl < /dev/null > $work/$cell.extract.log 2>@1} err]} {
        seq::bad "seq selftest: extraction of $cell failed (log $work/$cell.extract.log)"
    }
    return $work/$cell.rc.spice
}

# body edit of the .subckt (ports stay in place).  mode:
#   rename  nets whose name is N or N.<suffix> (Magic's RC sub-nodes) become M(.<suffix>)
#   tie     the port node N itself becomes M (its RC tree then hangs on M, the pin is left open)
proc mutate {good name mode map} {
    global work
    set fh [open $good r]; set lines [split [read $fh] \n]; close $fh
    set out {} ; set n 0
    foreach l $lines {
        if {![string match -nocase .subckt* $l] && ![string match +* $l] && ![string match .* $l]} {
            set toks {}
            foreach t [split $l " "] {
                set base [lindex [split $t .] 0]
                set rest [string range $t [string length $base] end]
                if {$mode eq "rename" && [dict exists $map $base]} {
                    set t [dict get $map $base]$rest
                } elseif {$mode eq "tie" && [dict exists $map $t]} {
                    set t [dict get $map $t]
                }
                lappend toks $t
            }
            set m [join $toks " "]
            if {$m ne $l} { incr n }
            set l $m
        }
        lappend out $l
    }
    if {$n == 0} { seq::bad "seq selftest: mutation $name changed nothing in $good" }
    set f $work/$name.spice
    set fh [open $f w]; puts $fh [join $out \n]; close $fh
    return $f
}

set nbad 0
proc case {name cell netlist expect} {
    global bench corner nbad
    set t [clock milliseconds]
    set rc [catch {exec tclsh $bench -cell $cell $corner $netlist 2>@1} out opts]
    set code [expr {$rc ? 2 : 0}]
    if {$rc && [lindex [dict get $opts -errorcode] 0] eq "CHILDSTATUS"} { set code [lindex [dict get $opts -errorcode] 2] }
    regsub {\n?child process exited abnormally$} [string trim $out] {} out
    set last [lindex [split [string trim $out] \n] end]
    set dt [format %.1f [expr {([clock milliseconds] - $t) / 1000.0}]]
    set ok [expr {$expect eq "pass" ? $code == 0 : $code == 1}]
    if {$ok} {
        puts "PASS seq-selftest $name (expect $expect, exit $code, ${dt}s): $last"
    } else {
        incr nbad
        puts "FAIL seq-selftest $name (expect $expect, got exit $code, ${dt}s):"
        foreach l [lrange [split [string trim $out] \n] end-5 end] { puts "    | $l" }
    }
}

set sdf  sky130_fd_sc_hd__sdfxtp_1
set sdfr sky130_fd_sc_hd__sdfrtp_1
set edf  sky130_fd_sc_hd__edfxtp_1
set gsdf  [extract $sdf]
set gsdfr [extract $sdfr]
set gedf  [extract $edf]

case good-$sdf  $sdf  $gsdf  pass
case good-$sdfr $sdfr $gsdfr pass
case good-$edf  $edf  $gedf  pass
# D and SCD exchanged inside the cell
case swap-d-scd $sdf [mutate $gsdf swap_d_scd rename {D SCD SCD D}] fail
# scan enable stuck off: every SCE gate on VGND
case sce-stuck0 $sdf [mutate $gsdf sce_stuck0 tie {SCE VGND}] fail
# reset never reaches the flop: RESET_B gates on VPWR
case reset-dead $sdfr [mutate $gsdfr reset_dead tie {RESET_B VPWR}] fail
# data enable stuck on: DE gates on VPWR (no hold)
case de-stuck1 $edf [mutate $gedf de_stuck1 tie {DE VPWR}] fail

# ---- layout damage on a kit stand-in --------------------------------------------------------
proc magic_run {script log args} {
    global pdk
    set rc [catch {exec env {*}$args magic -dnull -noconsole -rcfile $pdk/libs.tech/magic/sky130A.magicrc \
        $script < /dev/null > $log 2>@1} err opts]
    set code [expr {$rc ? 2 : 0}]
    if {$rc && [lindex [dict get $opts -errorcode] 0] eq "CHILDSTATUS"} { set code [lindex [dict get $opts -errorcode] 2] }
    return $code
}
# netgen: layout netlist (ext2spice lvs of the .mag, loaded by its full path) against the kit netlist
proc lvs {name cell mag} {
    global work pdk kit
    set o $work/lvs_$name ; file mkdir $o
    set fh [open $o/x.tcl w]
    puts $fh "load [file normalize $mag]\ncd $o\nextract do local\nextract all\next2spice lvs\next2spice\nquit -noprompt"
    close $fh
    if {[magic_run $o/x.tcl $o/x.log] != 0 || ![file exists $o/$cell.spice]} { seq::bad "seq selftest: LVS extraction of $mag failed ($o/x.log)" }
    set fh [open $kit/spice/sky130_fd_sc_hd.spice]; set t [read $fh]; close $fh
    if {![regexp "\n(\.subckt $cell .*?\n\.ends)" $t -> sub]} { seq::bad "seq selftest: $cell not in kit SPICE" }
    set fh [open $o/ref.spice w]; puts $fh $sub; close $fh
    set here [pwd] ; cd $o
    catch {exec netgen -batch lvs "$cell.spice $cell" "ref.spice $cell" $pdk/libs.tech/netgen/sky130A_setup.tcl lvs.rpt < /dev/null > netgen.log 2>@1}
    cd $here
    set fh [open $o/lvs.rpt]; set r [read $fh]; close $fh
    set final [expr {[regexp {Final result: ([^\n]*)} $r -> f] ? $f : "no final result"}]
    set ok [expr {[string match "*Circuits match uniquely*" $final] && ![regexp {failed pin matching|do not match} $r]}]
    return [list $ok $final $o/lvs.rpt]
}
proc dcase {name expect ok detail} {
    global nbad
    set good [expr {$expect eq "pass" ? $ok : !$ok}]
    if {$good} { puts "PASS seq-selftest $name (expect $expect): $detail" } else { incr nbad; puts "FAIL seq-selftest $name (expect $expect): $detail" }
}
if {"-damage" in $argv} {
    set sd $work/standin
    file mkdir $sd
    set fh [open $sd/mk.tcl w]
    puts $fh "gds readonly false\ngds flatten false\ngds read $kit/gds/sky130_fd_sc_hd.gds\nload $sdf\nselect top cell\ncd $sd\nsave $sdf\nquit -noprompt"
    close $fh
    if {[magic_run $sd/mk.tcl $sd/mk.log] != 0 || ![file exists $sd/$sdf.mag]} { seq::bad "seq selftest: stand-in $sd/$sdf.mag not written ($sd/mk.log)" }
    set ports [seq::spice_ports $kit/spice/sky130_fd_sc_hd.spice $sdf]
    lassign [lvs standin $sdf $sd/$sdf.mag] ok final rpt
    dcase lvs-standin pass $ok "$final ($rpt)"
    foreach {dname script xenv} [list \
        swap $sim::root/tests/cases/damage/seq_swap_d_scd.tcl {} \
        cut  $sim::root/tests/cases/damage/seq_cut_node.tcl  {POINT {5.355 0.925}}] {
        set out $work/dmg_$dname
        set code [magic_run $script $work/dmg_$dname.log SRC=$sd/$sdf.mag OUT=$out {*}[lmap {k v} $xenv {set x $k=$v}]]
        if {$code != 0 || ![file exists $out/$sdf.mag]} { seq::bad "seq selftest: damage script $script failed (exit $code, $work/dmg_$dname.log)" }
        if {[magic_run $sim::root/checks/extract_rc.tcl $out/extract.log CELL=$sdf LAYOUT=$out/$sdf.mag OUT=$out/rc PORTS=$ports] != 0} {
            seq::bad "seq selftest: extraction of damaged $dname failed ($out/extract.log)"
        }
        case damage-$dname-func-seq $sdf $out/rc/$sdf.rc.spice fail
        lassign [lvs $dname $sdf $out/$sdf.mag] ok final rpt
        dcase damage-$dname-lvs fail $ok "$final ($rpt)"
    }
}

set dt [format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]]
if {$nbad} { puts "FAIL seq-selftest $nbad case(s) misbehaved (${dt} s)"; exit 1 }
puts "PASS seq-selftest all cases (${dt} s)"
} err]} { seq::bad "seq selftest: internal error: $err ($::errorInfo)" }
