# checks/sim/selftest.tcl -- shows that the SPICE benches pass a good cell and
# FAIL broken ones.  The DUT is the kit's sky130_fd_sc_hd__fa_1 (same function
# as our full adder), extracted from the kit GDS with checks/extract_rc.tcl;
# the broken netlists are derived from it under build/sim/selftest/.
# Usage: tclsh checks/sim/selftest.tcl ?-compare?   (-compare adds the ~20 s
# side-by-side bench run, good cell and a broken one)
# Prints one line per case; exit 1 if any case does not behave.

source [file join [file dirname [info script]] common.tcl]
set t0 [clock milliseconds]
set withcmp [expr {"-compare" in $argv}]
set pdk [sim::pdk]
set cell sky130_fd_sc_hd__fa_1
set work $sim::root/build/sim/selftest
file delete -force $work
file mkdir $work
set func $sim::root/checks/sim/func.tcl
set cmp  $sim::root/checks/sim/compare.tcl

if {[catch {exec env CELL=$cell LAYOUT=$pdk/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds OUT=$work \
        magic -dnull -noconsole -rcfile $pdk/libs.tech/magic/sky130A.magicrc \
        $sim::root/checks/extract_rc.tcl < /dev/null > $work/extract.log 2>@1} err]} {
    sim::die "selftest: extraction of $cell failed (log $work/extract.log)"
}
set good $work/$cell.rc.spice
set fh [open $good r]; set text [read $fh]; close $fh
set lines [split $text \n]

# SUM and COUT exchanged inside the cell (the pins keep their places)
set out {}
foreach l $lines {
    if {![string match .subckt* $l]} {
        set l [string map {SUM @S@ COUT SUM} $l]; set l [string map {@S@ COUT} $l]
    }
    lappend out $l
}
set fh [open $work/swapped.spice w]; puts $fh [join $out \n]; close $fh
# the SUM output nfet removed: SUM can never fall
set out {} ; set cut 0
foreach l $lines {
    if {!$cut && [regexp {^X\S+ (SUM\.\S+ \S+ VGND\.\S+|VGND\.\S+ \S+ SUM\.\S+) VNB} $l]} { set cut 1; continue }
    lappend out $l
}
if {!$cut} { sim::die "selftest: no SUM pull-down found in $good" }
set fh [open $work/nosumpd.spice w]; puts $fh [join $out \n]; close $fh
# geometry in metres-as-micrometres mistake
set fh [open $work/wunits.spice w]; puts $fh [regsub -all {w=0\.42 } $text {w=0.42u }]; close $fh

set cases [list \
    [list pass "func tt good"           $func fa_1 tt $good -cell $cell] \
    [list pass "func ss good"           $func fa_1 ss $good -cell $cell] \
    [list fail "func tt SUM/COUT swap"  $func fa_1 tt $work/swapped.spice -cell $cell] \
    [list fail "func ss SUM pull-down gone" $func fa_1 ss $work/nosumpd.spice -cell $cell] \
    [list fail "func w=0.42u"           $func fa_1 tt $work/wunits.spice -cell $cell] \
    [list fail "func unknown corner"    $func fa_1 ff $good -cell $cell] \
    [list fail "func missing netlist"   $func fa_1 tt $work/none.spice -cell $cell] \
    [list fail "func no Verilog model"  $func no_such_cell tt $good] \
    [list fail "func no args"           $func] \
]
if {$withcmp} {
    lappend cases \
        [list pass "compare good vs kit" $cmp fa_1 -cell $cell -netlist $good -report $work/good.md] \
        [list fail "compare swapped vs kit" $cmp fa_1 -cell $cell -netlist $work/swapped.spice -report $work/bad.md]
}
set bad 0
foreach c $cases {
    set want [lindex $c 0] ; set name [lindex $c 1]
    set t [clock milliseconds]
    set rc [catch {exec tclsh {*}[lrange $c 2 end] 2>@1} msg]
    set got [expr {$rc ? "fail" : "pass"}]
    regsub {\n?child process exited abnormally$} $msg {} msg
    set last [lindex [split [string trim $msg] \n] end]
    set dt [format %.1f [expr {([clock milliseconds] - $t) / 1000.0}]]
    if {$got eq $want} {
        puts "ok   selftest $name: $got as expected (${dt} s) -- $last"
    } else {
        puts "BAD  selftest $name: $got, expected $want (${dt} s) -- $last"
        incr bad
    }
}
if {$withcmp} {
    if {[file exists $work/bad.md]} { puts "BAD  selftest: failing compare wrote a report"; incr bad }
}
set dt [format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]]
if {$bad} { puts "FAIL selftest sim: $bad case(s) misbehaved (${dt} s)"; exit 1 }
puts "PASS selftest sim: [llength $cases] cases (${dt} s)"
