# checks/lef_write.tcl -- abstract view (LEF) of one sky130_tallrow cell, and the
# update/check steps that keep the committed copies in lib/lef/ in step with it.
#
# Two ways to run it:
#
#  1. Under Magic (writes build/cells/<cell>/sky130_tallrow__<cell>.lef):
#       CELL=fa28_1 BUILD=build magic -dnull -noconsole \
#         -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc checks/lef_write.tcl
#     Loads build/cells/<cell>/sky130_tallrow__<cell>.mag, sets the port
#     direction/use/shape from the pin table below (the cell's specification),
#     fails if the layout's port labels do not match that table, writes LEF with
#     `lef write -toplayer` (pins on their top layer, everything else of li1/met1
#     as OBS, as the kit's own LEF), then normalises it (see lef_normalise).
#
#  2. Under tclsh (no Magic):
#       tclsh checks/lef_write.tcl update [cell ...]   build LEF -> lib/lef/
#       tclsh checks/lef_write.tcl check  [cell ...]   lib/lef/ == build LEF ?
#     With no cells given: every cell of the pin table.  BUILD as above,
#     LIB (default lib/lef) can be overridden.
#
# Exit status non-zero on any error; no output file is left half written.

namespace eval lefw {
    variable here [file dirname [file normalize [info script]]]
    variable lib sky130_tallrow

    # Signal pins of each cell, in port order (name direction), from the
    # library's cell table tech/cells.tcl.  A cell not in the table is an error.
    uplevel #0 [list source [file join $here .. tech cells.tcl]]
    variable signals [dict create]
    foreach c $::tr::cells { dict set signals $c [::tr::cell_signals $c] }
    # name  class  use  shape
    variable supplies {
        VGND bidirectional ground abutment
        VPWR bidirectional power  abutment
        VNB  bidirectional ground default
        VPB  bidirectional power  default
    }
    # LEF CLASS per cell (the kit's: tapvpwrvgnd CORE WELLTAP, fill CORE SPACER)
    variable classes [dict create]
    foreach c $::tr::cells {
        switch [::tr::cell_class $c] { tap { dict set classes $c {CORE WELLTAP} } fill { dict set classes $c {CORE SPACER} } }
    }
    # Supply ports that are the same net as another supply in the layout
    # (the tap ties VPB to VPWR and VNB to VGND).  Magic cannot write two pins
    # on one net sensibly, so their port flags are dropped in memory before
    # `lef write` (labels stay; the .mag is not saved).  Their wells then
    # appear in VPWR/VGND, as in the kit's tapvpwrvgnd_1 LEF.
    variable merged [dict create tap2h {VPB VNB}]
    variable site     unithddbl
    variable site_w   0.46
    variable cell_h   5.44
    variable symmetry "X Y"
}

proc lefw::die {msg} {
    puts stderr "lef_write: ERROR: $msg"
    exit 1
}

proc lefw::cellname_of {cell} { variable lib; return ${lib}__$cell }

proc lefw::known {cell} {
    variable signals
    if {![dict exists $signals $cell]} {
        die "unknown cell '$cell' (known: [join [dict keys $signals] {, }]; add it to the pin table in checks/lef_write.tcl)"
    }
}

# Expected pins of a cell: dict name -> {class use shape}
proc lefw::expected {cell} {
    variable signals; variable supplies
    known $cell
    set d [dict create]
    foreach {n dir} [dict get $signals $cell] { dict set d $n [list $dir signal default] }
    foreach {n c u s} $supplies {
        if {$n ni [merged_of $cell]} { dict set d $n [list $c $u $s] }
    }
    return $d
}
proc lefw::merged_of {cell} {
    variable merged
    expr {[dict exists $merged $cell] ? [dict get $merged $cell] : {}}
}
proc lefw::class_of {cell} {
    variable classes
    expr {[dict exists $classes $cell] ? [dict get $classes $cell] : "CORE"}
}

# micrometre string -> integer nanometres (LEF is written with 3 decimals)
proc lefw::nm {v} { return [expr {round(double($v) * 1000.0)}] }

# ---------------------------------------------------------------------------
# Normalise Magic's raw LEF text for cell (dir name) -> canonical text.
# Deterministic: drops comments, trailing blanks and the obsolete
# NOWIREEXTENSIONATPIN statement; forces CLASS (class_of),
# FOREIGN <name>, SYMMETRY X Y, SITE unithddbl; checks ORIGIN 0 0, SIZE
# (width a whole number of sites, height 5.44) and that every expected pin is
# there with DIRECTION, USE, at least one shape, SHAPE ABUTMENT on the rails,
# and no unexpected pin.  Returns the text; calls die on any mismatch.
proc lefw::normalise {cell raw} {
    variable site; variable site_w; variable cell_h; variable symmetry
    set name [cellname_of $cell]
    set exp  [expected $cell]
    set class [class_of $cell]
    set out {}
    set macros 0; set inmacro 0; set pin ""; set seen [dict create]
    set have {}
    foreach line [split $raw \n] {
        set line [string trimright $line]
        if {$line eq "" || [string match "#*" [string trimleft $line]]} continue
        set t [string trim $line]
        # obsolete since LEF 5.6; readers warn on it
        if {[regexp {^NOWIREEXTENSIONATPIN\s} $t]} continue
        if {[regexp {^MACRO\s+(\S+)$} $t -> m]} {
            incr macros; set inmacro 1
            if {$m ne $name} { die "$cell: LEF macro is '$m', expected '$name'" }
            lappend out $line; continue
        }
        if {$inmacro && $pin eq ""} {
            if {[regexp {^CLASS\s} $t]}    { lappend out "  CLASS $class ;"; lappend have CLASS; continue }
            if {[regexp {^FOREIGN\s} $t]}  { lappend out "  FOREIGN $name ;"; lappend have FOREIGN; continue }
            if {[regexp {^SYMMETRY\s} $t]} { lappend out "  SYMMETRY $symmetry ;"; lappend have SYMMETRY; continue }
            if {[regexp {^SITE\s} $t]}     { lappend out "  SITE $site ;"; lappend have SITE; continue }
            if {[regexp {^ORIGIN\s+(\S+)\s+(\S+)\s*;$} $t -> ox oy]} {
                if {[nm $ox] != 0 || [nm $oy] != 0} {
                    die "$cell: LEF ORIGIN is $ox $oy, not 0 0: the layout's FIXED_BBOX must start at 0 0"
                }
                lappend out "  ORIGIN 0.000 0.000 ;"; lappend have ORIGIN; continue
            }
            if {[regexp {^SIZE\s+(\S+)\s+BY\s+(\S+)\s*;$} $t -> w h]} {
                set wn [nm $w]; set sn [nm $site_w]
                if {[nm $h] != [nm $cell_h]} {
                    die "$cell: LEF SIZE height $h, expected $cell_h (set FIXED_BBOX in the layout to the abutment box)"
                }
                if {$wn <= 0 || $wn % $sn != 0} {
                    die "$cell: LEF SIZE width $w is not a whole number of $site_w sites"
                }
                lappend out $line; lappend have SIZE; continue
            }
            if {[regexp {^PIN\s+(\S+)$} $t -> pin]} {
                if {![dict exists $exp $pin]} { die "$cell: LEF has pin '$pin' that the pin table does not list" }
                if {[dict exists $seen $pin]} { die "$cell: LEF has pin '$pin' twice (two port indices with one name?)" }
                dict set seen $pin {}
                lappend out $line; continue
            }
        }
        if {$pin ne ""} {
            if {[regexp {^END\s+(\S+)$} $t -> e] && $e eq $pin} {
                set pin ""; lappend out $line; continue
            }
            if {[regexp {^(DIRECTION|USE|SHAPE)\s+(\S+)\s*;$} $t -> k v]} { dict set seen $pin $k $v }
            if {[regexp {^(RECT|POLYGON)\s} $t]} { dict set seen $pin shapes 1 }
        }
        if {[regexp {^END\s+(\S+)$} $t -> e] && $e eq $name} { set inmacro 0 }
        lappend out $line
    }
    if {$macros != 1} { die "$cell: raw LEF holds $macros macros, expected 1" }
    foreach k {CLASS FOREIGN ORIGIN SIZE SYMMETRY SITE} {
        if {$k ni $have} { die "$cell: LEF macro has no $k statement" }
    }
    dict for {p spec} $exp {
        if {![dict exists $seen $p]} { die "$cell: pin '$p' missing from LEF (no port label / no shape under it?)" }
        set s [dict get $seen $p]
        foreach k {DIRECTION USE} {
            if {![dict exists $s $k]} { die "$cell: pin '$p' has no $k in LEF" }
        }
        if {![dict exists $s shapes]} { die "$cell: pin '$p' has no RECT/POLYGON in LEF" }
        set wantdir [dict get {input INPUT output OUTPUT bidirectional INOUT} [lindex $spec 0]]
        set wantuse [string toupper [lindex $spec 1]]
        if {[dict get $s DIRECTION] ne $wantdir} { die "$cell: pin '$p' DIRECTION [dict get $s DIRECTION], expected $wantdir" }
        if {[dict get $s USE] ne $wantuse} { die "$cell: pin '$p' USE [dict get $s USE], expected $wantuse" }
        if {[lindex $spec 2] eq "abutment"} {
            if {![dict exists $s SHAPE] || [dict get $s SHAPE] ne "ABUTMENT"} { die "$cell: pin '$p' lacks SHAPE ABUTMENT" }
        }
    }
    return "[join $out \n]\n"
}

proc lefw::readfile {f} {
    set h [open $f r]; fconfigure $h -translation lf; set t [read $h]; close $h; return $t
}
# write atomically: temp file in the same directory, then rename
proc lefw::writefile {f text} {
    set tmp $f.tmp[pid]
    set h [open $tmp w]; fconfigure $h -translation lf; puts -nonewline $h $text; close $h
    file rename -force $tmp $f
}

# ---------------------------------------------------------------------------
# Magic mode
proc lefw::magic_main {} {
    global env
    if {![info exists env(CELL)] || $env(CELL) eq ""} { die "env CELL (cell directory name, e.g. fa28_1) not set" }
    set cell  $env(CELL)
    set build [expr {[info exists env(BUILD)] && $env(BUILD) ne "" ? $env(BUILD) : "build"}]
    set exp   [expected $cell]
    set name  [cellname_of $cell]
    set dir   [file normalize [file join $build cells $cell]]
    set mag   [file join $dir $name.mag]
    set lef   [file join $dir $name.lef]
    if {![file readable $mag]} { die "$cell: layout not found: $mag (build the cell first)" }
    file delete -force $lef

    # Read only: no file lock (the layout build may be writing other cells),
    # the .mag is never saved.  Search path: rcfile's plus the cell's directory.
    locking disable
    addpath $dir
    load [file rootname $mag] -silent
    if {[cellname list self] ne $name} { die "$cell: loaded '[cellname list self]' from $mag, expected '$name'" }
    select top cell
    if {[catch {property FIXED_BBOX} bb] || $bb eq ""} {
        die "$cell: $mag has no FIXED_BBOX property (the abutment box 0 0 W H)"
    }
    property LEFclass [class_of $cell]
    property LEFsite [set ::lefw::site]
    property LEFsymmetry [set ::lefw::symmetry]

    # Drop port flags of supplies merged into another supply (tap2h)
    set m [merged_of $cell]
    for {set guard 0} {[llength $m] && $guard < 1000} {incr guard} {
        set hit -1
        set f [port first]
        for {set i $f} {$f ne "" && $i >= 0 && $i <= [port last]} {set i [port $i next]} {
            if {[port $i name] in $m} { set hit $i; break }
            if {$i == [port last]} break
        }
        if {$hit < 0} break
        port $hit remove
    }

    # Port labels vs pin table
    set found [dict create]
    set first [port first]
    if {$first eq "" || $first < 0} { die "$cell: $mag has no port labels" }
    for {set i $first} {$i >= 0 && $i <= [port last]} {set i [port $i next]} {
        set n [port $i name]
        if {![dict exists $exp $n]} { die "$cell: port label '$n' (index $i) in $mag is not in the pin table" }
        if {[dict exists $found $n] && [dict get $found $n] != $i} {
            die "$cell: port '$n' has two indices ([dict get $found $n], $i) in $mag"
        }
        dict set found $n $i
        lassign [dict get $exp $n] c u s
        port $i class $c
        port $i use $u
        port $i shape $s
        if {$i == [port last]} break
    }
    dict for {n spec} $exp {
        if {![dict exists $found $n]} { die "$cell: pin '$n' has no port label in $mag" }
    }

    set raw [file join $dir ${name}__raw]
    file delete -force $raw.lef
    lef write $raw -toplayer
    if {![file exists $raw.lef]} { die "$cell: magic wrote no LEF ($raw.lef)" }
    set rawtext [readfile $raw.lef]
    file delete -force $raw.lef
    set text [normalise $cell $rawtext]
    writefile $lef $text
    puts "lef_write: $cell: wrote $lef"
}

# ---------------------------------------------------------------------------
# tclsh mode: update / check
proc lefw::cli {argv} {
    global env
    variable signals
    set usage "usage: tclsh checks/lef_write.tcl update|check \[cell ...\]"
    if {[llength $argv] < 1} { die $usage }
    set mode  [lindex $argv 0]
    if {$mode ni {update check}} { die $usage }
    set cells [lrange $argv 1 end]
    if {![llength $cells]} { set cells [dict keys $signals] }
    set build [expr {[info exists env(BUILD)] && $env(BUILD) ne "" ? $env(BUILD) : "build"}]
    set libd  [expr {[info exists env(LIB)]   && $env(LIB)   ne "" ? $env(LIB)   : "lib/lef"}]
    set bad 0
    foreach cell $cells {
        known $cell
        set name [cellname_of $cell]
        set b [file join $build cells $cell $name.lef]
        set l [file join $libd $name.lef]
        if {![file readable $b]} {
            puts stderr "lef $mode: $cell: FAIL built LEF missing: $b (run the LEF step first)"
            incr bad; continue
        }
        if {$mode eq "update"} {
            file mkdir $libd
            writefile $l [readfile $b]
            puts "lef update: $cell: $b -> $l"
            continue
        }
        if {![file readable $l]} {
            puts stderr "lef check: $cell: FAIL committed LEF missing: $l (run the update step)"
            incr bad; continue
        }
        set bl [split [readfile $b] \n]; set ll [split [readfile $l] \n]
        set diffat 0
        for {set k 0} {$k < max([llength $bl], [llength $ll])} {incr k} {
            if {[lindex $bl $k] ne [lindex $ll $k]} { set diffat [expr {$k + 1}]; break }
        }
        if {$diffat} {
            puts stderr "lef check: $cell: FAIL $l differs from $b at line $diffat"
            puts stderr "  lib:   [lindex $ll [expr {$diffat-1}]]"
            puts stderr "  build: [lindex $bl [expr {$diffat-1}]]"
            incr bad
        } else {
            puts "lef check: $cell: ok"
        }
    }
    if {$bad} { puts stderr "lef $mode: $bad cell(s) failed"; exit 1 }
}

if {[llength [info commands ::magic::lef]] || [llength [info commands lef]]} {
    if {[catch {lefw::magic_main} err]} {
        puts stderr "lef_write: ERROR: $err"
        exit 1
    }
    quit -noprompt
} else {
    lefw::cli $argv
}
