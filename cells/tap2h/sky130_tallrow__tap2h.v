/**
 * sky130_tallrow__tap2h -- well tap (VPB to VPWR, VNB to VGND), double height (SITE unithddbl).
 * Power pins only; no logic function.
 */

`ifndef SKY130_TALLROW__TAP2H_V
`define SKY130_TALLROW__TAP2H_V

`timescale 1ns / 1ps
`default_nettype none

`ifdef USE_POWER_PINS
/*********************************************************/

`celldefine
module sky130_tallrow__tap2h (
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
module sky130_tallrow__tap2h ();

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
`endif  // SKY130_TALLROW__TAP2H_V
