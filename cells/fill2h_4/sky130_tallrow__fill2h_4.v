/**
 * sky130_tallrow__fill2h_4 -- filler, 4 sites, double height (SITE unithddbl).
 * Power pins only; no logic function.
 */

`ifndef SKY130_TALLROW__FILL2H_4_V
`define SKY130_TALLROW__FILL2H_4_V

`timescale 1ns / 1ps
`default_nettype none

`ifdef USE_POWER_PINS
/*********************************************************/

`celldefine
module sky130_tallrow__fill2h_4 (
    VPWR,
    VGND,
    VPB ,
    VNB
);

    // Module ports
    input VPWR;
    input VGND;
    input VPB ;
    input VNB ;
    // No contents.
endmodule
`endcelldefine

/*********************************************************/
`else // If not USE_POWER_PINS
/*********************************************************/

`celldefine
module sky130_tallrow__fill2h_4 ();

    // Voltage supply signals
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB ;
    supply0 VNB ;
    // No contents.
endmodule
`endcelldefine

/*********************************************************/
`endif // If not USE_POWER_PINS

`default_nettype wire
`endif  // SKY130_TALLROW__FILL2H_4_V
