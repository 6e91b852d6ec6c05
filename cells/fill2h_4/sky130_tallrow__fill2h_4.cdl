* sky130_tallrow__fill2h_4 : 4-site filler (no devices)
.SUBCKT sky130_tallrow__fill2h_4 VGND VNB VPB VPWR
*.PININFO VGND:I VNB:I VPB:I VPWR:I
.ENDS
