/**
 * sky130_tallrow__sedff_1 -- rising-edge scan flip-flop with data enable, drive 1, double height
 * (SITE unithddbl).  Pins as sky130_fd_sc_hd__sedfxtp_1.
 *
 *   at posedge CLK:  Q <= SCE ? SCD : (DE ? D : Q)
 *
 *   The transistor circuit: an inverting enable mux (D or the slave node) and its
 *   inverter feed the inverting scan mux, then sdff_1's latches.
 *
 * With USE_POWER_PINS the output is x unless VPWR = 1 and VGND = 0.  Path delays
 * and timing-check limits are zero here; real values come from the Liberty/SDF.
 */

`ifndef SKY130_TALLROW__SEDFF_1_V
`define SKY130_TALLROW__SEDFF_1_V

`timescale 1ns / 1ps
`default_nettype none

// ---- library primitives (verilog/sky130_tallrow__udp.vh, shared by the sky130_tallrow flops;
// ---- Icarus needs -grelative-include: include paths are relative to this file)
`include "../../verilog/sky130_tallrow__udp.vh"

`ifdef USE_POWER_PINS
/*********************************************************/

`celldefine
module sky130_tallrow__sedff_1 (
    Q   ,
    CLK ,
    D   ,
    DE  ,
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
    input  DE  ;
    input  SCD ;
    input  SCE ;
    input  VPWR;
    input  VGND;
    input  VPB ;
    input  VNB ;

    // Local signals
    reg  notifier ;
    wire buf_Q ;
    wire de_out ;
    wire mux_out ;
    wire cond1 ;
    wire cond2 ;
    wire cond3 ;
    wire cond4 ;
    wire CLK_delayed ;
    wire D_delayed ;
    wire DE_delayed ;
    wire SCD_delayed ;
    wire SCE_delayed ;
    wire awake ;

    //                                 Name       Output   Other arguments
    sky130_tallrow__udp_mux_2to1       mux_2to10 (de_out , buf_Q, D_delayed, DE_delayed              );
    sky130_tallrow__udp_mux_2to1       mux_2to11 (mux_out, de_out, SCD_delayed, SCE_delayed          );
    sky130_tallrow__udp_dff$P_pp$PG$N  dff0      (buf_Q  , mux_out, CLK_delayed, notifier, VPWR, VGND);
    assign awake = ( VPWR === 1'b1 );
    assign cond1 = ( awake && ( SCE_delayed === 1'b0 ) && ( DE_delayed === 1'b1 ) );
    assign cond2 = ( awake && ( SCE_delayed === 1'b0 ) && ( buf_Q !== D_delayed ) );
    assign cond3 = ( awake && ( SCE_delayed === 1'b1 ) );
    assign cond4 = ( awake && ( de_out !== SCD_delayed ) );
    buf  buf0 (Q, buf_Q);

    specify
        ( posedge CLK => ( Q +: D ) ) = ( 0:0:0 , 0:0:0 ) ; // rise, fall
        $setuphold ( posedge CLK , posedge D      , 0:0:0 , 0:0:0 , notifier , cond1 , cond1 , CLK_delayed , D_delayed ) ;
        $setuphold ( posedge CLK , negedge D      , 0:0:0 , 0:0:0 , notifier , cond1 , cond1 , CLK_delayed , D_delayed ) ;
        $setuphold ( posedge CLK , posedge DE     , 0:0:0 , 0:0:0 , notifier , cond2 , cond2 , CLK_delayed , DE_delayed ) ;
        $setuphold ( posedge CLK , negedge DE     , 0:0:0 , 0:0:0 , notifier , cond2 , cond2 , CLK_delayed , DE_delayed ) ;
        $setuphold ( posedge CLK , posedge SCD    , 0:0:0 , 0:0:0 , notifier , cond3 , cond3 , CLK_delayed , SCD_delayed ) ;
        $setuphold ( posedge CLK , negedge SCD    , 0:0:0 , 0:0:0 , notifier , cond3 , cond3 , CLK_delayed , SCD_delayed ) ;
        $setuphold ( posedge CLK , posedge SCE    , 0:0:0 , 0:0:0 , notifier , cond4 , cond4 , CLK_delayed , SCE_delayed ) ;
        $setuphold ( posedge CLK , negedge SCE    , 0:0:0 , 0:0:0 , notifier , cond4 , cond4 , CLK_delayed , SCE_delayed ) ;
        $width ( posedge CLK &&& awake , 0:0:0 , 0 , notifier ) ;
        $width ( negedge CLK &&& awake , 0:0:0 , 0 , notifier ) ;
    endspecify

endmodule
`endcelldefine

/*********************************************************/
`else // If not USE_POWER_PINS
/*********************************************************/

`celldefine
module sky130_tallrow__sedff_1 (
    Q  ,
    CLK,
    D  ,
    DE ,
    SCD,
    SCE
);

    // Module ports
    output Q  ;
    input  CLK;
    input  D  ;
    input  DE ;
    input  SCD;
    input  SCE;

    // Voltage supply signals
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB ;
    supply0 VNB ;

    // Local signals
    reg  notifier ;
    wire buf_Q ;
    wire de_out ;
    wire mux_out ;
    wire cond1 ;
    wire cond2 ;
    wire cond3 ;
    wire cond4 ;
    wire CLK_delayed ;
    wire D_delayed ;
    wire DE_delayed ;
    wire SCD_delayed ;
    wire SCE_delayed ;
    wire awake ;

    //                                 Name       Output   Other arguments
    sky130_tallrow__udp_mux_2to1       mux_2to10 (de_out , buf_Q, D_delayed, DE_delayed              );
    sky130_tallrow__udp_mux_2to1       mux_2to11 (mux_out, de_out, SCD_delayed, SCE_delayed          );
    sky130_tallrow__udp_dff$P_pp$PG$N  dff0      (buf_Q  , mux_out, CLK_delayed, notifier, VPWR, VGND);
    assign awake = ( VPWR === 1'b1 );
    assign cond1 = ( awake && ( SCE_delayed === 1'b0 ) && ( DE_delayed === 1'b1 ) );
    assign cond2 = ( awake && ( SCE_delayed === 1'b0 ) && ( buf_Q !== D_delayed ) );
    assign cond3 = ( awake && ( SCE_delayed === 1'b1 ) );
    assign cond4 = ( awake && ( de_out !== SCD_delayed ) );
    buf  buf0 (Q, buf_Q);

    specify
        ( posedge CLK => ( Q +: D ) ) = ( 0:0:0 , 0:0:0 ) ; // rise, fall
        $setuphold ( posedge CLK , posedge D      , 0:0:0 , 0:0:0 , notifier , cond1 , cond1 , CLK_delayed , D_delayed ) ;
        $setuphold ( posedge CLK , negedge D      , 0:0:0 , 0:0:0 , notifier , cond1 , cond1 , CLK_delayed , D_delayed ) ;
        $setuphold ( posedge CLK , posedge DE     , 0:0:0 , 0:0:0 , notifier , cond2 , cond2 , CLK_delayed , DE_delayed ) ;
        $setuphold ( posedge CLK , negedge DE     , 0:0:0 , 0:0:0 , notifier , cond2 , cond2 , CLK_delayed , DE_delayed ) ;
        $setuphold ( posedge CLK , posedge SCD    , 0:0:0 , 0:0:0 , notifier , cond3 , cond3 , CLK_delayed , SCD_delayed ) ;
        $setuphold ( posedge CLK , negedge SCD    , 0:0:0 , 0:0:0 , notifier , cond3 , cond3 , CLK_delayed , SCD_delayed ) ;
        $setuphold ( posedge CLK , posedge SCE    , 0:0:0 , 0:0:0 , notifier , cond4 , cond4 , CLK_delayed , SCE_delayed ) ;
        $setuphold ( posedge CLK , negedge SCE    , 0:0:0 , 0:0:0 , notifier , cond4 , cond4 , CLK_delayed , SCE_delayed ) ;
        $width ( posedge CLK &&& awake , 0:0:0 , 0 , notifier ) ;
        $width ( negedge CLK &&& awake , 0:0:0 , 0 , notifier ) ;
    endspecify

endmodule
`endcelldefine

/*********************************************************/
`endif // If not USE_POWER_PINS

`default_nettype wire
`endif  // SKY130_TALLROW__SEDFF_1_V
