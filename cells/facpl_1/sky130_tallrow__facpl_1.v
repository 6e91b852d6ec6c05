/**
 * sky130_tallrow__facpl_1 -- full adder, double height (SITE unithddbl),
 * CPL (complementary pass-transistor logic), drive 1.  Ports as
 * sky130_fd_sc_hd__fa_1.
 *
 *   COUT = majority(A, B, CIN)
 *   SUM  = A ^ B ^ CIN
 *
 * The gates follow the transistor circuit: the input stage makes the
 * complements, the nfet Matrix gives x = A^B / xn = !(A^B) (muxes selected
 * by B), then s = CIN ? xn : x (= !SUM) and co_n = CIN ? !(A|B) : !(A&B)
 * (level-1 muxes selected by B, level-2 by CIN); the Pull-up block only
 * restores levels (no logic); the output inverters drive SUM and COUT.
 * With USE_POWER_PINS the outputs are X unless VPWR = 1 and VGND = 0
 * (as the kit's udp_pwrgood_pp$PG does).  Path delays are zero here;
 * real delays come from the Liberty/SDF.
 */

`ifndef SKY130_TALLROW__FACPL_1_V
`define SKY130_TALLROW__FACPL_1_V

`timescale 1ns / 1ps
`default_nettype none

`ifdef USE_POWER_PINS
/*********************************************************/

`celldefine
module sky130_tallrow__facpl_1 (
    COUT,
    SUM ,
    A   ,
    B   ,
    CIN ,
    VPWR,
    VGND,
    VPB ,
    VNB
);

    // Module ports
    output COUT;
    output SUM ;
    input  A   ;
    input  B   ;
    input  CIN ;
    input  VPWR;
    input  VGND;
    input  VPB ;
    input  VNB ;

    // Local signals
    wire a_n, b_n, c_n, x, xn, sum_n, ab_nor, ab_nand, cout_n;
    wire cout_i, sum_i, pwrgood;

    // input stage (inverters making the complements)
    not  inv2 (a_n    , A               );
    not  inv3 (b_n    , B               );
    not  inv4 (c_n    , CIN             );
    // Matrix, level 1 (selected by B): x = A^B, xn = !(A^B), !(A|B), !(A&B)
    xor  xor0 (x      , A, B            );
    not  inv5 (xn     , x               );
    nor  nor0 (ab_nor , A, B            );
    nand nand0(ab_nand, A, B            );
    // Matrix, level 2 (selected by CIN): sum_n = CIN ? x : xn
    //   cout_n = CIN ? !(A|B) : !(A&B)
    assign sum_n  = CIN ? x      : xn;
    assign cout_n = CIN ? ab_nor : ab_nand;
    // Inverter block (output inverters)
    not  inv0 (cout_i , cout_n          );
    not  inv1 (sum_i  , sum_n           );
    // supply check
    assign pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
    assign COUT = pwrgood ? cout_i : 1'bx;
    assign SUM  = pwrgood ? sum_i  : 1'bx;

    specify
        (A   => SUM ) = (0:0:0, 0:0:0);
        (B   => SUM ) = (0:0:0, 0:0:0);
        (CIN => SUM ) = (0:0:0, 0:0:0);
        (A   => COUT) = (0:0:0, 0:0:0);
        (B   => COUT) = (0:0:0, 0:0:0);
        (CIN => COUT) = (0:0:0, 0:0:0);
    endspecify

endmodule
`endcelldefine

/*********************************************************/
`else // If not USE_POWER_PINS
/*********************************************************/

`celldefine
module sky130_tallrow__facpl_1 (
    COUT,
    SUM ,
    A   ,
    B   ,
    CIN
);

    // Module ports
    output COUT;
    output SUM ;
    input  A   ;
    input  B   ;
    input  CIN ;

    // Voltage supply signals
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB ;
    supply0 VNB ;

    // Local signals
    wire a_n, b_n, c_n, x, xn, sum_n, ab_nor, ab_nand, cout_n;

    // input stage (inverters making the complements)
    not  inv2 (a_n    , A               );
    not  inv3 (b_n    , B               );
    not  inv4 (c_n    , CIN             );
    // Matrix, level 1 (selected by B): x = A^B, xn = !(A^B), !(A|B), !(A&B)
    xor  xor0 (x      , A, B            );
    not  inv5 (xn     , x               );
    nor  nor0 (ab_nor , A, B            );
    nand nand0(ab_nand, A, B            );
    // Matrix, level 2 (selected by CIN): sum_n = CIN ? x : xn
    //   cout_n = CIN ? !(A|B) : !(A&B)
    assign sum_n  = CIN ? x      : xn;
    assign cout_n = CIN ? ab_nor : ab_nand;
    // Inverter block (output inverters)
    not  inv0 (COUT   , cout_n          );
    not  inv1 (SUM    , sum_n           );

    specify
        (A   => SUM ) = (0:0:0, 0:0:0);
        (B   => SUM ) = (0:0:0, 0:0:0);
        (CIN => SUM ) = (0:0:0, 0:0:0);
        (A   => COUT) = (0:0:0, 0:0:0);
        (B   => COUT) = (0:0:0, 0:0:0);
        (CIN => COUT) = (0:0:0, 0:0:0);
    endspecify

endmodule
`endcelldefine

/*********************************************************/
`endif // If not USE_POWER_PINS

`default_nettype wire
`endif  // SKY130_TALLROW__FACPL_1_V
