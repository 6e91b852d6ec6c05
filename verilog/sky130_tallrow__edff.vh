// Body of the edff_1 cell model: local signals and gates, included inside both module variants
// (with and without USE_POWER_PINS); the ports and the specify block stay in the cell's file.
// No include guard: included once per module.
    // Local signals
    reg  notifier ;
    wire buf_Q ;
    wire mux_out ;
    wire cond1 ;
    wire cond2 ;
    wire CLK_delayed ;
    wire D_delayed ;
    wire DE_delayed ;
    wire awake ;

    //                                 Name       Output   Other arguments
    sky130_tallrow__udp_mux_2to1       mux_2to10 (mux_out, buf_Q, D_delayed, DE_delayed              );
    sky130_tallrow__udp_dff$P_pp$PG$N  dff0      (buf_Q  , mux_out, CLK_delayed, notifier, VPWR, VGND);
    assign awake = ( VPWR === 1'b1 );
    assign cond1 = ( awake && ( DE_delayed === 1'b1 ) );
    assign cond2 = ( awake && ( buf_Q !== D_delayed ) );
    buf  buf0 (Q, buf_Q);

