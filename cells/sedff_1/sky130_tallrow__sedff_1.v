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

`ifndef SKY130_TALLROW__UDP_MUX_2TO1_V
`define SKY130_TALLROW__UDP_MUX_2TO1_V
// X = S ? A1 : A0
primitive sky130_tallrow__udp_mux_2to1 (X, A0, A1, S);
    output X;
    input  A0, A1, S;
    table
    //  A0 A1 S : X
        0  ?  0 : 0 ;
        1  ?  0 : 1 ;
        ?  0  1 : 0 ;
        ?  1  1 : 1 ;
        0  0  ? : 0 ;
        1  1  ? : 1 ;
    endtable
endprimitive
`endif

`ifndef SKY130_TALLROW__UDP_DFF_P_PP_PG_N_V
`define SKY130_TALLROW__UDP_DFF_P_PP_PG_N_V
// rising-edge D flip-flop; a NOTIFIER event or supplies other than VPWR=1/VGND=0 give x
primitive sky130_tallrow__udp_dff$P_pp$PG$N (Q, D, CLK, NOTIFIER, VPWR, VGND);
    output Q;
    input  D, CLK, NOTIFIER, VPWR, VGND;
    reg    Q;
    table
    //  D  CLK   NOTIFIER VPWR VGND : Qt : Qt+1
        0  (01)  ?        1    0    : ?  : 0 ;
        1  (01)  ?        1    0    : ?  : 1 ;
        0  (x1)  ?        1    0    : 0  : 0 ;
        1  (x1)  ?        1    0    : 1  : 1 ;
        0  (0x)  ?        1    0    : 0  : 0 ;
        1  (0x)  ?        1    0    : 1  : 1 ;
        ?  (?0)  ?        1    0    : ?  : - ;
        ?  (1x)  ?        1    0    : ?  : - ;
        *  b     ?        1    0    : ?  : - ;
        ?  ?     *        1    0    : ?  : x ;
        ?  ?     ?        0    ?    : ?  : x ;
        ?  ?     ?        x    ?    : ?  : x ;
        ?  ?     ?        ?    1    : ?  : x ;
        ?  ?     ?        ?    x    : ?  : x ;
    endtable
endprimitive
`endif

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
