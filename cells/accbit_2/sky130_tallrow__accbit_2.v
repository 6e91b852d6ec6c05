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

// ---- library primitives (verilog/sky130_tallrow__udp.vh, shared by the sky130_tallrow flops;
// ---- Icarus needs -grelative-include: include paths are relative to this file)
`include "../../verilog/sky130_tallrow__udp.vh"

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

    // Local signals and gates shared by the accbit family: verilog/sky130_tallrow__accbit.vh
`include "../../verilog/sky130_tallrow__accbit.vh"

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

    // Local signals and gates shared by the accbit family: verilog/sky130_tallrow__accbit.vh
`include "../../verilog/sky130_tallrow__accbit.vh"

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
