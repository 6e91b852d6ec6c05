// Body of the accbit cell models (accbit_1, accbit_2): local signals and gates, included
// inside each module variant; the ports and the specify block stay in each cell's file.
// No include guard: included once per module.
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

