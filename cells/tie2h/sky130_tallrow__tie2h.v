/**
 * sky130_tallrow__tie2h -- tie-high / tie-low, double height (SITE unithddbl).
 * Ports as sky130_fd_sc_hd__conb_1.
 *
 *   HI = 1, LO = 0
 *
 * With USE_POWER_PINS, HI is X unless VPWR = 1 and LO is X unless VGND = 0
 * (as the kit's udp_pwrgood_pp$P / $G do).  No inputs, so no path delays.
 */

`ifndef SKY130_TALLROW__TIE2H_V
`define SKY130_TALLROW__TIE2H_V

`timescale 1ns / 1ps
`default_nettype none

`ifdef USE_POWER_PINS
/*********************************************************/

`celldefine
module sky130_tallrow__tie2h (
    HI  ,
    LO  ,
    VPWR,
    VGND,
    VPB ,
    VNB
);

    // Module ports
    output HI  ;
    output LO  ;
    input  VPWR;
    input  VGND;
    input  VPB ;
    input  VNB ;

    assign HI = (VPWR === 1'b1) ? 1'b1 : 1'bx;
    assign LO = (VGND === 1'b0) ? 1'b0 : 1'bx;

endmodule
`endcelldefine

/*********************************************************/
`else // If not USE_POWER_PINS
/*********************************************************/

`celldefine
module sky130_tallrow__tie2h (
    HI,
    LO
);

    // Module ports
    output HI;
    output LO;

    // Voltage supply signals
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB ;
    supply0 VNB ;

    buf buf0 (HI, VPWR);
    buf buf1 (LO, VGND);

endmodule
`endcelldefine

/*********************************************************/
`endif // If not USE_POWER_PINS

`default_nettype wire
`endif  // SKY130_TALLROW__TIE2H_V
