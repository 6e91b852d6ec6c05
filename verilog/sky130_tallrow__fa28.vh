// Body of the fa28 cell models (fa28_1, fa28_2, fa28_4): local signals and gates, included
// inside each module variant; the ports and the specify block stay in each cell's file.
// No include guard: included once per module.  With USE_POWER_PINS the outputs go through
// a supply check (x unless VPWR = 1 and VGND = 0).
    // Local signals
    wire ab_and, ab_or, c_and, cout_n, abc_and, abc_or, c_or, sum_n;
`ifdef USE_POWER_PINS
    wire cout_i, sum_i, pwrgood;
`endif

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
`ifdef USE_POWER_PINS
    not  inv0 (cout_i , cout_n        );
    not  inv1 (sum_i  , sum_n         );
    // supply check
    assign pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
    assign COUT = pwrgood ? cout_i : 1'bx;
    assign SUM  = pwrgood ? sum_i  : 1'bx;
`else
    not  inv0 (COUT   , cout_n        );
    not  inv1 (SUM    , sum_n         );
`endif
