* sky130_tallrow__sedff_1 : rising-edge scan flip-flop with data enable (hand-written schematic)
*   Q <= SCE ? SCD : (DE ? D : Q) at the rising edge of CLK.
* Input stage (as the kit's sedfxtp):  db = !(SCE ? SCD : (DE ? D : Q))
*               enable mux (inverting, 2-high both sides): y = !(DE ? D : Q)
*               transmission gate y -> db (n gate sceb, p gate SCE), open while SCE is low
*               tristate SCD stage on db: n SCD.SCE, p SCD'.sceb' (SCD on the rail side; drives while SCE is high)
* Master latch: T3 (transmission gate, open while CLK low) db -> M0,
*               I4  M1 = !M0,  C1 clocked feedback inverter M1 -> M0 (on while CLK high)
* Slave latch:  T4 (transmission gate, open while CLK high) M1 -> S0,
*               I5  S1 = !S0,  C2 clocked feedback inverter S1 -> S0 (on while CLK low)
* Output:       I6  Q = !S1.   Local clocks: clkn = !CLK (I1), clkp = !clkn (I2);
*               sceb = !SCE (I3s), deb = !DE (I3)
* Pull-ups sky130_fd_pr__pfet_01v8_hvt, pull-downs sky130_fd_pr__nfet_01v8; L = 0.15 um, W = 0.42 um except
* the row-1 pull-ups (enable mux, transmission gate p, SCD stage), I3s, I3 and I2: W = 0.61 um.
.SUBCKT sky130_tallrow__sedff_1 CLK D DE SCD SCE VGND VNB VPB VPWR Q
*.PININFO CLK:I D:I DE:I SCD:I SCE:I VGND:I VNB:I VPB:I VPWR:I Q:O
* --- scan half: SCD tristate stage (SCD.SCE / SCD'.sceb', SCD on the rail side) and the transmission gate y -> db
XMS1 msc  SCD  VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMS2 db   SCE  msc  VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMS3 db   sceb y    VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPS1 psc  SCD  VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.61 l=0.15
XPS2 db   sceb psc  VPB sky130_fd_pr__pfet_01v8_hvt w=0.61 l=0.15
XPS3 y   SCE  db   VPB sky130_fd_pr__pfet_01v8_hvt w=0.61 l=0.15
XI3SN sceb SCE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XI3SP sceb SCE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.61 l=0.15
* --- enable mux: y = !(DE ? D : Q); n DE.D | deb.Q, p deb'.D' | DE'.Q' (selects on the rail side, D and Q next to y)
XME1 mea  DE   VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XME2 y    D    mea  VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XME3 y    Q    meb  VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XME4 meb  deb  VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPE1 pea  deb  VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.61 l=0.15
XPE2 y   D    pea  VPB sky130_fd_pr__pfet_01v8_hvt w=0.61 l=0.15
XPE3 y   Q    peb  VPB sky130_fd_pr__pfet_01v8_hvt w=0.61 l=0.15
XPE4 peb  DE   VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.61 l=0.15
XI3N deb  DE   VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XI3P deb  DE   VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.61 l=0.15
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
XI2P clkp clkn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.61 l=0.15
.ENDS
