* lvs_pin_name: output port called Z in the netlist, Y in the layout
.SUBCKT sky130_tallrow__lvs_pin_name A Z VGND VNB VPB VPWR
XMN Z A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP Z A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ENDS
