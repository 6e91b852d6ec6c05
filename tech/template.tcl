# fulladd-tallrow: the double-height template.  Every technology number of the
# library lives here, once.  The painter, the LEF writer and the checks read it
# (Tcl: `source tech/template.tcl`; other languages: `tclsh tech/template.tcl -dump`
# prints "name value" lines).  Units: micrometres.  Source: SKY130 periphery
# rules (libs.tech/magic/sky130A.tech, sky130A_mr.drc) and sky130_fd_sc_hd.
namespace eval tr {
    variable lib        sky130_tallrow
    variable grid       0.005   ;# manufacturing grid
    # ---- frame --------------------------------------------------------------
    variable site_w     0.46    ;# SITE unithddbl 0.46 x 5.44
    variable row_h      2.72    ;# one hd row
    variable cell_h     5.44    ;# double row
    variable site_name  unithddbl
    variable rail_w     0.48    ;# met1 rails, centred on y=0, row_h, cell_h
    variable li_rail_w  0.17    ;# li1 under each rail
    variable rail_via_x0 0.23   ;# mcon on each rail at x0 + k*pitch
    variable nwell_lo   1.305   ;# n-well band (bottom-row coordinates), as hd
    variable nwell_ovh  0.19    ;# n-well past the cell sides, as hd
    # implant bands, full cell width as in hd, so abutting cells never leave slivers
    variable nsdm_band  {-0.19 1.015}   ;# bottom-row coordinates; mirrored for the top row
    variable psdm_band  {1.355 2.72}    ;# joins its mirror across the middle
    variable hvtp_band  {1.25 2.72}     ;# as hd, full width, in every cell without plain pfet_01v8
    # ---- li1 routing tracks (hd) --------------------------------------------
    variable trk_x0     0.23
    variable trk_xp     0.46
    variable trk_y0     0.17
    variable trk_yp     0.34
    # ---- device rows (bottom-row coordinates; the top row is the mirror) -----
    variable nd_bot     0.275   ;# n diffusion bottom edge
    variable pd_top     2.445   ;# p diffusion top edge
    variable y_lo       0.97    ;# lowest channel contact level, near n diffusion (licon centre); rows may raise it
    variable y_hi       1.51    ;# channel contact level near p diffusion (licon centre) = y_lo + 0.54
    variable node_x0    0.28    ;# first diffusion node centre from cell left edge (diff 0.135 from the edge)
    variable node_p     0.46    ;# node pitch (gate pitch)
    # ---- design rules -------------------------------------------------------
    variable w_min_n    0.42    ;# nfet_01v8 minimum W (model bin)
    variable w_min_p    0.42    ;# pfet_01v8(_hvt) minimum W
    variable l_min      0.15
    variable diff_w     0.15
    variable diff_sp    0.27
    variable diff_edge  0.135   ;# diff to cell edge (half of diff_sp)
    variable poly_w     0.15
    variable poly_sp    0.21
    variable poly_endcap 0.13   ;# poly past diffusion
    variable poly_diff_sp 0.075
    variable licon      0.17
    variable licon_sp   0.17
    variable diff_enc_licon 0.06
    variable licon_gate_sp 0.055
    variable poly_enc_licon_x 0.05
    variable poly_enc_licon_y 0.08
    variable pc_diff_sp 0.19    ;# licon.14: poly contact to n diffusion
    variable pc_pdiff_sp 0.235  ;# licon.9 + psdm.5a: poly contact to p diffusion
    variable li_w       0.17
    variable li_sp      0.17
    variable li_enc_licon 0.08  ;# on one pair of opposite sides
    variable mcon       0.17
    variable mcon_sp    0.19
    variable m1_w       0.14
    variable m1_sp      0.14
    variable m1_enc_mcon 0.03
    variable m1_enc_mcon_end 0.06
    variable nwell_enc_pdiff 0.18
    variable nwell_sp_ndiff 0.34
    variable tap_w      0.17    ;# tap diffusion width (licon.7: 0 enclosure across, 0.12 along)
    variable tap_enc_licon 0.12
    variable pad_gap    0.07    ;# extra slot space beside a gate contact next to a through-channel li1 strip
    variable pad_dx     0.04    ;# gate contact offset away from that strip
    variable step_gap   0.02    ;# extra slot space at a node where devices of two widths meet (poly.7 with poly.4)
}
if {[info exists argv] && [lsearch $argv -dump] >= 0} {
    foreach v [lsort [info vars ::tr::*]] { puts "[namespace tail $v] [set $v]" }
}
