/**
 * sky130_tallrow__ha_2 -- half adder, double height (SITE unithddbl),
 * 14-transistor static CMOS, drive 2.  Ports as sky130_fd_sc_hd__ha_2.
 *
 *   COUT = A & B
 *   SUM  = A ^ B
 *
 * The gates follow the transistor circuit: NAND2 (cout_n), OAI21 using
 * cout_n (sum_n = A xnor B), output inverters.
 * With USE_POWER_PINS the outputs are X unless VPWR = 1 and VGND = 0
 * (as the kit's udp_pwrgood_pp$PG does).  Path delays are zero here;
 * real delays come from the Liberty/SDF.
 */

`ifndef SKY130_TALLROW__HA_2_V
`define SKY130_TALLROW__HA_2_V

`timescale 1ns / 1ps
`default_nettype none

`ifdef USE_POWER_PINS
/*********************************************************/

`celldefine
module sky130_tallrow__ha_2 (
    COUT,
    SUM ,
    A   ,
    B   ,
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
    input  VPWR;
    input  VGND;
    input  VPB ;
    input  VNB ;

    // Local signals and gates shared by the ha family: verilog/sky130_tallrow__ha.vh
`include "../../verilog/sky130_tallrow__ha.vh"

    specify
        (A +=> COUT) = (0:0:0, 0:0:0);
        (B +=> COUT) = (0:0:0, 0:0:0);
        if ((!B)) (A +=> SUM) = (0:0:0, 0:0:0);
        if ((B))  (A -=> SUM) = (0:0:0, 0:0:0);
        if ((!A)) (B +=> SUM) = (0:0:0, 0:0:0);
        if ((A))  (B -=> SUM) = (0:0:0, 0:0:0);
    endspecify

endmodule
`endcelldefine

/*********************************************************/
`else // If not USE_POWER_PINS
/*********************************************************/

`celldefine
module sky130_tallrow__ha_2 (
    COUT,
    SUM ,
    A   ,
    B
);

    // Module ports
    output COUT;
    output SUM ;
    input  A   ;
    input  B   ;

    // Voltage supply signals
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB ;
    supply0 VNB ;

    // Local signals and gates shared by the ha family: verilog/sky130_tallrow__ha.vh
`include "../../verilog/sky130_tallrow__ha.vh"

    specify
        (A +=> COUT) = (0:0:0, 0:0:0);
        (B +=> COUT) = (0:0:0, 0:0:0);
        if ((!B)) (A +=> SUM) = (0:0:0, 0:0:0);
        if ((B))  (A -=> SUM) = (0:0:0, 0:0:0);
        if ((!A)) (B +=> SUM) = (0:0:0, 0:0:0);
        if ((A))  (B -=> SUM) = (0:0:0, 0:0:0);
    endspecify

endmodule
`endcelldefine

/*********************************************************/
`endif // If not USE_POWER_PINS

`default_nettype wire
`endif  // SKY130_TALLROW__HA_2_V
