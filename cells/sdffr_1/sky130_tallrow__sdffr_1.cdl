* sky130_tallrow__sdffr_1 : rising-edge mux-D scan flip-flop, active-low asynchronous reset
* (hand-written schematic).  Q follows (SCE ? SCD : D) at the rising edge of CLK; RESET_B = 0
* forces Q = 0 at once; RESET_B enters only gates (no local inverter).
* Scan mux:     db   = !(SCE ? SCD : D)       AOI-style, SCE/sceb on the stacks' rail sides
* Master latch: T3 (transmission gate, open while CLK low) db -> M0,
*               I4  M1 = !M0,
*               C1 clocked NAND feedback M0 = !(M1 & RESET_B) while CLK high: with RESET_B = 0
*               in the clock-high phase it holds M0 = 1 (M1 = 0), so a release while CLK is
*               high keeps Q = 0 until the next rising edge.
* Slave latch:  T4 (transmission gate, open while CLK high) M1 -> S0,
*               NAND S1 = !(S0 & RESET_B),  C2 clocked feedback inverter S1 -> S0 (on while CLK low)
* Output:       I6  Q = !S1.   Local clocks: clkn = !CLK (I1), clkp = !clkn (I2); sceb = !SCE (I3)
* Pull-ups sky130_fd_pr__pfet_01v8_hvt, pull-downs sky130_fd_pr__nfet_01v8; W = 0.42 um, L = 0.15 um.
.SUBCKT sky130_tallrow__sdffr_1 CLK D RESET_B SCD SCE VGND VNB VPB VPWR Q
*.PININFO CLK:I D:I RESET_B:I SCD:I SCE:I VGND:I VNB:I VPB:I VPWR:I Q:O
* --- scan mux (n: sceb.D | SCE.SCD pull db low; p: !SCE.!D | !sceb.!SCD pull it high)
XMN1 mna  sceb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN2 db   D    mna  VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN3 db   SCD  mnb  VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN4 mnb  SCE  VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 mpa  SCE  VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP2 db   D    mpa  VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP3 db   SCD  mpb  VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP4 mpb  sceb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XI3N sceb SCE  VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XI3P sceb SCE  VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* --- master latch
XT3N db   clkn M0   VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XT3P db   clkp M0   VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XC1N1 M0  clkp c1n  VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XC1N2 c1n M1   c1r  VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XC1N3 c1r RESET_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XC1P1 M0  clkn c1p  VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XC1P2 c1p M1   VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XC1P3 c1p RESET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XI4N M1   M0   VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XI4P M1   M0   VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* --- slave latch
XT4N M1   clkp S0   VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XT4P M1   clkn S0   VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XC2N1 S0  clkn c2n  VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XC2N2 c2n S1   VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XC2P1 S0  clkp c2p  VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XC2P2 c2p S1   VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNDN1 ndb RESET_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNDN2 S1  S0   ndb  VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNDP1 S1  RESET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNDP2 S1  S0   VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* --- output and clock buffers
XI6N Q    S1   VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XI6P Q    S1   VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XI1N clkn CLK  VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XI1P clkn CLK  VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XI2N clkp clkn VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XI2P clkp clkn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ENDS
