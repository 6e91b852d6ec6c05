# block/ -- the library's proof block (issue 6)

An 8-bit scannable accumulator (`rtl/acc8.v`) placed and routed by OpenROAD through ORFS
sky130hd on our double-height cells plus kit buffers/inverters, signed off, and the same RTL
on the kit's cells only for comparison.

    make block                     # = NUM_CORES=2 bash block/run.sh all  -> reports/block.md
                                   # (CI: .ci/run runs it after make test; either failing fails CI)
    bash block/run.sh tallrow      # one flavor (logs and results in build/block/)

| file | what |
|---|---|
| `rtl/acc8.v` | structural RTL; each cell role is a `` `TR_<cell> `` macro |
| `rtl/acc8_ref.v` | behavioural reference (same ports, same scan order) |
| `cellmap.tcl` | writes `cellmap.vh`: our cell when it has landed (tech/cells.tcl + lib/lef + Liberty with the expected pins), else the nearest landed cell, else a kit stand-in; flavor kit: the kit's cell of the same function |
| `config.mk` | ORFS design config, `FLAVOR=tallrow|kit` |
| `constraint.sdc` | clock 5.0 ns |
| `core_area.tcl` | core/die from the synthesised area: near square, height a whole number of double rows |
| `tapcell.tcl` | TAPCELL_TCL: tap2h columns in every double row |
| `fill2h.tcl` | PRE_FILLCELL_TCL: fill2h_4/2/1 in gaps empty in both rows of a double row |
| `run.sh` | the whole run, one line per step |
| `report.tcl` | reports/block.md |
| `signoff/tb_acc8.v` | Icarus: scan shift-in/read-back, then accumulate cycles against the reference |
| `signoff/lvs.sh`, `lvs_extract.tcl` | Magic extraction of the merged GDS vs OpenROAD's powered netlist (kit spice + our CDL), netgen |
| `signoff/cells_used.tcl` | every cell of tech/cells.tcl has an instance; kit cells are only flow buffers/fillers or declared stand-ins |
| `signoff/pin_access.tcl` | TritonRoute pin access of each signal pin of each of our cells, both orientations (one round per pin index: the router names only the first unreachable pin of a master). Also a harness check (`pin-access <cell>` in make test). In the block run a cell with an unreachable pin is kept out (treated as not landed, its stand-in used) so the rest still routes; pin-access and cell-use stay FAIL and name it |
| `signoff/metrics.tcl` | areas, worst slack, power of a routed flavor |
| `signoff/drc_where.py` | names the placed cells at each KLayout DRC marker |
| `signoff/png.py` | picture of the routed GDS |

Cell roles in the RTL: ha_1/ha_2 gate `din` with `en` (COUT = A&B) and make the counter
(SUM); accbit_1/_2 are bits 0 and 1 (until they land: fa28_1 + sdff_1/_2); fa28_1/_2/_4 and
facpl_1/_2 are the adders of bits 2..7; sdff_1/_2 the scan flops of bits 2..7; sdffr_1 the carry
flag (asynchronous reset); sedff_1 the two counter bits; edff_1 `sign_hold` (off the chain);
constants become tie2h (TIEHI/TIELO); tap2h and fill2h come from the flow.
Scan chain: scan_in, acc[0..7], carry, cnt[0], cnt[1] = scan_out.

Liberty: the tallrow flavor reads `TALLROW_LIB` (default `lib/sky130_tallrow__tt_025C_1v80.lib`, from
`make liberty`). A cell of tech/cells.tcl that is missing from that Liberty, has no LEF, or has a pin
the router cannot reach is a stand-in (the nearest landed cell, else the kit's cell); the cell-use
check fails for it and says which stand-in took its place. Without the Liberty file the tallrow
flavor stops at its first step (FAIL liberty) and the kit flavor still runs.
