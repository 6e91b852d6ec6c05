# sizing/layout.tcl -- layout, extraction and area of a sizing point, and the
# kit reference cells; background Magic jobs and the post-layout pool.  Sourced.
#
# Layout + extraction of a point is one background job (bash -c, two Magic
# runs) started as soon as the optimiser has found the point, so Magic works
# while the next constraint step simulates; lay::wait collects them.  The
# post-layout netlists (and the kit cells, and the drive cells) are then
# simulated side by side on a pool of persistent ngspice processes.

namespace eval lay {
    variable jobs [dict create]   ;# key -> dict cmd state rc out cb
    variable queue {}             ;# keys waiting for a slot
    variable running 0
    variable slots 1              ;# Magic jobs at a time (lay::slots)
}

proc lay::magic_cmd {} {
    sim::need_tool magic
    return [list magic -dnull -noconsole -rcfile [sim::pdk]/libs.tech/magic/sky130A.magicrc]
}

# a word quoted for bash
proc lay::q {s} { return '[string map {' '\\''} $s]' }

# ---- background jobs ---------------------------------------------------------------
proc lay::slots {n} { variable slots ; set slots [expr {max(1, $n)}] ; lay::_pump }

# Run shell command cmd (a string for bash -c) in the background; when it
# ends, {*}cb key rc is called (rc 0 = success).
proc lay::bg {key cmd cb} {
    variable jobs ; variable queue
    if {[dict exists $jobs $key]} { error "lay::bg: job $key exists" }
    dict set jobs $key [dict create cmd $cmd state queued rc "" cb $cb]
    lappend queue $key
    lay::_pump
}
proc lay::_pump {} {
    variable jobs ; variable queue ; variable running ; variable slots
    while {$running < $slots && [llength $queue]} {
        set key [lindex $queue 0] ; set queue [lrange $queue 1 end]
        if {[catch {open [list |bash -c [dict get $jobs $key cmd] 2>@1] r} ch]} {
            dict set jobs $key state done ; dict set jobs $key rc 127
            after 0 [list {*}[dict get $jobs $key cb] $key 127]
            continue
        }
        incr running
        fconfigure $ch -blocking 0
        dict set jobs $key state running
        dict set jobs $key t0 [clock milliseconds]
        fileevent $ch readable [list lay::_read $key $ch]
    }
}
proc lay::_read {key ch} {
    variable jobs ; variable running
    read $ch
    if {![eof $ch]} return
    fconfigure $ch -blocking 1
    set rc 0
    if {[catch {close $ch} err opts]} {
        set rc 1
        set ec [dict get $opts -errorcode]
        if {[lindex $ec 0] eq "CHILDSTATUS"} { set rc [lindex $ec 2] }
    }
    incr running -1
    dict set jobs $key state done ; dict set jobs $key rc $rc
    dict set jobs $key secs [expr {([clock milliseconds] - [dict get $jobs $key t0]) / 1000.0}]
    {*}[dict get $jobs $key cb] $key $rc
    lay::_pump
}
# seconds a finished job ran
proc lay::secs {key} { variable jobs ; expr {[dict exists $jobs $key secs] ? [dict get $jobs $key secs] : 0.0} }
# wait until every job in keys is done
proc lay::wait {keys} {
    variable jobs
    while 1 {
        set open 0
        foreach k $keys { if {[dict get $jobs $k state] ne "done"} { incr open } }
        if {!$open} return
        vwait lay::running
    }
}

# ---- layout + extraction of a sizing point -------------------------------------------------
# Shell command building adder a at widths w as sky130_tallrow__<name> in dir
# (tech/build_gen.tcl), then, if rcdir is not "", extracting it with R and C.
proc lay::point_cmd {a name w dir rcdir} {
    set cell sky130_tallrow__$name
    set m [join [lay::magic_cmd]]
    set d [lay::q $dir]
    set c "mkdir -p $d && rm -f $d/$cell.* && env GEN=[dict get $a gen] NAME=$name SIZES=[lay::q $w] OUT=$d $m $sim::root/tech/build_gen.tcl </dev/null >[lay::q $dir/build_gen.log] 2>&1"
    if {$rcdir ne ""} {
        append c " && " [lay::extract_cmd $cell $dir/$cell.mag $rcdir]
    }
    return $c
}
proc lay::extract_cmd {cell layout out} {
    set m [join [lay::magic_cmd]]
    return "mkdir -p [lay::q $out] && env CELL=$cell LAYOUT=[lay::q [file normalize $layout]] OUT=[lay::q $out] $m $sim::root/checks/extract_rc.tcl </dev/null >[lay::q $out/$cell.extract.log] 2>&1"
}
# After lay::point_cmd: {1 mag} or {0 reason} for the layout
proc lay::build_result {name w dir} {
    set cell sky130_tallrow__$name
    set log $dir/build_gen.log
    set t ""
    if {[file readable $log]} { set fh [open $log r]; set t [read $fh]; close $fh }
    set mag $dir/$cell.mag
    if {[regexp -line {^FAIL.*$} $t fl] || ![file exists $mag]} {
        if {![info exists fl]} { set fl "no $cell.mag written" }
        foreach f [glob -nocomplain $dir/$cell.*] { file delete $f }
        return [list 0 "layout of {$w} failed: $fl (log $log)"]
    }
    return [list 1 $mag]
}
# After lay::extract_cmd: {1 netlist} or {0 reason}
proc lay::extract_result {cell out} {
    set net $out/$cell.rc.spice
    if {![file exists $net]} { return [list 0 "extraction of $cell failed (log $out/$cell.extract.log)"] }
    return [list 1 $net]
}

# Synchronous forms (kept for single use)
proc lay::build {a name w dir} {
    catch {exec bash -c [lay::point_cmd $a $name $w $dir ""]}
    lay::build_result $name $w $dir
}
proc lay::extract {cell layout out} {
    catch {exec bash -c [lay::extract_cmd $cell $layout $out]}
    lay::extract_result $cell $out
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

# ---- post-layout pool ------------------------------------------------------------------
# Simulate extracted netlists on the bench, side by side.  items: list of
# {key netlist cell workdir}; njobs ngspice processes (persistent for the
# batch; each netlist is a new deck: destroy/remcirc/source, tran, meas).
# Returns dict key -> bench result.
proc lay::sim_many {items njobs dir} {
    if {![llength $items]} { return {} }
    set njobs [expr {max(1, min($njobs, [llength $items]))}]
    set ids {}
    for {set k 0} {$k < $njobs} {incr k} {
        set id post_w$k
        sp::start $id $dir/w$k "" $dir/w$k/ngspice.stderr.log
        lappend ids $id
    }
    set jobs {}
    foreach it $items {
        lassign $it key net cell work
        set deck [bench::deck $work $net $cell {}]
        dict set ::lay::_decks $key $deck
        lappend jobs $key @lay::_cmds
    }
    set ::lay::_fresh [dict create]
    set res [sp::batch $ids $jobs]
    foreach id $ids { sp::stop $id }
    set out [dict create]
    dict for {key txt} $res {
        set bad ""
        foreach pat {{*Error on line*} {*unknown subckt*} {*Could not find*} {*cannot open*} {*fatal*} {*Circuit not parsed*} {*Timestep too small*} {*simulation(s) aborted*}} {
            if {[string match -nocase $pat $txt]} { set bad [string trim [lindex [lsearch -inline -all -glob [split $txt \n] $pat] 0]] ; break }
        }
        if {$bad ne ""} {
            dict set out $key [dict create ok 0 why "ngspice: $bad (deck [dict get $::lay::_decks $key])"]
        } else {
            dict set out $key [bench::evaluate $txt]
        }
    }
    return $out
}
proc lay::_cmds {id key} {
    set c {}
    if {[dict exists $::lay::_fresh $id]} { lappend c "destroy all" "remcirc" }
    dict set ::lay::_fresh $id 1
    lappend c "source [dict get $::lay::_decks $key]" [bench::tran_cmd] {*}[bench::meas_cmds] "destroy all"
    return $c
}
