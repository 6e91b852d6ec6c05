// Body of the facpl cell models (facpl_1, facpl_2): local signals and gates, included
// inside each module variant; the ports and the specify block stay in each cell's file.
// No include guard: included once per module.  With USE_POWER_PINS the outputs go through
// a supply check (x unless VPWR = 1 and VGND = 0).
    // Local signals
    wire a_n, b_n, c_n, x, xn, sum_n, ab_nor, ab_nand, cout_n;
`ifdef USE_POWER_PINS
    wire cout_i, sum_i, pwrgood;
`endif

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
`ifdef USE_POWER_PINS
    not  inv0 (cout_i , cout_n          );
    not  inv1 (sum_i  , sum_n           );
    // supply check
    assign pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
    assign COUT = pwrgood ? cout_i : 1'bx;
    assign SUM  = pwrgood ? sum_i  : 1'bx;
`else
    not  inv0 (COUT   , cout_n          );
    not  inv1 (SUM    , sum_n           );
`endif
