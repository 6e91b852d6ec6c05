// block/rtl/acc8_ref.v -- behavioural reference of block/rtl/acc8.v (same ports, same
// scan order) for the Icarus test of the routed netlist (block/signoff/tb_acc8.v).
`default_nettype none
module acc8_ref (
    input  wire       clk, rst_n, en,
    input  wire [7:0] din,
    input  wire       snap, scan_en, scan_in,
    output reg  [7:0] acc,
    output reg        carry,
    output reg  [1:0] cnt,
    output reg        sign_hold,
    output wire       scan_out
);
    wire [8:0] sum = {1'b0, acc} + {1'b0, (en ? din : 8'd0)};
    always @(posedge clk or negedge rst_n)
        if (!rst_n) carry <= 1'b0;
        else carry <= scan_en ? acc[7] : sum[8];
    always @(posedge clk) begin
        if (scan_en) begin
            acc <= {acc[6:0], scan_in};
            cnt <= {cnt[0], carry};
        end else begin
            acc <= sum[7:0];
            if (en) cnt <= cnt + 2'd1;
        end
        if (snap) sign_hold <= acc[7];
    end
    assign scan_out = cnt[1];
endmodule
`default_nettype wire
