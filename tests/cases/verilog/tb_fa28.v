// tests/cases/verilog/tb_fa28.v -- truth table of sky130_tallrow__fa28_1 and the
// tie levels of sky130_tallrow__tie2h, with and without USE_POWER_PINS.
// Prints one PASS line, or FAIL lines naming the input vector and exits non-zero ($fatal).
`timescale 1ns / 1ps
`default_nettype none
module tb_fa28;
    reg  A, B, CIN;
    wire SUM, COUT, HI, LO;
    integer i, errs;
`ifdef USE_POWER_PINS
    reg VPWR, VGND;
    sky130_tallrow__fa28_1 dut (.COUT(COUT), .SUM(SUM), .A(A), .B(B), .CIN(CIN),
                                .VPWR(VPWR), .VGND(VGND), .VPB(VPWR), .VNB(VGND));
    sky130_tallrow__tie2h  tie (.HI(HI), .LO(LO),
                                .VPWR(VPWR), .VGND(VGND), .VPB(VPWR), .VNB(VGND));
    sky130_tallrow__tap2h    tap (.VPWR(VPWR), .VGND(VGND), .VPB(VPWR), .VNB(VGND));
    sky130_tallrow__fill2h_1 f1  (.VPWR(VPWR), .VGND(VGND), .VPB(VPWR), .VNB(VGND));
    sky130_tallrow__fill2h_2 f2  (.VPWR(VPWR), .VGND(VGND), .VPB(VPWR), .VNB(VGND));
    sky130_tallrow__fill2h_4 f4  (.VPWR(VPWR), .VGND(VGND), .VPB(VPWR), .VNB(VGND));
`else
    sky130_tallrow__fa28_1 dut (.COUT(COUT), .SUM(SUM), .A(A), .B(B), .CIN(CIN));
    sky130_tallrow__tie2h  tie (.HI(HI), .LO(LO));
    sky130_tallrow__tap2h    tap ();
    sky130_tallrow__fill2h_1 f1  ();
    sky130_tallrow__fill2h_2 f2  ();
    sky130_tallrow__fill2h_4 f4  ();
`endif
    initial begin
        errs = 0;
`ifdef USE_POWER_PINS
        // unpowered: outputs must be X
        VPWR = 1'b0; VGND = 1'b0; {A, B, CIN} = 3'b111; #1;
        if (SUM !== 1'bx || COUT !== 1'bx || HI !== 1'bx) begin
            $display("FAIL verilog-fa28 unpowered: SUM=%b COUT=%b HI=%b (expected x)", SUM, COUT, HI);
            errs = errs + 1;
        end
        VPWR = 1'b1; VGND = 1'b0;
`endif
        for (i = 0; i < 8; i = i + 1) begin
            {A, B, CIN} = i[2:0];
            #1;
            if (SUM !== (A ^ B ^ CIN) || COUT !== ((A & B) | (CIN & (A | B)))) begin
                $display("FAIL verilog-fa28 A=%b B=%b CIN=%b: SUM=%b COUT=%b", A, B, CIN, SUM, COUT);
                errs = errs + 1;
            end
        end
        if (HI !== 1'b1 || LO !== 1'b0) begin
            $display("FAIL verilog-tie2h HI=%b LO=%b", HI, LO);
            errs = errs + 1;
        end
        if (errs != 0)
            $fatal(1, "FAIL verilog-fa28 %0d error(s)", errs);
`ifdef USE_POWER_PINS
            $display("PASS verilog-fa28 truth-table (USE_POWER_PINS, 8 vectors + unpowered X, tie2h)");
`else
            $display("PASS verilog-fa28 truth-table (8 vectors, tie2h)");
`endif
        $finish;
    end
endmodule
`default_nettype wire
