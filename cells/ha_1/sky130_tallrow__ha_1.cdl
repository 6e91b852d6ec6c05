* sky130_tallrow__ha_1 : 14-transistor half adder (NAND2 + OAI21 + two inverters)
* NAND2/OAI21 Wn 0.42 Wp 0.42; inverters Wn 0.42 Wp 0.615 as 1 finger(s) of 0.42 / 0.615; L 0.15
.SUBCKT sky130_tallrow__ha_1 A B VGND VNB VPB VPWR COUT SUM
*.PININFO A:I B:I VGND:I VNB:I VPB:I VPWR:I COUT:O SUM:O
* --- NAND2: CB = !(A.B)
XNN1 CB A m VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNN2 m B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNP1 CB A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNP2 CB B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* --- OAI21: SB = !(CB.(A+B))
XON1 SB A y VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XON2 SB B y VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XON3 y CB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XOP1 SB CB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XOP2 SB B z VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XOP3 z A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* --- output inverters
XICOUTN1 COUT CB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XICOUTP1 COUT CB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.615 l=0.15
XISUMN1 SUM SB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XISUMP1 SUM SB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.615 l=0.15
.ENDS
