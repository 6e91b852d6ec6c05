/**
 * sky130_tallrow__edff_1 -- rising-edge flip-flop with data enable, drive 1, double height
 * (SITE unithddbl).  Pins as sky130_fd_sc_hd__edfxtp_1.
 *
 *   at posedge CLK:  Q <= DE ? D : Q
 *
 *   The transistor circuit: inverting 2:1 mux (D or the slave node), transmission-gate
 *   master/slave latches with clocked-inverter feedback, local clock buffers.
 *
 * With USE_POWER_PINS the output is x unless VPWR = 1 and VGND = 0.  Path delays
 * and timing-check limits are zero here; real values come from the Liberty/SDF.
 */

`ifndef SKY130_TALLROW__EDFF_1_V
`define SKY130_TALLROW__EDFF_1_V

`timescale 1ns / 1ps
`default_nettype none

// ---- library primitives (verilog/sky130_tallrow__udp.vh, shared by the sky130_tallrow flops;
// ---- Icarus needs -grelative-include: include paths are relative to this file)
`include "../../verilog/sky130_tallrow__udp.vh"

`ifdef USE_POWER_PINS
/*********************************************************/

`celldefine
module sky130_tallrow__edff_1 (
    Q   ,
    CLK ,
    D   ,
    DE  ,
    VPWR,
    VGND,
    VPB ,
    VNB 
);

    // Module ports
    output Q   ;
    input  CLK ;
    input  D   ;
    input  DE  ;
    input  VPWR;
    input  VGND;
    input  VPB ;
    input  VNB ;

    // Local signals and gates (both variants): verilog/sky130_tallrow__edff.vh
`include "../../verilog/sky130_tallrow__edff.vh"

    specify
        ( posedge CLK => ( Q +: D ) ) = ( 0:0:0 , 0:0:0 ) ; // rise, fall
        $setuphold ( posedge CLK , posedge D      , 0:0:0 , 0:0:0 , notifier , cond1 , cond1 , CLK_delayed , D_delayed ) ;
        $setuphold ( posedge CLK , negedge D      , 0:0:0 , 0:0:0 , notifier , cond1 , cond1 , CLK_delayed , D_delayed ) ;
        $setuphold ( posedge CLK , posedge DE     , 0:0:0 , 0:0:0 , notifier , cond2 , cond2 , CLK_delayed , DE_delayed ) ;
        $setuphold ( posedge CLK , negedge DE     , 0:0:0 , 0:0:0 , notifier , cond2 , cond2 , CLK_delayed , DE_delayed ) ;
        $width ( posedge CLK &&& awake , 0:0:0 , 0 , notifier ) ;
        $width ( negedge CLK &&& awake , 0:0:0 , 0 , notifier ) ;
    endspecify

endmodule
`endcelldefine

/*********************************************************/
`else // If not USE_POWER_PINS
/*********************************************************/

`celldefine
module sky130_tallrow__edff_1 (
    Q  ,
    CLK,
    D  ,
    DE 
);

    // Module ports
    output Q  ;
    input  CLK;
    input  D  ;
    input  DE ;

    // Voltage supply signals
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB ;
    supply0 VNB ;

    // Local signals and gates (both variants): verilog/sky130_tallrow__edff.vh
`include "../../verilog/sky130_tallrow__edff.vh"

    specify
        ( posedge CLK => ( Q +: D ) ) = ( 0:0:0 , 0:0:0 ) ; // rise, fall
        $setuphold ( posedge CLK , posedge D      , 0:0:0 , 0:0:0 , notifier , cond1 , cond1 , CLK_delayed , D_delayed ) ;
        $setuphold ( posedge CLK , negedge D      , 0:0:0 , 0:0:0 , notifier , cond1 , cond1 , CLK_delayed , D_delayed ) ;
        $setuphold ( posedge CLK , posedge DE     , 0:0:0 , 0:0:0 , notifier , cond2 , cond2 , CLK_delayed , DE_delayed ) ;
        $setuphold ( posedge CLK , negedge DE     , 0:0:0 , 0:0:0 , notifier , cond2 , cond2 , CLK_delayed , DE_delayed ) ;
        $width ( posedge CLK &&& awake , 0:0:0 , 0 , notifier ) ;
        $width ( negedge CLK &&& awake , 0:0:0 , 0 , notifier ) ;
    endspecify

endmodule
`endcelldefine

/*********************************************************/
`endif // If not USE_POWER_PINS

`default_nettype wire
`endif  // SKY130_TALLROW__EDFF_1_V
