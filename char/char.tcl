# char/char.tcl -- characterise cells with ngspice and write a Liberty file.
#
#   tclsh char/char.tcl -corner <corner ..> ?-cells "c1 c2 .."? ?-out FILE?
#                       ?-outdir DIR? ?-jobs N? ?-name LIBNAME? ?-kitindex?
#
#   corner   tt_025C_1v80 | ss_n40C_1v60 | ss_125C_1v60 | ff_n40C_1v95, or a
#            list of them (one pool of ngspice processes serves all; one
#            file per corner, in -outdir or lib/; -out and -name only with
#            one corner)
#   cells    full names (sky130_tallrow__fa28_1, sky130_fd_sc_hd__fa_1, ..) or
#            our short names (fa28_1); default: every cell of tech/cells.tcl
#   out      default lib/sky130_tallrow__<corner>.lib
#   jobs     parallel ngspice processes (default 2, or $CHAR_JOBS)
#   name     library name (default sky130_tallrow__<corner>)
#   netlist  CELL=PATH: characterise CELL from this netlist instead (e.g. the
#            kit's schematic netlist, to separate parasitics from models)
#   kitindex take each output's load index from the kit's Liberty of the same
#            corner instead of our Cmax search (used by the fidelity run on
#            kit cells, so both tables sit on the same grid)
#
# Netlists: our cells  build/cells/<short>/rc/<cell>.rc.spice (make extract);
#           kit cells  build/char/rc/<cell>.rc.spice, extracted here from the
#           kit GDS with checks/extract_rc.tcl when missing.
# Work files: build/char/<corner>/<cell>/ (decks and ngspice logs), or under
#          -work DIR (runs side by side must not share it).
# Prints one line per cell and step; writes the Liberty file only when every
# cell succeeded (through a temporary name).

source [file join [file dirname [info script]] core.tcl]
source [file join [file dirname [info script]] comb.tcl]
source [file join [file dirname [info script]] seq.tcl]
source [file join [file dirname [info script]] liberty.tcl]
source [file join $ch::root tech cells.tcl]

proc ch::usage {} {
    ch::bad "usage: tclsh char/char.tcl -corner <[join [ch::corners] |]> ?-cells \"...\"? ?-out FILE? ?-jobs N? ?-name NAME? ?-kitindex? ?-netlist CELL=PATH?"
}

set workroot $ch::build/char
set corners "" ; set cells {} ; set out "" ; set outdir "" ; set name "" ; set kitindex 0 ; set netover {}
if {[info exists ::env(CHAR_JOBS)]} { set ch::jobs $::env(CHAR_JOBS) }
for {set i 0} {$i < [llength $argv]} {incr i} {
    set a [lindex $argv $i]
    switch -- $a {
        -corner { set corners [lindex $argv [incr i]] }
        -cells  { set cells [lindex $argv [incr i]] }
        -out    { set out [lindex $argv [incr i]] }
        -outdir { set outdir [file normalize [lindex $argv [incr i]]] }
        -work   { set workroot [file normalize [lindex $argv [incr i]]] }
        -jobs   { set ch::jobs [lindex $argv [incr i]] }
        -name   { set name [lindex $argv [incr i]] }
        -kitindex { set kitindex 1 }
        -netlist  { lassign [split [lindex $argv [incr i]] =] nc np; dict set netover $nc [file normalize $np] }
        default { ch::usage }
    }
}
if {![llength $corners]} { ch::usage }
foreach corner $corners { ch::corner $corner }
if {[llength $corners] > 1 && ($out ne "" || $name ne "")} { ch::bad "-out and -name take one corner" }
if {![string is integer -strict $ch::jobs] || $ch::jobs < 1} { ch::bad "-jobs must be a positive integer" }
if {$outdir eq ""} { set outdir $ch::root/lib }
set outs {} ; set names {}
foreach corner $corners {
    set nm [expr {$name eq "" ? "sky130_tallrow__$corner" : $name}]
    dict set names $corner $nm
    dict set outs $corner [file normalize [expr {$out eq "" ? "$outdir/$nm.lib" : $out}]]
}
if {![llength $cells]} { set cells [lmap c $::tr::cells {set c sky130_tallrow__$c}] }
set full {}
foreach c $cells {
    if {![string match *__* $c]} { set c sky130_tallrow__$c }
    lappend full $c
}
set cells [lsort -unique $full]
ch::need_tool ngspice
set pdk [ch::pdk]
set kitlef $pdk/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef

# ---- per cell: spec, netlist, LEF --------------------------------------------------
proc ch::lef_pg {lef cell} {
    set fh [open $lef r]; set t [read $fh]; close $fh
    regexp -indices -line "^\\s*MACRO\\s+$cell\\s*$" $t at
    set t [string range $t [lindex $at 1] end]
    set e [string first "\nEND $cell" $t]
    if {$e > 0} { set t [string range $t 0 $e] }
    set pg {}
    set pin ""
    foreach l [split $t \n] {
        if {[regexp {^\s*PIN\s+(\S+)} $l -> p]} { set pin $p; continue }
        if {$pin ne "" && [regexp {^\s*USE\s+(POWER|GROUND)\s*;} $l]} { lappend pg $pin }
        if {$pin ne "" && [regexp "^\\s*END\\s+$pin\\s*\$" $l]} { set pin "" }
    }
    return [lsort $pg]
}

set jobsl {}
set t0 [clock milliseconds]
foreach cell $cells {
    if {[catch {ch::spec $cell} sp]} { ch::bad $sp }
    set kind [dict get $sp kind]
    set kit [string match sky130_fd_sc_hd__* $cell]
    if {$kit} {
        set lef $kitlef
    } else {
        set short [regsub {^sky130_tallrow__} $cell {}]
        # a cell not (yet) in the table may be run from an explicit netlist
        if {![dict exists $netover $cell] && [catch {tr::cell_check $short} err]} { ch::bad $err }
        set lef $ch::root/lib/lef/$cell.lef
    }
    lassign [ch::lef_size $lef $cell] w h
    set area [expr {$w * $h}]
    set pg [ch::lef_pg $lef $cell]
    set net ""
    if {$kind ni {tap fill}} {
        if {$kit} {
            set net $ch::root/build/char/rc/$cell.rc.spice
            if {![file exists $net]} {
                ch::need_tool magic
                set kitgds $pdk/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds
                set kitsp $pdk/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
                set ports [ch::subckt_ports $kitsp $cell]
                file mkdir $ch::root/build/char/rc
                set log $ch::root/build/char/rc/$cell.extract.log
                if {[catch {exec env CELL=$cell LAYOUT=$kitgds OUT=$ch::root/build/char/rc PORTS=$ports \
                        magic -dnull -noconsole -rcfile $pdk/libs.tech/magic/sky130A.magicrc \
                        $ch::root/checks/extract_rc.tcl < /dev/null > $log 2>@1} err] || ![file exists $net]} {
                    ch::die "$cell: extraction from the kit GDS failed (log $log)"
                }
                puts "char $cell: extracted from the kit GDS -> $net"
            }
        } else {
            set net $ch::build/cells/$short/rc/$cell.rc.spice
        }
        if {[dict exists $netover $cell]} { set net [dict get $netover $cell] }
        set ports [ch::subckt_ports $net $cell]
        set net [ch::canon $net $workroot/netlists]
        set want [dict keys [dict get $sp outputs]]
        if {[dict exists $sp inputs]} { set want [concat [dict get $sp inputs] $want] }
        if {[dict exists $sp comb]} { lappend want {*}[dict keys [dict get $sp comb]] }
        if {$kind eq "seq"} {
            lappend want [dict get $sp clock]
            if {[dict exists $sp async]} { lappend want [lindex [dict get $sp async] 0] }
            set want [lsearch -all -inline -not -exact $want IQ]
            set want [lsearch -all -inline -not -exact $want IQ_N]
        }
        foreach p [concat $want VGND VNB VPB VPWR] {
            if {$p ni $ports} { ch::bad "$cell: pin $p of char/spec.tcl is not a port of .subckt $cell in $net (ports: $ports)" }
        }
    } else {
        set ports {}
    }
    ch::pinfix_set $cell $sp
    # inputs that feed transistor diffusions: their tables go through a driver (char/comb.tcl)
    set dpins {}
    if {$kind in {comb seq}} {
        set dpins [ch::diff_pins $cell [dict get $sp inputs]]
        if {[llength $dpins]} { puts "char $cell: inputs [join $dpins {, }] feed transistor diffusions: timed through the kit inv_1 driver" }
    }
    dict set info $cell [list $area [dict get $sp footprint] $pg]
    foreach corner $corners {
        set cn [ch::corner $corner]
        set kitlib $pdk/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__$corner.lib
        set work $workroot/$corner/$cell
        file delete -force $work
        file mkdir $work
        ch::spiceinit $work
        set fixidx {}
        if {$kitindex && $kind in {comb seq}} {
            if {![file readable $kitlib]} { ch::bad "-kitindex: no kit Liberty $kitlib" }
            set tree [lindex [ch::lib_parse [ch::lib_cell_text $kitlib $cell]] 0]
            foreach pin [ch::lg_kids $tree pin] {
                set tm [lindex [ch::lg_kids $pin timing] 0]
                if {$tm eq ""} continue
                set cr [lindex [ch::lg_kids $tm cell_rise] 0]
                if {$cr eq ""} { set cr [lindex [ch::lg_kids $tm cell_fall] 0] }
                if {$cr eq ""} continue
                dict set fixidx [lindex $pin 2] [ch::lg_table $cr]
            }
        }
        set settle [expr {[dict get $cn lib] eq "ss" ? 2e-9 : 1e-9}]
        set ctx [dict create cell $cell corner $corner cn $cn net $net ports $ports sp $sp work $work \
            settle $settle tstep 20p cloads {0.02 0.08} capslew 0.0531329 fixidx $fixidx dpins $dpins]
        lappend jobsl [list ch::char_one $cell $kind $ctx]
    }
}

set ::ch::cellerrors {}
proc ch::char_one {cell kind ctx} {
    if {[catch {ch::char_one_ $cell $kind $ctx} err]} {
        lappend ::ch::cellerrors [list [dict get $ctx corner] $cell $err]
        puts "FAIL char $cell [dict get $ctx corner]: $err"
        flush stdout
    }
}
proc ch::char_one_ {cell kind ctx} {
    set t0 [clock milliseconds]
    switch $kind {
        tap - fill { set res [dict create kind $kind leak {{"" 0.0}}] }
        tie  { set res [ch::tie_char $ctx] }
        comb { set res [ch::comb_char $ctx] }
        seq  {
            set res [ch::seq_char $ctx]
            if {[dict exists $ctx sp comb]} { dict set res combouts [ch::comb_part $ctx] }
        }
    }
    set ::results([dict get $ctx corner],$cell) $res
    puts [format "char %-28s %s: %s done (%.1f s)" $cell [dict get $ctx corner] $kind [expr {([clock milliseconds] - $t0) / 1000.0}]]
    flush stdout
}

set cdesc [lmap c $corners {set cn [ch::corner $c]; format "%s (%s, %s V, %s C)" $c [dict get $cn lib] [dict get $cn vdd] [dict get $cn temp]}]
puts "char: [llength $cells] cells at [join $cdesc {, }], $ch::jobs parallel ngspice"
ch::runall $jobsl
# a failed cell: the cells that succeeded go to <file>.partial (merge them
# with char/merge_cells.tcl once the failed cell is fixed), exit 1
set failed [llength $::ch::cellerrors]
foreach corner $corners {
    set lc {}
    foreach cell $cells {
        if {![info exists ::results($corner,$cell)]} continue
        lassign [dict get $info $cell] area fp pg
        lappend lc [list $cell $::results($corner,$cell) $area $fp $pg]
    }
    set o [dict get $outs $corner]
    if {$failed} { set o $o.partial }
    file mkdir [file dirname $o]
    ch::lib_write $o [dict get $names $corner] $corner $lc
    set cpu [expr {[info exists ::ch::cpu($corner)] ? [format " (%.0f s CPU in ngspice)" $::ch::cpu($corner)] : ""}]
    puts "OK char $corner: [llength $cells] cells -> $o$cpu"
}
set dt [expr {([clock milliseconds] - $t0) / 1000.0}]
if {$failed} {
    foreach e $::ch::cellerrors { puts stderr "FAIL char: [lindex $e 1] [lindex $e 0]: [lindex $e 2]" }
    puts stderr "FAIL char: $failed cell/corner run(s) failed; the others are in *.lib.partial"
    exit 1
}
puts [format "OK char: %d cells x %d corners (%.1f s wall, %d ngspice runs, %.1f s in ngspice)" [llength $cells] [llength $corners] $dt $ch::nruns $ch::tsim]
