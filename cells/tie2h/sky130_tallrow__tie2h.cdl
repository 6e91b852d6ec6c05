* sky130_tallrow__tie2h : tie-high and tie-low outputs (hand-written schematic)
.SUBCKT sky130_tallrow__tie2h VGND VNB VPB VPWR HI LO
*.PININFO VGND:I VNB:I VPB:I VPWR:I HI:O LO:O
XN1 LO HI VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP1 HI LO VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ENDS
