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
| `tabdiff.tcl` | how far two Liberty files differ, per kind of table (judges a change of method) |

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

## Flip-flops: rest states and the constraint search (char/seq.tcl)

Rest states.  Every timed run of a flip-flop starts from a *rest state*: Q
preset by a fast clock pulse, the inputs moved to their test values, then
1 ns (2 ns at ss) of rest.  One deck per cell simulates each state once
(`rest.sp`) and writes its node voltages (ngspice `wrnodev`); the decks that
start from a state carry them as `.ic` lines and run `tran ... uic`, so their
transients begin at the timed edges instead of repeating the preset in every
run.  (`.nodeset` + operating point was tried and rejected: the DC solution
moves floating internal nodes away from where the preset leaves them, and the
sdff_1 hold tables moved by up to 26 ps; with `uic` the start state is the
transient's own and the tables stay within the search resolution.)  Used by
the setup/hold/recovery/removal decks (one per pin, type and edge), the
pulse-width decks and the clock-to-Q / clear-to-Q tables.

Failure criterion (unchanged, as the kit's `violation_delay_degrade_pct 10`):
a capture passes when Q reaches the expected value (within 10 % of VDD at the
end of the run) and its clock-to-Q delay is at most 110 % of the reference
delay (same clock slew, data settled long before / after the clock); when the
expected value equals the old one it passes when Q never leaves the 10 % band.
A run ends 1.5 ns (3 ns at ss) after the later of its two timed edges.

Search (replaces the fixed 10-step bisection over the whole range; same
precision).  For each table entry the boundary offset is bracketed by a run
that passes and a run that fails, and the reported value is the passing end
of a bracket no wider than the resolution: 2.4 ns/1024 = 2.34 ps (tt, ff),
4.69 ps (ss), as the former 10 halvings of the 2.4 ns range.  Steps:
- one reference run per clock slew at the generous end (offset 3.2 ns, x2 at
  ss): it must pass; its delay is the reference for that row;
- the first entry of a deck checks the tight end (-2.4 ns, x2 at ss) fails;
  the others start from a guess from the neighbouring entries already found
  (same row: the previous data slew; the next row: plane through three
  neighbours), widen the bracket from it by 6, 12, 24.. x the resolution
  until one end passes and one fails;
- then false position on the margin of each run (delay/reference - 1.1, or
  the Q excursion beyond its 10 % band - which is <= 0 exactly when the run
  passes), Illinois variant, bisection while the failing end failed outright;
  each new point is kept 0.45 x resolution inside the bracket, so the
  bracket closes.
Minimum pulse width: the same search on the width between the triangle
pulse (reported when it already passes) and 3 ns (x2 at ss).  Mean runs per
table entry: 6.8 (sdff_1 tt, including the reference and first-entry runs)
instead of 12.  Several DUT copies per deck (n offsets per run, log2(n+1)
bits) were considered and not used: the cost of a run is device
evaluations, which n copies multiply by n, for log2(n+1) bits.

Against the former method (`tclsh char/tabdiff.tcl` of the c64961a files
vs today's, sdff_1, sdff_2, sdffr_1, edff_1): setup/hold/recovery/removal
mean |change| 0.7-1.4 %, worst 17 ps at tt (sdffr_1 RESET_B recovery) and
17 ps at ss 125 (sdff_2 SCE hold); clock-to-Q delay <= 0.12 %, transition
<= 1.8 %.  The high pulse width at the fastest clock slew dropped at ss 125
(sdffr_1 0.374 -> 0.317 ns, sdff_1 0.321 -> 0.289 ns; tt within 10 ps): the
rest state has the data settled 2 ns before the pulse where the former run
changed it 0.5 ns before (likely cause; not isolated by a separate run).

Step control of these runs: reltol 1e-3, chgtol 1e-15, trtol 1, steps up to
100 ps (`ch::header` mode 2); clock-to-Q tables: the fine control (chgtol
1e-16) with the largest step of the combinational tables (the Q edge at the
load gets >= 15 steps, 20..100 ps).

## Inputs that feed transistor diffusions (facpl A, B): an active driver

An input pin that reaches a drain or source (the pass network of facpl) is
not a capacitor: while it switches, current flows between the driver and
the cell's internal pull-ups through the pass devices, the pin hangs at a
contention level (0.2-0.35 V for ~0.4 ns behind the kit inv_1) and the cell's
delay depends on the driver.  With the ideal ramp the tables gave facpl's
COUT fall 0.426 ns where the cell behind a kit inv_1 takes 0.608 ns (resim
-30..-37 %); replaying the inv_1's pin waveform from an ideal source gave the
same 0.606 ns, so the pin waveform, not the bench, made the difference.
Such pins are found in the hand schematic (`ch::diff_pins`: a pin name in a
transistor's drain/source place; today facpl_1/2 A and B) and their tables
are made as production characterisers do with an active driver: the kit's
sky130_fd_sc_hd__inv_1 (schematic netlist, own supply, one per DUT) drives
the pin; its input ramp is calibrated per arc (pre-pass deck `drv<n>.sp`: the
arc's side state, load cloads[0], input ramps 2 ps..41 ns) so that the pin's
own 20-80 % slew equals the table slew.  Slews faster than an inv_1 makes
into that pin (facpl: below ~0.19 ns rising, ~0.057 ns falling) take its
fastest input ramp; the run prints how many entries that concerns.  Delay is
still measured from the pin's 50 % crossing.  All other pins keep the ideal
ramp.  Pin capacitance stays the ideal-ramp charge.

## Combinational step control

Tables: reltol 1e-3, chgtol 1e-16, trtol 1; largest step: the output edge at
the load gets >= 15 steps, 60..100 ps (was 20..100 ps: on a 49-point fa28_1
deck both floors are within 0.2 % (delay) / 1.8 % (transition) of a 5 ps,
reltol 1e-4 run; 60 ps takes 16 % less time).

## Run time (measured 2026-12-16, machine shared with other runs, load 5-20)

`BUILD=build/lib5 taskset -c 3-7 tclsh char/char.tcl -corner "tt_025C_1v80 ss_n40C_1v60 ss_125C_1v60 ff_n40C_1v95" -jobs 5`
(= the characterisation of `make corners`): 19 cells x 4 corners, 3579 s wall on 5 cores,
1220 ngspice decks, 17725 s CPU in ngspice (tt 3287, ss -40 3700, ss 125 3252, ff 3240).

CPU seconds in ngspice per cell, the two CI corners (tt + ss 125):

| cell | tt | ss 125 | | cell | tt | ss 125 |
|---|---|---|---|---|---|---|
| accbit_1 | 549 | 568 | | sdff_1 | 90 | 102 |
| accbit_2 | 746 | 649 | | sdff_2 | 99 | 111 |
| facpl_2 | 454 | 466 | | sdffr_1 | 135 | 152 |
| facpl_1 | 385 | 412 | | sedff_1 | 169 | 192 |
| fa28_4 | 224 | 200 | | edff_1 | 71 | 80 |
| fa28_2 | 182 | 152 | | ha_1, ha_2 | 21, 25 | 21, 27 |
| fa28_1 | 135 | 119 | | tie, tap, fill | < 1 | < 1 |

Total for the two CI corners: 6536 CPU-s, i.e. about 55 minutes on 2 cores.

`taskset -c 3-7 make liberty BUILD=build/lib5 CHAR_JOBS=5` right after (same
netlists): 41 min 11 s wall (2471 s in char.tcl, 12228 s in ngspice, 7552
CPU-s: the machine was busier), check_cells PASS on both, and both files came
out byte-identical to the ones written by the four-corner run (git status
clean): regenerating gives the committed files.
Before this change the same two corners took ~7900 CPU-s for the 16 cells
that existed then; the same 16 cells now take 3663 CPU-s.  Flip-flops: 4.5x
(sdff_1 tt 402 -> 90 CPU-s: constraint decks 332 -> ~50); combinational
tables 1.3x (fa28_1 tt 175 -> 135); facpl costs more than before: its A/B
tables now run the inv_1 driver, whose input ramps reach ~12 ns for the
1.5 ns pin slew (facpl_1 tt 385 CPU-s, 291 of them in the 8 driven arcs and
their calibration).  What is left is simulation, not overhead: a fa28 table run
is ~230 time points, half of them on the edges under the LTE control the
table accuracy needs (chgtol 1e-15 / trtol 2 / reltol 2e-3 each save 15-20 %
but double the transition error against a 5 ps reference: not taken).

So the check "committed = regenerated" for both CI corners does NOT fit the
CI budget (12-15 min on 2 cores): it is `make liberty-check` (regenerates
into $(BUILD)/char/regen, compares with char/libcmp.tcl) and stays out of
`make test`.  `make test` runs the cheaper Liberty checks (checks/run_tests.tcl:
check_cells, check_tools, resim on both CI corners, the halved-delay damage
test, the facpl swing).
