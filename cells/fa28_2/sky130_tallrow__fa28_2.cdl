* sky130_tallrow__fa28_2 : 28-transistor mirror full adder (Sum stage uses CB = CO-bar)
* Carry (Wn 0.42, Wp 0.615)  Sum (Wn 0.425, Wp 0.515)  Inverter (Wn 0.84, Wp 1.26), L 0.15
* Inverter fingers: COUT n 2 x 0.420, p 3 x 0.420; SUM n 2 x 0.420, p 3 x 0.420
.SUBCKT sky130_tallrow__fa28_2 A B CIN VGND VNB VPB VPWR COUT SUM
*.PININFO A:I B:I CIN:I VGND:I VNB:I VPB:I VPWR:I COUT:O SUM:O
XCn1 CB CIN x2n VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XCn2 CB A x1n VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XCn3 x1n B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XCn4 x2n B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XCn5 x2n A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XSn1 SB A y1n VNB sky130_fd_pr__nfet_01v8 w=0.425 l=0.15
XSn2 y1n B y2n VNB sky130_fd_pr__nfet_01v8 w=0.425 l=0.15
XSn3 y2n CIN VGND VNB sky130_fd_pr__nfet_01v8 w=0.425 l=0.15
XSn4 SB CB y3n VNB sky130_fd_pr__nfet_01v8 w=0.425 l=0.15
XSn5 y3n A VGND VNB sky130_fd_pr__nfet_01v8 w=0.425 l=0.15
XSn6 y3n B VGND VNB sky130_fd_pr__nfet_01v8 w=0.425 l=0.15
XSn7 y3n CIN VGND VNB sky130_fd_pr__nfet_01v8 w=0.425 l=0.15
XInCOUT1 COUT CB VGND VNB sky130_fd_pr__nfet_01v8 w=0.420 l=0.15
XInCOUT2 COUT CB VGND VNB sky130_fd_pr__nfet_01v8 w=0.420 l=0.15
XInSUM1 SUM SB VGND VNB sky130_fd_pr__nfet_01v8 w=0.420 l=0.15
XInSUM2 SUM SB VGND VNB sky130_fd_pr__nfet_01v8 w=0.420 l=0.15
XCp1 CB CIN x2p VPB sky130_fd_pr__pfet_01v8_hvt w=0.615 l=0.15
XCp2 CB A x1p VPB sky130_fd_pr__pfet_01v8_hvt w=0.615 l=0.15
XCp3 x1p B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.615 l=0.15
XCp4 x2p B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.615 l=0.15
XCp5 x2p A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.615 l=0.15
XSp1 SB A y1p VPB sky130_fd_pr__pfet_01v8_hvt w=0.515 l=0.15
XSp2 y1p B y2p VPB sky130_fd_pr__pfet_01v8_hvt w=0.515 l=0.15
XSp3 y2p CIN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.515 l=0.15
XSp4 SB CB y3p VPB sky130_fd_pr__pfet_01v8_hvt w=0.515 l=0.15
XSp5 y3p A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.515 l=0.15
XSp6 y3p B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.515 l=0.15
XSp7 y3p CIN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.515 l=0.15
XIpCOUT1 COUT CB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.420 l=0.15
XIpCOUT2 COUT CB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.420 l=0.15
XIpCOUT3 COUT CB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.420 l=0.15
XIpSUM1 SUM SB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.420 l=0.15
XIpSUM2 SUM SB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.420 l=0.15
XIpSUM3 SUM SB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.420 l=0.15
.ENDS
