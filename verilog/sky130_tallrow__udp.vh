// sky130_tallrow library primitives (UDPs), shared by the flop models in cells/*/*.v.
// Each one guarded, so any set of cell models compiles together.

`ifndef SKY130_TALLROW__UDP_MUX_2TO1_V
`define SKY130_TALLROW__UDP_MUX_2TO1_V
// X = S ? A1 : A0
primitive sky130_tallrow__udp_mux_2to1 (X, A0, A1, S);
    output X;
    input  A0, A1, S;
    table
    //  A0 A1 S : X
        0  ?  0 : 0 ;
        1  ?  0 : 1 ;
        ?  0  1 : 0 ;
        ?  1  1 : 1 ;
        0  0  ? : 0 ;
        1  1  ? : 1 ;
    endtable
endprimitive
`endif

`ifndef SKY130_TALLROW__UDP_DFF_P_PP_PG_N_V
`define SKY130_TALLROW__UDP_DFF_P_PP_PG_N_V
// rising-edge D flip-flop; NOTIFIER toggles or a supply other than VPWR=1/VGND=0 give x
primitive sky130_tallrow__udp_dff$P_pp$PG$N (Q, D, CLK, NOTIFIER, VPWR, VGND);
    output Q;
    input  D, CLK, NOTIFIER, VPWR, VGND;
    reg    Q;
    table
    //  D  CLK   NOTIFIER VPWR VGND : Qt : Qt+1
        0  (01)  ?        1    0    : ?  : 0 ;
        1  (01)  ?        1    0    : ?  : 1 ;
        0  (x1)  ?        1    0    : 0  : 0 ;
        1  (x1)  ?        1    0    : 1  : 1 ;
        0  (0x)  ?        1    0    : 0  : 0 ;
        1  (0x)  ?        1    0    : 1  : 1 ;
        ?  (?0)  ?        1    0    : ?  : - ;
        ?  (1x)  ?        1    0    : ?  : - ;
        *  b     ?        1    0    : ?  : - ;
        ?  ?     *        1    0    : ?  : x ;
        ?  ?     ?        0    ?    : ?  : x ;
        ?  ?     ?        x    ?    : ?  : x ;
        ?  ?     ?        ?    1    : ?  : x ;
        ?  ?     ?        ?    x    : ?  : x ;
    endtable
endprimitive
`endif

`ifndef SKY130_TALLROW__UDP_DFF_PR_PP_PG_N_V
`define SKY130_TALLROW__UDP_DFF_PR_PP_PG_N_V
// rising-edge D flip-flop with active-high asynchronous RESET (Q = 0)
primitive sky130_tallrow__udp_dff$PR_pp$PG$N (Q, D, CLK, RESET, NOTIFIER, VPWR, VGND);
    output Q;
    input  D, CLK, RESET, NOTIFIER, VPWR, VGND;
    reg    Q;
    table
    //  D  CLK   RESET NOTIFIER VPWR VGND : Qt : Qt+1
        *  b     0     ?        1    0    : ?  : - ;
        ?  ?     1     ?        1    0    : ?  : 0 ;
        ?  *     1     ?        1    0    : ?  : 0 ;
        *  ?     1     ?        1    0    : ?  : 0 ;
        ?  ?     (?1)  ?        1    0    : ?  : 0 ;
        0  (01)  0     ?        1    0    : ?  : 0 ;
        1  (01)  0     ?        1    0    : ?  : 1 ;
        0  (x1)  0     ?        1    0    : 0  : 0 ;
        1  (x1)  0     ?        1    0    : 1  : 1 ;
        0  (0x)  0     ?        1    0    : 0  : 0 ;
        1  (0x)  0     ?        1    0    : 1  : 1 ;
        ?  (?0)  0     ?        1    0    : ?  : - ;
        ?  (1x)  0     ?        1    0    : ?  : - ;
        ?  b     (?0)  ?        1    0    : ?  : - ;
        0  b     (?x)  ?        1    0    : 0  : 0 ;
        ?  ?     x     ?        1    0    : 0  : 0 ;
        ?  ?     ?     *        1    0    : ?  : x ;
        ?  ?     ?     ?        0    ?    : ?  : x ;
        ?  ?     ?     ?        x    ?    : ?  : x ;
        ?  ?     ?     ?        ?    1    : ?  : x ;
        ?  ?     ?     ?        ?    x    : ?  : x ;
    endtable
endprimitive
`endif
