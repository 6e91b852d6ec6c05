// Body of the ha cell models (ha_1, ha_2): local signals and gates, included
// inside each module variant; the ports and the specify block stay in each cell's file.
// No include guard: included once per module.  With USE_POWER_PINS the outputs go through
// a supply check (x unless VPWR = 1 and VGND = 0).
    // Local signals
    wire cout_n, ab_or, sum_and, sum_n;
`ifdef USE_POWER_PINS
    wire cout_i, sum_i, pwrgood;
`endif

    // NAND2: cout_n = !(A&B)
    nand nand0 (cout_n , A, B          );
    // OAI21: sum_n = !(cout_n&(A|B))
    or   or0   (ab_or  , A, B          );
    and  and0  (sum_and, cout_n, ab_or );
    not  inv0  (sum_n  , sum_and       );
    // output inverters
`ifdef USE_POWER_PINS
    not  inv1  (cout_i , cout_n        );
    not  inv2  (sum_i  , sum_n         );
    // supply check
    assign pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
    assign COUT = pwrgood ? cout_i : 1'bx;
    assign SUM  = pwrgood ? sum_i  : 1'bx;
`else
    not  inv1  (COUT   , cout_n        );
    not  inv2  (SUM    , sum_n         );
`endif
