/**
 * sky130_tallrow__fa28_4 -- full adder, double height (SITE unithddbl),
 * 28-transistor mirror adder, drive 4.  Ports as sky130_fd_sc_hd__fa_1.
 *
 *   COUT = majority(A, B, CIN)
 *   SUM  = A ^ B ^ CIN
 *
 * The gates follow the transistor circuit: mirror carry stage (cout_n),
 * mirror sum stage using cout_n (sum_n), output inverters.
 * With USE_POWER_PINS the outputs are X unless VPWR = 1 and VGND = 0
 * (as the kit's udp_pwrgood_pp$PG does).  Path delays are zero here;
 * real delays come from the Liberty/SDF.
 */

`ifndef SKY130_TALLROW__FA28_4_V
`define SKY130_TALLROW__FA28_4_V

`timescale 1ns / 1ps
`default_nettype none

`ifdef USE_POWER_PINS
/*********************************************************/

`celldefine
module sky130_tallrow__fa28_4 (
    COUT,
    SUM ,
    A   ,
    B   ,
    CIN ,
    VPWR,
    VGND,
    VPB ,
    VNB
);

    // Module ports
    output COUT;
    output SUM ;
    input  A   ;
    input  B   ;
    input  CIN ;
    input  VPWR;
    input  VGND;
    input  VPB ;
    input  VNB ;

    // Local signals and gates shared by the fa28 family: verilog/sky130_tallrow__fa28.vh
`include "../../verilog/sky130_tallrow__fa28.vh"

    specify
        (A   => SUM ) = (0:0:0, 0:0:0);
        (B   => SUM ) = (0:0:0, 0:0:0);
        (CIN => SUM ) = (0:0:0, 0:0:0);
        (A   => COUT) = (0:0:0, 0:0:0);
        (B   => COUT) = (0:0:0, 0:0:0);
        (CIN => COUT) = (0:0:0, 0:0:0);
    endspecify

endmodule
`endcelldefine

/*********************************************************/
`else // If not USE_POWER_PINS
/*********************************************************/

`celldefine
module sky130_tallrow__fa28_4 (
    COUT,
    SUM ,
    A   ,
    B   ,
    CIN
);

    // Module ports
    output COUT;
    output SUM ;
    input  A   ;
    input  B   ;
    input  CIN ;

    // Voltage supply signals
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB ;
    supply0 VNB ;

    // Local signals and gates shared by the fa28 family: verilog/sky130_tallrow__fa28.vh
`include "../../verilog/sky130_tallrow__fa28.vh"

    specify
        (A   => SUM ) = (0:0:0, 0:0:0);
        (B   => SUM ) = (0:0:0, 0:0:0);
        (CIN => SUM ) = (0:0:0, 0:0:0);
        (A   => COUT) = (0:0:0, 0:0:0);
        (B   => COUT) = (0:0:0, 0:0:0);
        (CIN => COUT) = (0:0:0, 0:0:0);
    endspecify

endmodule
`endcelldefine

/*********************************************************/
`endif // If not USE_POWER_PINS

`default_nettype wire
`endif  // SKY130_TALLROW__FA28_4_V
