/**
 * sky130_tallrow__sdff_1 -- rising-edge scan flip-flop, double height (SITE unithddbl),
 * drive 1.  Pins as sky130_fd_sc_hd__sdfxtp_1.
 *
 *   at posedge CLK:  Q <= SCE ? SCD : D
 *
 * The transistor circuit: inverting scan mux, transmission-gate master/slave
 * latches with clocked-inverter feedback, local clock buffers, output inverter.
 * With USE_POWER_PINS the output is x unless VPWR = 1 and VGND = 0.  Path delays
 * and timing-check limits are zero here; real values come from the Liberty/SDF.
 */

`ifndef SKY130_TALLROW__SDFF_1_V
`define SKY130_TALLROW__SDFF_1_V

`timescale 1ns / 1ps
`default_nettype none

// ---- library primitives (verilog/sky130_tallrow__udp.vh, shared by the sky130_tallrow flops;
// ---- Icarus needs -grelative-include: include paths are relative to this file)
`include "../../verilog/sky130_tallrow__udp.vh"

`ifdef USE_POWER_PINS
/*********************************************************/

`celldefine
module sky130_tallrow__sdff_1 (
    Q   ,
    CLK ,
    D   ,
    SCD ,
    SCE ,
    VPWR,
    VGND,
    VPB ,
    VNB
);

    // Module ports
    output Q   ;
    input  CLK ;
    input  D   ;
    input  SCD ;
    input  SCE ;
    input  VPWR;
    input  VGND;
    input  VPB ;
    input  VNB ;

    // Local signals and gates shared by the sdff family: verilog/sky130_tallrow__sdff.vh
`include "../../verilog/sky130_tallrow__sdff.vh"

    specify
        ( posedge CLK => ( Q +: D ) ) = ( 0:0:0 , 0:0:0 ) ; // rise, fall
        $setuphold ( posedge CLK , posedge D   , 0:0:0 , 0:0:0 , notifier , cond1 , cond1 , CLK_delayed , D_delayed   ) ;
        $setuphold ( posedge CLK , negedge D   , 0:0:0 , 0:0:0 , notifier , cond1 , cond1 , CLK_delayed , D_delayed   ) ;
        $setuphold ( posedge CLK , posedge SCD , 0:0:0 , 0:0:0 , notifier , cond2 , cond2 , CLK_delayed , SCD_delayed ) ;
        $setuphold ( posedge CLK , negedge SCD , 0:0:0 , 0:0:0 , notifier , cond2 , cond2 , CLK_delayed , SCD_delayed ) ;
        $setuphold ( posedge CLK , posedge SCE , 0:0:0 , 0:0:0 , notifier , cond3 , cond3 , CLK_delayed , SCE_delayed ) ;
        $setuphold ( posedge CLK , negedge SCE , 0:0:0 , 0:0:0 , notifier , cond3 , cond3 , CLK_delayed , SCE_delayed ) ;
        $width ( posedge CLK &&& awake , 0:0:0 , 0 , notifier ) ;
        $width ( negedge CLK &&& awake , 0:0:0 , 0 , notifier ) ;
    endspecify

endmodule
`endcelldefine

/*********************************************************/
`else // If not USE_POWER_PINS
/*********************************************************/

`celldefine
module sky130_tallrow__sdff_1 (
    Q  ,
    CLK,
    D  ,
    SCD,
    SCE
);

    // Module ports
    output Q  ;
    input  CLK;
    input  D  ;
    input  SCD;
    input  SCE;

    // Voltage supply signals
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB ;
    supply0 VNB ;

    // Local signals and gates shared by the sdff family: verilog/sky130_tallrow__sdff.vh
`include "../../verilog/sky130_tallrow__sdff.vh"

    specify
        ( posedge CLK => ( Q +: D ) ) = ( 0:0:0 , 0:0:0 ) ; // rise, fall
        $setuphold ( posedge CLK , posedge D   , 0:0:0 , 0:0:0 , notifier , cond1 , cond1 , CLK_delayed , D_delayed   ) ;
        $setuphold ( posedge CLK , negedge D   , 0:0:0 , 0:0:0 , notifier , cond1 , cond1 , CLK_delayed , D_delayed   ) ;
        $setuphold ( posedge CLK , posedge SCD , 0:0:0 , 0:0:0 , notifier , cond2 , cond2 , CLK_delayed , SCD_delayed ) ;
        $setuphold ( posedge CLK , negedge SCD , 0:0:0 , 0:0:0 , notifier , cond2 , cond2 , CLK_delayed , SCD_delayed ) ;
        $setuphold ( posedge CLK , posedge SCE , 0:0:0 , 0:0:0 , notifier , cond3 , cond3 , CLK_delayed , SCE_delayed ) ;
        $setuphold ( posedge CLK , negedge SCE , 0:0:0 , 0:0:0 , notifier , cond3 , cond3 , CLK_delayed , SCE_delayed ) ;
        $width ( posedge CLK &&& awake , 0:0:0 , 0 , notifier ) ;
        $width ( negedge CLK &&& awake , 0:0:0 , 0 , notifier ) ;
    endspecify

endmodule
`endcelldefine

/*********************************************************/
`endif // If not USE_POWER_PINS

`default_nettype wire
`endif  // SKY130_TALLROW__SDFF_1_V
