# fulladd-tallrow — `sky130_tallrow`

A double-height arithmetic and scan-register standard-cell library for SKY130
(sky130A) that drops into `sky130_fd_sc_hd` rows: SITE `unithddbl` (0.46 x 5.44 um),
VGND on both outer met1 rails, VPWR on the shared middle rail, one n-well band
across the middle, signal pins on li1 on the hd tracks.

## Two commands

    make          # set up, then build every cell and view (GDS, LEF, RC netlists) into build/
    make test     # set up, build, and run every check; ends with "N passed, N failed"

Both do their own setup (`tools/setup.sh`): they check that magic, netgen,
klayout, ngspice, iverilog, yosys and the kit under `$PDK_ROOT` (default
`/opt/pdk`) are present and install missing Debian packages by name.  CI runs
`bash .ci/run`, which calls `make test` and then `make block` (the routed proof block) and closes
with one line "N passed, N failed" summed over both.
The harness runs its steps side by side on every CPU it may use (`nproc`; `TEST_JOBS=N make test`
to choose, 1 = one at a time); the PASS/FAIL lines still come out in one fixed order.  Its compare
steps write `build/compare/`; `make compare` rewrites the committed `reports/*_vs_fa_*.md`.

Plain stages: `make layout | arrays | drc | lvs | extract | sim | lef | xor | compare | sizing | block`,
and `make lef-update` to refresh the committed LEFs in `lib/lef/` after a layout change.
Liberty and datasheets (`char/README.md`): `make liberty` (tt_025C_1v80 and ss_125C_1v60 into `lib/`),
`make corners` (all four corners, with the adders' function and the facpl swing at each),
`make datasheets` (`docs/cells/`). A cell added to `tech/cells.tcl` needs its line in `char/spec.tcl`
and a `make corners` before it lands: `make test` checks the committed tt/ss 125 files (cells, tools, an
independent re-simulation within 10 %, a halved-delay damage test); regenerate-and-compare is `make liberty-check`
(~55 min on 2 cores, outside CI: `char/README.md`).

## Cells (so far)

| cell | what |
|---|---|
| `sky130_tallrow__tap2h` | well tap: n-well to VPWR, both p-wells to VGND |
| `sky130_tallrow__fill2h_1/2/4` | fillers, 1/2/4 sites |
| `sky130_tallrow__tie2h` | tie-high (HI) and tie-low (LO) |
| `sky130_tallrow__fa28_1` | 28-transistor mirror full adder, Sum stage uses CO-bar; minimum-size (MS) point |
| `sky130_tallrow__fa28_2/4` | the same, Carry/Sum from the post-layout minimum-delay point, Inverter block 2x/4x |
| `sky130_tallrow__facpl_1` | CPL full adder (paper Figure 2: Matrix, Pull-up, Inverter blocks; plain nfet/pfet_01v8), minimum-size (MS) point |
| `sky130_tallrow__facpl_2` | the same, Inverter block 2x; internal-node swing: `reports/facpl_swing.md` (`make facpl-swing`) |
| `sky130_tallrow__ha_1/2` | half adder (NAND2 + OAI21 + inverters) |
| `sky130_tallrow__sdff_1/2` | mux-D scan flop, CLK D SCD SCE Q (SCE high selects SCD); _2: Q inverter in two fingers |
| `sky130_tallrow__sdffr_1` | scan flop with active-low asynchronous reset, CLK D RESET_B SCD SCE Q (pins as the kit's sdfrtp); 17 sites, RESET_B on a met2 strap |
| `sky130_tallrow__edff_1` | enable flop, CLK D DE Q (DE low holds Q; the mux takes Q back on met1); 14 sites |
| `sky130_tallrow__sedff_1` | scan flop with data enable, CLK D DE SCD SCE Q (pins as the kit's sedfxtp; SCE high loads SCD, DE low holds Q); 18 sites, db, ym and DE on met2 straps |
| `sky130_tallrow__accbit_1/2` | accumulator bit (`gen/accbit.tcl`): the sdff_1/sdff_2 flop beside the fa28_1/fa28_2 adder, SUM to D inside by a met2 strap; A B CIN CLK SCD SCE -> COUT Q; chain COUT->CIN, Q->SCD (scan), Q->A (accumulate), `checks/sim/accbit_chain.tcl`; 23/27 sites |

Figures beside the kit on the same bench: `reports/fa28_*_vs_fa_*.md`, `reports/seq_compare.md`;
sizing curves: `reports/sizing.md` (`make sizing`).

In progress (not in CI yet): the Liberty regenerate-and-compare check (`make liberty-check`, too long for CI).
The proof block (`make block`, `block/`) runs in CI after `make test`.

## Layout of the repository

- `tech/template.tcl` — every technology number once (frame, tracks, rules).
- `tech/painter.tcl` — Magic Tcl procedures: frame, transistor strips, gate contacts, wires, pins.
- `tech/cells.tcl` — the cell table (class, port order).
- `cells/<cell>/` — `layout.tcl` (Magic Tcl), hand CDL, Verilog model.
- `verilog/` — what the Verilog models share: the flops' UDPs (`sky130_tallrow__udp.vh`) and one body per family
  (`sky130_tallrow__<family>.vh`: sdff, accbit, fa28, facpl, ha; edff, sedff, sdffr for their two module variants), `include`d relative to the cell's file: Icarus needs
  `-grelative-include` (the harness and `block/run.sh` pass it; Yosys finds them without a flag).
- `lib/lef/` — committed LEF, regenerated and compared by the harness.
- `gen/` — parameterised generators (fa28, facpl, ha, sdff with `flop_latches.tcl`, accbit) and their CDL templates; `sizing/` — the sizing loop; `block/` — the proof block.
- `checks/` — sign-off harness: Magic DRC, kit KLayout deck, netgen LVS, RC extraction,
  ngspice function / DC tests, LEF writer and pin check, XOR against every kit cell,
  `run_tests.tcl` (the test runner), `sim/compare.tcl` (fa28_1 beside the kit's fa_1).
- `tests/cases/` — our damage and self-test inputs.
- `docs/template.md` — the template on one page.
- `build/` — everything built (ignored).

## Notes

- The kit's tclspice is not packaged here; benches drive `ngspice -b` from Tcl. The sizing loop (`sizing/`) chose
  Tcl pipes to persistent `ngspice -p` processes: one pool per curve, the deck parsed once per process, a candidate
  is `alterparam` + `reset` + `tran` + `meas`; the optimiser is mesh-adaptive direct search over all widths
  (`sizing/opt.tcl`). `make sizing` writes the full curves (`reports/sizing.md`); `make test` runs the short
  version (MS point and two constraint steps per adder, `tclsh sizing/run.tcl -adder all -mode ci`).
- `gnuplot-nox` (Debian) is installed by the setup step when missing.
- Models: `libs.tech/combined/sky130.lib.spice` (loads several times faster than the ngspice one).
