# char/spec.tcl -- what the characteriser needs to know about each cell that
# the layout does not say: its logic (Liberty function strings), its kind,
# footprint, and for flip-flops the clock, next-state and scan roles.
# Sourced by char/core.tcl.  Port order comes from the netlist's .subckt line
# and is checked against the pins named here.
#
# kinds:
#   comb   inputs {..}  outputs {PIN function ...}
#   seq    inputs {..} (data pins, not the clock)  clock PIN  edge rising
#          next  <next_state>   ?async {PIN active_level} clear <expr>?
#          (an async clear pin forces IQ to 0 while at its active level)
#          outputs {Q IQ ?Q_N IQ_N?}
#          roles {PIN nextstate_type ...}  (data, scan_in, scan_enable, ...)
#          test_next <next_state of the test_cell (scan off)>
#          ?comb {PIN function ...}?  combinational outputs of the same cell
#          (accbit's COUT): timed as a comb cell with the clock and every
#          pin outside the function held low, the flop outputs open
#   tie    outputs {HI 1 LO 0}
#   tap / fill   physical only (no netlist needed)
# footprint: cell_footprint written to the Liberty file.
# accbit_1/2 (an fa28 over an sdff, SUM -> the flop's D inside the cell): a
# flop whose next state is the adder's sum (SCD when SCE), plus COUT as a
# 'comb' output.  (No comments inside the dict below: they would be keys.)

namespace eval ch {
    # ('swing facpl_swing' in a cell's spec names this table.)
    # The swing the facpl datasheets state (a design statement, checked by
    # char/check_swing.tcl against reports/facpl_swing.csv at every corner):
    # per node class, the least settled high level (V) at each corner; every
    # class's settled low level at most 'low' V.  Level-1 pass nodes (nfet
    # only, no pull-up) stop a threshold below VDD; level-2 nodes (with the
    # cross-coupled pull-up) and the inverter inputs reach 95 % of VDD.
    variable facpl_swing {
        pass-L1 {tt_025C_1v80 1.00 ss_125C_1v60 0.85 ss_n40C_1v60 0.70 ff_n40C_1v95 1.15}
        pass-L2 {tt_025C_1v80 1.71 ss_125C_1v60 1.52 ss_n40C_1v60 1.52 ff_n40C_1v95 1.85}
        inv-in  {tt_025C_1v80 1.71 ss_125C_1v60 1.52 ss_n40C_1v60 1.52 ff_n40C_1v95 1.85}
        low 0.05
    }
    variable spec {
        sky130_tallrow__tap2h    {kind tap  footprint sky130_tallrow__tap2h}
        sky130_tallrow__fill2h_1 {kind fill footprint sky130_tallrow__fill2h}
        sky130_tallrow__fill2h_2 {kind fill footprint sky130_tallrow__fill2h}
        sky130_tallrow__fill2h_4 {kind fill footprint sky130_tallrow__fill2h}
        sky130_tallrow__tie2h    {kind tie footprint sky130_tallrow__tie2h outputs {HI 1 LO 0}}
        sky130_tallrow__fa28_1   {kind comb footprint sky130_tallrow__fa inputs {A B CIN}
            outputs {COUT {(A&B) | (A&CIN) | (B&CIN)}
                     SUM  {(A&!B&!CIN) | (!A&B&!CIN) | (!A&!B&CIN) | (A&B&CIN)}}}
        sky130_tallrow__fa28_2   {kind comb footprint sky130_tallrow__fa inputs {A B CIN}
            outputs {COUT {(A&B) | (A&CIN) | (B&CIN)}
                     SUM  {(A&!B&!CIN) | (!A&B&!CIN) | (!A&!B&CIN) | (A&B&CIN)}}}
        sky130_tallrow__fa28_4   {kind comb footprint sky130_tallrow__fa inputs {A B CIN}
            outputs {COUT {(A&B) | (A&CIN) | (B&CIN)}
                     SUM  {(A&!B&!CIN) | (!A&B&!CIN) | (!A&!B&CIN) | (A&B&CIN)}}}
        sky130_tallrow__facpl_1  {kind comb footprint sky130_tallrow__fa inputs {A B CIN} swing facpl_swing
            outputs {COUT {(A&B) | (A&CIN) | (B&CIN)}
                     SUM  {(A&!B&!CIN) | (!A&B&!CIN) | (!A&!B&CIN) | (A&B&CIN)}}}
        sky130_tallrow__facpl_2  {kind comb footprint sky130_tallrow__fa inputs {A B CIN} swing facpl_swing
            outputs {COUT {(A&B) | (A&CIN) | (B&CIN)}
                     SUM  {(A&!B&!CIN) | (!A&B&!CIN) | (!A&!B&CIN) | (A&B&CIN)}}}
        sky130_tallrow__ha_1     {kind comb footprint sky130_tallrow__ha inputs {A B}
            outputs {COUT {A&B} SUM {(A&!B) | (!A&B)}}}
        sky130_tallrow__ha_2     {kind comb footprint sky130_tallrow__ha inputs {A B}
            outputs {COUT {A&B} SUM {(A&!B) | (!A&B)}}}

        sky130_tallrow__sdff_1   {kind seq footprint sky130_tallrow__sdff inputs {D SCD SCE} clock CLK edge rising
            next {(D&!SCE) | (SCD&SCE)} test_next D outputs {Q IQ}
            roles {D data SCD scan_in SCE scan_enable}}
        sky130_tallrow__sdff_2   {kind seq footprint sky130_tallrow__sdff inputs {D SCD SCE} clock CLK edge rising
            next {(D&!SCE) | (SCD&SCE)} test_next D outputs {Q IQ}
            roles {D data SCD scan_in SCE scan_enable}}
        sky130_tallrow__sdffr_1  {kind seq footprint sky130_tallrow__sdffr inputs {D SCD SCE} clock CLK edge rising async {RESET_B 0}
            next {(D&!SCE) | (SCD&SCE)} clear {!RESET_B} test_next D outputs {Q IQ}
            roles {D data SCD scan_in SCE scan_enable}}
        sky130_tallrow__sedff_1  {kind seq footprint sky130_tallrow__sedff inputs {D DE SCD SCE} clock CLK edge rising
            next {(D&DE&!SCE) | (IQ&!DE&!SCE) | (SCD&SCE)} test_next {(D&DE) | (IQ&!DE)} outputs {Q IQ}
            roles {D data DE data SCD scan_in SCE scan_enable}}
        sky130_tallrow__edff_1   {kind seq footprint sky130_tallrow__edff inputs {D DE} clock CLK edge rising
            next {(D&DE) | (IQ&!DE)} outputs {Q IQ}
            roles {D data DE data}}

        sky130_tallrow__accbit_1 {kind seq footprint sky130_tallrow__accbit inputs {A B CIN SCD SCE} clock CLK edge rising
            next {(((A&!B&!CIN) | (!A&B&!CIN) | (!A&!B&CIN) | (A&B&CIN))&!SCE) | (SCD&SCE)}
            test_next {(A&!B&!CIN) | (!A&B&!CIN) | (!A&!B&CIN) | (A&B&CIN)} outputs {Q IQ}
            comb {COUT {(A&B) | (A&CIN) | (B&CIN)}}
            roles {A data B data CIN data SCD scan_in SCE scan_enable}}
        sky130_tallrow__accbit_2 {kind seq footprint sky130_tallrow__accbit inputs {A B CIN SCD SCE} clock CLK edge rising
            next {(((A&!B&!CIN) | (!A&B&!CIN) | (!A&!B&CIN) | (A&B&CIN))&!SCE) | (SCD&SCE)}
            test_next {(A&!B&!CIN) | (!A&B&!CIN) | (!A&!B&CIN) | (A&B&CIN)} outputs {Q IQ}
            comb {COUT {(A&B) | (A&CIN) | (B&CIN)}}
            roles {A data B data CIN data SCD scan_in SCE scan_enable}}

        sky130_fd_sc_hd__fa_1    {kind comb footprint sky130_fd_sc_hd__fa inputs {A B CIN}
            outputs {COUT {(A&B) | (A&CIN) | (B&CIN)}
                     SUM  {(A&!B&!CIN) | (!A&B&!CIN) | (!A&!B&CIN) | (A&B&CIN)}}}
        sky130_fd_sc_hd__conb_1  {kind tie footprint sky130_fd_sc_hd__conb outputs {HI 1 LO 0}}
        sky130_fd_sc_hd__sdfxtp_1 {kind seq footprint sky130_fd_sc_hd__sdfxtp inputs {D SCD SCE} clock CLK edge rising
            next {(D&!SCE) | (SCD&SCE)} test_next D outputs {Q IQ}
            roles {D data SCD scan_in SCE scan_enable}}
        sky130_fd_sc_hd__sdfrtp_1 {kind seq footprint sky130_fd_sc_hd__sdfrtp inputs {D SCD SCE} clock CLK edge rising async {RESET_B 0}
            next {(D&!SCE) | (SCD&SCE)} clear {!RESET_B} test_next D outputs {Q IQ}
            roles {D data SCD scan_in SCE scan_enable}}
        sky130_fd_sc_hd__edfxtp_1 {kind seq footprint sky130_fd_sc_hd__edfxtp inputs {D DE} clock CLK edge rising
            next {(D&DE) | (IQ&!DE)} outputs {Q IQ}
            roles {D data DE data}}
    }
}

proc ch::spec {cell} {
    variable spec
    if {![dict exists $spec $cell]} {
        error "no characterisation spec for cell '$cell': add its function to char/spec.tcl"
    }
    return [dict get $spec $cell]
}
