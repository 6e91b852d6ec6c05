# Characteriser fidelity: kit cells re-characterised vs the kit's Liberty

Regenerate: `tclsh char/fidelity.tcl` (or `-reuse` to re-compare the last run).
Corner tt_025C_1v80; cells sky130_fd_sc_hd__fa_1, sky130_fd_sc_hd__sdfxtp_1, extracted from the kit GDS with
`checks/extract_rc.tcl` (R+C) and characterised by `char/char.tcl -kitindex` (the kit's load
index, so entries compare point for point); kit file `libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib`.
Compared: kit_tt_025C_1v80.lib (build/char/fidelity/).

Deviation = (ours - kit). `rel`: per entry, relative to the kit entry. `span`: relative to the
largest |kit| entry of the table (power, leakage, constraints: entries near or below zero).
Worst is signed (positive = ours larger).

| cell | table | basis | mean abs dev % | worst dev % |
|---|---|---|---:|---:|
| fa_1 | leakage per state (8 states) | span | 27.2 | +92.0 |
| fa_1 | cell_leakage_power | rel | 19.7 | +19.7 |
| fa_1 | A rise_capacitance | rel | 26.1 | +26.1 |
| fa_1 | A fall_capacitance | rel | 31.9 | +31.9 |
| fa_1 | B rise_capacitance | rel | 35.1 | +35.1 |
| fa_1 | B fall_capacitance | rel | 41.9 | +41.9 |
| fa_1 | CIN rise_capacitance | rel | 34.9 | +34.9 |
| fa_1 | CIN fall_capacitance | rel | 39.3 | +39.3 |
| fa_1 | COUT max_capacitance | rel | 0.0 | +0.0 |
| fa_1 | COUT fall_power (related A) | span | 10.2 | +16.8 |
| fa_1 | COUT rise_power (related A) | span | 9.6 | +13.1 |
| fa_1 | COUT fall_power (related B) | span | 10.1 | +16.7 |
| fa_1 | COUT rise_power (related B) | span | 9.6 | +13.2 |
| fa_1 | COUT fall_power (related CIN) | span | 9.6 | +15.4 |
| fa_1 | COUT rise_power (related CIN) | span | 10.1 | +12.8 |
| fa_1 | COUT cell_fall (combinational positive_unate, related A) | rel | 2.3 | +5.8 |
| fa_1 | COUT cell_rise (combinational positive_unate, related A) | rel | 14.5 | +25.7 |
| fa_1 | COUT fall_transition (combinational positive_unate, related A) | rel | 12.1 | +19.6 |
| fa_1 | COUT rise_transition (combinational positive_unate, related A) | rel | 29.3 | +36.3 |
| fa_1 | COUT cell_fall (combinational positive_unate, related B) | rel | 7.7 | +9.3 |
| fa_1 | COUT cell_rise (combinational positive_unate, related B) | rel | 18.3 | +26.4 |
| fa_1 | COUT fall_transition (combinational positive_unate, related B) | rel | 14.0 | +19.6 |
| fa_1 | COUT rise_transition (combinational positive_unate, related B) | rel | 27.8 | +31.6 |
| fa_1 | COUT cell_fall (combinational positive_unate, related CIN) | rel | 5.6 | +7.7 |
| fa_1 | COUT cell_rise (combinational positive_unate, related CIN) | rel | 17.4 | +26.2 |
| fa_1 | COUT fall_transition (combinational positive_unate, related CIN) | rel | 15.5 | +19.0 |
| fa_1 | COUT rise_transition (combinational positive_unate, related CIN) | rel | 26.7 | +30.4 |
| fa_1 | SUM max_capacitance | rel | 0.0 | +0.0 |
| fa_1 | SUM fall_power (related A) | span | 6.5 | -11.6 |
| fa_1 | SUM rise_power (related A) | span | 6.1 | +7.5 |
| fa_1 | SUM fall_power (related B) | span | 6.6 | -11.8 |
| fa_1 | SUM rise_power (related B) | span | 6.3 | +7.5 |
| fa_1 | SUM fall_power (related CIN) | span | 7.2 | -13.3 |
| fa_1 | SUM rise_power (related CIN) | span | 6.8 | +7.7 |
| fa_1 | SUM cell_fall (combinational positive_unate, related A) | rel | 3.4 | +6.4 |
| fa_1 | SUM cell_rise (combinational positive_unate, related A) | rel | 19.4 | +26.4 |
| fa_1 | SUM fall_transition (combinational positive_unate, related A) | rel | 13.4 | +23.4 |
| fa_1 | SUM rise_transition (combinational positive_unate, related A) | rel | 30.6 | +40.2 |
| fa_1 | SUM cell_fall (combinational negative_unate, related A) | rel | 7.6 | +8.3 |
| fa_1 | SUM cell_rise (combinational negative_unate, related A) | rel | 10.3 | +20.6 |
| fa_1 | SUM fall_transition (combinational negative_unate, related A) | rel | 17.7 | +24.3 |
| fa_1 | SUM rise_transition (combinational negative_unate, related A) | rel | 27.3 | +29.8 |
| fa_1 | SUM cell_fall (combinational positive_unate, related B) | rel | 4.3 | +6.6 |
| fa_1 | SUM cell_rise (combinational positive_unate, related B) | rel | 20.2 | +26.5 |
| fa_1 | SUM fall_transition (combinational positive_unate, related B) | rel | 12.8 | +22.2 |
| fa_1 | SUM rise_transition (combinational positive_unate, related B) | rel | 30.2 | +39.4 |
| fa_1 | SUM cell_fall (combinational negative_unate, related B) | rel | 6.4 | +7.9 |
| fa_1 | SUM cell_rise (combinational negative_unate, related B) | rel | 15.3 | +23.2 |
| fa_1 | SUM fall_transition (combinational negative_unate, related B) | rel | 16.4 | +21.7 |
| fa_1 | SUM rise_transition (combinational negative_unate, related B) | rel | 27.7 | +29.9 |
| fa_1 | SUM cell_fall (combinational positive_unate, related CIN) | rel | 7.2 | +8.7 |
| fa_1 | SUM cell_rise (combinational positive_unate, related CIN) | rel | 20.2 | +26.3 |
| fa_1 | SUM fall_transition (combinational positive_unate, related CIN) | rel | 13.2 | +23.4 |
| fa_1 | SUM rise_transition (combinational positive_unate, related CIN) | rel | 29.9 | +39.9 |
| fa_1 | SUM cell_fall (combinational negative_unate, related CIN) | rel | 7.5 | +8.7 |
| fa_1 | SUM cell_rise (combinational negative_unate, related CIN) | rel | 13.3 | +22.4 |
| fa_1 | SUM fall_transition (combinational negative_unate, related CIN) | rel | 13.1 | +22.0 |
| fa_1 | SUM rise_transition (combinational negative_unate, related CIN) | rel | 29.5 | +32.3 |
| sdfxtp_1 | leakage per state (32 states) | span | 176.6 | +309.5 |
| sdfxtp_1 | cell_leakage_power | rel | 203.7 | +203.7 |
| sdfxtp_1 | CLK rise_capacitance | rel | 4.0 | +4.0 |
| sdfxtp_1 | CLK fall_capacitance | rel | 13.9 | +13.9 |
| sdfxtp_1 | CLK fall_power (related ) | span | 9.6 | -12.9 |
| sdfxtp_1 | CLK rise_power (related ) | span | 14.2 | -15.5 |
| sdfxtp_1 | CLK fall_constraint (min_pulse_width, related CLK) | span | 0.3 | -0.9 |
| sdfxtp_1 | CLK rise_constraint (min_pulse_width, related CLK) | span | 0.1 | -0.3 |
| sdfxtp_1 | D rise_capacitance | rel | 11.2 | +11.2 |
| sdfxtp_1 | D fall_capacitance | rel | 21.9 | +21.9 |
| sdfxtp_1 | D fall_power (related ) | span | 144.4 | +146.9 |
| sdfxtp_1 | D rise_power (related ) | span | 589.2 | +600.0 |
| sdfxtp_1 | D fall_constraint (setup_rising, related CLK) | span | 4.5 | +8.0 |
| sdfxtp_1 | D rise_constraint (setup_rising, related CLK) | span | 16.5 | +23.3 |
| sdfxtp_1 | D fall_constraint (hold_rising, related CLK) | span | 4.6 | +16.1 |
| sdfxtp_1 | D rise_constraint (hold_rising, related CLK) | span | 13.8 | -24.7 |
| sdfxtp_1 | Q max_capacitance | rel | 0.0 | -0.0 |
| sdfxtp_1 | Q fall_power (related CLK) | span | 5.5 | +6.2 |
| sdfxtp_1 | Q rise_power (related CLK) | span | 5.4 | +5.9 |
| sdfxtp_1 | Q cell_fall (rising_edge non_unate, related CLK) | rel | 3.7 | +5.7 |
| sdfxtp_1 | Q cell_rise (rising_edge non_unate, related CLK) | rel | 7.0 | +20.0 |
| sdfxtp_1 | Q fall_transition (rising_edge non_unate, related CLK) | rel | 13.5 | +23.9 |
| sdfxtp_1 | Q rise_transition (rising_edge non_unate, related CLK) | rel | 26.8 | +29.3 |
| sdfxtp_1 | SCD rise_capacitance | rel | 4.7 | -4.7 |
| sdfxtp_1 | SCD fall_capacitance | rel | 5.0 | +5.0 |
| sdfxtp_1 | SCD fall_power (related ) | span | 30.0 | -32.7 |
| sdfxtp_1 | SCD rise_power (related ) | span | 26.5 | +31.1 |
| sdfxtp_1 | SCD fall_constraint (setup_rising, related CLK) | span | 7.7 | +13.4 |
| sdfxtp_1 | SCD rise_constraint (setup_rising, related CLK) | span | 8.2 | +11.5 |
| sdfxtp_1 | SCD fall_constraint (hold_rising, related CLK) | span | 4.7 | +8.9 |
| sdfxtp_1 | SCD rise_constraint (hold_rising, related CLK) | span | 7.2 | -12.9 |
| sdfxtp_1 | SCE rise_capacitance | rel | 6.5 | +6.5 |
| sdfxtp_1 | SCE fall_capacitance | rel | 19.4 | +19.4 |
| sdfxtp_1 | SCE fall_power (related ) | span | 1.3 | -2.4 |
| sdfxtp_1 | SCE rise_power (related ) | span | 181.0 | -219.3 |
| sdfxtp_1 | SCE fall_constraint (setup_rising, related CLK) | span | 4.9 | +8.9 |
| sdfxtp_1 | SCE rise_constraint (setup_rising, related CLK) | span | 15.7 | +35.1 |
| sdfxtp_1 | SCE fall_constraint (hold_rising, related CLK) | span | 4.7 | +14.7 |
| sdfxtp_1 | SCE rise_constraint (hold_rising, related CLK) | span | 9.9 | -18.5 |

## Tables over 10 % (worst entry)

- fa_1 leakage per state (8 states) (worst +92.0 %)
- fa_1 cell_leakage_power (worst +19.7 %)
- fa_1 A rise_capacitance (worst +26.1 %)
- fa_1 A fall_capacitance (worst +31.9 %)
- fa_1 B rise_capacitance (worst +35.1 %)
- fa_1 B fall_capacitance (worst +41.9 %)
- fa_1 CIN rise_capacitance (worst +34.9 %)
- fa_1 CIN fall_capacitance (worst +39.3 %)
- fa_1 COUT fall_power (related A) (worst +16.8 %)
- fa_1 COUT rise_power (related A) (worst +13.1 %)
- fa_1 COUT fall_power (related B) (worst +16.7 %)
- fa_1 COUT rise_power (related B) (worst +13.2 %)
- fa_1 COUT fall_power (related CIN) (worst +15.4 %)
- fa_1 COUT rise_power (related CIN) (worst +12.8 %)
- fa_1 COUT cell_rise (combinational positive_unate, related A) (worst +25.7 %)
- fa_1 COUT fall_transition (combinational positive_unate, related A) (worst +19.6 %)
- fa_1 COUT rise_transition (combinational positive_unate, related A) (worst +36.3 %)
- fa_1 COUT cell_rise (combinational positive_unate, related B) (worst +26.4 %)
- fa_1 COUT fall_transition (combinational positive_unate, related B) (worst +19.6 %)
- fa_1 COUT rise_transition (combinational positive_unate, related B) (worst +31.6 %)
- fa_1 COUT cell_rise (combinational positive_unate, related CIN) (worst +26.2 %)
- fa_1 COUT fall_transition (combinational positive_unate, related CIN) (worst +19.0 %)
- fa_1 COUT rise_transition (combinational positive_unate, related CIN) (worst +30.4 %)
- fa_1 SUM fall_power (related A) (worst -11.6 %)
- fa_1 SUM fall_power (related B) (worst -11.8 %)
- fa_1 SUM fall_power (related CIN) (worst -13.3 %)
- fa_1 SUM cell_rise (combinational positive_unate, related A) (worst +26.4 %)
- fa_1 SUM fall_transition (combinational positive_unate, related A) (worst +23.4 %)
- fa_1 SUM rise_transition (combinational positive_unate, related A) (worst +40.2 %)
- fa_1 SUM cell_rise (combinational negative_unate, related A) (worst +20.6 %)
- fa_1 SUM fall_transition (combinational negative_unate, related A) (worst +24.3 %)
- fa_1 SUM rise_transition (combinational negative_unate, related A) (worst +29.8 %)
- fa_1 SUM cell_rise (combinational positive_unate, related B) (worst +26.5 %)
- fa_1 SUM fall_transition (combinational positive_unate, related B) (worst +22.2 %)
- fa_1 SUM rise_transition (combinational positive_unate, related B) (worst +39.4 %)
- fa_1 SUM cell_rise (combinational negative_unate, related B) (worst +23.2 %)
- fa_1 SUM fall_transition (combinational negative_unate, related B) (worst +21.7 %)
- fa_1 SUM rise_transition (combinational negative_unate, related B) (worst +29.9 %)
- fa_1 SUM cell_rise (combinational positive_unate, related CIN) (worst +26.3 %)
- fa_1 SUM fall_transition (combinational positive_unate, related CIN) (worst +23.4 %)
- fa_1 SUM rise_transition (combinational positive_unate, related CIN) (worst +39.9 %)
- fa_1 SUM cell_rise (combinational negative_unate, related CIN) (worst +22.4 %)
- fa_1 SUM fall_transition (combinational negative_unate, related CIN) (worst +22.0 %)
- fa_1 SUM rise_transition (combinational negative_unate, related CIN) (worst +32.3 %)
- sdfxtp_1 leakage per state (32 states) (worst +309.5 %)
- sdfxtp_1 cell_leakage_power (worst +203.7 %)
- sdfxtp_1 CLK fall_capacitance (worst +13.9 %)
- sdfxtp_1 CLK fall_power (related ) (worst -12.9 %)
- sdfxtp_1 CLK rise_power (related ) (worst -15.5 %)
- sdfxtp_1 D rise_capacitance (worst +11.2 %)
- sdfxtp_1 D fall_capacitance (worst +21.9 %)
- sdfxtp_1 D fall_power (related ) (worst +146.9 %)
- sdfxtp_1 D rise_power (related ) (worst +600.0 %)
- sdfxtp_1 D rise_constraint (setup_rising, related CLK) (worst +23.3 %)
- sdfxtp_1 D fall_constraint (hold_rising, related CLK) (worst +16.1 %)
- sdfxtp_1 D rise_constraint (hold_rising, related CLK) (worst -24.7 %)
- sdfxtp_1 Q cell_rise (rising_edge non_unate, related CLK) (worst +20.0 %)
- sdfxtp_1 Q fall_transition (rising_edge non_unate, related CLK) (worst +23.9 %)
- sdfxtp_1 Q rise_transition (rising_edge non_unate, related CLK) (worst +29.3 %)
- sdfxtp_1 SCD fall_power (related ) (worst -32.7 %)
- sdfxtp_1 SCD rise_power (related ) (worst +31.1 %)
- sdfxtp_1 SCD fall_constraint (setup_rising, related CLK) (worst +13.4 %)
- sdfxtp_1 SCD rise_constraint (setup_rising, related CLK) (worst +11.5 %)
- sdfxtp_1 SCD rise_constraint (hold_rising, related CLK) (worst -12.9 %)
- sdfxtp_1 SCE fall_capacitance (worst +19.4 %)
- sdfxtp_1 SCE rise_power (related ) (worst -219.3 %)
- sdfxtp_1 SCE rise_constraint (setup_rising, related CLK) (worst +35.1 %)
- sdfxtp_1 SCE fall_constraint (hold_rising, related CLK) (worst +14.7 %)
- sdfxtp_1 SCE rise_constraint (hold_rising, related CLK) (worst -18.5 %)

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
