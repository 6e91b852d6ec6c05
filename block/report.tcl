# block/report.tcl -- reports/block.md (and reports/block_tallrow.png, reports/block_kit.png)
# from the results of block/run.sh all.
#   tclsh block/report.tcl <block work dir> <total seconds> <cores>
# Reads <work>/<flavor>/{status.txt,metrics.txt,cellmap.vh,standins.txt,acc8.png}, <work>/tallrow/liberty.txt.
# Writes reports/block.md through a temporary file (no half-written report on error).
set repo [file normalize [file join [file dirname [info script]] ..]]
source [file join $repo tech cells.tcl]
proc die {msg} { puts "FAIL block-report $msg"; exit 2 }
lassign $argv W total cores
if {$W eq "" || ![file isdirectory $W]} { die "usage: report.tcl <block work dir> <seconds> <cores>" }
proc slurp {f} { set h [open $f]; set t [read $h]; close $h; return $t }
set flavors {tallrow kit}
foreach fl $flavors {
    if {![file readable $W/$fl/status.txt]} { die "$W/$fl/status.txt not found (run block/run.sh all)" }
    set status($fl) {}
    foreach line [split [string trim [slurp $W/$fl/status.txt]] \n] {
        lassign [split $line \t] name res dt detail
        lappend status($fl) [list $name $res $dt $detail]
    }
    set m($fl) {}
    if {[file readable $W/$fl/metrics.txt]} {
        foreach line [split [string trim [slurp $W/$fl/metrics.txt]] \n] { dict set m($fl) [lindex $line 0] [lindex $line 1] }
    }
    set map($fl) {}
    if {[file readable $W/$fl/cellmap.vh]} {
        foreach {- r c} [regexp -all -inline -line {^`define TR_(\w+) (\S+)$} [slurp $W/$fl/cellmap.vh]] { dict set map($fl) [string tolower $r] $c }
    }
}
set lib [expr {[file readable $W/tallrow/liberty.txt] ? [string trim [slurp $W/tallrow/liberty.txt]] : "?"}]
set devlib [expr {![string match $repo/lib/* $lib]}]
# committed = the file in the repository's lib/ and tracked by git with no local change
set libstate committed
if {$devlib} { set libstate "outside lib/" } elseif {[catch {exec git -C $repo ls-files --error-unmatch $lib}]} {
    set libstate "not committed"
} elseif {[catch {exec git -C $repo diff --quiet HEAD -- $lib}]} { set libstate "changed since commit" }
set libcells {}
if {[file readable $lib]} { foreach {- c} [regexp -all -inline {cell\s*\(\s*"?sky130_tallrow__([A-Za-z0-9_]+)} [slurp $lib]] { lappend libcells $c } }

proc fmt {fl k scale digits} {
    upvar m m
    if {![dict exists $m($fl) $k]} { return "n/a" }
    return [format "%.${digits}f" [expr {[dict get $m($fl) $k] * $scale}]]
}
set L {}
lappend L "# Proof block: 8-bit scannable accumulator on sky130_tallrow (issue 6)" ""
lappend L "Made by \`make block\` (\`bash block/run.sh all\`): ORFS sky130hd at \$FLOW_HOME, $cores cores, [format %d $total] s in all." ""
lappend L "RTL \`block/rtl/acc8.v\` (structural: each role is a \`TR_<cell>\` macro, block/cellmap.tcl), reference \`block/rtl/acc8_ref.v\`,"
lappend L "clock 5.0 ns (\`block/constraint.sdc\`), core sized for [expr {[info exists ::env(BLOCK_UTIL)] ? $::env(BLOCK_UTIL) : 0.45}] utilisation of the synthesised area, core height a whole number of double rows (5.44 um)."
lappend L "Flavor **tallrow**: our cells (LEF lib/lef, GDS build/cells, Liberty \`[string map [list $repo/ {}] $lib]\`), SITE unithddbl added, tap2h columns, fill2h then kit fillers, tie2h."
lappend L "Flavor **kit**: the same RTL with every role on the kit's cell of the same function, the platform's taps, fillers and ties." ""
lappend L "Liberty of the tallrow flavor: \`[string map [list $repo/ {}] $lib]\` ($libstate); our cells in it ([llength $libcells]): [join [lsort $libcells] {, }]." ""
if {$devlib} {
    lappend L "> **The tallrow figures below use a development Liberty ([string map [list $repo/ {}] $lib]), not the repository's lib/: check where it came from before trusting timing and power.**" ""
}
if {[info exists ::env(TR_EXCLUDE_USER)] && [string trim $::env(TR_EXCLUDE_USER)] ne ""} {
    lappend L "> **Run with TR_EXCLUDE=\"$::env(TR_EXCLUDE_USER)\": these cells were treated as not landed (kit stand-ins used instead).**" ""
}
if {[file readable $W/tallrow/excluded.txt] && [string trim [slurp $W/tallrow/excluded.txt]] ne ""} {
    lappend L "> **Kept out of the tallrow block (treated as not landed, stand-ins used; the cell-use check fails for them):**"
    foreach line [split [string trim [slurp $W/tallrow/excluded.txt]] \n] { lappend L "> - `[lindex $line 0]`: [lrange $line 1 end]" }
    lappend L ""
}
lappend L "## Cells behind each role" "" "| role | tallrow flavor | kit flavor |" "|---|---|---|"
foreach r [lsort -unique [concat [dict keys $map(tallrow)] [dict keys $map(kit)]]] {
    set a [expr {[dict exists $map(tallrow) $r] ? [dict get $map(tallrow) $r] : "-"}]
    set b [expr {[dict exists $map(kit) $r] ? [dict get $map(kit) $r] : "-"}]
    if {[string match sky130_fd_sc_hd__* $a]} { set a "$a (kit stand-in)" } elseif {$a ne "sky130_tallrow__$r" && $a ne "-"} { set a "$a (stands in)" }
    lappend L "| $r | $a | $b |"
}
lappend L "| tie | sky130_tallrow__tie2h | sky130_fd_sc_hd__conb_1 |" "| tap | sky130_tallrow__tap2h (block/tapcell.tcl) | sky130_fd_sc_hd__tapvpwrvgnd_1 |" "| fill | sky130_tallrow__fill2h_4/2/1 (block/fill2h.tcl), then hd fill | hd fill |" ""
lappend L "## Comparison" "" "| | tallrow | kit |" "|---|---:|---:|"
foreach {label k scale d} {
    "core area (um^2)" core_area 1 1
    "cell area (um^2, no taps/fillers)" cell_area 1 1
    "  of which flow buffers/inverters/delay cells (um^2)" buffer_area 1 1
    "  logic: adders, flops, ties (um^2)" logic_area 1 1
    "tap area (um^2)" tap_area 1 1
    "utilisation (cell / core)" utilization 1 3
    "instances (no taps/fillers)" instances 1 0
    "worst setup slack (ns)" wns_setup 1e9 3
    "worst hold slack (ns)" wns_hold 1e9 3
    "power, total (uW)" power_total 1e6 1
    "power, internal (uW)" power_internal 1e6 1
    "power, switching (uW)" power_switching 1e6 1
    "power, leakage (nW)" power_leakage 1e9 2
} { lappend L "| $label | [fmt tallrow $k $scale $d] | [fmt kit $k $scale $d] |" }
lappend L "| clock period (ns) | [fmt tallrow clock_period 1 2] | [fmt kit clock_period 1 2] |"
lappend L "" "Power: typical corner, input activity 0.1 per clock, parasitics from the routed SPEF (block/signoff/metrics.tcl)." ""
lappend L "## Checks" ""
set np 0; set nf 0
foreach fl $flavors {
    lappend L "### $fl" "" "| step | result | s | detail |" "|---|---|---:|---|"
    foreach s $status($fl) {
        lassign $s name res dt detail
        if {$res eq "PASS"} { incr np } elseif {$res eq "FAIL"} { incr nf }
        lappend L "| $name | $res | $dt | [string map [list | / $::repo/ {}] [string range $detail 0 300]] |"
    }
    lappend L ""
}
foreach fl $flavors {
    if {[file readable $W/$fl/acc8.png]} {
        file copy -force $W/$fl/acc8.png [file join $repo reports block_$fl.png]
        lappend L "## Routed layout, $fl" "" "!\[acc8 $fl\](block_$fl.png)" ""
    }
}
lappend L "$np passed, $nf failed"
set out [file join $repo reports block.md]
set h [open $out.tmp w]; puts $h [join $L \n]; close $h
file rename -force $out.tmp $out
puts "block report: $out ($np passed, $nf failed)"
exit 0   ;# the steps counted their own failures (block/run.sh); this only fails when it cannot write
