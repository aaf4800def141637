# The Liberty bench's time step (issue 16, "sign-off cost")

CI does not hold the figures of this report: they are the measurements of the study it describes (commands and commits named below), made once; CI runs the bench at the rule's steps (tests/bench.tcl) but does not repeat the 1 ps and finer-step comparisons, the CPU counts or the damage survey.

The bench (tests/bench.tcl) ran every transient at a fixed 1 ps step.  It now sets the step of each
deck by a rule of its own, from its own runs, and measures a current-mode line driver at the five
points where the Liberty damages bite and the four where its tables stray most from the simulation.  This report is the evidence: every figure at the rule's step
against 1 ps, a few against 0.25 ps (or a fifth of the rule's step), the CPU of every point both ways,
where each damage is caught, and the bench's CPU before and after.

Measured at commit 67fbd1c (the measurements began at 2eb9605; the commits between change the
Makefile, the harness, the characterizer's and DRC's scripts and their tests, nothing the bench reads:
lib/, tech/, cells/, scripts/libcompare.tcl and the extracted netlists are the same), with
tests/bench.tcl as committed with this report.  ngspice 45, the kit's .spiceinit beside each deck, PDK=ihp-sg13g2, one thread a
run, at most 3 ngspice runs at once on a shared 8-core machine.  CPU is user + system seconds
(`/usr/bin/time -f '%U %S %e'`); the machine's other load moved the same job's CPU by up to 20 %
between runs (the two "after" runs below).

## The rule

- Timing deck (one per point): step = min(step_max, edge / edge_steps) with step_max = 5 ps and
  edge_steps = 10, edge = the point's fastest output edge, the smaller of its rise and fall 20-80 %
  transitions as the bench measures them (a line's: between Vm -/+ 0.3 S).  The bench finds the edge
  itself: a first run at 5 ps; when edge/10 is finer than that, a rerun at edge/10 in the same
  window, accepted when its step is within 10 % (step_slack) of its own edge/10, at most 3 runs
  (step_tries).  One rerun sufficed at every point of every cell and corner.  The window's settle
  retries (doubling, at most 3 runs) come first, unchanged.  Each point records `step` (the result's),
  `steps` (every run's, in order) and `edge`.
- Pin-capacitance deck (pincaps, one per input slew): step = min(5 ps, ramp / 60) (cap_ramp_steps),
  the ramp being the input's 0-100 % ramp: 0.52 ps at the fastest slew, 1.11, 2.22, 4.44 ps, then
  5 ps from the 0.32 ns slew on.  Recorded per deck in `capsteps`.
- Line-capacitance deck (linecap, a 10 ns sine): 5 ps.
- Points: a current-mode line driver (its .cms.tcl says role driver: vl_wdrv_1, vl_sdrv_1) at
  {0 0} {0 e} {e e} {e-2 e-3} {2.5 3.5}; every other cell (vl_inv_1, vl_rx_1) at all 12.
- `bench::measure CELL CORNER DIR ?-step PS? ?-points LIST? ?-caps all|none|LIST?` and
  `tclsh tests/bench.tcl CELL CORNER DIR OUT` with the same options; without options as before.
  -step forces every deck to PS ps (no rule).

The pin-capacitance decks did not stay at 1 ps: with the drivers at five points they were the larger
part of a driver's bench (50-85 s of CPU a corner at 1 ps).  5 ps throughout moved the charge 1.6 % at
the fastest ramp (31 ps; the tolerance is 2 %): too coarse there, so the ramp bound.  ramp/30 was
within 0.31 % of 0.25 ps; ramp/60, kept, within 0.15 % (closer than 1 ps, 0.22 %) at nearly the same
cost (vl_sdrv_1 at tt: 35 s at ramp/30, 38 s at ramp/60, 79 s at 1 ps).

## Commands

The measurements were made by `tclsh tests/bench.tcl CELL CORNER DIR OUT` (the script form) and, for
the per-point figures, by `bench::measure` from a driver script in a scratch folder that timed every
ngspice run with `/usr/bin/time -f '%U %S %e'` (a copy of bench::run with that wrapper; not
committed).  Per cell (vl_inv_1, vl_rx_1, vl_wdrv_1, vl_sdrv_1) and corner (typ_1p20V_25C,
slow_1p08V_125C):

    bench::measure CELL CORNER DIR -step 1 -points $bench::points        ;# before: the former bench's very decks
    bench::measure CELL CORNER DIR -points $bench::points                ;# the rule, 12 points
    bench::measure CELL CORNER DIR -points {} (cap_ramp_steps 60)        ;# pin caps by their rule
    bench::measure CELL CORNER DIR -step 0.25 -points {}                 ;# pin caps at 0.25 ps (tt; vl_inv_1, vl_rx_1 at slow too)
    bench::measure vl_inv_1|vl_rx_1 CORNER DIR -step 0.25 -points $bench::points
    bench::measure vl_sdrv_1 typ_1p20V_25C DIR -step 0.155 -points {{0 0}} -caps none     ;# a fifth of the rule's 0.775 ps
    bench::measure vl_sdrv_1 typ_1p20V_25C DIR -step 0.176 -points {{0.5 0.5}} -caps none ;# a fifth of 0.878 ps
    bench::measure vl_sdrv_1|vl_wdrv_1 slow_1p08V_125C DIR -step 0.25 -points {{0 0}} -caps none
    bench::measure vl_wdrv_1 typ_1p20V_25C DIR -step 0.25 -points {{0 0}} -caps none
    time tclsh tests/bench.tcl CELL CORNER DIR OUT                       ;# after (twice), then bench::check

then `bench::check lib/vireo_link_<corner>.lib CELL CORNER M` on the "after" measurements, and
tests/stage1/liberty_bench.tcl and tests/stage1/liberty_bench_damage.tcl on them (the harness's
build/bench/<corner>/<cell>.M), and tests/stage1/bench_converged.tcl.

## Every figure: the rule against 1 ps (all 12 points)

Largest difference of the rule's figure from the 1 ps figure over the 12 points and both input
edges: the largest relative one, and the largest in units of the bench's own on-grid tolerance
(tol_time_on: 2 % or 0.5 ps; tol_energy_on: 1 %, a current-mode cell's with its static floor), with
where that one is.  Pin capacitance: the ramp/60 rule against 1 ps, every grid point of the table.

| cell | corner | delay | transition | energy | pin capacitance |
|---|---|---|---|---|---|
| vl_inv_1 | typ_1p20V_25C | +0.027 %; 0.01 tol at {e 0 rise} | +0.296 %; 0.15 tol at {2.5 3.5 rise} | +0.078 %; 0.08 tol at {0 e fall} | +0.145 % |
| vl_inv_1 | slow_1p08V_125C | -0.027 %; -0.01 tol at {0 0 rise} | +0.186 %; 0.08 tol at {0.5 0.5 rise} | +0.065 %; 0.07 tol at {0 e fall} | +0.147 % |
| vl_rx_1 | typ_1p20V_25C | +0.025 %; 0.01 tol at {e e rise} | +0.421 %; 0.21 tol at {e-0.5 0.5 rise} | +0.073 %; 0.07 tol at {e-2 e-3 rise} | +0.001 % |
| vl_rx_1 | slow_1p08V_125C | +0.032 %; 0.02 tol at {2.5 3.5 rise} | +0.485 %; 0.24 tol at {0.5 0.5 rise} | +0.057 %; 0.06 tol at {2.5 3.5 rise} | +0.001 % |
| vl_wdrv_1 | typ_1p20V_25C | -0.050 %; -0.03 tol at {0 0 rise} | -0.050 %; -0.02 tol at {0 0 fall} | +0.094 %; 0.06 tol at {0 0 fall} | +0.140 % |
| vl_wdrv_1 | slow_1p08V_125C | -0.064 %; -0.03 tol at {0 0 rise} | -0.019 %; -0.01 tol at {e-1 1 fall} | -0.163 %; 0.11 tol at {e-2 e-3 fall} | +0.156 % |
| vl_sdrv_1 | typ_1p20V_25C | +0.043 %; 0.02 tol at {e-2 e-3 fall} | +0.057 %; 0.03 tol at {e-2 e-3 fall} | -0.012 %; -0.01 tol at {e-0.5 0.5 rise} | +0.137 % |
| vl_sdrv_1 | slow_1p08V_125C | -0.037 %; -0.02 tol at {0 e rise} | +0.082 %; 0.04 tol at {e-2 e-3 fall} | +0.010 %; 0.01 tol at {e-1.5 1.5 rise} | +0.142 % |

Delays within 0.07 %, energies 0.17 % (at most 0.11 tolerances), the lines' transitions 0.09 %.  The
largest error of the rule is a CMOS output's transition at edges of 20-40 ps, where the step is
2-4 ps (vl_rx_1: 0.49 %, 0.24 tolerances at most); 1 ps puts 20-40 samples across those edges, the
rule 10, and the edge bends at its 80 % end (the interpolated crossing alone, a 0.25 ps
waveform taken at every 8th sample, moved 0.23 % of the 0.53 % a 2 ps run moved).  Edge/15 and edge/20
were tried on vl_inv_1 and vl_rx_1 (both corners): the largest transition error against 0.25 ps fell
to 0.09 and 0.05 tolerances, for 0.5-2.5 s more CPU a corner.  The drivers, already within 0.06 % of
the fine figures, would pay most: edge/15 cost vl_sdrv_1's five points 72 s against 48 s at tt and
116 s against 82 s at slow.
The rule keeps edge/10, the issue's: its largest error is within a quarter of the tolerance, the
share tests/stage1/bench_converged.tcl allows the step.

## The rule and 1 ps against a finer step

The 0.25 ps runs (all 12 points of vl_inv_1 and vl_rx_1) and, where the rule's step is under 1 ps
(vl_sdrv_1 at tt), a fifth of the rule's step.  Each row: the largest difference of the rule's (or
1 ps's) figure from the fine one.

| cell | corner | reference | against | delay | transition | energy | pin capacitance |
|---|---|---|---|---|---|---|---|
| vl_inv_1 | typ_1p20V_25C | 0.25 ps, 12 points | rule | +0.033 %; 0.02 tol at {e 0 rise} | +0.324 %; 0.15 tol at {2.5 3.5 rise} | +0.098 %; 0.10 tol at {0 e fall} | -0.133 % |
| vl_inv_1 | typ_1p20V_25C | 0.25 ps, 12 points | 1 ps | -0.013 %; -0.01 tol at {0 0 rise} | +0.239 %; 0.05 tol at {0 0 rise} | +0.034 %; 0.03 tol at {0 0 rise} | -0.207 % |
| vl_inv_1 | slow_1p08V_125C | 0.25 ps, 12 points | rule | -0.039 %; -0.02 tol at {0 0 rise} | +0.209 %; 0.08 tol at {0.5 0.5 rise} | +0.090 %; 0.09 tol at {0 e fall} | -0.143 % |
| vl_inv_1 | slow_1p08V_125C | 0.25 ps, 12 points | 1 ps | -0.012 %; -0.01 tol at {0 0 rise} | +0.053 %; 0.02 tol at {0 0 fall} | +0.030 %; 0.03 tol at {0 0 rise} | -0.216 % |
| vl_rx_1 | typ_1p20V_25C | 0.25 ps, 12 points | rule | +0.030 %; 0.02 tol at {2.5 3.5 rise} | +0.436 %; 0.19 tol at {e-1.5 1.5 rise} | +0.037 %; 0.04 tol at {0 0 rise} | +0.002 % |
| vl_rx_1 | typ_1p20V_25C | 0.25 ps, 12 points | 1 ps | +0.020 %; 0.01 tol at {0.5 0.5 rise} | +0.135 %; 0.05 tol at {0 0 rise} | -0.045 %; -0.04 tol at {e-2 e-3 rise} | +0.000 % |
| vl_rx_1 | slow_1p08V_125C | 0.25 ps, 12 points | rule | +0.039 %; 0.02 tol at {2.5 3.5 rise} | +0.443 %; 0.22 tol at {0.5 0.5 rise} | +0.029 %; 0.03 tol at {0 0 rise} | +0.001 % |
| vl_rx_1 | slow_1p08V_125C | 0.25 ps, 12 points | 1 ps | +0.012 %; 0.01 tol at {0 0 rise} | -0.116 %; -0.06 tol at {e 0 rise} | -0.033 %; -0.03 tol at {2.5 3.5 rise} | +0.000 % |
| vl_sdrv_1 | typ_1p20V_25C | 0.155 ps at {0 0} | rule | +0.012 %; 0.01 tol | +0.006 %; 0.00 tol | +0.013 %; 0.01 tol | -0.116 % (0.25 ps, all 64) |
| vl_sdrv_1 | typ_1p20V_25C | 0.155 ps at {0 0} | 1 ps | +0.023 %; 0.01 tol | +0.026 %; 0.00 tol | +0.013 %; 0.01 tol | -0.194 % (0.25 ps, all 64) |
| vl_sdrv_1 | typ_1p20V_25C | 0.176 ps at {0.5 0.5} | rule | +0.019 %; 0.01 tol | +0.019 %; 0.00 tol | +0.011 %; 0.01 tol | - |
| vl_sdrv_1 | typ_1p20V_25C | 0.176 ps at {0.5 0.5} | 1 ps | +0.026 %; 0.01 tol | +0.031 %; 0.01 tol | +0.011 %; 0.01 tol | - |
| vl_sdrv_1 | slow_1p08V_125C | 0.25 ps at {0 0} | rule | +0.019 %; 0.01 tol | +0.016 %; 0.00 tol | +0.011 %; 0.01 tol | - |
| vl_sdrv_1 | slow_1p08V_125C | 0.25 ps at {0 0} | 1 ps | -0.014 %; -0.01 tol | -0.021 %; -0.01 tol | +0.009 %; 0.01 tol | - |
| vl_wdrv_1 | typ_1p20V_25C | 0.25 ps at {0 0} | rule | -0.061 %; -0.03 tol | -0.055 %; -0.03 tol | +0.035 %; 0.03 tol | -0.130 % (0.25 ps, all 64) |
| vl_wdrv_1 | typ_1p20V_25C | 0.25 ps at {0 0} | 1 ps | -0.023 %; -0.01 tol | -0.008 %; -0.00 tol | -0.028 %; -0.03 tol | -0.206 % (0.25 ps, all 64) |
| vl_wdrv_1 | slow_1p08V_125C | 0.25 ps at {0 0} | rule | -0.061 %; -0.03 tol | -0.019 %; -0.01 tol | -0.018 %; -0.02 tol | - |
| vl_wdrv_1 | slow_1p08V_125C | 0.25 ps at {0 0} | 1 ps | -0.011 %; -0.01 tol | -0.003 %; -0.00 tol | -0.013 %; -0.01 tol | - |

1 ps itself is converged at the fastest edges: within 0.24 % (0.05 tolerances) of 0.25 ps on
vl_inv_1's 10 ps edge, within 0.03 % of a fifth of the rule's step on vl_sdrv_1's 7.7 ps edge.  A
line's edge converges far faster than a CMOS output's: the drivers' figures at the rule's step are
within 0.06 % of the fine ones.

## Pin capacitance

Largest difference over every grid point (8 slews x 8 loads, both edges); a line pin's one figure.
CPU of all the pin's decks.

| cell | corner | rule against 1 ps | rule against 0.25 ps | 1 ps against 0.25 ps | CPU 1 ps / rule (s) |
|---|---|---|---|---|---|
| vl_inv_1 | typ_1p20V_25C | +0.145 % | -0.133 % | -0.207 % | 2.5 / 1.9 |
| vl_inv_1 | slow_1p08V_125C | +0.147 % | -0.143 % | -0.216 % | 2.7 / 1.7 |
| vl_rx_1 | typ_1p20V_25C | +0.001 % | +0.002 % | +0.000 % | 2.5 / 0.6 |
| vl_rx_1 | slow_1p08V_125C | +0.001 % | +0.001 % | +0.000 % | 2.1 / 0.6 |
| vl_wdrv_1 | typ_1p20V_25C | +0.140 % | -0.130 % | -0.206 % | 49.4 / 31.1 |
| vl_wdrv_1 | slow_1p08V_125C | +0.156 % | - | - | 54.5 / 29.6 |
| vl_sdrv_1 | typ_1p20V_25C | +0.137 % | -0.116 % | -0.194 % | 78.7 / 39.2 |
| vl_sdrv_1 | slow_1p08V_125C | +0.142 % | - | - | 85.0 / 41.4 |

At 5 ps throughout the charge moved 1.4-1.6 % at the fastest slew (0.6 % at the second, 0.3 % at the
third, under 0.1 % from the fourth on), on every cell alike: the ramp, not the cell, sets it.

## CPU of every point: 1 ps / the rule

ngspice CPU seconds of each timing point's decks (every run, reruns included), with the rule's step
in ps.  * marks a driver point no longer measured.

| point | vl_inv_1 typ | vl_inv_1 slow | vl_rx_1 typ | vl_rx_1 slow | vl_wdrv_1 typ | vl_wdrv_1 slow | vl_sdrv_1 typ | vl_sdrv_1 slow |
|---|---|---|---|---|---|---|---|---|
| {0 0} | 0.10 / 0.19 (1.04) | 0.11 / 0.19 (1.67) | 0.72 / 1.11 (1.85) | 1.27 / 0.89 (2.91) | 1.68 / 0.44 (5) | 3.97 / 1.14 (5) | 6.05 / 6.55 (0.775) | 14.15 / 8.47 (1.33) |
| {0 e} | 0.53 / 0.18 (5) | 0.54 / 0.20 (5) | 4.50 / 0.96 (5) | 3.93 / 0.89 (5) | 22.76 / 4.41 (5) | 21.62 / 4.51 (5) | 34.17 / 17.34 (3.71) | 97.35 / 19.67 (5) |
| {e 0} | 0.30 / 0.13 (5) | 0.30 / 0.13 (5) | 2.43 / 1.61 (3.09) | 1.93 / 1.06 (4.23) | 5.24 / 1.11 (5)* | 5.04 / 1.13 (5)* | 7.11 / 3.71 (4.07)* | 20.99 / 4.79 (5)* |
| {e e} | 0.72 / 0.23 (5) | 0.73 / 0.22 (5) | 6.69 / 1.24 (5) | 5.51 / 1.20 (5) | 25.19 / 5.13 (5) | 25.22 / 5.15 (5) | 37.22 / 7.95 (5) | 113.25 / 23.05 (5) |
| {e-2 e-3} | 0.18 / 0.16 (5) | 0.19 / 0.11 (5) | 1.00 / 0.67 (3.85) | 0.88 / 0.31 (5) | 8.50 / 1.92 (5) | 8.51 / 1.92 (5) | 12.55 / 8.28 (2.62) | 38.16 / 16.03 (3.88) |
| {e-1 1} | 0.21 / 0.13 (5) | 0.20 / 0.12 (5) | 1.20 / 0.97 (2.61) | 1.14 / 0.75 (3.62) | 3.87 / 0.97 (5)* | 3.97 / 1.00 (5)* | 6.03 / 3.87 (2.81)* | 18.43 / 8.16 (3.67)* |
| {0.5 0.5} | 0.10 / 0.22 (1.38) | 0.11 / 0.18 (2.03) | 0.81 / 0.68 (1.91) | 1.35 / 0.91 (3.04) | 1.87 / 0.53 (5)* | 5.29 / 1.41 (5)* | 7.76 / 7.72 (0.878)* | 8.07 / 5.62 (1.51)* |
| {e-0.5 e-0.5} | 0.54 / 0.19 (5) | 0.56 / 0.20 (5) | 4.32 / 0.95 (5) | 4.06 / 0.91 (5) | 20.66 / 4.32 (5)* | 21.66 / 4.40 (5)* | 30.64 / 6.65 (5)* | 93.93 / 19.56 (5)* |
| {0.5 e-0.5} | 0.42 / 0.15 (5) | 0.40 / 0.18 (5) | 3.68 / 1.00 (5) | 2.90 / 0.69 (5) | 18.21 / 3.74 (5)* | 20.09 / 3.84 (5)* | 27.15 / 14.30 (3.3)* | 81.60 / 17.66 (5)* |
| {e-0.5 0.5} | 0.28 / 0.14 (5) | 0.26 / 0.13 (5) | 1.58 / 1.15 (2.87) | 1.52 / 0.97 (3.95) | 4.33 / 1.04 (5)* | 5.90 / 1.05 (5)* | 6.56 / 3.86 (3.47)* | 19.59 / 4.66 (5)* |
| {2.5 3.5} | 0.13 / 0.12 (5) | 0.14 / 0.11 (5) | 0.52 / 0.49 (3.23) | 1.32 / 0.51 (5) | 6.94 / 1.52 (5) | 8.66 / 1.52 (5) | 10.18 / 8.29 (1.76) | 31.09 / 14.34 (3.05) |
| {e-1.5 1.5} | 0.19 / 0.13 (5) | 0.18 / 0.11 (5) | 1.01 / 0.83 (2.54) | 0.91 / 0.65 (3.59) | 4.36 / 1.08 (5)* | 4.90 / 1.11 (5)* | 6.66 / 4.65 (2.52)* | 22.10 / 9.47 (3.34)* |
| all 12 | 3.7 / 2.0 | 3.7 / 1.9 | 28.5 / 11.7 | 26.7 / 9.7 | 123.6 / 26.2 | 134.8 / 28.2 | 192.1 / 93.2 | 558.7 / 151.5 |
| pin caps | 2.5 / 1.9 | 2.7 / 1.7 | 2.5 / 0.6 | 2.1 / 0.6 | 49.4 / 31.1 | 54.5 / 29.6 | 78.7 / 39.2 | 85.0 / 41.4 |

At the fastest edges the rule costs as much as 1 ps or a little more (a 5 ps run, then the edge's
step); the savings are the long windows at 5 ps: vl_sdrv_1's dearest point, {e e} at slow, 113 s at
1 ps, 23 s by the rule.  vl_rx_1 costs about 1 s a point by the rule (10-12 s for all 12): it keeps
all 12.

## Line drivers: where the damages bite

Each of the 12 points alone (the measurement cut to that point) checked against the damaged copies
of tests/stage1/liberty_bench_damage.tcl that depend on the points: the three rise/fall swaps.  D: the
cell_rise/cell_fall swap caught (as both entries and nothing else), T: rise/fall_transition, P:
rise/fall_power; -: not caught at that point alone.  The doubled cell_rise table was caught at every
point; the damages to function, timing_sense, leakage and capacitance do not depend on the points.

| point | vl_wdrv_1 typ | vl_wdrv_1 slow | vl_sdrv_1 typ | vl_sdrv_1 slow |
|---|---|---|---|---|
| {0 0} | -TP | DTP | DTP | DTP |
| {0 e} | DTP | DTP | DTP | DTP |
| {e 0} | DT- | DTP | DTP | D-P |
| {e e} | DTP | DTP | DTP | D-P |
| {e-2 e-3} | DTP | DTP | --P | -TP |
| {e-1 1} | DTP | DTP | D-P | -TP |
| {0.5 0.5} | -T- | DT- | D-P | D-- |
| {e-0.5 e-0.5} | DTP | DTP | --P | --P |
| {0.5 e-0.5} | DTP | DTP | -TP | --P |
| {e-0.5 0.5} | -T- | -TP | --- | --- |
| {2.5 3.5} | DTP | DTP | --- | --- |
| {e-1.5 1.5} | -T- | -T- | --- | --- |

The drivers' points, and why each is kept:

- {0 0}: every swap (but vl_wdrv_1's delays at tt); the damage test's rise_power case at 0.9 and 1.1
  tolerances, on the grid.
- {0 e}: every swap, both drivers, both corners; the damage test's cell_rise case, on the grid.
- {e e}: the delay and power swaps everywhere; the longest window.
- {e-2 e-3}: the power swap everywhere (rise and fall energies 3-38 tolerances apart).
- {2.5 3.5}: off the grid, so that every Liberty entry is compared off the grid too; the damage
  test's cell_fall case.

The other seven points catch no swap that these five miss.  With the five points every comparison
of bench::check passes at both corners, its discern checks (rise told from fall by more than 2
tolerances somewhere) included: 43 comparisons a driver and corner, against 85 at 12 points.

But the five do not bound the rest: on the 1 ps measurements at all 12 points (bench::check against
the committed Liberty, |table - simulation| in units of its tolerance, per driver, corner and
entry), the dropped points strayed further than the kept ones in 21 of 24 cases, most at {e-0.5 0.5}
(the bilinear interpolation between a slow ramp's rows at the shortest lines: delays and transitions
up to 0.31 and 0.45 tolerances, against 0.01-0.05 at the five).  So each entry's worst point is kept
too: {e-0.5 0.5}, {e-1.5 1.5} (vl_sdrv_1's transitions at tt), {e 0} (vl_sdrv_1's fall energy, 0.47
tolerances at tt) and {e-0.5 e-0.5} (vl_sdrv_1's rise energy at tt).  With these nine the kept
points hold every entry's worst of that data (24 of 24); the three dropped, {e-1 1}, {0.5 0.5} and
{0.5 e-0.5}, catch no damage the nine miss.  67 comparisons a driver and corner.

## Against the committed Liberty

`bench::check` of the "after" measurements against lib/vireo_link_<corner>.lib: 528 comparisons, no
failure (vl_inv_1 and vl_rx_1 97 and 81 at each corner, the drivers 43); with the drivers' nine
points (the Makefile's bench jobs, `make check` at the commit that adds them), 624, no failure.  The closest to its
tolerance, 0.85 of it, are the same two as at 1 ps: vl_inv_1's rise_power off the grid at tt (the
interpolation) and vl_rx_1's input capacitance at slow (+1.7 %); at 1 ps, 696 comparisons (the
drivers at 12 points), no failure.  tests/stage1/liberty_bench.tcl and
tests/stage1/liberty_bench_damage.tcl, run on these measurements, pass (every damage caught as its
entry, every 0.9/1.1-tolerance case as it should).

## The bench's CPU, before and after

Total CPU of one measurement job (`tclsh tests/bench.tcl CELL CORNER DIR OUT`), seconds.  Before:
1 ps, 12 points, pin capacitance at 1 ps.  "The step rule alone": 12 points, pin capacitance still at
1 ps.  After: the rule, the cell's points, pin capacitance by its rule; two runs, at different loads
of the machine.

| cell | corner | before: 1 ps, 12 points | the step rule alone (12 points, pin caps at 1 ps) | after, run 1 | after, run 2 | after / before |
|---|---|---|---|---|---|---|
| vl_sdrv_1 | typ_1p20V_25C | 273.9 | 170.5 | 95.7 | 116.2 | 0.35-0.42 |
| vl_sdrv_1 | slow_1p08V_125C | 651.2 | 231.2 | 140.8 | 160.0 | 0.22-0.25 |
| vl_wdrv_1 | typ_1p20V_25C | 176.0 | 76.8 | 50.8 | 53.9 | 0.29-0.31 |
| vl_wdrv_1 | slow_1p08V_125C | 192.8 | 84.3 | 45.5 | 60.7 | 0.24-0.31 |
| vl_rx_1 | typ_1p20V_25C | 32.4 | 15.2 | 15.6 | 16.7 | 0.48-0.51 |
| vl_rx_1 | slow_1p08V_125C | 30.3 | 12.8 | 16.1 | 15.9 | 0.53-0.53 |
| vl_inv_1 | typ_1p20V_25C | 7.6 | 5.4 | 5.1 | 7.0 | 0.66-0.91 |
| vl_inv_1 | slow_1p08V_125C | 7.8 | 5.3 | 5.0 | 7.0 | 0.64-0.91 |
| all | | 1372.0 | 601.4 | 374.4 | 437.3 | 0.27-0.32 |

With the drivers' nine points (the Makefile's bench jobs, 6 at once on the 8-core machine, its other
load light): vl_sdrv_1 171.0 / 259.4 s (typ / slow), vl_wdrv_1 80.9 / 79.3, vl_rx_1 17.3 / 16.7,
vl_inv_1 6.1 / 6.1: 637 s in all, 0.46 of before.

## The convergence check (tests/stage1/bench_converged.tcl)

It measures, at the first corner, a fixed set of points where the rule binds, by the rule and again
at a reference step of min(1 ps, the rule's step / 2), and compares every figure: delay, transition,
energy of both edges, the energy per cycle, every pin capacitance of the decks chosen.

| cell | what | the rule's step | reference | reference CPU (s) |
|---|---|---|---|---|
| vl_inv_1 | {0 0}, the fastest CMOS edge (9.9 ps) | 1.04 ps (edge/10) | 0.52 ps | 0.4 |
| vl_inv_1 | {e e}, the longest CMOS window (13 ns) | 5 ps | 1 ps | 1.3 |
| vl_inv_1 | pin A at slews 0 and 3 (the ramp bound, finest and coarsest) and 7 (5 ps, the longest deck) | 0.517, 4.44, 5 ps | 0.26, 1, 1 ps | 1.9 |
| vl_rx_1 | {0 0}, its fastest edge (18 ps), a line input | 1.85 ps (edge/10) | 0.925 ps | 1.2 |
| vl_rx_1 | its line pin's sine deck | 5 ps | 1 ps | 2.5-4.4 |
| vl_sdrv_1 | {0 0}, the fastest edge of the library (a line's, 7.7 ps) | 0.775 ps (edge/10) | 0.388 ps | 15-22 |
| vl_wdrv_1 | {e e}, the longest window (30 ns, a terminated line's tail) | 5 ps | 1 ps | 25-34 |

The first corner only: its edges are the fastest (vl_sdrv_1 7.7 ps against 13 ps at slow, vl_inv_1
9.9 against 16.5), so the edge bound is finest there; a window's length follows the load, not the
corner; and the rule's errors at both corners are alike (tables above).  The reference runs cost
50-66 s of CPU (with the machine's load), 13-15 % of the bench's 374-437 s; the two drivers' points,
which the issue asked for (the fastest edge, the longest window), are 40-56 s of it, about a tenth
alone, and the CMOS points, where the rule's error is largest, the rest.  The test also measures the
rule's side itself (some 15 s: the same decks as the bench's own jobs, which the harness can later
share); the whole test took 65-85 s of CPU.

Tolerance: a quarter of the bench's on-grid tolerances (time 0.5 % or 0.125 ps, energy 0.25 % with a
quarter of the static floor, capacitance 0.5 %): the step is one of several errors the bench's
tolerances must hold (the characterizer's step and measurement, the bench's own crossings), so the
rule may spend at most a quarter of them.  At the chosen points the rule is within 0.35 of that
quarter (vl_rx_1's transitions at {0 0}); the largest error measured anywhere, 0.24 tolerances
(vl_rx_1's transition at {0.5 0.5}, slow, against 1 ps), is inside the quarter too.  The comparing
part, `bconv::compare M R`, takes two measurement dicts; the test tries it on planted cases: each
kind of figure (a delay, a transition, an energy, a pin capacitance) moved to 1.1 and 0.9 of its
tolerance either way from the reference (fails at exactly that figure / passes), one point alone off
while the others pass, and garbled or empty input, which must fail: an empty measurement or
reference, a text that is no dict, no points and no capacitances, a figure missing, a figure not a
number, a point missing, the capacitances missing.

## Noticed

- The bench's tolerance comments said its own figures moved under 0.1 % between 1 and 0.25 ps; at
  vl_inv_1's fastest edge 1 ps moved the rise transition 0.24 % (0.05 tolerances, inside the 0.5 ps
  floor), and the pin capacitance at the fastest ramp 0.21 %.  The comments now give the rule's figures.
- A step of edge/10 is ample for a line's edge (within 0.06 % of a fifth of it) and marginal for a
  CMOS output's (0.5 %, a quarter of the tolerance): if the bench's tolerances are ever tightened,
  the CMOS cells want edge/15 (0.09 tolerances), which costs them little; the drivers pay for it.
- The issue's figures for vl_sdrv_1's dearest point (58.1 s at 1 ps, 9.9 s by the rule) come from
  another run on another load; here its dearest point, {e e} at slow, took 113 s and 23 s of ngspice
  CPU, at tt 37 s and 8 s.
