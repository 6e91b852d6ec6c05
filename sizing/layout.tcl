# sizing/layout.tcl -- layout, extraction and area of a sizing point, and the
# kit reference cells.  Sourced.

namespace eval lay {}

proc lay::magic_cmd {} {
    sim::need_tool magic
    return [list magic -dnull -noconsole -rcfile [sim::pdk]/libs.tech/magic/sky130A.magicrc]
}

# Build the layout of adder a at widths w as sky130_tallrow__<name> in dir.
# Returns {1 mag} or {0 reason}.
proc lay::build {a name w dir} {
    file mkdir $dir
    set log $dir/build_gen.log
    set cell sky130_tallrow__$name
    foreach f [glob -nocomplain $dir/$cell.*] { file delete $f }
    set rc [catch {exec env GEN=[dict get $a gen] NAME=$name SIZES=$w OUT=$dir \
        {*}[lay::magic_cmd] $sim::root/tech/build_gen.tcl < /dev/null > $log 2>@1} err]
    set fh [open $log r]; set t [read $fh]; close $fh
    set mag $dir/$cell.mag
    set failed [regexp -line {^FAIL.*$} $t fl]
    if {$rc || ![file exists $mag] || $failed} {
        if {!$failed} { set fl "no $cell.mag written: [string range $err 0 300]" }
        foreach f [glob -nocomplain $dir/$cell.*] { file delete $f }
        return [list 0 "layout of {$w} failed: $fl (log $log)"]
    }
    return [list 1 $mag]
}

# R+C extraction (checks/extract_rc.tcl) of cell from layout into out.
# Returns {1 netlist} or {0 reason}.
proc lay::extract {cell layout out} {
    file mkdir $out
    set log $out/$cell.extract.log
    set rc [catch {exec env CELL=$cell LAYOUT=[file normalize $layout] OUT=$out \
        {*}[lay::magic_cmd] $sim::root/checks/extract_rc.tcl < /dev/null > $log 2>@1} err]
    set net $out/$cell.rc.spice
    if {$rc || ![file exists $net]} { return [list 0 "extraction of $cell failed (log $log)"] }
    return [list 1 $net]
}

# cell area (um^2) from the FIXED_BBOX of a .mag
proc lay::mag_area {mag} {
    set fh [open $mag r]; set t [read $fh]; close $fh
    set s 1.0
    if {[regexp {magscale\s+(\d+)\s+(\d+)} $t -> n d]} { set s [expr {double($n) / $d}] }
    if {[regexp {string FIXED_BBOX\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)} $t -> x0 y0 x1 y1]} {
        return [expr {($x1 - $x0) * $s * 0.01 * ($y1 - $y0) * $s * 0.01}]
    }
    return ""
}

# cell area (um^2) from the kit LEF
proc lay::lef_area {lef cell} {
    set fh [open $lef r]; set t [read $fh]; close $fh
    if {![regexp -indices -line "^\\s*MACRO\\s+$cell\\s*$" $t at]} { return "" }
    set t [string range $t [lindex $at 1] end]
    set e [string first "\nEND $cell" $t]
    if {$e > 0} { set t [string range $t 0 $e] }
    if {[regexp {\mSIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $t -> w h]} { return [expr {$w * $h}] }
    return ""
}

# Simulate an extracted netlist (subckt cell) on the bench in persistent
# process id; returns the bench result dict.
proc lay::sim_netlist {id net cell work} {
    file mkdir $work
    set deck [bench::deck $work $net $cell {}]
    sp::load $id $deck
    set out [sp::run $id [list [bench::tran_cmd] {*}[bench::meas_cmds] "destroy all"]]
    return [bench::evaluate $out]
}
