* lvs_swapped_terminals: nfet gate and drain exchanged in the netlist
.SUBCKT sky130_tallrow__lvs_swapped_terminals A Y VGND VNB VPB VPWR
XMN A Y VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ENDS
