// block/signoff/tb_acc8.v -- Icarus test of the proof block (RTL or routed netlist).
//   1. reset; shift a pattern through the whole scan chain (11 flops) with scan_en = 1 and
//      read it back at scan_out, then shift a second pattern and compare scan_out bit by bit
//      with the pattern shifted in 11 clocks earlier;
//   2. load a known state through the chain, then accumulate cycles (en, din, snap varying),
//      comparing acc, carry, cnt, sign_hold, scan_out with block/rtl/acc8_ref.v after every clock.
// Prints one FAIL line per mismatch, then "PASS tb_acc8 <n> checks" or "FAIL tb_acc8 <k> of <n>".
`timescale 1ns/1ps
`default_nettype none
module tb_acc8;
    localparam NCHAIN = 11;
    reg clk = 0, rst_n = 0, en = 0, snap = 0, scan_en = 0, scan_in = 0;
    reg [7:0] din = 0;
    wire [7:0] acc, r_acc;
    wire carry, r_carry, sign_hold, r_sign_hold, scan_out, r_scan_out;
    wire [1:0] cnt, r_cnt;
    integer checks = 0, fails = 0, i, k;
    reg [NCHAIN-1:0] pat;
    reg [63:0] seq;

    acc8     dut (.clk(clk), .rst_n(rst_n), .en(en), .din(din), .snap(snap), .scan_en(scan_en),
                  .scan_in(scan_in), .acc(acc), .carry(carry), .cnt(cnt), .sign_hold(sign_hold),
                  .scan_out(scan_out));
    acc8_ref u_ref (.clk(clk), .rst_n(rst_n), .en(en), .din(din), .snap(snap), .scan_en(scan_en),
                  .scan_in(scan_in), .acc(r_acc), .carry(r_carry), .cnt(r_cnt), .sign_hold(r_sign_hold),
                  .scan_out(r_scan_out));

    task tick; begin #5 clk = 1; #5 clk = 0; end endtask
    task check(input [255:0] what); begin
        checks = checks + 1;
        if ({acc, carry, cnt, sign_hold, scan_out} !== {r_acc, r_carry, r_cnt, r_sign_hold, r_scan_out}) begin
            fails = fails + 1;
            $display("FAIL tb_acc8 %0s t=%0t: netlist acc=%h carry=%b cnt=%b sign_hold=%b scan_out=%b, ref acc=%h carry=%b cnt=%b sign_hold=%b scan_out=%b",
                     what, $time, acc, carry, cnt, sign_hold, scan_out, r_acc, r_carry, r_cnt, r_sign_hold, r_scan_out);
        end
    end endtask

    initial begin
        #3 rst_n = 0; #4 rst_n = 1;
        // ---- 1. scan: shift pat in, then shift it out while shifting ~pat in -------------
        scan_en = 1; pat = 11'b101_1001_1101;
        for (i = 0; i < NCHAIN; i = i + 1) begin scan_in = pat[i]; tick; end
        // the chain now holds pat: first bit shifted in sits in the last flop (cnt[1])
        for (i = 0; i < NCHAIN; i = i + 1) begin
            checks = checks + 1;
            if (scan_out !== pat[i]) begin
                fails = fails + 1;
                $display("FAIL tb_acc8 scan read-back bit %0d: scan_out=%b expected %b", i, scan_out, pat[i]);
            end
            scan_in = ~pat[i]; tick;
        end
        for (i = 0; i < NCHAIN; i = i + 1) begin
            checks = checks + 1;
            if (scan_out !== ~pat[i]) begin
                fails = fails + 1;
                $display("FAIL tb_acc8 scan second pass bit %0d: scan_out=%b expected %b", i, scan_out, ~pat[i]);
            end
            scan_in = 0; tick;
        end
        // ---- 2. load a state through the chain (netlist and reference alike), accumulate --
        seq = 64'h0123_4567_89ab_cdef;
        for (i = 0; i < NCHAIN; i = i + 1) begin scan_in = seq[i]; tick; end
        check("after scan load");
        scan_en = 0;
        for (k = 0; k < 24; k = k + 1) begin
            en = (k % 5) != 3; snap = (k % 4) == 1;
            din = 8'h5b * k + 8'h27;
            tick; check("accumulate");
        end
        // asynchronous reset of the carry flag
        rst_n = 0; #1 check("reset"); rst_n = 1;
        if (fails == 0) $display("PASS tb_acc8 %0d checks", checks);
        else $display("FAIL tb_acc8 %0d of %0d checks", fails, checks);
        $finish;
    end
endmodule
`default_nettype wire
