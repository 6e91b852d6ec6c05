# Proof block: 8-bit scannable accumulator on sky130_tallrow (issue 6)

Made by `make block` (`bash block/run.sh all`): ORFS sky130hd at $FLOW_HOME, 2 cores, 525 s in all.

RTL `block/rtl/acc8.v` (structural: each role is a `TR_<cell>` macro, block/cellmap.tcl), reference `block/rtl/acc8_ref.v`,
clock 5.0 ns (`block/constraint.sdc`), core sized for 0.45 utilisation of the synthesised area, core height a whole number of double rows (5.44 um).
Flavor **tallrow**: our cells (LEF lib/lef, GDS build/cells, Liberty `lib/sky130_tallrow__tt_025C_1v80.lib`), SITE unithddbl added, tap2h columns, fill2h then kit fillers, tie2h.
Flavor **kit**: the same RTL with every role on the kit's cell of the same function, the platform's taps, fillers and ties.

Liberty of the tallrow flavor: `lib/sky130_tallrow__tt_025C_1v80.lib` (not committed); our cells in it (11): fa28_1, fa28_2, fa28_4, fill2h_1, fill2h_2, fill2h_4, ha_1, ha_2, sdff_1, tap2h, tie2h.

## Cells behind each role

| role | tallrow flavor | kit flavor |
|---|---|---|
| edff_1 | sky130_fd_sc_hd__edfxtp_1 (kit stand-in) | sky130_fd_sc_hd__edfxtp_1 |
| fa28_1 | sky130_tallrow__fa28_1 | sky130_fd_sc_hd__fa_1 |
| fa28_2 | sky130_tallrow__fa28_2 | sky130_fd_sc_hd__fa_2 |
| fa28_4 | sky130_tallrow__fa28_4 | sky130_fd_sc_hd__fa_4 |
| facpl_1 | sky130_tallrow__fa28_1 (stands in) | sky130_fd_sc_hd__fa_1 |
| facpl_2 | sky130_tallrow__fa28_2 (stands in) | sky130_fd_sc_hd__fa_2 |
| ha_1 | sky130_tallrow__ha_1 | sky130_fd_sc_hd__ha_1 |
| ha_2 | sky130_tallrow__ha_2 | sky130_fd_sc_hd__ha_2 |
| sdff_1 | sky130_tallrow__sdff_1 | sky130_fd_sc_hd__sdfxtp_1 |
| sdff_2 | sky130_tallrow__sdff_1 (stands in) | sky130_fd_sc_hd__sdfxtp_2 |
| sdffr_1 | sky130_fd_sc_hd__sdfrtp_1 (kit stand-in) | sky130_fd_sc_hd__sdfrtp_1 |
| sedff_1 | sky130_fd_sc_hd__sedfxtp_1 (kit stand-in) | sky130_fd_sc_hd__sedfxtp_1 |
| tie | sky130_tallrow__tie2h | sky130_fd_sc_hd__conb_1 |
| tap | sky130_tallrow__tap2h (block/tapcell.tcl) | sky130_fd_sc_hd__tapvpwrvgnd_1 |
| fill | sky130_tallrow__fill2h_4/2/1 (block/fill2h.tcl), then hd fill | hd fill |

## Comparison

| | tallrow | kit |
|---|---:|---:|
| core area (um^2) | 1761.7 | 1501.4 |
| cell area (um^2, no taps/fillers) | 1103.6 | 967.2 |
|   of which flow buffers/inverters/delay cells (um^2) | 294.0 | 304.0 |
|   logic: adders, flops, ties (um^2) | 809.5 | 663.1 |
| tap area (um^2) | 40.0 | 22.5 |
| utilisation (cell / core) | 0.626 | 0.644 |
| instances (no taps/fillers) | 63 | 63 |
| worst setup slack (ns) | 0.128 | 0.185 |
| worst hold slack (ns) | 0.425 | 0.439 |
| power, total (uW) | 584.4 | 480.3 |
| power, internal (uW) | 438.1 | 333.5 |
| power, switching (uW) | 146.3 | 146.8 |
| power, leakage (nW) | 0.67 | 0.40 |
| clock period (ns) | 5.00 | 5.00 |

Power: typical corner, input activity 0.1 per clock, parasitics from the routed SPEF (block/signoff/metrics.tcl).

## Checks

### tallrow

| step | result | s | detail |
|---|---|---:|---|
| pin-access | PASS | 62.6 | pin-access all 15 cells: tie2h fa28_1 fa28_2 fa28_4 facpl_1 facpl_2 ha_1 ha_2 sdff_1 sdff_2 sdffr_1 edff_1 sedff_1 accbit_1 accbit_2 |
| cellmap | PASS | 0.0 | ok |
| sim-rtl | PASS | 0.4 | tb_acc8 48 checks |
| synth | PASS | 9.7 | ok |
| core-area | PASS | 0.0 | core-area CORE_AREA=5.52 5.44 46.00 48.96 DIE_AREA=0 0 51.52 54.40  |
| flow | PASS | 195.7 | flow routed, 0 route violations, GDS build/block/results/sky130hd/acc8/tallrow/6_final.gds |
| metrics | PASS | 1.7 | metrics wns 0.128 ns |
| sim-routed | PASS | 0.6 | tb_acc8 48 checks |
| png | PASS | 5.3 | ok |
| drc-magic | PASS | 3.0 | drc-magic acc8 0 errors (2.5s) |
| drc-klayout | PASS | 14.9 | drc-klayout acc8 0 errors (14.7s) |
| lvs | PASS | 3.9 | lvs acc8 (3.9s) build/block/tallrow/lvs/lvs.rpt |
| cell-use | FAIL | 0.8 | cell-use no instance of facpl_1, facpl_2, sdff_2, sdffr_1, edff_1, sedff_1, accbit_1, accbit_2 (build/block/results/sky130hd/acc8/tallrow/6_final.def) |

### kit

| step | result | s | detail |
|---|---|---:|---|
| cellmap | PASS | 0.0 | ok |
| sim-rtl | PASS | 0.4 | tb_acc8 48 checks |
| synth | PASS | 8.0 | ok |
| core-area | PASS | 0.0 | core-area CORE_AREA=5.52 5.44 40.02 48.96 DIE_AREA=0 0 45.54 54.40  |
| flow | PASS | 197.5 | flow routed, 0 route violations, GDS build/block/results/sky130hd/acc8/kit/6_final.gds |
| metrics | PASS | 1.0 | metrics wns 0.185 ns |
| sim-routed | PASS | 0.3 | tb_acc8 48 checks |
| png | PASS | 3.9 | ok |
| drc-magic | PASS | 3.0 | drc-magic acc8 0 errors (2.4s) |
| drc-klayout | PASS | 9.1 | drc-klayout acc8 0 errors (8.9s) |
| lvs | PASS | 2.6 | lvs acc8 (2.6s) build/block/kit/lvs/lvs.rpt |

## Routed layout, tallrow

![acc8 tallrow](block_tallrow.png)

## Routed layout, kit

![acc8 kit](block_kit.png)

23 passed, 1 failed
