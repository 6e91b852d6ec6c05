# sizing/spice.tcl -- persistent ngspice processes driven through Tcl pipes.
#
# Each curve owns a pool of long-lived `ngspice -p` processes (pipe mode: ngspice
# reads commands on stdin, writes results on stdout).  The bench deck is
# sourced once per process; a candidate is then
#     alterparam szw1=.. ; ... ; reset ; tran .. ; meas .. ; echo <sentinel>
# and the answer is read back up to the sentinel line.  Pool size 1 is the
# plain "one persistent process per curve"; more workers (-jobs) evaluate the
# poll points of one optimiser step side by side.  Sourced, not run.

namespace eval sp {
    variable seq 0       ;# sentinel counter
    variable nruns 0     ;# tran analyses run (all processes)
    variable procs {}    ;# id -> dict
    variable timeout_ms 600000
    variable prefer ""   ;# optional job-to-worker preference (see sp::batch)
    variable cpu 0.0     ;# CPU seconds of the ngspice processes stopped so far
    variable tck 100
}
catch { set sp::tck [exec getconf CLK_TCK] }

# CPU seconds (user + system) a running process has used, from /proc (0 if unreadable)
proc sp::proc_cpu {pid} {
    variable tck
    if {[catch {open /proc/$pid/stat r} fh]} { return 0.0 }
    set t [read $fh] ; close $fh
    # fields after the ")" of the command name: state is field 3, utime 14, stime 15
    set rest [string range $t [expr {[string last ")" $t] + 2}] end]
    expr {([lindex $rest 11] + [lindex $rest 12]) / double($tck)}
}

# Start one process in directory dir, stderr to log; source deck (may be "").
proc sp::start {id dir deck log} {
    variable procs
    sim::need_tool ngspice
    file mkdir $dir
    sim::spiceinit $dir
    set here [pwd]
    cd $dir
    set rc [catch {open [list |ngspice -p 2>> $log] r+} ch]
    cd $here
    if {$rc} { sim::die "sizing: cannot start ngspice for $id: $ch" }
    fconfigure $ch -buffering line -blocking 0 -translation lf
    dict set procs $id [dict create ch $ch dir $dir log $log done 0]
    set ::sp::busy($id) 0 ; set ::sp::out($id) {} ; set ::sp::cb($id) {}
    fileevent $ch readable [list sp::readable $id]
    if {$deck ne ""} { sp::load $id $deck }
    return $id
}

proc sp::readable {id} {
    variable procs
    set ch [dict get $procs $id ch]
    while {[gets $ch line] >= 0} {
        if {[string match "@@SZDONE *" $line]} {
            set out $::sp::out($id)
            set cb  $::sp::cb($id)
            set ::sp::out($id) {}
            set ::sp::busy($id) 0
            set ::sp::cb($id) {}
            if {$cb ne ""} { {*}$cb $id $out }
            return
        }
        append ::sp::out($id) $line\n
    }
    if {[eof $ch]} {
        fileevent $ch readable {}
        set log [dict get $procs $id log]
        set tail [string range $::sp::out($id) end-600 end]
        sim::die "sizing: ngspice process $id ended unexpectedly (stderr log $log); last output:\n$tail"
    }
}

# Send commands (list of lines); cb is called as {*}cb id output.
proc sp::submit {id cmds cb} {
    variable procs ; variable seq ; variable nruns
    if {$::sp::busy($id)} { error "sp::submit: $id busy" }
    incr seq
    set ::sp::busy($id) 1
    set ::sp::cb($id) $cb
    set ::sp::out($id) {}
    foreach c $cmds { if {[string match "tran *" $c]} { incr nruns } }
    set ch [dict get $procs $id ch]
    puts $ch [join $cmds \n]
    puts $ch "echo @@SZDONE $seq"
    flush $ch
}

# Synchronous: send, wait, return output.
proc sp::run {id cmds} {
    variable procs ; variable timeout_ms
    set ::sp::_sync($id) ""
    sp::submit $id $cmds [list apply {{id out} { set ::sp::_sync($id) [list ok $out] }}]
    set aid [after $timeout_ms [list set ::sp::_sync($id) timeout]]
    while {$::sp::_sync($id) eq ""} { vwait ::sp::_sync($id) }
    after cancel $aid
    if {$::sp::_sync($id) eq "timeout"} {
        sim::die "sizing: ngspice $id did not answer within [expr {$timeout_ms/1000}] s (stderr log [dict get $procs $id log])"
    }
    return [lindex $::sp::_sync($id) 1]
}

# Load a deck into process id (replacing the circuit it had).
proc sp::load {id deck} {
    variable procs
    set cmds {}
    if {[dict get $procs $id done]} { lappend cmds "destroy all" "remcirc" }
    lappend cmds "source [file normalize $deck]"
    set out [sp::run $id $cmds]
    foreach pat {{*Error on line*} {*unknown subckt*} {*Could not find*} {*cannot open*} {*fatal*} {*Circuit not parsed*}} {
        if {[string match -nocase $pat $out]} {
            sim::die "sizing: ngspice $id could not load $deck ([string trim [lindex [lsearch -inline -all -glob [split $out \n] $pat] 0]]) (stderr log [dict get $procs $id log])"
        }
    }
    dict set procs $id done 1
    return $out
}

# Evaluate a list of jobs {key cmds} on the pool ids; returns dict key -> output.
# cmds may be a command prefix "@proc": {*}proc id key gives the lines then
# (so a job can depend on what the worker has loaded).
proc sp::batch {ids jobs} {
    variable timeout_ms
    set ::sp::_res [dict create]
    set ::sp::_queue $jobs
    set ::sp::_left [expr {[llength $jobs] / 2}]
    if {$::sp::_left == 0} { return {} }
    proc ::sp::_next {id} {
        if {![llength $::sp::_queue]} return
        # prefer a job this worker is suited to (sp::prefer: {*}proc id key -> 0|1)
        set i 0
        if {$::sp::prefer ne ""} {
            for {set j 0} {$j < [llength $::sp::_queue]} {incr j 2} {
                if {[{*}$::sp::prefer $id [lindex $::sp::_queue $j]]} { set i $j ; break }
            }
        }
        set key [lindex $::sp::_queue $i] ; set cmds [lindex $::sp::_queue $i+1]
        set ::sp::_queue [lreplace $::sp::_queue $i $i+1]
        if {[string index $cmds 0] eq "@"} { set cmds [{*}[string range $cmds 1 end] $id $key] }
        sp::submit $id $cmds [list apply {{key id out} {
            dict set ::sp::_res $key $out
            incr ::sp::_left -1
            ::sp::_next $id
        }} $key]
    }
    foreach id $ids { ::sp::_next $id }
    set rounds [expr {($::sp::_left + [llength $ids] - 1) / [llength $ids]}]
    set aid [after [expr {$timeout_ms * $rounds}] {set ::sp::_left timeout}]
    while {$::sp::_left ne "timeout" && $::sp::_left > 0} {
        vwait ::sp::_left
    }
    after cancel $aid
    if {$::sp::_left eq "timeout"} {
        sim::die "sizing: ngspice pool {$ids} did not finish a batch within [expr {$timeout_ms * $rounds / 1000}] s (stderr logs in [dict get $::sp::procs [lindex $ids 0] dir])"
    }
    return $::sp::_res
}

proc sp::stop {id} {
    variable procs
    if {![dict exists $procs $id]} return
    set ch [dict get $procs $id ch]
    fileevent $ch readable {}
    variable cpu
    foreach pid [pid $ch] { set cpu [expr {$cpu + [sp::proc_cpu $pid]}] }
    catch { fconfigure $ch -blocking 1; puts $ch quit; flush $ch }
    catch { close $ch }
    dict unset procs $id
}

proc sp::stop_all {} {
    variable procs
    foreach id [dict keys $procs] { sp::stop $id }
}
