# Proof block: 8-bit scannable accumulator on sky130_tallrow (issue 6)

Made by `make block` (`bash block/run.sh all`): ORFS sky130hd at $FLOW_HOME, 2 cores, 578 s in all.

RTL `block/rtl/acc8.v` (structural: each role is a `TR_<cell>` macro, block/cellmap.tcl), reference `block/rtl/acc8_ref.v`,
clock 5.0 ns (`block/constraint.sdc`), core sized for 0.45 utilisation of the synthesised area, core height a whole number of double rows (5.44 um).
Flavor **tallrow**: our cells (LEF lib/lef, GDS build/cells, Liberty `lib/sky130_tallrow__tt_025C_1v80.lib`), SITE unithddbl added, tap2h columns, fill2h then kit fillers, tie2h.
Flavor **kit**: the same RTL with every role on the kit's cell of the same function, the platform's taps, fillers and ties.

Liberty of the tallrow flavor: `lib/sky130_tallrow__tt_025C_1v80.lib` (committed); our cells in it (19): accbit_1, accbit_2, edff_1, fa28_1, fa28_2, fa28_4, facpl_1, facpl_2, fill2h_1, fill2h_2, fill2h_4, ha_1, ha_2, sdff_1, sdff_2, sdffr_1, sedff_1, tap2h, tie2h.

## Cells behind each role

| role | tallrow flavor | kit flavor |
|---|---|---|
| accbit_1 | sky130_tallrow__accbit_1 | - |
| accbit_2 | sky130_tallrow__accbit_2 | - |
| edff_1 | sky130_tallrow__edff_1 | sky130_fd_sc_hd__edfxtp_1 |
| fa28_1 | sky130_tallrow__fa28_1 | sky130_fd_sc_hd__fa_1 |
| fa28_2 | sky130_tallrow__fa28_2 | sky130_fd_sc_hd__fa_2 |
| fa28_4 | sky130_tallrow__fa28_4 | sky130_fd_sc_hd__fa_4 |
| facpl_1 | sky130_tallrow__facpl_1 | sky130_fd_sc_hd__fa_1 |
| facpl_2 | sky130_tallrow__facpl_2 | sky130_fd_sc_hd__fa_2 |
| ha_1 | sky130_tallrow__ha_1 | sky130_fd_sc_hd__ha_1 |
| ha_2 | sky130_tallrow__ha_2 | sky130_fd_sc_hd__ha_2 |
| sdff_1 | sky130_tallrow__sdff_1 | sky130_fd_sc_hd__sdfxtp_1 |
| sdff_2 | sky130_tallrow__sdff_2 | sky130_fd_sc_hd__sdfxtp_2 |
| sdffr_1 | sky130_tallrow__sdffr_1 | sky130_fd_sc_hd__sdfrtp_1 |
| sedff_1 | sky130_tallrow__sedff_1 | sky130_fd_sc_hd__sedfxtp_1 |
| tie | sky130_tallrow__tie2h | sky130_fd_sc_hd__conb_1 |
| tap | sky130_tallrow__tap2h (block/tapcell.tcl) | sky130_fd_sc_hd__tapvpwrvgnd_1 |
| fill | sky130_tallrow__fill2h_4/2/1 (block/fill2h.tcl), then hd fill | hd fill |

## Comparison

| | tallrow | kit |
|---|---:|---:|
| core area (um^2) | 2117.0 | 1501.4 |
| cell area (um^2, no taps/fillers) | 984.7 | 699.4 |
|   of which flow buffers/inverters/delay cells (um^2) | 43.8 | 36.3 |
|   logic: adders, flops, ties (um^2) | 940.9 | 663.1 |
| tap area (um^2) | 45.0 | 22.5 |
| utilisation (cell / core) | 0.465 | 0.466 |
| instances (no taps/fillers) | 36 | 37 |
| worst setup slack (ns) | -0.054 | 0.507 |
| worst hold slack (ns) | 0.532 | 0.469 |
| power, total (uW) | 593.0 | 372.2 |
| power, internal (uW) | 433.2 | 239.9 |
| power, switching (uW) | 159.8 | 132.3 |
| power, leakage (nW) | 1.35 | 0.29 |
| clock period (ns) | 5.00 | 5.00 |

Power: typical corner, input activity 0.1 per clock, parasitics from the routed SPEF (block/signoff/metrics.tcl).

## Checks

### tallrow

| step | result | s | detail |
|---|---|---:|---|
| pin-access | PASS | 59.9 | pin-access all 15 cells: tie2h fa28_1 fa28_2 fa28_4 facpl_1 facpl_2 ha_1 ha_2 sdff_1 sdff_2 sdffr_1 edff_1 sedff_1 accbit_1 accbit_2 |
| cellmap | PASS | 0.1 | ok |
| sim-rtl | PASS | 0.5 | tb_acc8 48 checks |
| synth | PASS | 9.1 | ok |
| core-area | PASS | 0.0 | core-area CORE_AREA=5.52 5.44 48.76 54.40 DIE_AREA=0 0 54.28 59.84  |
| flow | PASS | 222.2 | flow routed, 0 route violations, GDS build/block/results/sky130hd/acc8/tallrow/6_final.gds |
| metrics | PASS | 1.1 | metrics wns -0.054 ns |
| sim-routed | PASS | 0.5 | tb_acc8 48 checks |
| png | PASS | 4.0 | ok |
| drc-magic | PASS | 4.0 | drc-magic acc8 0 errors (3.3s) |
| drc-klayout | PASS | 13.4 | drc-klayout acc8 0 errors (13.0s) |
| lvs | PASS | 3.4 | lvs acc8 (3.4s) build/block/tallrow/lvs/lvs.rpt |
| cell-use | PASS | 0.5 | cell-use all 19 cells used, kit cells only flow cells or declared stand-ins |

### kit

| step | result | s | detail |
|---|---|---:|---|
| cellmap | PASS | 0.0 | ok |
| sim-rtl | PASS | 0.5 | tb_acc8 48 checks |
| synth | PASS | 8.4 | ok |
| core-area | PASS | 0.0 | core-area CORE_AREA=5.52 5.44 40.02 48.96 DIE_AREA=0 0 45.54 54.40  |
| flow | PASS | 227.5 | flow routed, 0 route violations, GDS build/block/results/sky130hd/acc8/kit/6_final.gds |
| metrics | PASS | 1.1 | metrics wns 0.507 ns |
| sim-routed | PASS | 0.5 | tb_acc8 48 checks |
| png | PASS | 3.9 | ok |
| drc-magic | PASS | 3.3 | drc-magic acc8 0 errors (2.5s) |
| drc-klayout | PASS | 10.2 | drc-klayout acc8 0 errors (10.0s) |
| lvs | PASS | 2.9 | lvs acc8 (2.8s) build/block/kit/lvs/lvs.rpt |

## Routed layout, tallrow

![acc8 tallrow](block_tallrow.png)

## Routed layout, kit

![acc8 kit](block_kit.png)

24 passed, 0 failed
