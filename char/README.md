# char/ — the Liberty characteriser

Tcl driving `ngspice -b` (several processes in parallel) on the Magic R+C
extracted netlists (`checks/extract_rc.tcl`, `make extract`).

| file | what |
|---|---|
| `char.tcl` | entry: characterise cells at one corner, write `lib/sky130_tallrow__<corner>.lib` |
| `spec.tcl` | per cell: kind, function strings, footprint, flip-flop roles (the only hand-written facts) |
| `core.tcl` | corners, Boolean functions, ngspice pool (coroutines), deck header, rounding, Liberty reader |
| `comb.tcl` | combinational cells (NLDM tables, unateness and `when`/`sdf_cond`, caps, leakage, power); tie cells |
| `seq.tcl` | flip-flops: clock/clear-to-Q tables, setup/hold/recovery/removal and pulse widths by bisection in ngspice, power, leakage, `ff`/`test_cell` |
| `liberty.tcl` | writer in the kit's style (units, thresholds, templates, pg_pins) |
| `fidelity.tcl` | same characteriser on kit cells from the kit GDS vs the kit's Liberty -> `reports/char_fidelity.md` |
| `resim.tcl` | independent bench (kit inv_1 driving the pin) re-simulating one arc per cell against a Liberty file |
| `damage.tcl` | damaged copy (one cell_rise table halved) for the resim damage test |
| `check_tools.tcl` | OpenSTA reads each file without warnings and times a small netlist; Yosys `read_liberty -lib` and `dfflibmap` (beside the kit's tt file) |
| `check_cells.tcl` | each file holds exactly the cells of `tech/cells.tcl`, areas = LEF SIZE, corner = file name |
| `libcmp.tcl` | committed file = regenerated file (text equality = equality at the printed digits); names the first differences |
| `check_swing.tcl` | facpl internal-node swing (reports/facpl_swing.csv) reaches the swing the datasheet states (`ch::facpl_swing` in spec.tcl) |
| `datasheet.tcl` | one-page datasheet per cell -> `docs/cells/<cell>.md` + `.png` (klayout -zz) from the Liberty files, LEF, cell table, spec |
| `merge_cells.tcl` | put the cells of one run into another file of the same corner |

Make targets

    make liberty      # tt_025C_1v80 and ss_125C_1v60 into lib/ (one ngspice pool, CHAR_JOBS=2)
    make corners      # all four corners into lib/, tools, adder function at ss -40 C and ff, facpl swing
    make datasheets   # docs/cells/
    make test         # CI: regenerates the two CI corners into build/char/regen and compares (see checks/run_tests.tcl)

Commands

    tclsh char/char.tcl -corner "tt_025C_1v80 ss_125C_1v60" [-jobs 2] [-cells "fa28_1 tie2h"] [-outdir DIR]
    tclsh char/char.tcl -corner tt_025C_1v80 [-cells ...] [-out FILE]
    tclsh char/fidelity.tcl [-jobs 4]                  # kit fa_1 + sdfxtp_1 at tt
    tclsh char/check_tools.tcl lib/sky130_tallrow__*.lib
    tclsh char/resim.tcl -lib lib/sky130_tallrow__tt_025C_1v80.lib -corner tt_025C_1v80
    tclsh char/damage.tcl lib/sky130_tallrow__tt_025C_1v80.lib sky130_tallrow__fa28_1 build/char/damage/tt.lib
    tclsh char/resim.tcl -lib build/char/damage/tt.lib -corner tt_025C_1v80 -cells sky130_tallrow__fa28_1   # must FAIL

Corners (named as the kit names its files): `tt_025C_1v80` (tt, 1.80 V, 25 C),
`ss_n40C_1v60`, `ss_125C_1v60` (ss, 1.60 V), `ff_n40C_1v95` (ff, 1.95 V).

A new cell needs its line in `spec.tcl` (kind, inputs, output functions,
footprint; for a flip-flop clock, next state, async clear, scan roles) and
its R+C netlist; pins are checked against the `.subckt` line.

Determinism: every number is rounded to 5 significant digits before it is
printed (`ch::fmt`), decks are written in a fixed order and ngspice runs one
thread per process, so the same netlists give the same file byte for byte.

Models: decks read `libs.tech/combined/sky130.lib.spice`'s section for the
corner through `build/char/models/<lib>.spice`, a copy of that section's
`.param` lines and `continuous/` includes without the legacy discrete models
(RF, vpp, SONOS, SRAM), whenever every `sky130_fd_pr__` device of the netlist
is defined in the continuous files (`ch::models` in core.tcl).  Reading the
legacy files cost ~17 s CPU per ngspice process, as much as a table deck;
results agree with the full section to the 5th digit (ha_1 tt: 9 power entries
near zero differ in the last printed digit, no delay entry).  Kit cells that use
the legacy `special_nfet` (sdfxtp_1) read the full section; `resim.tcl`, the
independent bench, always reads the full section.

Constraint runs: each (clock slew, data slew) case places its clock edge
hi + 0.2 ns after the side pins settle and ends `settle` after the latest data
edge of its bracket (no longer one frame sized for the slowest slews); the
sdff_1 D setup table came out identical.
