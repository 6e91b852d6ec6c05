# block/signoff/pin_access.tcl -- can the block flow's router (TritonRoute in OpenROAD) reach
# every signal pin of our cells?
#
#   CELLS="fa28_1 ha_1 ..." LIBDIR=lib/lef [PA_LOG=<file>] openroad -no_init -exit block/signoff/pin_access.tcl
#
# Each signal pin on its own: TritonRoute computes access points once per master and
# orientation and names only the first pin of an instance that has none, so the script runs
# one round per pin index k (a child openroad with PA_ROUND=k): one instance of each cell in
# each row orientation (R0, MX), only its k-th signal pin on a net, the sky130hd platform's
# tracks, routing layers met1..met5 as in the flow, then TritonRoute's pin access.
# Prints "PASS pin-access <cell>" or "FAIL pin-access <cell> pin <p> no access point (<orients>)"
# per cell; exit 0 all pass, 1 a pin without access point, 2 bad input or router failure.
set plat $::env(FLOW_HOME)/platforms/sky130hd
proc bad {msg} { puts "FAIL pin-access bad input: $msg"; exit 2 }
foreach v {CELLS LIBDIR} { if {![info exists ::env($v)] || $::env($v) eq ""} { bad "env $v not set" } }
read_lef $plat/lef/sky130_fd_sc_hd.tlef
set cells $::env(CELLS)
foreach c $cells {
    set lef $::env(LIBDIR)/sky130_tallrow__$c.lef
    if {![file readable $lef]} { bad "$lef not found" }
    read_lef $lef
}
set db [ord::get_db]
proc sigpins {m} {
    set l {}
    foreach mt [$m getMTerms] { if {[$mt getSigType] in {SIGNAL CLOCK}} { lappend l [$mt getName] } }
    return [lsort $l]
}
set npins {}
foreach c $cells {
    set m [$db findMaster sky130_tallrow__$c]
    if {$m eq "NULL"} { bad "no macro sky130_tallrow__$c in $::env(LIBDIR)" }
    dict set npins $c [llength [sigpins $m]]
}

if {[info exists ::env(PA_ROUND)]} {
    # ---- child: round k ----
    set k $::env(PA_ROUND)
    set chip [odb::dbChip_create $db [$db getTech]]
    set block [odb::dbBlock_create $chip probe]
    set sw 460; set h 5440
    set x [expr {20 * $sw}]
    set y $h
    foreach c $cells {
        set m [$db findMaster sky130_tallrow__$c]
        set p [lindex [sigpins $m] $k]
        if {$p eq ""} continue
        foreach orient {R0 MX} {
            set n "${c}__$orient"
            set i [odb::dbInst_create $block $m $n]
            $i setOrient $orient
            $i setLocation $x $y
            $i setPlacementStatus FIRM
            [$i findITerm $p] connect [odb::dbNet_create $block "${n}__$p"]
            set x [expr {$x + [$m getWidth] + 20 * $sw}]
        }
    }
    $block setDieArea [odb::new_Rect 0 0 [expr {$x + 20 * $sw}] [expr {3 * $h}]]
    source $plat/make_tracks.tcl
    set_routing_layers -signal met1-met5
    # TritonRoute names the pins without an access point (DRT-0073), then stops with an error
    utl::redirectStringBegin
    set rc [catch {pin_access} err]
    set msgs [utl::redirectStringEnd]
    puts $msgs
    set found [regexp -all -inline {No access point for ([^/ ]+)/([^ ]+) } $msgs]
    foreach {- inst pin} $found { puts "NOACC $inst $pin" }
    if {$rc && [llength $found] == 0} { puts "ROUTER-ERROR $err"; exit 2 }
    exit 0
}

# ---- driver: one child per pin index ----
set maxp [tcl::mathfunc::max {*}[dict values $npins]]
set noacc {}
set log ""
for {set k 0} {$k < $maxp} {incr k} {
    set rc [catch {exec env PA_ROUND=$k [info nameofexecutable] -no_init -exit [info script] 2>@1} out]
    append log "---- round $k\n$out\n"
    if {[regexp {ROUTER-ERROR (.*)} $out -> e] || ($rc && ![regexp {NOACC} $out])} {
        if {[info exists ::env(PA_LOG)]} { set f [open $::env(PA_LOG) w]; puts $f $log; close $f }
        puts "FAIL pin-access router error in round $k: [string range [expr {[info exists e] ? $e : $out}] 0 300]"
        exit 2
    }
    foreach {- inst pin} [regexp -all -inline -line {^NOACC (\S+) (\S+)$} $out] { dict lappend noacc $inst $pin }
}
if {[info exists ::env(PA_LOG)]} { set f [open $::env(PA_LOG) w]; puts $f $log; close $f }
set nfail 0; set failed {}
foreach c $cells {
    set bad {}
    foreach orient {R0 MX} {
        if {[dict exists $noacc ${c}__$orient]} { foreach p [dict get $noacc ${c}__$orient] { dict lappend bad $p $orient } }
    }
    if {[dict size $bad] == 0} { puts "PASS pin-access $c ([dict get $npins $c] pins)"; continue }
    incr nfail
    lappend failed "$c ([join [dict keys $bad] ,])"
    dict for {p l} $bad { puts "FAIL pin-access $c pin $p no access point ([join $l {, }]) $::env(LIBDIR)/sky130_tallrow__$c.lef" }
}
if {$nfail} {
    puts "FAIL pin-access $nfail of [llength $cells] cells have a pin the router cannot reach: [join $failed {; }]"
    exit 1
}
puts "PASS pin-access all [llength $cells] cells: $cells"
exit 0
