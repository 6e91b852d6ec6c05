// Body of the sdffr_1 cell model: local signals and gates, included inside both module variants
// (with and without USE_POWER_PINS); the ports and the specify block stay in the cell's file.
// No include guard: included once per module.
    // Local signals
    reg  notifier ;
    wire buf_Q ;
    wire mux_out ;
    wire RESET ;
    wire cond0 ;
    wire cond1 ;
    wire cond2 ;
    wire cond3 ;
    wire cond4 ;
    wire CLK_delayed ;
    wire D_delayed ;
    wire RESET_B_delayed ;
    wire SCD_delayed ;
    wire SCE_delayed ;
    wire awake ;

    //                                  Name       Output   Other arguments
    not                                 not0      (RESET  , RESET_B_delayed                                  );
    sky130_tallrow__udp_mux_2to1        mux_2to10 (mux_out, D_delayed, SCD_delayed, SCE_delayed              );
    sky130_tallrow__udp_dff$PR_pp$PG$N  dff0      (buf_Q  , mux_out, CLK_delayed, RESET, notifier, VPWR, VGND);
    assign awake = ( VPWR === 1'b1 );
    assign cond0 = ( awake && ( RESET_B_delayed === 1'b1 ) );
    assign cond1 = ( ( SCE_delayed === 1'b0 ) && cond0 );
    assign cond2 = ( ( SCE_delayed === 1'b1 ) && cond0 );
    assign cond3 = ( ( D_delayed !== SCD_delayed ) && cond0 );
    assign cond4 = ( awake && ( RESET_B === 1'b1 ) );
    buf  buf0 (Q, buf_Q);

