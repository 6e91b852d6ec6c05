/**
 * sky130_tallrow__sdffr_1 -- rising-edge scan flip-flop with active-low asynchronous
 * reset, drive 1, double height (SITE unithddbl).  Pins as sky130_fd_sc_hd__sdfrtp_1.
 *
 *   at posedge CLK:  Q <= SCE ? SCD : D
 *   RESET_B = 0:    Q = 0 (asynchronous)
 *
 *   The transistor circuit: sdff_1 with the master feedback a clocked NAND2 and the
 *   slave's forward inverter a NAND2, both taking RESET_B directly (36 devices).
 *
 * With USE_POWER_PINS the output is x unless VPWR = 1 and VGND = 0.  Path delays
 * and timing-check limits are zero here; real values come from the Liberty/SDF.
 */

`ifndef SKY130_TALLROW__SDFFR_1_V
`define SKY130_TALLROW__SDFFR_1_V

`timescale 1ns / 1ps
`default_nettype none

// ---- library primitives (verilog/sky130_tallrow__udp.vh, shared by the sky130_tallrow flops;
// ---- Icarus needs -grelative-include: include paths are relative to this file)
`include "../../verilog/sky130_tallrow__udp.vh"

`ifdef USE_POWER_PINS
/*********************************************************/

`celldefine
module sky130_tallrow__sdffr_1 (
    Q      ,
    CLK    ,
    D      ,
    RESET_B,
    SCD    ,
    SCE    ,
    VPWR   ,
    VGND   ,
    VPB    ,
    VNB
);

    // Module ports
    output Q      ;
    input  CLK    ;
    input  D      ;
    input  RESET_B;
    input  SCD    ;
    input  SCE    ;
    input  VPWR   ;
    input  VGND   ;
    input  VPB    ;
    input  VNB    ;

    // Local signals and gates (both variants): verilog/sky130_tallrow__sdffr.vh
`include "../../verilog/sky130_tallrow__sdffr.vh"

    specify
        ( negedge RESET_B => ( Q +: RESET_B ) ) = ( 0:0:0 , 0:0:0 ) ; // rise, fall
        ( posedge CLK => ( Q +: D ) ) = ( 0:0:0 , 0:0:0 ) ;
        $recrem ( posedge RESET_B , posedge CLK , 0:0:0 , 0:0:0 , notifier , awake , awake , RESET_B_delayed , CLK_delayed ) ;
        $setuphold ( posedge CLK , posedge D      , 0:0:0 , 0:0:0 , notifier , cond1 , cond1 , CLK_delayed , D_delayed ) ;
        $setuphold ( posedge CLK , negedge D      , 0:0:0 , 0:0:0 , notifier , cond1 , cond1 , CLK_delayed , D_delayed ) ;
        $setuphold ( posedge CLK , posedge SCD    , 0:0:0 , 0:0:0 , notifier , cond2 , cond2 , CLK_delayed , SCD_delayed ) ;
        $setuphold ( posedge CLK , negedge SCD    , 0:0:0 , 0:0:0 , notifier , cond2 , cond2 , CLK_delayed , SCD_delayed ) ;
        $setuphold ( posedge CLK , posedge SCE    , 0:0:0 , 0:0:0 , notifier , cond3 , cond3 , CLK_delayed , SCE_delayed ) ;
        $setuphold ( posedge CLK , negedge SCE    , 0:0:0 , 0:0:0 , notifier , cond3 , cond3 , CLK_delayed , SCE_delayed ) ;
        $width ( posedge CLK &&& cond4 , 0:0:0 , 0 , notifier ) ;
        $width ( negedge CLK &&& cond4 , 0:0:0 , 0 , notifier ) ;
        $width ( negedge RESET_B &&& awake , 0:0:0 , 0 , notifier ) ;
    endspecify

endmodule
`endcelldefine

/*********************************************************/
`else // If not USE_POWER_PINS
/*********************************************************/

`celldefine
module sky130_tallrow__sdffr_1 (
    Q      ,
    CLK    ,
    D      ,
    RESET_B,
    SCD    ,
    SCE
);

    // Module ports
    output Q      ;
    input  CLK    ;
    input  D      ;
    input  RESET_B;
    input  SCD    ;
    input  SCE    ;

    // Voltage supply signals
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB ;
    supply0 VNB ;

    // Local signals and gates (both variants): verilog/sky130_tallrow__sdffr.vh
`include "../../verilog/sky130_tallrow__sdffr.vh"

    specify
        ( negedge RESET_B => ( Q +: RESET_B ) ) = ( 0:0:0 , 0:0:0 ) ; // rise, fall
        ( posedge CLK => ( Q +: D ) ) = ( 0:0:0 , 0:0:0 ) ;
        $recrem ( posedge RESET_B , posedge CLK , 0:0:0 , 0:0:0 , notifier , awake , awake , RESET_B_delayed , CLK_delayed ) ;
        $setuphold ( posedge CLK , posedge D      , 0:0:0 , 0:0:0 , notifier , cond1 , cond1 , CLK_delayed , D_delayed ) ;
        $setuphold ( posedge CLK , negedge D      , 0:0:0 , 0:0:0 , notifier , cond1 , cond1 , CLK_delayed , D_delayed ) ;
        $setuphold ( posedge CLK , posedge SCD    , 0:0:0 , 0:0:0 , notifier , cond2 , cond2 , CLK_delayed , SCD_delayed ) ;
        $setuphold ( posedge CLK , negedge SCD    , 0:0:0 , 0:0:0 , notifier , cond2 , cond2 , CLK_delayed , SCD_delayed ) ;
        $setuphold ( posedge CLK , posedge SCE    , 0:0:0 , 0:0:0 , notifier , cond3 , cond3 , CLK_delayed , SCE_delayed ) ;
        $setuphold ( posedge CLK , negedge SCE    , 0:0:0 , 0:0:0 , notifier , cond3 , cond3 , CLK_delayed , SCE_delayed ) ;
        $width ( posedge CLK &&& cond4 , 0:0:0 , 0 , notifier ) ;
        $width ( negedge CLK &&& cond4 , 0:0:0 , 0 , notifier ) ;
        $width ( negedge RESET_B &&& awake , 0:0:0 , 0 , notifier ) ;
    endspecify

endmodule
`endcelldefine

/*********************************************************/
`endif // If not USE_POWER_PINS

`default_nettype wire
`endif  // SKY130_TALLROW__SDFFR_1_V
