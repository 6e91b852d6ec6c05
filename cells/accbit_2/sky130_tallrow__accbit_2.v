/**
 * sky130_tallrow__accbit_2 -- one accumulator bit, double height (SITE unithddbl), drive 2:
 * a full adder and a rising-edge scan flip-flop whose data input is the adder's SUM. Q and COUT
 * stronger than accbit_1: the flop as sdff_2, the adder as fa28_2 (see the CDL).
 *
 *   COUT = A.B + CIN.(A + B)                    (combinational)
 *   at posedge CLK:  Q <= SCE ? SCD : A ^ B ^ CIN
 *
 * Pins as the kit's fa (A B CIN COUT) and sdfxtp (CLK SCD SCE Q).  A chain of accbits is a
 * ripple adder with a scan chain through it: COUT(i) -> CIN(i+1), Q(i) -> SCD(i+1); with
 * Q(i) -> A(i) each bit accumulates B.  Setup/hold checks: A, B, CIN (through the adder to
 * the flop, while SCE = 0), SCD (while SCE = 1), SCE (while SUM != SCD).
 * With USE_POWER_PINS the outputs are x unless VPWR = 1 and VGND = 0.  Path delays and
 * timing-check limits are zero here; real values come from the Liberty/SDF.
 */

`ifndef SKY130_TALLROW__ACCBIT_2_V
`define SKY130_TALLROW__ACCBIT_2_V

`timescale 1ns / 1ps
`default_nettype none

// ---- library primitives (shared by the sky130_tallrow flops; each guarded so any set of
// ---- cell models compiles together)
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
// rising-edge D flip-flop; NOTIFIER toggles or a supply other than VPWR=1/VGND=0 give x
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
module sky130_tallrow__accbit_2 (
    COUT,
    Q   ,
    A   ,
    B   ,
    CIN ,
    CLK ,
    SCD ,
    SCE ,
    VPWR,
    VGND,
    VPB ,
    VNB
);

    // Module ports
    output COUT;
    output Q   ;
    input  A   ;
    input  B   ;
    input  CIN ;
    input  CLK ;
    input  SCD ;
    input  SCE ;
    input  VPWR;
    input  VGND;
    input  VPB ;
    input  VNB ;

    // Local signals
    wire buf_Q      ;
    wire sum        ;
    wire mux_out    ;
    wire ab_and, ab_or, c_and, cout_i;
    reg  notifier   ;
    wire A_delayed  ;
    wire B_delayed  ;
    wire CIN_delayed;
    wire SCD_delayed;
    wire SCE_delayed;
    wire CLK_delayed;
    wire awake      ;
    wire pwrgood    ;
    wire cond1      ;
    wire cond2      ;
    wire cond3      ;

    // adder: carry out (combinational) and SUM, the flop's data input
    and  and0 (ab_and , A, B       );
    or   or0  (ab_or  , A, B       );
    and  and1 (c_and  , CIN, ab_or );
    or   or1  (cout_i , ab_and, c_and);
    xor  xor0 (sum    , A_delayed, B_delayed, CIN_delayed);
    //                                   Name       Output   Other arguments
    sky130_tallrow__udp_mux_2to1         mux_2to10 (mux_out, sum, SCD_delayed, SCE_delayed             );
    sky130_tallrow__udp_dff$P_pp$PG$N    dff0      (buf_Q  , mux_out, CLK_delayed, notifier, VPWR, VGND);
    assign awake   = ( VPWR === 1'b1 );
    assign pwrgood = ( VPWR === 1'b1 ) && ( VGND === 1'b0 );
    assign cond1 = ( ( SCE_delayed === 1'b0 ) && awake );
    assign cond2 = ( ( SCE_delayed === 1'b1 ) && awake );
    assign cond3 = ( ( sum !== SCD_delayed ) && awake );
    buf                                  buf0      (Q      , buf_Q                                     );
    assign COUT = pwrgood ? cout_i : 1'bx;

    specify
        ( A   => COUT ) = ( 0:0:0 , 0:0:0 ) ;
        ( B   => COUT ) = ( 0:0:0 , 0:0:0 ) ;
        ( CIN => COUT ) = ( 0:0:0 , 0:0:0 ) ;
        ( posedge CLK => ( Q +: sum ) ) = ( 0:0:0 , 0:0:0 ) ; // rise, fall
        $setuphold ( posedge CLK , posedge A   , 0:0:0 , 0:0:0 , notifier , cond1 , cond1 , CLK_delayed , A_delayed   ) ;
        $setuphold ( posedge CLK , negedge A   , 0:0:0 , 0:0:0 , notifier , cond1 , cond1 , CLK_delayed , A_delayed   ) ;
        $setuphold ( posedge CLK , posedge B   , 0:0:0 , 0:0:0 , notifier , cond1 , cond1 , CLK_delayed , B_delayed   ) ;
        $setuphold ( posedge CLK , negedge B   , 0:0:0 , 0:0:0 , notifier , cond1 , cond1 , CLK_delayed , B_delayed   ) ;
        $setuphold ( posedge CLK , posedge CIN , 0:0:0 , 0:0:0 , notifier , cond1 , cond1 , CLK_delayed , CIN_delayed ) ;
        $setuphold ( posedge CLK , negedge CIN , 0:0:0 , 0:0:0 , notifier , cond1 , cond1 , CLK_delayed , CIN_delayed ) ;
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
module sky130_tallrow__accbit_2 (
    COUT,
    Q   ,
    A   ,
    B   ,
    CIN ,
    CLK ,
    SCD ,
    SCE
);

    // Module ports
    output COUT;
    output Q   ;
    input  A   ;
    input  B   ;
    input  CIN ;
    input  CLK ;
    input  SCD ;
    input  SCE ;

    // Voltage supply signals
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB ;
    supply0 VNB ;

    // Local signals
    wire buf_Q      ;
    wire sum        ;
    wire mux_out    ;
    wire ab_and, ab_or, c_and, cout_i;
    reg  notifier   ;
    wire A_delayed  ;
    wire B_delayed  ;
    wire CIN_delayed;
    wire SCD_delayed;
    wire SCE_delayed;
    wire CLK_delayed;
    wire awake      ;
    wire pwrgood    ;
    wire cond1      ;
    wire cond2      ;
    wire cond3      ;

    // adder: carry out (combinational) and SUM, the flop's data input
    and  and0 (ab_and , A, B       );
    or   or0  (ab_or  , A, B       );
    and  and1 (c_and  , CIN, ab_or );
    or   or1  (cout_i , ab_and, c_and);
    xor  xor0 (sum    , A_delayed, B_delayed, CIN_delayed);
    //                                   Name       Output   Other arguments
    sky130_tallrow__udp_mux_2to1         mux_2to10 (mux_out, sum, SCD_delayed, SCE_delayed             );
    sky130_tallrow__udp_dff$P_pp$PG$N    dff0      (buf_Q  , mux_out, CLK_delayed, notifier, VPWR, VGND);
    assign awake   = ( VPWR === 1'b1 );
    assign pwrgood = ( VPWR === 1'b1 ) && ( VGND === 1'b0 );
    assign cond1 = ( ( SCE_delayed === 1'b0 ) && awake );
    assign cond2 = ( ( SCE_delayed === 1'b1 ) && awake );
    assign cond3 = ( ( sum !== SCD_delayed ) && awake );
    buf                                  buf0      (Q      , buf_Q                                     );
    assign COUT = pwrgood ? cout_i : 1'bx;

    specify
        ( A   => COUT ) = ( 0:0:0 , 0:0:0 ) ;
        ( B   => COUT ) = ( 0:0:0 , 0:0:0 ) ;
        ( CIN => COUT ) = ( 0:0:0 , 0:0:0 ) ;
        ( posedge CLK => ( Q +: sum ) ) = ( 0:0:0 , 0:0:0 ) ; // rise, fall
        $setuphold ( posedge CLK , posedge A   , 0:0:0 , 0:0:0 , notifier , cond1 , cond1 , CLK_delayed , A_delayed   ) ;
        $setuphold ( posedge CLK , negedge A   , 0:0:0 , 0:0:0 , notifier , cond1 , cond1 , CLK_delayed , A_delayed   ) ;
        $setuphold ( posedge CLK , posedge B   , 0:0:0 , 0:0:0 , notifier , cond1 , cond1 , CLK_delayed , B_delayed   ) ;
        $setuphold ( posedge CLK , negedge B   , 0:0:0 , 0:0:0 , notifier , cond1 , cond1 , CLK_delayed , B_delayed   ) ;
        $setuphold ( posedge CLK , posedge CIN , 0:0:0 , 0:0:0 , notifier , cond1 , cond1 , CLK_delayed , CIN_delayed ) ;
        $setuphold ( posedge CLK , negedge CIN , 0:0:0 , 0:0:0 , notifier , cond1 , cond1 , CLK_delayed , CIN_delayed ) ;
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
`endif  // SKY130_TALLROW__ACCBIT_2_V
