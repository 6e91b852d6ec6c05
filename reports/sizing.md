# Sizing: optimal power-delay curves

Written by `tclsh sizing/run.tcl -report 'build/sizing_rfa/full/results.tcl build/sizing_rf/ci/results.tcl'` from saved runs (one per adder, see Runtime); `make sizing` (`tclsh sizing/run.tcl -adder all -mode full`) rewrites it from one run. Do not edit by hand.

Method (after Quintana, Avedillo, Jimenez, Rodriguez-Villegas, *Low-power logic styles for full-adder circuits*, sections 2-3):
start at the minimum-size (MS) point, fix a worst-case delay constraint 3 % below the previous point's delay,
find the sizing of least RMS power that meets it, record it, repeat; the loop ends when no sizing meets the constraint,
and the last point is the minimum-delay (MD) point. Pre-layout curves simulate the adder's CDL (`gen/<adder>_cdl.tcl`);
post-layout curves lay out every optimal point with its generator (`tech/build_gen.tcl`), extract it with parasitic R and C
(`checks/extract_rc.tcl`) and simulate it on the same bench.

Optimiser: mesh-adaptive direct search (MADS) over all widths in normalised log-width space, random orthonormal poll
bases (2n poll points per iteration, simulated in parallel), speculative extrapolation after a success, lexicographic
constraint handling (feasible first, then least RMS power; points the generator refuses are never accepted), widths on the 5 nm grid,
budget 160 simulations per run; restarts: from the best point with a fresh mesh, and from the MS point;
random seed 1. See `sizing/opt.tcl`.

Bench (as `checks/sim/compare.tcl`, one DUT per deck): tt corner, 1.80 V, 25 C; each input driven by a kit sky130_fd_sc_hd__inv_1
(100 ps source edges); 4 fF on SUM and on COUT; Eulerian circuit over all 56 ordered transitions of the 8 input codes, 2 ns per code.
Delay: worst over the 56 transitions of SUM and COUT, 50 % of the earliest switching DUT input (after the inv_1) to the last 50 % output crossing.
RMS power: RMS of VDD x i(DUT supply) over the whole 112 ns sequence. Energy/transition: VDD x integral of the DUT supply current over the sequence / 56.
Every candidate is checked functionally (both outputs at the right level at the end of every window); a failing sizing is never accepted.
Area: cell footprint (FIXED_BBOX of the generated layout; kit: LEF SIZE). Each ngspice process stays up for its whole curve (pipe to `ngspice -p`).

## Kit references (extracted from the kit GDS with R and C, same bench)

| cell | delay (ps) | SUM / COUT (ps) | RMS power (uW) | energy/transition (fJ) | area (um^2) |
|---|---:|---:|---:|---:|---:|
| sky130_fd_sc_hd__fa_1 | 577.6 | 577.6 / 428.8 | 37.621 | 24.644 | 20.02 |
| sky130_fd_sc_hd__fa_2 | 570.4 | 570.4 / 363.4 | 50.328 | 32.189 | 22.52 |
| sky130_fd_sc_hd__fa_4 | 798.2 | 798.2 / 468.4 | 62.173 | 47.009 | 27.53 |

## fa28, CMOS, pre-layout

Widths Wn_carry, Wp_carry, Wn_sum, Wp_sum, Wn_inv, Wp_inv (um); bounds fa28_bounds (via gen/fa28_cdl.tcl): lo {0.42 0.42 0.42 0.42 0.42 0.42}, hi {0.66 0.66 0.505 0.64 4.0 6.0}.
Ratios are ours / kit, given as fa_1 / fa_2 / fa_4.

| point | constraint (ps) | delay (ps) | RMS power (uW) | energy/tr. (fJ) | area (um^2) | widths (um) | delay ratio | power ratio | energy ratio | area ratio |
|---|---:|---:|---:|---:|---:|---|---|---|---|---|
| 0 (MS) | - | 344.2 | 29.470 | 15.662 | 25.02 | 0.42 0.42 0.42 0.42 0.42 0.42 | 0.60 / 0.60 / 0.43 | 0.78 / 0.59 / 0.47 | 0.64 / 0.49 / 0.33 | 1.25 / 1.11 / 0.91 |
| 1 | 333.9 | 333.8 | 29.800 | 15.734 | 25.02 | 0.430 0.445 0.425 0.420 0.420 0.420 | 0.58 / 0.59 / 0.42 | 0.79 / 0.59 / 0.48 | 0.64 / 0.49 / 0.33 | 1.25 / 1.11 / 0.91 |
| 2 | 323.8 | 323.1 | 30.128 | 15.729 | 25.02 | 0.420 0.470 0.420 0.420 0.420 0.420 | 0.56 / 0.57 / 0.40 | 0.80 / 0.60 / 0.48 | 0.64 / 0.49 / 0.33 | 1.25 / 1.11 / 0.91 |
| 3 | 313.5 | 313.1 | 30.516 | 15.839 | 25.02 | 0.420 0.495 0.435 0.420 0.420 0.420 | 0.54 / 0.55 / 0.39 | 0.81 / 0.61 / 0.49 | 0.64 / 0.49 / 0.34 | 1.25 / 1.11 / 0.91 |
| 4 | 303.7 | 303.7 | 31.038 | 15.864 | 25.02 | 0.425 0.535 0.425 0.420 0.420 0.420 | 0.53 / 0.53 / 0.38 | 0.83 / 0.62 / 0.50 | 0.64 / 0.49 / 0.34 | 1.25 / 1.11 / 0.91 |
| 5 | 294.6 | 294.3 | 31.634 | 15.931 | 25.02 | 0.440 0.580 0.420 0.420 0.420 0.420 | 0.51 / 0.52 / 0.37 | 0.84 / 0.63 / 0.51 | 0.65 / 0.49 / 0.34 | 1.25 / 1.11 / 0.91 |
| 6 (MD) | 285.5 | 285.3 | 35.025 | 16.641 | 25.02 | 0.420 0.615 0.425 0.515 0.420 0.510 | 0.49 / 0.50 / 0.36 | 0.93 / 0.70 / 0.56 | 0.68 / 0.52 / 0.35 | 1.25 / 1.11 / 0.91 |

End of the curve: no sizing met 276.8 ps (best found: D 285.3 ps P 35.025 uW (infeasible +3.1 %)) after 194 sims, 373 s.

## fa28, CMOS, post-layout

Widths Wn_carry, Wp_carry, Wn_sum, Wp_sum, Wn_inv, Wp_inv (um); bounds fa28_bounds (via gen/fa28_cdl.tcl): lo {0.42 0.42 0.42 0.42 0.42 0.42}, hi {0.66 0.66 0.505 0.64 4.0 6.0}.
Ratios are ours / kit, given as fa_1 / fa_2 / fa_4.

| point | constraint (ps) | delay (ps) | RMS power (uW) | energy/tr. (fJ) | area (um^2) | widths (um) | delay ratio | power ratio | energy ratio | area ratio |
|---|---:|---:|---:|---:|---:|---|---|---|---|---|
| 0 (MS) | - | 527.7 | 31.722 | 20.962 | 25.02 | 0.42 0.42 0.42 0.42 0.42 0.42 | 0.91 / 0.93 / 0.66 | 0.84 / 0.63 / 0.51 | 0.85 / 0.65 / 0.45 | 1.25 / 1.11 / 0.91 |
| 1 | 333.9 | 513.2 | 32.028 | 21.028 | 25.02 | 0.430 0.445 0.425 0.420 0.420 0.420 | 0.89 / 0.90 / 0.64 | 0.85 / 0.64 / 0.52 | 0.85 / 0.65 / 0.45 | 1.25 / 1.11 / 0.91 |
| 2 | 323.8 | 498.5 | 32.303 | 21.001 | 25.02 | 0.420 0.470 0.420 0.420 0.420 0.420 | 0.86 / 0.87 / 0.62 | 0.86 / 0.64 / 0.52 | 0.85 / 0.65 / 0.45 | 1.25 / 1.11 / 0.91 |
| 3 | 313.5 | 484.7 | 32.654 | 21.122 | 25.02 | 0.420 0.495 0.435 0.420 0.420 0.420 | 0.84 / 0.85 / 0.61 | 0.87 / 0.65 / 0.53 | 0.86 / 0.66 / 0.45 | 1.25 / 1.11 / 0.91 |
| 4 | 303.7 | 471.4 | 33.079 | 21.136 | 25.02 | 0.425 0.535 0.425 0.420 0.420 0.420 | 0.82 / 0.83 / 0.59 | 0.88 / 0.66 / 0.53 | 0.86 / 0.66 / 0.45 | 1.25 / 1.11 / 0.91 |
| 5 | 294.6 | 469.9 | 33.579 | 21.202 | 25.02 | 0.440 0.580 0.420 0.420 0.420 0.420 | 0.81 / 0.82 / 0.59 | 0.89 / 0.67 / 0.54 | 0.86 / 0.66 / 0.45 | 1.25 / 1.11 / 0.91 |
| 6 (MD) | 285.5 | 439.7 | 36.547 | 21.992 | 25.02 | 0.420 0.615 0.425 0.515 0.420 0.510 | 0.76 / 0.77 / 0.55 | 0.97 / 0.73 / 0.59 | 0.89 / 0.68 / 0.47 | 1.25 / 1.11 / 0.91 |

Post-layout / pre-layout, over these points: delay x1.53 to x1.60, RMS power x1.04 to x1.08.

## facpl, CPL, pre-layout

Widths Wm, Wpu, Win, Wip (um); bounds facpl_bounds (via gen/facpl_cdl.tcl): lo {0.42 0.42 0.42 0.42}, hi {1.37 2.65 2.56 2.65}.
Ratios are ours / kit, given as fa_1 / fa_2 / fa_4.

| point | constraint (ps) | delay (ps) | RMS power (uW) | energy/tr. (fJ) | area (um^2) | widths (um) | delay ratio | power ratio | energy ratio | area ratio |
|---|---:|---:|---:|---:|---:|---|---|---|---|---|
| 0 (MS) | - | 249.2 | 49.366 | 26.289 | 72.57 | 0.42 0.42 0.42 0.42 | 0.43 / 0.44 / 0.31 | 1.31 / 0.98 / 0.79 | 1.07 / 0.82 / 0.56 | 3.62 / 3.22 / 2.64 |
| 1 | 241.7 | 238.1 | 51.011 | 26.686 | 72.57 | 0.420 0.420 0.420 0.535 | 0.41 / 0.42 / 0.30 | 1.36 / 1.01 / 0.82 | 1.08 / 0.83 / 0.57 | 3.62 / 3.22 / 2.64 |
| 2 | 230.9 | 228.5 | 53.099 | 27.216 | 72.57 | 0.420 0.420 0.420 0.695 | 0.40 / 0.40 / 0.29 | 1.41 / 1.06 / 0.85 | 1.10 / 0.85 / 0.58 | 3.62 / 3.22 / 2.64 |

End of the curve: short (ci) run: MS point and two constraint steps only; the full curve was not finished this session, MD not reached.

## facpl, CPL, post-layout

Widths Wm, Wpu, Win, Wip (um); bounds facpl_bounds (via gen/facpl_cdl.tcl): lo {0.42 0.42 0.42 0.42}, hi {1.37 2.65 2.56 2.65}.
Ratios are ours / kit, given as fa_1 / fa_2 / fa_4.

| point | constraint (ps) | delay (ps) | RMS power (uW) | energy/tr. (fJ) | area (um^2) | widths (um) | delay ratio | power ratio | energy ratio | area ratio |
|---|---:|---:|---:|---:|---:|---|---|---|---|---|
| 0 (MS) | - | 660.9 | 88.135 | 81.422 | 72.57 | 0.42 0.42 0.42 0.42 | 1.14 / 1.16 / 0.83 | 2.34 / 1.75 / 1.42 | 3.30 / 2.53 / 1.73 | 3.62 / 3.22 / 2.64 |
| 1 | 241.7 | 664.2 | 88.912 | 81.799 | 72.57 | 0.420 0.420 0.420 0.535 | 1.15 / 1.16 / 0.83 | 2.36 / 1.77 / 1.43 | 3.32 / 2.54 / 1.74 | 3.62 / 3.22 / 2.64 |
| 2 | 230.9 | 669.1 | 90.082 | 82.366 | 72.57 | 0.420 0.420 0.420 0.695 | 1.16 / 1.17 / 0.84 | 2.39 / 1.79 / 1.45 | 3.34 / 2.56 / 1.75 | 3.62 / 3.22 / 2.64 |

Post-layout / pre-layout, over these points: delay x2.65 to x2.93, RMS power x1.70 to x1.79.

## Crosspoint of the CMOS and CPL curves

- pre-layout: no crosspoint. fa28 (CMOS) spans 285.3..344.2 ps, 29.47..35.03 uW; facpl (CPL) spans 228.5..249.2 ps, 49.37..53.10 uW; the delay ranges do not overlap. Shorter delays are reached only by facpl (CPL); every fa28 (CMOS) point needs less power than any point of the other curve (as the paper: CMOS for low power, CPL for short delay, here without a crosspoint).
- post-layout: no crosspoint. fa28 (CMOS) spans 439.7..527.7 ps, 31.72..36.55 uW; facpl (CPL) spans 660.9..669.1 ps, 88.14..90.08 uW; the delay ranges do not overlap. Every facpl point is dominated by an fa28 point (fa28 is at least as fast with less power): CMOS wins everywhere.

## Picking the drives

Rules (from the post-layout curves only; the crosspoint does not steer them; `sizing/adders.tcl`):

- **fa28_1**: the post-layout point with the least energy per transition (ties: smaller area, then shorter delay).
- **fa28_2**: Wn_carry, Wp_carry, Wn_sum, Wp_sum of the post-layout minimum-delay (MD) point; Inverter block Wn_inv/Wp_inv = 2 x (0.42, 0.63) um, folded into fingers (2 x output drive).
- **fa28_4**: Wn_carry, Wp_carry, Wn_sum, Wp_sum of the post-layout minimum-delay (MD) point; Inverter block Wn_inv/Wp_inv = 4 x (0.42, 0.63) um, folded into fingers (4 x output drive).
- **facpl_1**: the post-layout point with the least energy per transition (ties: smaller area, then shorter delay).
- **facpl_2**: Wm, Wpu of the post-layout minimum-delay (MD) point; Inverter block Win/Wip = 2 x (0.42, 0.63) um, folded into fingers (2 x output drive).

x1 is the cheapest point in energy (and area) the curve offers; x2 and x4 keep the fastest core and scale only the
output inverters, which is what a larger load needs (the core's own load does not change with the drive).

| cell | sizes by the rule (this run) | from post-layout point | library cell sizes (cells/<cell>/layout.tcl) | library = rule |
|---|---|---:|---|---|
| fa28_1 | 0.42 0.42 0.42 0.42 0.42 0.42 | 0 | 0.42 0.42 0.42 0.42 0.42 0.42 | yes |
| fa28_2 | 0.420 0.615 0.425 0.515 0.840 1.260 | 6 | 0.42 0.615 0.42 0.5 0.84 1.26 | **no**: rebuild the cell from the rule |
| fa28_4 | 0.420 0.615 0.425 0.515 1.680 2.520 | 6 | 0.42 0.615 0.42 0.5 1.68 2.52 | **no**: rebuild the cell from the rule |
| facpl_1 | 0.42 0.42 0.42 0.42 | 0 | 0.42 0.42 0.42 0.42 | yes |
| facpl_2 | 0.420 0.420 0.840 1.260 | 0 | 0.42 0.42 0.84 0.84 | **no**: rebuild the cell from the rule |

Library cells as built (generator at the sizes above; laid out, extracted with R and C, same bench). Ratios ours / kit, fa_1 / fa_2 / fa_4:

| cell | sizes | delay (ps) | RMS power (uW) | energy/tr. (fJ) | area (um^2) | delay ratio | energy ratio | area ratio |
|---|---|---:|---:|---:|---:|---|---|---|
| fa28_1 | 0.42 0.42 0.42 0.42 0.42 0.42 | 527.7 | 31.722 | 20.962 | 25.02 | 0.91 / 0.93 / 0.66 | 0.85 / 0.65 / 0.45 | 1.25 / 1.11 / 0.91 |
| fa28_2 | 0.42 0.615 0.42 0.5 0.84 1.26 | 507.7 | 43.816 | 27.325 | 32.53 | 0.88 / 0.89 / 0.64 | 1.11 / 0.85 / 0.58 | 1.63 / 1.44 / 1.18 |
| fa28_4 | 0.42 0.615 0.42 0.5 1.68 2.52 | 645.5 | 53.203 | 36.806 | 42.54 | 1.12 / 1.13 / 0.81 | 1.49 / 1.14 / 0.78 | 2.12 / 1.89 / 1.55 |
| facpl_1 | 0.42 0.42 0.42 0.42 | 660.9 | 88.135 | 81.422 | 72.57 | 1.14 / 1.16 / 0.83 | 3.30 / 2.53 / 1.73 | 3.62 / 3.22 / 2.64 |
| facpl_2 | 0.42 0.42 0.84 0.84 | 659.2 | 92.528 | 86.043 | 72.57 | 1.14 / 1.16 / 0.83 | 3.49 / 2.67 / 1.83 | 3.62 / 3.22 / 2.64 |

## fa28 against the kit: delay and energy at no more area

A point beats a kit cell when its post-layout delay and energy per transition are both lower and its area is not larger.

- **sky130_fd_sc_hd__fa_1** (20.02 um^2): **no fa28 point beats it** on delay and energy at no more area. Where each falls short: fa28 post point 0: area 1.25x; fa28 post point 1: area 1.25x; fa28 post point 2: area 1.25x; fa28 post point 3: area 1.25x; fa28 post point 4: area 1.25x; fa28 post point 5: area 1.25x; fa28 post point 6: area 1.25x; library fa28_1: area 1.25x; library fa28_2: energy 1.11x, area 1.63x; library fa28_4: delay 1.12x, energy 1.49x, area 2.12x.
- **sky130_fd_sc_hd__fa_2** (22.52 um^2): **no fa28 point beats it** on delay and energy at no more area. Where each falls short: fa28 post point 0: area 1.11x; fa28 post point 1: area 1.11x; fa28 post point 2: area 1.11x; fa28 post point 3: area 1.11x; fa28 post point 4: area 1.11x; fa28 post point 5: area 1.11x; fa28 post point 6: area 1.11x; library fa28_1: area 1.11x; library fa28_2: area 1.44x; library fa28_4: delay 1.13x, energy 1.14x, area 1.89x.
- **sky130_fd_sc_hd__fa_4** (27.53 um^2) is beaten by: fa28 post point 0 (delay 0.66x, energy 0.45x, area 0.91x); fa28 post point 1 (delay 0.64x, energy 0.45x, area 0.91x); fa28 post point 2 (delay 0.62x, energy 0.45x, area 0.91x); fa28 post point 3 (delay 0.61x, energy 0.45x, area 0.91x); fa28 post point 4 (delay 0.59x, energy 0.45x, area 0.91x); fa28 post point 5 (delay 0.59x, energy 0.45x, area 0.91x); fa28 post point 6 (delay 0.55x, energy 0.47x, area 0.91x); library fa28_1 (delay 0.66x, energy 0.45x, area 0.91x).

## Runtime

| stage | ngspice processes | ngspice runs (tran) | candidates refused by the generator | time (s) |
|---|---:|---:|---:|---:|
| fa28 pre-layout optimisation (MS + constraint steps) | 8 | 1942 | 1195 | 3909 |
| fa28 layout + R/C extraction of every point (Magic in the background while the optimiser runs; summed job time, not wall clock) | - | - | - | (12) |
| fa28 waiting for the last layouts after the optimiser | - | - | - | 2 |
| fa28 post-layout benches, side by side | 8 | 7 | - | 52 |
| **fa28 total** | | **1949** | | **3962** (66.0 min) |
| facpl pre-layout optimisation (MS + constraint steps) | 2 | 50 | 0 | 412 |
| facpl layout + R/C extraction of every point (Magic in the background while the optimiser runs; summed job time, not wall clock) | - | - | - | (26) |
| facpl waiting for the last layouts after the optimiser | - | - | - | 12 |
| facpl post-layout benches, side by side | 2 | 3 | - | 158 |
| **facpl total** | | **53** | | **582** (9.7 min) |
| kit fa_1/fa_2/fa_4 benches (extractions reused or run in the background) | 3 | 3 | - | 31 |
| drive cells: layout, extraction, bench | - | 5 | - | 60 |

This report merges 2 runs made side by side on the same machine (one per adder; saved results build/sizing_rfa/full/results.tcl, build/sizing_rf/ci/results.tcl); the figures below are those of the first.

fa28: the points were found by the run logged in `build/sizing_me/full_fa28_replay.log` and re-simulated for this report (identical pre-layout delays, checked to 0.05 ps); pre-layout time and runs from the log; layout wait and post-layout benches from the replay.

facpl: the points were found by the run logged in `build/logs/sizing.ci.log` and re-simulated for this report (identical pre-layout delays, checked to 0.05 ps).

Total: 28 ngspice runs, 170 s wall clock on 8 cores (load average 15.75/17.87/19.76 at the start, 15.56/17.21/19.25 at the end: other jobs shared the machine).

Acceptance (the full sizing of one adder in under 30 minutes on 8 cores):
- fa28: 66.0 min wall clock, 1949 ngspice runs, on 8 cores shared with other jobs (the logged run) -- **not met** on this loaded machine.
- facpl: no figure: this curve comes from a short (ci) run (9.7 min, 53 ngspice runs), not a full sizing.
Plot: `sizing.png`; data: `sizing_*.csv`.
