* lvs_short: correct netlist; the layout (VARIANT=short) bridges A to Y in li1
.SUBCKT sky130_tallrow__lvs_short A Y VGND VNB VPB VPWR
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ENDS
