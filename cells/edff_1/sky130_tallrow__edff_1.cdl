* sky130_tallrow__edff_1 : rising-edge flip-flop with data enable (hand-written schematic)
*   Q <= DE ? D : Q at the rising edge of CLK.
* Enable mux:   db   = !(DE ? D : Q)          AOI-style; Q (the output) is the hold input
* Master latch: T3 (transmission gate, open while CLK low) db -> M0,
*               I4  M1 = !M0,  C1 clocked feedback inverter M1 -> M0 (on while CLK high)
* Slave latch:  T4 (transmission gate, open while CLK high) M1 -> S0,
*               I5  S1 = !S0,  C2 clocked feedback inverter S1 -> S0 (on while CLK low)
* Output:       I6  Q = !S1.   Local clocks: clkn = !CLK (I1), clkp = !clkn (I2); deb = !DE (I3)
* Pull-ups sky130_fd_pr__pfet_01v8_hvt, pull-downs sky130_fd_pr__nfet_01v8; W = 0.42 um, L = 0.15 um.
.SUBCKT sky130_tallrow__edff_1 CLK D DE VGND VNB VPB VPWR Q
*.PININFO CLK:I D:I DE:I VGND:I VNB:I VPB:I VPWR:I Q:O
* --- enable mux (n: DE.D | deb.Q pull db low; p: !deb.!D | !DE.!Q pull it high);
*     the hold branch has Q on the rail side (Q comes in beside the I2 column)
XMN1 mna  DE   VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN2 db   D    mna  VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN3 db   deb  mnb  VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN4 mnb  Q    VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 mpa  deb  VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP2 db   D    mpa  VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP3 db   DE   mpb  VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP4 mpb  Q    VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XI3N deb  DE   VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XI3P deb  DE   VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* --- master latch
XT3N db   clkn M0   VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XT3P db   clkp M0   VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XC1N1 M0  clkp c1n  VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XC1N2 c1n M1   VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XC1P1 M0  clkn c1p  VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XC1P2 c1p M1   VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XI4N M1   M0   VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XI4P M1   M0   VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* --- slave latch
XT4N M1   clkp S0   VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XT4P M1   clkn S0   VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XC2N1 S0  clkn c2n  VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XC2N2 c2n S1   VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XC2P1 S0  clkp c2p  VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XC2P2 c2p S1   VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XI5N S1   S0   VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XI5P S1   S0   VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* --- output and clock buffers
XI6N Q    S1   VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XI6P Q    S1   VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XI1N clkn CLK  VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XI1P clkn CLK  VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XI2N clkp clkn VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XI2P clkp clkn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ENDS
