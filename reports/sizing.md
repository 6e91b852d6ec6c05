# Sizing: optimal power-delay curves

Written by `tclsh sizing/run.tcl -report '/work/main/build/sizing_q/full/results.tcl /work/main/build/sizing_p/full/results.tcl'` from saved runs (one per adder, see Runtime); `make sizing` (`tclsh sizing/run.tcl -adder all -mode full -jobs 6`) rewrites it from one run. Do not edit by hand.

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

End of the curve: no sizing met 276.8 ps (best found: D 285.3 ps P 35.025 uW (infeasible +3.1 %)) after 194 sims, 525 s.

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
| 1 | 241.7 | 241.4 | 50.417 | 26.533 | 72.57 | 0.420 0.420 0.420 0.490 | 0.42 / 0.42 / 0.30 | 1.34 / 1.00 / 0.81 | 1.08 / 0.82 / 0.56 | 3.62 / 3.22 / 2.64 |
| 2 | 234.2 | 234.1 | 51.776 | 26.870 | 72.57 | 0.420 0.420 0.420 0.590 | 0.41 / 0.41 / 0.29 | 1.38 / 1.03 / 0.83 | 1.09 / 0.83 / 0.57 | 3.62 / 3.22 / 2.64 |
| 3 (MD) | 227.0 | 226.9 | 53.597 | 27.363 | 72.57 | 0.420 0.420 0.420 0.740 | 0.39 / 0.40 / 0.28 | 1.42 / 1.06 / 0.86 | 1.11 / 0.85 / 0.58 | 3.62 / 3.22 / 2.64 |

End of the curve: no sizing met 220.1 ps (best found: D 223.6 ps P 55.127 uW (infeasible +1.6 %)) after 283 sims, 747 s.

## facpl, CPL, post-layout

Widths Wm, Wpu, Win, Wip (um); bounds facpl_bounds (via gen/facpl_cdl.tcl): lo {0.42 0.42 0.42 0.42}, hi {1.37 2.65 2.56 2.65}.
Ratios are ours / kit, given as fa_1 / fa_2 / fa_4.

| point | constraint (ps) | delay (ps) | RMS power (uW) | energy/tr. (fJ) | area (um^2) | widths (um) | delay ratio | power ratio | energy ratio | area ratio |
|---|---:|---:|---:|---:|---:|---|---|---|---|---|
| 0 (MS) | - | 660.9 | 88.135 | 81.422 | 72.57 | 0.42 0.42 0.42 0.42 | 1.14 / 1.16 / 0.83 | 2.34 / 1.75 / 1.42 | 3.30 / 2.53 / 1.73 | 3.62 / 3.22 / 2.64 |
| 1 | 241.7 | 662.9 | 88.600 | 81.645 | 72.57 | 0.420 0.420 0.420 0.490 | 1.15 / 1.16 / 0.83 | 2.36 / 1.76 / 1.43 | 3.31 / 2.54 / 1.74 | 3.62 / 3.22 / 2.64 |
| 2 | 234.2 | 665.8 | 89.293 | 81.985 | 72.57 | 0.420 0.420 0.420 0.590 | 1.15 / 1.17 / 0.83 | 2.37 / 1.77 / 1.44 | 3.33 / 2.55 / 1.74 | 3.62 / 3.22 / 2.64 |
| 3 (MD) | 227.0 | 670.4 | 90.309 | 82.518 | 72.57 | 0.420 0.420 0.420 0.740 | 1.16 / 1.18 / 0.84 | 2.40 / 1.79 / 1.45 | 3.35 / 2.56 / 1.76 | 3.62 / 3.22 / 2.64 |

Post-layout / pre-layout, over these points: delay x2.65 to x2.95, RMS power x1.68 to x1.79.

## Crosspoint of the CMOS and CPL curves

- pre-layout: no crosspoint. fa28 (CMOS) spans 285.3..344.2 ps, 29.47..35.03 uW; facpl (CPL) spans 226.9..249.2 ps, 49.37..53.60 uW; the delay ranges do not overlap. Shorter delays are reached only by facpl (CPL); every fa28 (CMOS) point needs less power than any point of the other curve (as the paper: CMOS for low power, CPL for short delay, here without a crosspoint).
- post-layout: no crosspoint. fa28 (CMOS) spans 439.7..527.7 ps, 31.72..36.55 uW; facpl (CPL) spans 660.9..670.4 ps, 88.14..90.31 uW; the delay ranges do not overlap. Every facpl point is dominated by an fa28 point (fa28 is at least as fast with less power): CMOS wins everywhere.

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
| fa28_2 | 0.420 0.615 0.425 0.515 0.840 1.260 | 6 | 0.42 0.615 0.425 0.515 0.84 1.26 | yes |
| fa28_4 | 0.420 0.615 0.425 0.515 1.680 2.520 | 6 | 0.42 0.615 0.425 0.515 1.68 2.52 | yes |
| facpl_1 | 0.42 0.42 0.42 0.42 | 0 | 0.42 0.42 0.42 0.42 | yes |
| facpl_2 | 0.420 0.420 0.840 1.260 | 0 | 0.42 0.42 0.84 1.26 | yes |

Library cells as built (generator at the sizes above; laid out, extracted with R and C, same bench). Ratios ours / kit, fa_1 / fa_2 / fa_4:

| cell | sizes | delay (ps) | RMS power (uW) | energy/tr. (fJ) | area (um^2) | delay ratio | energy ratio | area ratio |
|---|---|---:|---:|---:|---:|---|---|---|
| fa28_1 | 0.42 0.42 0.42 0.42 0.42 0.42 | 527.7 | 31.722 | 20.962 | 25.02 | 0.91 / 0.93 / 0.66 | 0.85 / 0.65 / 0.45 | 1.25 / 1.11 / 0.91 |
| fa28_2 | 0.42 0.615 0.425 0.515 0.84 1.26 | 503.1 | 44.070 | 27.423 | 32.53 | 0.87 / 0.88 / 0.63 | 1.11 / 0.85 / 0.58 | 1.63 / 1.44 / 1.18 |
| fa28_4 | 0.42 0.615 0.425 0.515 1.68 2.52 | 638.8 | 53.463 | 36.910 | 42.54 | 1.11 / 1.12 / 0.80 | 1.50 / 1.15 / 0.79 | 2.12 / 1.89 / 1.55 |
| facpl_1 | 0.42 0.42 0.42 0.42 | 660.9 | 88.135 | 81.422 | 72.57 | 1.14 / 1.16 / 0.83 | 3.30 / 2.53 / 1.73 | 3.62 / 3.22 / 2.64 |
| facpl_2 | 0.42 0.42 0.84 1.26 | 685.0 | 95.364 | 89.572 | 75.07 | 1.19 / 1.20 / 0.86 | 3.63 / 2.78 / 1.91 | 3.75 / 3.33 / 2.73 |

## fa28 against the kit: delay and energy at no more area

A point beats a kit cell when its post-layout delay and energy per transition are both lower and its area is not larger.

- **sky130_fd_sc_hd__fa_1** (20.02 um^2): **no fa28 point beats it** on delay and energy at no more area. Where each falls short: fa28 post point 0: area 1.25x; fa28 post point 1: area 1.25x; fa28 post point 2: area 1.25x; fa28 post point 3: area 1.25x; fa28 post point 4: area 1.25x; fa28 post point 5: area 1.25x; fa28 post point 6: area 1.25x; library fa28_1: area 1.25x; library fa28_2: energy 1.11x, area 1.63x; library fa28_4: delay 1.11x, energy 1.50x, area 2.12x.
- **sky130_fd_sc_hd__fa_2** (22.52 um^2): **no fa28 point beats it** on delay and energy at no more area. Where each falls short: fa28 post point 0: area 1.11x; fa28 post point 1: area 1.11x; fa28 post point 2: area 1.11x; fa28 post point 3: area 1.11x; fa28 post point 4: area 1.11x; fa28 post point 5: area 1.11x; fa28 post point 6: area 1.11x; library fa28_1: area 1.11x; library fa28_2: area 1.44x; library fa28_4: delay 1.12x, energy 1.15x, area 1.89x.
- **sky130_fd_sc_hd__fa_4** (27.53 um^2) is beaten by: fa28 post point 0 (delay 0.66x, energy 0.45x, area 0.91x); fa28 post point 1 (delay 0.64x, energy 0.45x, area 0.91x); fa28 post point 2 (delay 0.62x, energy 0.45x, area 0.91x); fa28 post point 3 (delay 0.61x, energy 0.45x, area 0.91x); fa28 post point 4 (delay 0.59x, energy 0.45x, area 0.91x); fa28 post point 5 (delay 0.59x, energy 0.45x, area 0.91x); fa28 post point 6 (delay 0.55x, energy 0.47x, area 0.91x); library fa28_1 (delay 0.66x, energy 0.45x, area 0.91x).

## Runtime

| stage | ngspice processes | ngspice runs (tran) | candidates refused by the generator | time (s) |
|---|---:|---:|---:|---:|
| fa28 pre-layout optimisation (MS + constraint steps) | 6 | 1942 | 1195 | 2908 |
| fa28 layout + R/C extraction of every point (Magic in the background while the optimiser runs; summed job time, not wall clock) | - | - | - | (20) |
| fa28 waiting for the last layouts after the optimiser | - | - | - | 0 |
| fa28 post-layout benches, side by side | 6 | 7 | - | 87 |
| **fa28 total** | | **1949** | | **2995** (49.9 min) |
| fa28: CPU time of its ngspice processes (load-independent; / 6 cores = a lower bound of the wall time with the machine to ourselves, Magic not counted) | | | | 7535 CPU s = 20.9 min / 6 cores |
| facpl pre-layout optimisation (MS + constraint steps) | 4 | 1129 | 0 | 3232 |
| facpl layout + R/C extraction of every point (Magic in the background while the optimiser runs; summed job time, not wall clock) | - | - | - | (49) |
| facpl waiting for the last layouts after the optimiser | - | - | - | 0 |
| facpl post-layout benches, side by side | 4 | 4 | - | 20 |
| **facpl total** | | **1133** | | **3252** (54.2 min) |
| facpl: CPU time of its ngspice processes (load-independent; / 6 cores = a lower bound of the wall time with the machine to ourselves, Magic not counted) | | | | 5852 CPU s = 16.3 min / 6 cores |
| kit fa_1/fa_2/fa_4 benches (extractions reused or run in the background) | 3 | 3 | - | 52 |
| drive cells: layout, extraction, bench | - | 5 | - | 72 |

This report merges 2 runs made side by side on the same machine (one per adder; saved results /work/main/build/sizing_q/full/results.tcl, /work/main/build/sizing_p/full/results.tcl); the figures below are those of the first.

Total: 3093 ngspice runs, 3297 s wall clock on 6 cores (load average 0.87/1.24/1.63 at the start, 15.35/16.49/14.82 at the end: other jobs shared the machine).

Acceptance (the full sizing of one adder in under 30 minutes on 8 cores):
- fa28: 49.9 min wall clock, 1949 ngspice runs, on 6 cores shared with other jobs (load average 0.87 at the start of the run) -- **not met** on this loaded machine; its ngspice processes used 7535 CPU s, so with the 8 cores to itself at least 15.7 min.
- facpl: 54.2 min wall clock, 1133 ngspice runs, on 6 cores shared with other jobs (load average 0.87 at the start of the run) -- **not met** on this loaded machine; its ngspice processes used 5852 CPU s, so with the 8 cores to itself at least 12.2 min.
Plot: `sizing.png`; data: `sizing_*.csv`.
