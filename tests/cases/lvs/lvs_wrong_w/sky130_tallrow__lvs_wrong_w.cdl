* lvs_wrong_w: nfet width 0.84 in the netlist, 0.42 drawn
.SUBCKT sky130_tallrow__lvs_wrong_w A Y VGND VNB VPB VPWR
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ENDS
