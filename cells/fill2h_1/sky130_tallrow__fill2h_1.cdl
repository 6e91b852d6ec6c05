* sky130_tallrow__fill2h_1 : 1-site filler (no devices)
.SUBCKT sky130_tallrow__fill2h_1 VGND VNB VPB VPWR
*.PININFO VGND:I VNB:I VPB:I VPWR:I
.ENDS
