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

    // Local signals
    reg  notifier ;
    wire buf_Q ;
    wire mux_out ;
    wire RESET ;
    wire cond0 ;
    wire cond1 ;
    wire cond2 ;
    wire cond3 ;
    wire cond4 ;
    wire CLK_delayed ;
    wire D_delayed ;
    wire RESET_B_delayed ;
    wire SCD_delayed ;
    wire SCE_delayed ;
    wire awake ;

    //                                  Name       Output   Other arguments
    not                                 not0      (RESET  , RESET_B_delayed                                  );
    sky130_tallrow__udp_mux_2to1        mux_2to10 (mux_out, D_delayed, SCD_delayed, SCE_delayed              );
    sky130_tallrow__udp_dff$PR_pp$PG$N  dff0      (buf_Q  , mux_out, CLK_delayed, RESET, notifier, VPWR, VGND);
    assign awake = ( VPWR === 1'b1 );
    assign cond0 = ( awake && ( RESET_B_delayed === 1'b1 ) );
    assign cond1 = ( ( SCE_delayed === 1'b0 ) && cond0 );
    assign cond2 = ( ( SCE_delayed === 1'b1 ) && cond0 );
    assign cond3 = ( ( D_delayed !== SCD_delayed ) && cond0 );
    assign cond4 = ( awake && ( RESET_B === 1'b1 ) );
    buf  buf0 (Q, buf_Q);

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

    // Local signals
    reg  notifier ;
    wire buf_Q ;
    wire mux_out ;
    wire RESET ;
    wire cond0 ;
    wire cond1 ;
    wire cond2 ;
    wire cond3 ;
    wire cond4 ;
    wire CLK_delayed ;
    wire D_delayed ;
    wire RESET_B_delayed ;
    wire SCD_delayed ;
    wire SCE_delayed ;
    wire awake ;

    //                                  Name       Output   Other arguments
    not                                 not0      (RESET  , RESET_B_delayed                                  );
    sky130_tallrow__udp_mux_2to1        mux_2to10 (mux_out, D_delayed, SCD_delayed, SCE_delayed              );
    sky130_tallrow__udp_dff$PR_pp$PG$N  dff0      (buf_Q  , mux_out, CLK_delayed, RESET, notifier, VPWR, VGND);
    assign awake = ( VPWR === 1'b1 );
    assign cond0 = ( awake && ( RESET_B_delayed === 1'b1 ) );
    assign cond1 = ( ( SCE_delayed === 1'b0 ) && cond0 );
    assign cond2 = ( ( SCE_delayed === 1'b1 ) && cond0 );
    assign cond3 = ( ( D_delayed !== SCD_delayed ) && cond0 );
    assign cond4 = ( awake && ( RESET_B === 1'b1 ) );
    buf  buf0 (Q, buf_Q);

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
