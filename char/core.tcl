# char/core.tcl -- shared machinery of the characteriser: corners, Boolean
# functions, the parallel ngspice pool, deck writing, .measure parsing,
# rounding.  Sourced by char/char.tcl and the check scripts.

namespace eval ch {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    # build tree holding the cells' R+C netlists and the work files: $BUILD
    # (as the Makefile's BUILD, relative to the repository) or build/
    variable build [file normalize [file join $root [expr {[info exists ::env(BUILD)] && $::env(BUILD) ne "" ? $::env(BUILD) : "build"}]]]
    variable jobs 2
    variable queue {}
    variable running 0
    variable owners
    array set owners {}
    variable nruns 0
    variable tsim 0.0
    # significant digits kept in every characterised number (what is printed
    # is exactly this rounding, so regenerated files compare byte for byte)
    variable sig 5
    # slew thresholds (fraction of VDD) and the delay threshold, as the kit
    variable slo 0.2
    variable shi 0.8
    variable dth 0.5
    # NLDM axes: input slew as the kit's hd tables (geometric, 7 points)
    variable slews {0.01 0.0230506 0.0531329 0.122474 0.282311 0.650743 1.5}
    variable cmin 0.0005
    # constraint tables: slews of the related (clock) and constrained pins
    variable cslews {0.01 0.5 1.5}
    variable maxtran 1.5
    # edge window after the input ramp: settle base + wtr x the expected
    # output transition (maxtran x C / Cmax); 4 x (20-80 %) = 5.5 RC
    variable wtr 4.0
    # Cmax: the load at which the worst output transition reaches maxtran
}

source [file join [file dirname [info script]] spec.tcl]

# bad input: clear message, exit 2, nothing written
proc ch::bad {msg} { puts stderr "FAIL char: $msg"; exit 2 }
# a failed characterisation step: exit 1
# (inside a cell's coroutine it raises an error instead, so char.tcl can
# report the cell and still write the cells that succeeded)
proc ch::die {msg} {
    if {[info coroutine] ne "" && [info exists ::ch::cellerrors]} { error $msg }
    puts stderr "FAIL char: $msg"; exit 1
}

proc ch::need_tool {t} {
    if {[auto_execok $t] eq ""} { ch::bad "tool $t not found in PATH" }
}

proc ch::pdk {} {
    if {![info exists ::env(PDK_ROOT)] || ![file isdir $::env(PDK_ROOT)/sky130A]} {
        ch::bad "PDK_ROOT not set or has no sky130A"
    }
    return $::env(PDK_ROOT)/sky130A
}

# corner name (as the kit names its Liberty files) -> model section, VDD, T
proc ch::corner {c} {
    switch -- $c {
        tt_025C_1v80 { return [dict create lib tt vdd 1.80 temp 25 process 1.0] }
        ss_n40C_1v60 { return [dict create lib ss vdd 1.60 temp -40 process 1.0] }
        ss_125C_1v60 { return [dict create lib ss vdd 1.60 temp 125 process 1.0] }
        ff_n40C_1v95 { return [dict create lib ff vdd 1.95 temp -40 process 1.0] }
        default { ch::bad "unknown corner '$c' (tt_025C_1v80 ss_n40C_1v60 ss_125C_1v60 ff_n40C_1v95)" }
    }
}
proc ch::corners {} { return {tt_025C_1v80 ss_n40C_1v60 ss_125C_1v60 ff_n40C_1v95} }

# ---- Boolean functions (Liberty syntax: ! & | ^ + * ' and parentheses) ----
proc ch::fexpr {f} {
    set e [string map {' "" + | * &} $f]
    regsub -all {[A-Za-z_][A-Za-z0-9_]*} $e {$v(&)} e
    regsub -all {&} $e {\&\&} e
    regsub -all {\|} $e {||} e
    return $e
}
proc ch::feval {f vals} {
    foreach {k x} $vals { set v($k) $x }
    set e [ch::fexpr $f]
    if {[catch {expr $e} r]} { error "cannot evaluate '$f' with {$vals}: $r" }
    return [expr {$r ? 1 : 0}]
}
# all assignments of a list of pins (first pin = most significant), as dicts
proc ch::states {pins} {
    set n [llength $pins]
    set out {}
    for {set k 0} {$k < (1 << $n)} {incr k} {
        set d {}
        for {set i 0} {$i < $n} {incr i} {
            dict set d [lindex $pins $i] [expr {($k >> ($n - 1 - $i)) & 1}]
        }
        lappend out $d
    }
    return $out
}
# Liberty 'when' and sdf_cond for a state dict
proc ch::when {st} {
    set l {}
    dict for {k v} $st { lappend l [expr {$v ? $k : "!$k"}] }
    return [join $l &]
}
proc ch::sdfcond {st} {
    set l {}
    dict for {k v} $st { lappend l "$k == 1'b$v" }
    return [join $l " && "]
}

# ---- numbers -----------------------------------------------------------------
# round to ch::sig significant digits (as a double)
proc ch::rnd {x} {
    if {$x == 0} { return 0.0 }
    return [expr {double([format %.[expr {$::ch::sig - 1}]e $x])}]
}
# kit style: ten decimals
proc ch::fmt {x} {
    set s [format %.10f [ch::rnd $x]]
    if {$s eq "-0.0000000000"} { set s 0.0000000000 }
    return $s
}
proc ch::geom {a b n} {
    set l {}
    for {set i 0} {$i < $n} {incr i} {
        lappend l [expr {double([format %.6e [expr {$a * pow($b / $a, double($i) / ($n - 1))}]])}]
    }
    return $l
}
proc ch::max {l} { set m [lindex $l 0]; foreach x $l { if {$x > $m} { set m $x } }; return $m }
proc ch::min {l} { set m [lindex $l 0]; foreach x $l { if {$x < $m} { set m $x } }; return $m }
proc ch::mean {l} { set s 0.0; foreach x $l { set s [expr {$s + $x}] }; return [expr {$s / [llength $l]}] }

# ---- netlists ------------------------------------------------------------------
proc ch::subckt_ports {netlist cell} {
    if {![file readable $netlist]} { ch::bad "$cell: netlist $netlist not readable (run make extract)" }
    set fh [open $netlist r]; set text [read $fh]; close $fh
    regsub -all {\n\+} $text { } text
    if {![regexp -nocase -line "^\\.subckt\\s+$cell\\s+(\[^\n\]*)$" $text -> plist]} {
        ch::bad "$cell: no .subckt $cell in $netlist"
    }
    set ports {}
    foreach p $plist { if {[string first = $p] < 0} { lappend ports $p } }
    return $ports
}
# Canonical copy of an extracted netlist: Magic writes the coupling
# capacitors of an R+C extraction in a different order from run to run (the
# same set), which moves near-zero table entries (internal power) in the 5th
# digit.  The copy lists every capacitor line sorted by its nodes and value,
# renamed C0.., so the same layout gives the same decks and the same file.
proc ch::canon {netlist dir} {
    set fh [open $netlist r]; set text [read $fh]; close $fh
    regsub -all {\n\+} $text { } text
    set out {} ; set caps {}
    foreach l [split $text \n] {
        if {[regexp -nocase {^\s*c\S*\s+(\S+\s+\S+\s+.*)$} $l -> rest]} {
            lappend caps [string trim $rest]
            continue
        }
        if {[regexp -nocase {^\s*\.ends} $l] && [llength $caps]} {
            set k 0
            foreach c [lsort $caps] { lappend out "C$k $c"; incr k }
            set caps {}
        }
        lappend out $l
    }
    file mkdir $dir
    set f $dir/[file tail $netlist]
    ch::write $f.[pid] [join $out \n]
    file rename -force $f.[pid] $f
    return $f
}

# instance line; map: port -> net; every port must be mapped
proc ch::inst {name cell ports map} {
    set nets {}
    foreach p $ports {
        if {![dict exists $map $p] && [info exists ::ch::pinfix($cell)] && [dict exists $::ch::pinfix($cell) $p]} {
            # pins held for a partial run (ch::comb_part): low, or open
            lappend nets [expr {[dict get $::ch::pinfix($cell) $p] eq "tie0" ? "vgnd" : "nc_${name}_$p"}]
            continue
        }
        if {![dict exists $map $p]} { ch::die "$cell: no connection for port $p in the bench" }
        lappend nets [dict get $map $p]
    }
    return "X$name [join $nets] $cell"
}

# ---- models ------------------------------------------------------------------------
# The section <lib> of libs.tech/combined/sky130.lib.spice includes the
# continuous models (every fet, diode, R, C: continuous/*.spice) and then the
# legacy discrete ones (RF, vpp caps, SONOS, SRAM: corners/*, rescap/*).
# Reading the legacy files costs ~17 s CPU per ngspice process, about as much
# as a whole table deck.  When every sky130_fd_pr__ device of the netlist is
# defined in the continuous files, the deck reads a copy of that section
# (build/char/models/<lib>.spice, written from the kit's file: same .param
# lines, same continuous .include lines, absolute paths) without the legacy
# lines; otherwise the kit's full section.  Same models, same parameters
# (checked: identical constraint and table results on sdff_1).
proc ch::models {lib netlist} {
    variable modcache
    set pdk [ch::pdk]
    set comb $pdk/libs.tech/combined
    if {[info exists modcache($lib,$netlist)]} { return $modcache($lib,$netlist) }
    set full ".lib $comb/sky130.lib.spice $lib"
    if {![info exists ::ch::contnames]} {
        set ::ch::contnames {}
        foreach f [glob $comb/continuous/models_*.spice] {
            set fh [open $f]; set t [read $fh]; close $fh
            foreach {- n} [regexp -all -inline -nocase {\n\s*\.subckt\s+(sky130_fd_pr__\w+)} $t] { dict set ::ch::contnames [string tolower $n] 1 }
        }
    }
    set fh [open $netlist]; set t [read $fh]; close $fh
    set ok 1
    foreach n [lsort -unique [regexp -all -inline -nocase {sky130_fd_pr__\w+} $t]] {
        if {![dict exists $::ch::contnames [string tolower $n]]} { set ok 0; break }
    }
    if {!$ok} { return [set modcache($lib,$netlist) $full] }
    set out $::ch::root/build/char/models/$lib.spice
    if {![file exists $out]} {
        set fh [open $comb/sky130.lib.spice]; set t [read $fh]; close $fh
        if {![regexp "\n\\.lib $lib\n(.*?)\n\\.endl $lib" $t -> body]} { ch::die "no section $lib in $comb/sky130.lib.spice" }
        set m "* written by char/core.tcl (ch::models) from $comb/sky130.lib.spice section $lib:\n"
        append m "* its .param lines and its continuous/ includes (legacy discrete models left out)\n"
        foreach l [split $body \n] {
            if {[regexp {^\.param } $l]} { append m "$l\n" }
            if {[regexp {^\.include\s+(continuous/\S+)} $l -> f]} { append m ".include $comb/$f\n" }
        }
        file mkdir [file dirname $out]
        ch::write $out.[pid] $m
        file rename -force $out.[pid] $out
    }
    return [set modcache($lib,$netlist) ".include $out"]
}

# deck header: models, netlist, temperature, simulator options
proc ch::header {title cn netlist {fine 1}} {
    set pdk [ch::pdk]
    set h "* $title\n"
    append h "[ch::models [dict get $cn lib] $netlist]\n"
    append h ".include $netlist\n"
    append h ".temp [dict get $cn temp]\n"
    append h ".option temp=[dict get $cn temp] tnom=25\n"
    # Step control: the default chgtol (1e-14 C) is above the charges of
    # these small devices, so the LTE check would let 100 ps steps run over
    # 40 ps edges; with chgtol 1e-16, trtol 1 and tmax 20 ps the tables
    # stay within 1-2 % of a 10 ps / reltol 1e-4 run (notes: /tmp/char_notes.md)
    if {$fine == 2} {
        # constraint and pulse-width runs (char/seq.tcl): LTE control with
        # chgtol 1e-15, trtol 1, steps up to ch::ctmax
        append h ".option reltol=1e-3 chgtol=1e-15 trtol=1 gmin=1e-15 klu\n"
    } elseif {$fine} {
        append h ".option reltol=1e-3 chgtol=1e-16 trtol=1 gmin=1e-15 klu\n"
    } else {
        append h ".option reltol=1e-3 gmin=1e-15 klu\n"
    }
    append h "VGND vgnd 0 0\n"
    return $h
}

# PWL of a full-swing ramp: slew (20-80 %) s -> 0-100 % in s/0.6
proc ch::ramp {s} { return [expr {$s / ($::ch::shi - $::ch::slo)}] }

# ---- the ngspice pool ------------------------------------------------------------
# Decks are files; ch::run (called from a coroutine) queues them and yields
# until all have finished; the pool keeps ch::jobs ngspice processes busy.
proc ch::spiceinit {dir} {
    set fh [open $dir/.spiceinit w]
    puts $fh "set ngbehavior=hsa"
    puts $fh "set ng_nomodcheck"
    puts $fh "set num_threads=1"
    close $fh
}
proc ch::run {decks} {
    variable queue
    variable owners
    set me [info coroutine]
    if {$me eq ""} { error "ch::run outside a coroutine" }
    if {![llength $decks]} { return }
    set owners($me) [llength $decks]
    foreach d $decks { lappend queue [list $d $me] }
    after 0 ch::pump
    yield
}
proc ch::pump {} {
    variable queue
    variable running
    variable jobs
    while {$running < $jobs && [llength $queue]} {
        set q [lindex $queue 0]
        set queue [lrange $queue 1 end]
        lassign $q deck owner
        set dir [file dirname $deck]
        set log [file rootname $deck].log
        # the shell stays (no exec) and holds the pipe until ngspice ends: EOF
        # then means "finished", and close does not block the event loop
        # while other decks wait to start
        set cmd "cd '$dir' && ngspice -b '[file tail $deck]' > '$log' 2>&1; exit \$?"
        # CPU seconds of the deck (user + sys), summed per corner in ch::cpu
        if {[file executable /usr/bin/time]} {
            set cmd "cd '$dir' && /usr/bin/time -f '%U %S' -o '[file rootname [file tail $deck]].cpu' ngspice -b '[file tail $deck]' > '$log' 2>&1; exit \$?"
        }
        set ch [open [list | sh -c $cmd] r]
        fconfigure $ch -blocking 0
        incr running
        fileevent $ch readable [list ch::done $ch $deck $owner [clock milliseconds]]
    }
}
proc ch::done {ch deck owner t0} {
    variable running
    variable owners
    read $ch
    if {![eof $ch]} return
    fconfigure $ch -blocking 1
    set rc [catch {close $ch} err]
    incr running -1
    incr ::ch::nruns
    set ::ch::tsim [expr {$::ch::tsim + ([clock milliseconds] - $t0) / 1000.0}]
    set log [file rootname $deck].log
    if {$rc} { ch::die "ngspice exited non-zero on $deck (log $log): [string range $err 0 200]" }
    if {![catch {open [file rootname $deck].cpu} fh]} {
        set cpu [lrange [split [string trim [read $fh]] \n] end end]
        close $fh
        lassign [lindex $cpu 0] u sy
        if {[string is double -strict $u] && [string is double -strict $sy]} {
            set k other
            foreach el [file split $deck] { if {$el in [ch::corners]} { set k $el } }
            if {![info exists ::ch::cpu($k)]} { set ::ch::cpu($k) 0.0 }
            set ::ch::cpu($k) [expr {$::ch::cpu($k) + $u + $sy}]
        }
    }
    ch::checklog $deck $log
    incr owners($owner) -1
    if {$owners($owner) == 0} { after 0 [list $owner] }
    after 0 ch::pump
}
proc ch::checklog {deck log} {
    set fh [open $log r]; set out [read $fh]; close $fh
    foreach pat {{*simulation(s) aborted*} {*Timestep too small*} {*Error on line*}
                 {*unknown subckt*} {*Could not find*} {*cannot open*} {*fatal*}
                 {*no such vector*} {*doAnalyses*} {*singular matrix*}} {
        if {[string match -nocase $pat $out]} {
            foreach l [split $out \n] { if {[string match -nocase $pat $l]} { set first $l; break } }
            ch::die "ngspice reported '$first' on $deck (log $log)"
        }
    }
}
# .measure / print results of a deck's log: dict name -> value
proc ch::meas {deck} {
    set log [file rootname $deck].log
    set fh [open $log r]; set out [read $fh]; close $fh
    set m [dict create]
    foreach line [split $out \n] {
        if {[regexp {^\s*([a-z_][a-z0-9_()]*)\s+=\s+(\S+)} [string tolower $line] -> n v]} {
            if {[string is double -strict $v] || $v eq "failed"} { dict set m $n $v }
        }
    }
    return $m
}
proc ch::get {m name deck what} {
    set name [string tolower $name]
    if {![dict exists $m $name] || [dict get $m $name] eq "failed"} {
        ch::die "$what: measurement $name failed in $deck (log [file rootname $deck].log)"
    }
    return [dict get $m $name]
}
proc ch::write {file text} {
    set fh [open $file w]; puts -nonewline $fh $text; close $fh
}

# run coroutines (one per job body) to completion
proc ch::runall {bodies} {
    set ::ch::live 0
    set i 0
    foreach b $bodies {
        incr i
        incr ::ch::live
        coroutine ::ch::co$i apply [list {b} {
            if {[catch {uplevel #0 $b} err opts]} {
                puts stderr [dict get $opts -errorinfo]
                ch::die $err
            }
            incr ::ch::live -1
            if {$::ch::live == 0} { set ::ch::alldone 1 }
        }] $b
    }
    if {$::ch::live > 0} { vwait ::ch::alldone }
}

# ---- LEF: SIZE of a MACRO -----------------------------------------------------------
proc ch::lef_size {lef cell} {
    if {![file readable $lef]} { ch::bad "$cell: LEF $lef not readable" }
    set fh [open $lef r]; set t [read $fh]; close $fh
    if {![regexp -indices -line "^\\s*MACRO\\s+$cell\\s*$" $t at]} { ch::bad "$cell: no MACRO $cell in $lef" }
    set t [string range $t [lindex $at 1] end]
    set e [string first "\nEND $cell" $t]
    if {$e > 0} { set t [string range $t 0 $e] }
    if {![regexp {\mSIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $t -> w h]} { ch::bad "$cell: no SIZE in $lef" }
    return [list $w $h]
}

# ---- a small Liberty reader (for the kit's tables and for our own files) -------------
# Returns the group tree of one cell: {type name attrs children} where attrs
# is a list of {key value} (complex attributes keep their argument string).
proc ch::lib_cell_text {file cell} {
    set fh [open $file r]; set t [read $fh]; close $fh
    set i [string first "cell (\"$cell\")" $t]
    if {$i < 0} { error "no cell $cell in $file" }
    set j [string first "\{" $t $i]
    set depth 0
    set n [string length $t]
    for {set k $j} {$k < $n} {incr k} {
        set c [string index $t $k]
        if {$c eq "\{"} { incr depth } elseif {$c eq "\}"} { incr depth -1; if {$depth == 0} break }
    }
    return [string range $t $i $k]
}
proc ch::lib_parse {text} {
    regsub -all {/\*.*?\*/} $text {} text
    regsub -all {\\\n} $text { } text
    set toks [regexp -all -inline {"[^"]*"|[{}();:]|[^\s{}();:"]+} $text]
    set pos 0
    return [ch::lib_groups $toks pos]
}
# tokens -> list of nodes {group type name kids} | {attr key value}
proc ch::lib_groups {toks posv} {
    upvar $posv pos
    set out {}
    set n [llength $toks]
    while {$pos < $n} {
        set t [lindex $toks $pos]
        if {$t eq "\}"} { incr pos; break }
        set nx [lindex $toks [expr {$pos + 1}]]
        if {$nx eq ":"} {
            # simple attribute: key : value ;
            set v {}
            set pos [expr {$pos + 2}]
            while {$pos < $n && [lindex $toks $pos] ne ";"} { lappend v [lindex $toks $pos]; incr pos }
            incr pos
            lappend out [list attr $t [string trim [join $v " "] \"]]
        } elseif {$nx eq "("} {
            set a {}
            set pos [expr {$pos + 2}]
            while {$pos < $n && [lindex $toks $pos] ne ")"} { lappend a [lindex $toks $pos]; incr pos }
            incr pos
            set args [join $a " "]
            set b [lindex $toks $pos]
            if {$b eq "\{"} {
                incr pos
                set kids [ch::lib_groups $toks pos]
                lappend out [list group $t [string trim $args { "}] $kids]
            } else {
                if {$b eq ";"} { incr pos }
                lappend out [list attr $t $args]
            }
        } else {
            error "Liberty parse error at token '$t' ([lrange $toks $pos [expr {$pos + 8}]])"
        }
    }
    return $out
}
# helpers over the tree
proc ch::lg_attr {node key {def ""}} {
    foreach c [lindex $node 3] {
        if {[lindex $c 0] eq "attr" && [lindex $c 1] eq $key} { return [lindex $c 2] }
    }
    return $def
}
proc ch::lg_kids {node type} {
    set l {}
    foreach c [lindex $node 3] {
        if {[lindex $c 0] eq "group" && [lindex $c 1] eq $type} { lappend l $c }
    }
    return $l
}
# table group -> {index_1 index_2 values(list of rows)}
proc ch::lg_table {node} {
    set d {}
    foreach k {index_1 index_2 values} {
        set raw [ch::lg_attr $node $k]
        set rows {}
        foreach r [regexp -all -inline {"[^"]*"} $raw] {
            set row {}
            foreach x [split [string trim $r \"] ,] { lappend row [expr {double([string trim $x])}] }
            lappend rows $row
        }
        if {$k eq "values"} { dict set d values $rows } elseif {[llength $rows]} { dict set d $k [lindex $rows 0] }
    }
    return $d
}
