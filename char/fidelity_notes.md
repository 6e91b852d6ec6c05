## Gaps over 10 %: what they come from

**One cause dominates: the parasitics of the netlist, not the method.** The same
characteriser, index grid and kit cell were run twice (`char/char.tcl -kitindex`):

| fa_1 netlist | cell_rise / cell_fall (mean dev) | transitions (worst) | pin capacitance |
|---|---|---|---|
| kit schematic netlist (`libs.ref/.../spice`, no parasitics) | -17 % / -24 % (ours faster) | -35 % | -39 to -43 % |
| Magic R+C extraction of the kit GDS (`checks/extract_rc.tcl`) | +10..20 % / +2..8 % (ours slower) | +20..40 % | +26 to +42 % |

Re-run this session (2026-12-16, same commands as below): with the schematic netlist the
fa_1 pin capacitances come out -39 to -44 % and the COUT delays -32 to -41 % at worst (ours
faster); with the R+C extraction +26 to +42 % and up to +26 % (ours slower): the same two-sided
bracket.  The kit's tables sit between the two: its own extraction carried less
capacitance than Magic's `ext2spice cthresh 0` + `extresist` netlist (which keeps
every wire-to-substrate and well capacitance) and more than none.  The error
is a bias of one sign per netlist, largest where the cell's own capacitance
matters most (small loads: intrinsic delay, rise transitions, input
capacitance) and smallest at large loads, where the load dominates; falls
(nfet pull-down) agree better than rises (hvt pfet pull-up).  A model-version
difference between the kit's characterisation and today's
`libs.tech/combined` models adds to the rise side.  Since our own cells are
extracted by the same `checks/extract_rc.tcl`, our Liberty is consistent
with our extraction; compared with the kit's cells it is pessimistic by about
the table above.  Nothing was tuned to make the gap smaller.

- **Pin capacitance** (+26..42 %): charge drawn over a 0.053 ns input ramp
  with the outputs open, mean over side states.  Includes Miller charge and
  all extracted wire capacitance; the schematic run gives -41 %, so the
  kit's number is again between the two netlists.
- **Internal power** (span basis, worst 11-17 %): convention as the kit's
  (supply energy per edge, less leakage x window, less C VDD^2 / 2), which
  the kit's negative fall_power entries at large loads show; the residual
  follows the capacitance bias above.
- **Leakage per state** (worst +92 % of the largest state, mean 27 %):
  picoamp currents (kit fa_1: 0.007 nW = 4 pA); DC operating point with gmin
  1e-15 S.  At this level the result follows the model's subthreshold and
  junction terms and gmin; the per-state ranking is kept, absolute values are
  within a factor of two.
- **sdfxtp_1 clock-to-Q**: cell_fall mean 3.7 %, cell_rise 7.0 % (worst +20 %
  at small loads), transitions +24..29 %: the same extraction bias as fa_1.
- **Setup / hold** (span basis, mean 4.5-16.5 %, worst +35 % SCE setup rise):
  criterion = clock-to-Q pushout over 10 % of the reference (data settled
  1.6 ns before / after) or a wrong final value, as the kit's
  `violation_delay_degrade_pct : 10`; 10 halvings of a [-0.8, +1.6] ns
  bracket (2.3 ps), both ends checked per point.  One side state per pin
  and edge (the first that sensitises it with a Q change: D with SCE=0
  SCD=0; SCE with D != SCD); the kit may take the worst over states.  The
  slower extracted clock and data paths move setup up and hold down, which
  is the sign of the residual.
- **Minimum pulse width**: within 1 % (both tables); at the slow clock
  slews both the kit and we report the triangle pulse (full ramp).
- **Input pin internal power** (D/SCD/SCE, up to +600 % of the kit's largest
  entry): energy of a data edge with the clock low (master latch
  transparent, so its nodes switch) over a 2 ns window.  The kit's D
  rise_power (0.0015 pJ) is a fifth of its fall_power: it was not taken in
  this state (a closed master, clock high, would give such numbers).  Our
  number is the larger, i.e. the pessimistic one; not reconciled.
- **sdfxtp_1 leakage** (+200 %): DC state reached by a long Gear run (see
  seq.tcl); same picoamp-level model/gmin sensitivity as fa_1.

## Runs behind this report

    tclsh char/char.tcl -corner tt_025C_1v80 -cells sky130_fd_sc_hd__fa_1 -kitindex -out build/char/fidelity/kit_fa_tt.lib -jobs 2
    tclsh char/char.tcl -corner tt_025C_1v80 -cells sky130_fd_sc_hd__sdfxtp_1 -kitindex -out build/char/fidelity/sdf_tt.lib -jobs 3
    tclsh char/fidelity.tcl -reuse -libs "build/char/fidelity/kit_fa_tt.lib build/char/fidelity/sdf_tt.lib"
    # ablation (schematic netlist, no parasitics):
    tclsh char/char.tcl -corner tt_025C_1v80 -cells sky130_fd_sc_hd__fa_1 -kitindex \
        -netlist sky130_fd_sc_hd__fa_1=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

This session (2026-12-16): `tclsh char/fidelity.tcl -jobs 3` (both cells, 27 ngspice runs):
2103 s wall, 1975 s CPU (user), on a machine shared with other jobs at load 15-20; the tables
came out as the earlier session's (same figures in every row).  Earlier session:
fa_1: 557 s wall, 309 s CPU; sdfxtp_1: 1021 s wall, 643 s CPU (the machine was
shared with another 8-process job, load 16-17 on 8 cores; CPU seconds are the
comparable figure).  `tclsh char/fidelity.tcl` alone does both runs.
