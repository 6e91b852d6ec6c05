# checks/extract_rc.tcl -- parasitic R+C extraction of one cell with Magic.
#
# Environment:
#   CELL    full cell name (e.g. sky130_tallrow__fa28_1, sky130_fd_sc_hd__fa_1)
#   LAYOUT  the layout: a .mag file, or a .gds file holding CELL
#   OUT     output directory (created); result OUT/<CELL>.rc.spice
#   PORTS   optional: port names that must appear on the .subckt line, in
#           the order wanted (default, as sky130_fd_sc_hd__fa_1:
#           A B CIN VGND VNB VPB VPWR COUT SUM).  The .subckt line is
#           rewritten in this order (ports magic finds beyond these follow,
#           with a warning).
# Run:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#         checks/extract_rc.tcl
# The result is written to a temporary name and renamed only once it is
# complete and carries every port, so a failure never leaves a half result.

proc die {msg} {
    puts stderr "extract_rc: FAIL $msg"
    # magic's "quit" exits 0; plain exit keeps the status
    exit 1
}

proc main {} {
foreach v {CELL LAYOUT OUT} {
    if {![info exists ::env($v)] || $::env($v) eq ""} { die "environment variable $v not set" }
}
set cell   $::env(CELL)
set layout [file normalize $::env(LAYOUT)]
set out    [file normalize $::env(OUT)]
set ports  {A B CIN VGND VNB VPB VPWR COUT SUM}
if {[info exists ::env(PORTS)] && $::env(PORTS) ne ""} { set ports $::env(PORTS) }
if {![file readable $layout]} { die "$cell: layout $layout not readable" }

file mkdir $out
set work [file join $out ${cell}.rcwork]
file delete -force $work
file mkdir $work
cd $work
set final [file join $out ${cell}.rc.spice]
set tmp   [file join $work ${cell}.rc.spice.tmp]
file delete -force $final

# no file lock: make test runs Magic steps side by side on the same build/ layouts, and a
# locked .mag would open read-only (not editable); nothing here writes the source layout back
locking disable
switch -- [string tolower [file extension $layout]] {
    .gds {
        gds readonly true
        gds flatten false
        if {[catch {gds read $layout} err]} { die "$cell: gds read $layout: $err" }
        if {[lsearch -exact [cellname list allcells] $cell] < 0} {
            die "$cell: cell not found in $layout"
        }
        load $cell -dereference
    }
    .mag {
        addpath [file dirname $layout]
        if {[file rootname [file tail $layout]] ne $cell} {
            die "$cell: .mag file name [file tail $layout] does not match the cell"
        }
        load $layout -dereference
    }
    default { die "$cell: layout must be .mag or .gds: $layout" }
}
if {[cellname list self] ne $cell} { die "$cell: loaded [cellname list self] instead" }
# extresist wants one flat cell, and Magic's flatten drops port status
# from labels: refuse hierarchy rather than extract something half right.
set xcell $cell
if {[llength [cellname list children $cell]]} {
    die "$cell: layout has subcells ([cellname list children $cell]); flatten it before RC extraction"
}
# extresist silently produces no resistors without a selected top cell
select top cell

# Full R+C extraction flow.  extresist works from the .sim/.nodes files that
# ext2sim writes (labels on keeps port names on the nodes).
extract path $work
extract all
ext2sim labels on
ext2sim
extresist tolerance 10
extresist all
ext2spice lvs
ext2spice cthresh 0
ext2spice extresist on
if {[catch {ext2spice -o $tmp} err]} { die "$cell: ext2spice: $err" }
if {![file exists $tmp]} { die "$cell: ext2spice wrote no $tmp" }

# Check the result: one .subckt named CELL carrying every port, devices present.
set fh [open $tmp r]; set text [read $fh]; close $fh
set lines [split $text \n]
set h [lsearch -regexp $lines "^\\.subckt\\s+${xcell}(\\s|\$)"]
if {$h < 0} { die "$cell: no .subckt $cell in $tmp" }
set e $h
while {$e + 1 < [llength $lines] && [string match +* [lindex $lines [expr {$e + 1}]]]} { incr e }
set plist {}
foreach l [lrange $lines $h $e] { lappend plist {*}[regsub {^(\.subckt\s+\S+|\+)} $l {}] }
set missing {}
foreach p $ports { if {[lsearch -exact $plist $p] < 0} { lappend missing $p } }
if {[llength $missing]} { die "$cell: ports missing on .subckt ($missing); got: $plist; see $tmp" }
set order $ports
foreach p $plist {
    if {[lsearch -exact $ports $p] < 0} {
        puts "extract_rc: WARNING $cell: extra port $p on the .subckt"
        lappend order $p
    }
}
set lines [lreplace $lines $h $e ".subckt $cell [join $order]"]
set text [join $lines \n]
set fh [open $tmp w]; puts -nonewline $fh $text; close $fh
regsub -all {\n\+} $text { } flat
set ndev [regexp -all -line {^X\S+\s.*sky130_fd_pr__[np]fet} $flat]
set nres [regexp -all -line {^R\S+\s} $flat]
set ncap [regexp -all -line {^C\S+\s} $flat]
if {$ndev == 0} { die "$cell: no transistors in $tmp" }
if {$nres == 0} { die "$cell: no parasitic resistors in $tmp (extresist produced nothing)" }
file rename -force $tmp $final
puts "extract_rc: OK $cell devices=$ndev R=$nres C=$ncap ports=\{$order\} -> $final"
}

if {[catch main err]} { die "[expr {[info exists ::env(CELL)] ? $::env(CELL) : {?}}]: $err" }
quit -noprompt
