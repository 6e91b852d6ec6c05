* sky130_tallrow__fa28_1 : 28-transistor mirror full adder (hand-written schematic)
* Carry block:    CB  = !(A.B + CIN.(A+B))        COUT = !CB  (Inverter block)
* Sum block:      SB  = !(A.B.CIN + CB.(A+B+CIN))  SUM  = !SB  (Inverter block)
* Sizes: minimum-size point (MS): every W = 0.42 um, L = 0.15 um.
.SUBCKT sky130_tallrow__fa28_1 A B CIN VGND VNB VPB VPWR COUT SUM
*.PININFO A:I B:I CIN:I VGND:I VNB:I VPB:I VPWR:I COUT:O SUM:O
* --- Carry block, n side
XCN1 CB  CIN x2n VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XCN2 CB  A   x1n VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XCN3 x1n B   VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XCN4 x2n B   VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XCN5 x2n A   VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* --- Carry block, p side
XCP1 CB  CIN x2p VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XCP2 CB  A   x1p VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XCP3 x1p B   VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XCP4 x2p B   VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XCP5 x2p A   VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* --- Sum block, n side
XSN1 SB  A   y1n VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XSN2 y1n B   y2n VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XSN3 y2n CIN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XSN4 SB  CB  y3n VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XSN5 y3n A   VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XSN6 y3n B   VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XSN7 y3n CIN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* --- Sum block, p side
XSP1 SB  A   y1p VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XSP2 y1p B   y2p VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XSP3 y2p CIN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XSP4 SB  CB  y3p VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XSP5 y3p A   VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XSP6 y3p B   VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XSP7 y3p CIN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* --- Inverter block
XIN1 COUT CB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XIP1 COUT CB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XIN2 SUM  SB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XIP2 SUM  SB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ENDS
