# tests/cases/lvs/inv_layout.tcl -- a small hand-drawn inverter (one hd row high) for the LVS
# harness self-test.  Not a library cell.
#   OUT=<dir> NAME=<cell> VARIANT=good|short|nolabel \
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc inv_layout.tcl
# good    : nfet W0.42 L0.15 (Y A VGND VNB), pfet_01v8_hvt W0.42 L0.15 (Y A VPWR VPB)
# short   : as good plus a li1 bridge from A to Y
# nolabel : as good without the VPB port label
proc r {layer x0 y0 x1 y1} { box ${x0}um ${y0}um ${x1}um ${y1}um; paint $layer }
proc pin {name layer x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    label $name FreeSans 0.1um 0 0 0 c $layer
    port make
}
if {[catch {
    set out [file normalize $env(OUT)]
    set name $env(NAME)
    set variant $env(VARIANT)
    if {[lsearch {good short nolabel} $variant] < 0} { error "unknown VARIANT $variant" }
    file mkdir $out
    cd $out
    load $name -silent
    # wells
    r nwell -0.19 1.305 1.57 2.91
    r pwell 0 0 1.38 1.0
    # n device: diffusion across a vertical gate
    r ndiff 0.27 0.30 1.23 0.72
    r pdiff 0.27 1.80 1.23 2.22
    r poly 0.615 0.17 0.765 2.35
    r pmoshvt 0.615 1.80 0.765 2.22
    r ndiffc 0.33 0.425 0.50 0.595
    r ndiffc 1.00 0.425 1.17 0.595
    r pdiffc 0.33 1.925 0.50 2.095
    r pdiffc 1.00 1.925 1.17 2.095
    # gate contact
    r poly 0.555 1.02 0.825 1.35
    r polycont 0.605 1.10 0.775 1.27
    # li1: rails, sources to rails, drain strap Y, input pad A
    r locali 0 -0.085 1.38 0.085
    r locali 0 2.635 1.38 2.805
    r locali 0.33 0.0 0.50 0.675
    r locali 0.33 1.845 0.50 2.72
    r locali 1.00 0.345 1.17 2.175
    r locali 0.605 1.02 0.775 1.35
    # met1 rails with mcon
    r metal1 0 -0.24 1.38 0.24
    r metal1 0 2.48 1.38 2.96
    r mcon 0.145 -0.085 0.315 0.085
    r mcon 1.065 -0.085 1.235 0.085
    r mcon 0.145 2.635 0.315 2.805
    r mcon 1.065 2.635 1.235 2.805
    if {$variant eq "short"} { r locali 0.775 1.10 1.00 1.27 }
    pin A locali 0.605 1.10 0.775 1.27
    pin Y locali 1.00 1.40 1.17 1.57
    pin VGND metal1 0 -0.24 1.38 0.24
    pin VPWR metal1 0 2.48 1.38 2.96
    pin VNB pwell 0.0 0.0 0.2 0.2
    if {$variant ne "nolabel"} { pin VPB nwell -0.19 2.6 0.0 2.8 }
    property FIXED_BBOX "0 0 69 272"
    save $name
    puts "LAYOUT OK $out/$name.mag"
} err]} {
    puts "LAYOUT FAIL $err"
    exit 1
}
quit -noprompt
