// tests/cases/verilog/tb_facpl.v -- truth table of the CPL adders
// sky130_tallrow__facpl_1 and facpl_2, with and without USE_POWER_PINS.
// Prints one PASS line, or FAIL lines naming the cell and input vector and exits non-zero ($fatal).
`timescale 1ns / 1ps
`default_nettype none
module tb_facpl;
    reg  A, B, CIN;
    wire S1, C1, S2, C2;
    integer i, errs;
`ifdef USE_POWER_PINS
    reg VPWR, VGND;
    sky130_tallrow__facpl_1 d1 (.COUT(C1), .SUM(S1), .A(A), .B(B), .CIN(CIN),
                                .VPWR(VPWR), .VGND(VGND), .VPB(VPWR), .VNB(VGND));
    sky130_tallrow__facpl_2 d2 (.COUT(C2), .SUM(S2), .A(A), .B(B), .CIN(CIN),
                                .VPWR(VPWR), .VGND(VGND), .VPB(VPWR), .VNB(VGND));
`else
    sky130_tallrow__facpl_1 d1 (.COUT(C1), .SUM(S1), .A(A), .B(B), .CIN(CIN));
    sky130_tallrow__facpl_2 d2 (.COUT(C2), .SUM(S2), .A(A), .B(B), .CIN(CIN));
`endif
    initial begin
        errs = 0;
`ifdef USE_POWER_PINS
        VPWR = 1'b0; VGND = 1'b0; {A, B, CIN} = 3'b101; #1;
        if (S1 !== 1'bx || C1 !== 1'bx || S2 !== 1'bx || C2 !== 1'bx) begin
            $display("FAIL verilog-facpl unpowered: facpl_1 SUM=%b COUT=%b facpl_2 SUM=%b COUT=%b (expected x)", S1, C1, S2, C2);
            errs = errs + 1;
        end
        VPWR = 1'b1; VGND = 1'b0;
`endif
        for (i = 0; i < 8; i = i + 1) begin
            {A, B, CIN} = i[2:0];
            #1;
            if (S1 !== (A ^ B ^ CIN) || C1 !== ((A & B) | (CIN & (A | B)))) begin
                $display("FAIL verilog-facpl facpl_1 A=%b B=%b CIN=%b: SUM=%b COUT=%b", A, B, CIN, S1, C1);
                errs = errs + 1;
            end
            if (S2 !== (A ^ B ^ CIN) || C2 !== ((A & B) | (CIN & (A | B)))) begin
                $display("FAIL verilog-facpl facpl_2 A=%b B=%b CIN=%b: SUM=%b COUT=%b", A, B, CIN, S2, C2);
                errs = errs + 1;
            end
        end
        if (errs != 0)
            $fatal(1, "FAIL verilog-facpl %0d error(s)", errs);
`ifdef USE_POWER_PINS
        $display("PASS verilog-facpl truth-table facpl_1 facpl_2 (USE_POWER_PINS, 8 vectors + unpowered X)");
`else
        $display("PASS verilog-facpl truth-table facpl_1 facpl_2 (8 vectors)");
`endif
        $finish;
    end
endmodule
`default_nettype wire
