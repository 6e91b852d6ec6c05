* sky130_tallrow__facpl_2 : CPL full adder (complementary pass-transistor logic)
* Matrix (Wn 0.42)  Pull-up (Wp 0.42)  Inverter (Wn 0.84, Wp 1.26)  input stage (Wn 0.42, Wp 0.42), L 0.15
.SUBCKT sky130_tallrow__facpl_2 A B CIN VGND VNB VPB VPWR COUT SUM
*.PININFO A:I B:I CIN:I VGND:I VNB:I VPB:I VPWR:I COUT:O SUM:O
XECNA Ab_c A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XECPA Ab_c A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XECNB Bb_c B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XECPB Bb_c B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XECNCIN Cb_c CIN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XECPCIN Cb_c CIN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XESNA Ab_s A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XESPA Ab_s A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XESNB Bb_s B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XESPB Bb_s B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XESNCIN Cb_s CIN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XESPCIN Cb_s CIN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMC1_0 OR_0 B B VNB sky130_fd_pr__nfet_01v8 w=0.420 l=0.15
XMC2_0 OR_0 Bb_c A VNB sky130_fd_pr__nfet_01v8 w=0.420 l=0.15
XMC3_0 AND_0 B A VNB sky130_fd_pr__nfet_01v8 w=0.420 l=0.15
XMC4_0 AND_0 Bb_c B VNB sky130_fd_pr__nfet_01v8 w=0.420 l=0.15
XMC5_0 NOR_0 B Bb_c VNB sky130_fd_pr__nfet_01v8 w=0.420 l=0.15
XMC6_0 NOR_0 Bb_c Ab_c VNB sky130_fd_pr__nfet_01v8 w=0.420 l=0.15
XMC7_0 NAND_0 B Ab_c VNB sky130_fd_pr__nfet_01v8 w=0.420 l=0.15
XMC8_0 NAND_0 Bb_c Bb_c VNB sky130_fd_pr__nfet_01v8 w=0.420 l=0.15
XMC9_0 CO CIN OR_0 VNB sky130_fd_pr__nfet_01v8 w=0.420 l=0.15
XMC10_0 CO Cb_c AND_0 VNB sky130_fd_pr__nfet_01v8 w=0.420 l=0.15
XMC11_0 COb CIN NOR_0 VNB sky130_fd_pr__nfet_01v8 w=0.420 l=0.15
XMC12_0 COb Cb_c NAND_0 VNB sky130_fd_pr__nfet_01v8 w=0.420 l=0.15
XMS1_0 X_0 B Ab_s VNB sky130_fd_pr__nfet_01v8 w=0.420 l=0.15
XMS2_0 X_0 Bb_s A VNB sky130_fd_pr__nfet_01v8 w=0.420 l=0.15
XMS3_0 XN_0 B A VNB sky130_fd_pr__nfet_01v8 w=0.420 l=0.15
XMS4_0 XN_0 Bb_s Ab_s VNB sky130_fd_pr__nfet_01v8 w=0.420 l=0.15
XMS5_0 S Cb_s X_0 VNB sky130_fd_pr__nfet_01v8 w=0.420 l=0.15
XMS6_0 S CIN XN_0 VNB sky130_fd_pr__nfet_01v8 w=0.420 l=0.15
XMS7_0 Sb Cb_s XN_0 VNB sky130_fd_pr__nfet_01v8 w=0.420 l=0.15
XMS8_0 Sb CIN X_0 VNB sky130_fd_pr__nfet_01v8 w=0.420 l=0.15
XPU1 CO COb VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPU2 COb CO VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPU3 S Sb VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPU4 Sb S VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XIN1 COUT COb VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XIP1 COUT COb VPWR VPB sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XIN2 SUM Sb VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XIP2 SUM Sb VPWR VPB sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
.ENDS
