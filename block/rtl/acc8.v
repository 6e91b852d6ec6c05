// block/rtl/acc8.v -- the library's proof block: an 8-bit scannable accumulator.
//
//   every clock:  acc <= acc + (en ? din : 0)          (scan_en = 0)
//                 carry <= carry out of bit 7 (reset to 0 by rst_n, asynchronous)
//                 cnt  <= cnt + 1 when en              (2-bit count of accumulate cycles)
//                 sign_hold <= acc[7] when snap        (not on the scan chain)
//   scan_en = 1:  scan_in -> acc[0] -> ... -> acc[7] -> carry -> cnt[0] -> cnt[1] -> scan_out
//
// Structural on purpose: each cell of the library has its place, written as `TR_<cell>
// (block/cellmap.tcl defines the macro as our cell, or, until the cell lands, the nearest
// cell that has; the kit comparison run maps every role to the kit's cell of the same function):
//   ha_1 / ha_2        din & en gating (COUT = A & B), and the counter (SUM = A ^ B)
//   accbit_1/_2        acc[0], acc[1]: adder and scan flop in one cell (when landed;
//                      until then fa28_1 + sdff_1 / sdff_2)
//   fa28_1/_2/_4, facpl_1/_2   the adders of acc[2..7]
//   sdff_1 / sdff_2    the acc[2..7] scan flops
//   sdffr_1            carry flag with asynchronous reset
//   sedff_1            the two counter bits (scan flop with data enable)
//   edff_1             sign_hold (enable flop, no scan)
//   tie2h              LO on the carry-in of bit 0 and HI on the counter's toggle input:
//                      the constants in this file become tie cells in synthesis (TIEHI/TIELO)
//   tap2h, fill2h_*    placed by the flow (block/tapcell.tcl, block/fill2h.tcl)
`include "cellmap.vh"
`default_nettype none
module acc8 (
    input  wire       clk,
    input  wire       rst_n,
    input  wire       en,
    input  wire [7:0] din,
    input  wire       snap,
    input  wire       scan_en,
    input  wire       scan_in,
    output wire [7:0] acc,
    output wire       carry,
    output wire [1:0] cnt,
    output wire       sign_hold,
    output wire       scan_out
);
    wire [7:0] g;      // din & en
    wire [8:0] c;      // ripple carries, c[0] = 0
    wire [7:0] s;      // sums
    wire [1:0] cn;     // counter next values

    // ---- enable gating: half adders as AND gates ------------------------------------
    `TR_HA_1 u_g0 (.A(din[0]), .B(en), .COUT(g[0]), .SUM());
    `TR_HA_2 u_g1 (.A(din[1]), .B(en), .COUT(g[1]), .SUM());
    `TR_HA_1 u_g2 (.A(din[2]), .B(en), .COUT(g[2]), .SUM());
    `TR_HA_1 u_g3 (.A(din[3]), .B(en), .COUT(g[3]), .SUM());
    `TR_HA_1 u_g4 (.A(din[4]), .B(en), .COUT(g[4]), .SUM());
    `TR_HA_1 u_g5 (.A(din[5]), .B(en), .COUT(g[5]), .SUM());
    `TR_HA_2 u_g6 (.A(din[6]), .B(en), .COUT(g[6]), .SUM());
    `TR_HA_2 u_g7 (.A(din[7]), .B(en), .COUT(g[7]), .SUM());

    // ---- bits 0 and 1: merged adder + scan flop when accbit has landed ----------------
`ifdef TR_HAVE_ACCBIT_1
    `TR_ACCBIT_1 u_b0 (.CLK(clk), .A(acc[0]), .B(g[0]), .CIN(1'b0), .SCD(scan_in), .SCE(scan_en),
                       .COUT(c[1]), .Q(acc[0]));
`else
    `TR_FA28_1 u_a0 (.A(acc[0]), .B(g[0]), .CIN(1'b0), .COUT(c[1]), .SUM(s[0]));
    `TR_SDFF_1 u_f0 (.CLK(clk), .D(s[0]), .SCD(scan_in), .SCE(scan_en), .Q(acc[0]));
`endif
`ifdef TR_HAVE_ACCBIT_2
    `TR_ACCBIT_2 u_b1 (.CLK(clk), .A(acc[1]), .B(g[1]), .CIN(c[1]), .SCD(acc[0]), .SCE(scan_en),
                       .COUT(c[2]), .Q(acc[1]));
`else
    `TR_FA28_1 u_a1 (.A(acc[1]), .B(g[1]), .CIN(c[1]), .COUT(c[2]), .SUM(s[1]));
    `TR_SDFF_2 u_f1 (.CLK(clk), .D(s[1]), .SCD(acc[0]), .SCE(scan_en), .Q(acc[1]));
`endif

    // ---- bits 2..7: one adder of each kind, scan flops --------------------------------
    `TR_FA28_1  u_a2 (.A(acc[2]), .B(g[2]), .CIN(c[2]), .COUT(c[3]), .SUM(s[2]));
    `TR_FA28_2  u_a3 (.A(acc[3]), .B(g[3]), .CIN(c[3]), .COUT(c[4]), .SUM(s[3]));
    `TR_FA28_4  u_a4 (.A(acc[4]), .B(g[4]), .CIN(c[4]), .COUT(c[5]), .SUM(s[4]));
    `TR_FACPL_1 u_a5 (.A(acc[5]), .B(g[5]), .CIN(c[5]), .COUT(c[6]), .SUM(s[5]));
    `TR_FACPL_2 u_a6 (.A(acc[6]), .B(g[6]), .CIN(c[6]), .COUT(c[7]), .SUM(s[6]));
    `TR_FA28_1  u_a7 (.A(acc[7]), .B(g[7]), .CIN(c[7]), .COUT(c[8]), .SUM(s[7]));

    `TR_SDFF_1 u_f2 (.CLK(clk), .D(s[2]), .SCD(acc[1]), .SCE(scan_en), .Q(acc[2]));
    `TR_SDFF_2 u_f3 (.CLK(clk), .D(s[3]), .SCD(acc[2]), .SCE(scan_en), .Q(acc[3]));
    `TR_SDFF_1 u_f4 (.CLK(clk), .D(s[4]), .SCD(acc[3]), .SCE(scan_en), .Q(acc[4]));
    `TR_SDFF_1 u_f5 (.CLK(clk), .D(s[5]), .SCD(acc[4]), .SCE(scan_en), .Q(acc[5]));
    `TR_SDFF_2 u_f6 (.CLK(clk), .D(s[6]), .SCD(acc[5]), .SCE(scan_en), .Q(acc[6]));
    `TR_SDFF_1 u_f7 (.CLK(clk), .D(s[7]), .SCD(acc[6]), .SCE(scan_en), .Q(acc[7]));

    // ---- carry flag: scan flop with asynchronous reset --------------------------------
    `TR_SDFFR_1 u_cy (.CLK(clk), .D(c[8]), .RESET_B(rst_n), .SCD(acc[7]), .SCE(scan_en), .Q(carry));

    // ---- 2-bit counter of accumulate cycles: half adders + scan/enable flops -----------
    `TR_HA_1 u_n0 (.A(cnt[0]), .B(1'b1),   .COUT(), .SUM(cn[0]));   // ~cnt[0]
    `TR_HA_2 u_n1 (.A(cnt[1]), .B(cnt[0]), .COUT(), .SUM(cn[1]));   // cnt[1] ^ cnt[0]
    `TR_SEDFF_1 u_c0 (.CLK(clk), .D(cn[0]), .DE(en), .SCD(carry),  .SCE(scan_en), .Q(cnt[0]));
    `TR_SEDFF_1 u_c1 (.CLK(clk), .D(cn[1]), .DE(en), .SCD(cnt[0]), .SCE(scan_en), .Q(cnt[1]));
    assign scan_out = cnt[1];

    // ---- sign snapshot: enable flop, not scanned --------------------------------------
    `TR_EDFF_1 u_sh (.CLK(clk), .D(acc[7]), .DE(snap), .Q(sign_hold));
endmodule
`default_nettype wire
