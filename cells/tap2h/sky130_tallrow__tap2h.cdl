* sky130_tallrow__tap2h : well tap for a double row (no devices).
* The n-well (VPB) is tied to VPWR and both p-wells (VNB) to VGND inside the
* cell, so the cell has only the two supply ports, as the kit's tapvpwrvgnd_1.
.SUBCKT sky130_tallrow__tap2h VGND VPWR
*.PININFO VGND:I VPWR:I
.ENDS
