// Body of the sedff_1 cell model: local signals and gates, included inside both module variants
// (with and without USE_POWER_PINS); the ports and the specify block stay in the cell's file.
// No include guard: included once per module.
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

