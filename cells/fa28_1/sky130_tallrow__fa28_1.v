// sky130_tallrow__fa28_1 -- full adder, 28-transistor mirror adder.
// Functional model (no timing).  Port names as sky130_fd_sc_hd__fa_1.
//   COUT = majority(A, B, CIN)
//   SUM  = A xor B xor CIN
// The transistor circuit computes the complements (mirror carry and sum
// stages) and restores them with output inverters; the model states the
// cell function only.

`timescale 1ns / 1ps
`default_nettype none

`celldefine
module sky130_tallrow__fa28_1 (
    COUT,
    SUM ,
    A   ,
    B   ,
    CIN
`ifdef USE_POWER_PINS
    ,
    VPWR,
    VGND,
    VPB ,
    VNB
`endif
);
    output COUT;
    output SUM ;
    input  A   ;
    input  B   ;
    input  CIN ;
`ifdef USE_POWER_PINS
    input  VPWR;
    input  VGND;
    input  VPB ;
    input  VNB ;
`endif

    wire ab_and, ab_or, c_and, cout_n, abc_and, abc_or, c_or, sum_n;

    // mirror carry stage: cout_n = !(A&B | CIN&(A|B))
    and  g0 (ab_and,  A, B);
    or   g1 (ab_or,   A, B);
    and  g2 (c_and,   CIN, ab_or);
    nor  g3 (cout_n,  ab_and, c_and);
    // mirror sum stage: sum_n = !(A&B&CIN | cout_n&(A|B|CIN))
    and  g4 (abc_and, A, B, CIN);
    or   g5 (abc_or,  A, B, CIN);
    and  g6 (c_or,    cout_n, abc_or);
    nor  g7 (sum_n,   abc_and, c_or);
    // output inverters
    not  g8 (COUT, cout_n);
    not  g9 (SUM,  sum_n);
endmodule
`endcelldefine

`default_nettype wire
