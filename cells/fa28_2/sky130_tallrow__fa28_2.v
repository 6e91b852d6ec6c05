/**
 * sky130_tallrow__fa28_2 -- full adder, double height (SITE unithddbl),
 * 28-transistor mirror adder, drive 2.  Ports as sky130_fd_sc_hd__fa_1.
 *
 *   COUT = majority(A, B, CIN)
 *   SUM  = A ^ B ^ CIN
 *
 * The gates follow the transistor circuit: mirror carry stage (cout_n),
 * mirror sum stage using cout_n (sum_n), output inverters.
 * With USE_POWER_PINS the outputs are X unless VPWR = 1 and VGND = 0
 * (as the kit's udp_pwrgood_pp$PG does).  Path delays are zero here;
 * real delays come from the Liberty/SDF.
 */

`ifndef SKY130_TALLROW__FA28_2_V
`define SKY130_TALLROW__FA28_2_V

`timescale 1ns / 1ps
`default_nettype none

`ifdef USE_POWER_PINS
/*********************************************************/

`celldefine
module sky130_tallrow__fa28_2 (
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
    wire ab_and, ab_or, c_and, cout_n, abc_and, abc_or, c_or, sum_n;
    wire cout_i, sum_i, pwrgood;

    // mirror carry stage: cout_n = !(A&B | CIN&(A|B))
    and  and0 (ab_and , A, B          );
    or   or0  (ab_or  , A, B          );
    and  and1 (c_and  , CIN, ab_or    );
    nor  nor0 (cout_n , ab_and, c_and );
    // mirror sum stage: sum_n = !(A&B&CIN | cout_n&(A|B|CIN))
    and  and2 (abc_and, A, B, CIN     );
    or   or1  (abc_or , A, B, CIN     );
    and  and3 (c_or   , cout_n, abc_or);
    nor  nor1 (sum_n  , abc_and, c_or );
    // output inverters
    not  inv0 (cout_i , cout_n        );
    not  inv1 (sum_i  , sum_n         );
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
module sky130_tallrow__fa28_2 (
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
    wire ab_and, ab_or, c_and, cout_n, abc_and, abc_or, c_or, sum_n;

    // mirror carry stage: cout_n = !(A&B | CIN&(A|B))
    and  and0 (ab_and , A, B          );
    or   or0  (ab_or  , A, B          );
    and  and1 (c_and  , CIN, ab_or    );
    nor  nor0 (cout_n , ab_and, c_and );
    // mirror sum stage: sum_n = !(A&B&CIN | cout_n&(A|B|CIN))
    and  and2 (abc_and, A, B, CIN     );
    or   or1  (abc_or , A, B, CIN     );
    and  and3 (c_or   , cout_n, abc_or);
    nor  nor1 (sum_n  , abc_and, c_or );
    // output inverters
    not  inv0 (COUT   , cout_n        );
    not  inv1 (SUM    , sum_n         );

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
`endif  // SKY130_TALLROW__FA28_2_V
