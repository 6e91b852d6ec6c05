* sky130_tallrow__accbit_2 : one accumulator bit, Q and COUT drive 2 (hand-written schematic)
*   adder (as sky130_tallrow__fa28_2): Carry Wn 0.42 / Wp 0.615, Sum Wn 0.42 / Wp 0.5,
*     Inverter block Wn 0.84 (2 x 0.42) / Wp 1.26 (3 x 0.42) for COUT and for SUM
*     CB = !(A.B + CIN.(A+B)), COUT = !CB;  SB = !(A.B.CIN + CB.(A+B+CIN)), SUM = !SB
*   scan flop (as sky130_tallrow__sdff_2: Q inverter in two fingers, every W = 0.42 um) with
*     D = SUM inside the cell: Q follows (SCE ? SCD : SUM) at the rising edge of CLK
*   Chain: COUT(i) -> CIN(i+1), Q(i) -> SCD(i+1); Q(i) -> A(i) for an accumulator of B.
* Pull-ups sky130_fd_pr__pfet_01v8_hvt, pull-downs sky130_fd_pr__nfet_01v8; L = 0.15 um.
.SUBCKT sky130_tallrow__accbit_2 A B CIN CLK SCD SCE VGND VNB VPB VPWR COUT Q
*.PININFO A:I B:I CIN:I CLK:I SCD:I SCE:I VGND:I VNB:I VPB:I VPWR:I COUT:O Q:O
* ======== adder ========
XCn1 CB CIN x2n VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XCn2 CB A x1n VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XCn3 x1n B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XCn4 x2n B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XCn5 x2n A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XSn1 SB A y1n VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XSn2 y1n B y2n VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XSn3 y2n CIN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XSn4 SB CB y3n VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XSn5 y3n A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XSn6 y3n B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XSn7 y3n CIN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XInCOUT1 COUT CB VGND VNB sky130_fd_pr__nfet_01v8 w=0.420 l=0.15
XInCOUT2 COUT CB VGND VNB sky130_fd_pr__nfet_01v8 w=0.420 l=0.15
XInSUM1 SUM SB VGND VNB sky130_fd_pr__nfet_01v8 w=0.420 l=0.15
XInSUM2 SUM SB VGND VNB sky130_fd_pr__nfet_01v8 w=0.420 l=0.15
XCp1 CB CIN x2p VPB sky130_fd_pr__pfet_01v8_hvt w=0.615 l=0.15
XCp2 CB A x1p VPB sky130_fd_pr__pfet_01v8_hvt w=0.615 l=0.15
XCp3 x1p B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.615 l=0.15
XCp4 x2p B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.615 l=0.15
XCp5 x2p A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.615 l=0.15
XSp1 SB A y1p VPB sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15
XSp2 y1p B y2p VPB sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15
XSp3 y2p CIN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15
XSp4 SB CB y3p VPB sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15
XSp5 y3p A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15
XSp6 y3p B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15
XSp7 y3p CIN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15
XIpCOUT1 COUT CB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.420 l=0.15
XIpCOUT2 COUT CB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.420 l=0.15
XIpCOUT3 COUT CB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.420 l=0.15
XIpSUM1 SUM SB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.420 l=0.15
XIpSUM2 SUM SB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.420 l=0.15
XIpSUM3 SUM SB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.420 l=0.15
* ======== scan flop (D = SUM) ========
* --- scan mux (n: sceb.D | SCE.SCD pull db low; p: !SCE.!D | !sceb.!SCD pull it high)
XFMN1 mna  sceb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XFMN2 db   SUM    mna  VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XFMN3 db   SCD  mnb  VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XFMN4 mnb  SCE  VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XFMP1 mpa  SCE  VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XFMP2 db   SUM    mpa  VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XFMP3 db   SCD  mpb  VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XFMP4 mpb  sceb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XFI3N sceb SCE  VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XFI3P sceb SCE  VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* --- master latch
XFT3N db   clkn M0   VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XFT3P db   clkp M0   VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XFC1N1 M0  clkp c1n  VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XFC1N2 c1n M1   VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XFC1P1 M0  clkn c1p  VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XFC1P2 c1p M1   VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XFI4N M1   M0   VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XFI4P M1   M0   VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* --- slave latch
XFT4N M1   clkp S0   VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XFT4P M1   clkn S0   VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XFC2N1 S0  clkn c2n  VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XFC2N2 c2n S1   VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XFC2P1 S0  clkp c2p  VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XFC2P2 c2p S1   VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XFI5N S1   S0   VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XFI5P S1   S0   VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* --- output and clock buffers
XFI6N0 Q   S1   VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XFI6N1 Q   S1   VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XFI6P0 Q   S1   VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XFI6P1 Q   S1   VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XFI1N clkn CLK  VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XFI1P clkn CLK  VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XFI2N clkp clkn VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XFI2P clkp clkn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ENDS
