# What the build and the checks cost (issue 16)

CI does not hold the times and CPU counts of this report: they are measurements of the runs named beside them, which depend on the machine and its load; CI prints its own run's times at its end (tests/run.tcl -report).

Every job of `make test` runs in make's one pool (NPROC jobs at once, each one process at a time);
each writes its wall and CPU seconds to build/times/ (scripts/timed.sh: user + system of everything
it ran), and `tests/run.tcl -report` prints each test's with the five largest jobs it reads.

## The runs

- **after**: `.ci/run` on a fresh clone of commit ebd39fb, empty HOME, `taskset -c 0,1` (so
  NPROC=2), on this project's 8-vCPU machine while a 2-core `make` (below) ran on two other vCPUs:
  1667 s wall, 38 passed, 1 failed (liberty_bench_kitcap: a call the bench's change broke, mended in
  d4b9f74; it costs 2 s).  3312 CPU-s in all: 3055 in build and check jobs, 257 in tests; 2 x 1667 =
  3334 core-s, so the pool kept both cores busy to the end.
- **build alone on 2 cores**: `make` (NPROC=2) on a fresh clone of ebd39fb, `taskset -c 2,3`, beside
  the run above: 16 min 37 s wall, 1946 CPU-s (characterization 1940 of it).
- **before and after side by side**: `.ci/run` on fresh clones of 2eb9605 (before) and d4b9f74
  (after: ebd39fb with the bench's pin-capacitance call mended), empty HOME, started together,
  `taskset -c 4,5` and `taskset -c 6,7` (2 cores each), while other runs used the other vCPUs:

  | | before (2eb9605) | after (d4b9f74) |
  |---|---|---|
  | wall | 2994 s (49.9 min): build 1016 s, then tests 1978 s | 1796 s (29.9 min), build and checks in one pool |
  | CPU (user + system, `time`) | 5889 s | 3559 s |
  | verdict | 37 passed, 0 failed | 39 passed, 0 failed |

  So the checks' share fell from 1978 s of wall after the build to about 1500 CPU-s in the pool
  (bench 553, convergence runs 631, tests 327), and the run as a whole by 40 %.

CPU seconds depend on what else the machine runs: the same characterization job took 377 CPU-s
(vl_sdrv_1, slow corner) beside 7 other jobs on 8 vCPUs, 441 to 549 CPU-s with two jobs pinned to two
vCPUs beside other pinned runs (the vCPUs of this machine share physical cores).  Compare figures
of one run with each other, and runs side by side; not figures of different runs.

- **with the independent link check** (issue 24): `.ci/run` on a fresh clone of f119c22, empty HOME,
  `taskset -c 0,1` (NPROC=2), the machine otherwise quiet: 2566 s (42.8 min) wall, 42 passed, 0
  failed; 5110 CPU-s: build and check jobs 4814 (the link check's 38 jobs 2627 (the 6 mm least-delay
  lines the dearest, 170-179 each), characterization 1135, bench 578, convergence runs 468),
  tests 296.  The link check is the largest part: CI's time grew from 20.1 min (f02f5f5) to 42.8.
- **with the view and report checks of issues 31-35**: `.ci/run` on a fresh clone of b3e3d51, empty
  HOME, `taskset -c 0,1` (NPROC=2), the machine otherwise quiet: 1816 s (30.3 min) wall, 48 passed,
  0 failed; build and check jobs 3329 CPU-s (the link check 1810, characterization 807, bench 388,
  convergence runs 320), tests 276.  The same jobs as at f119c22 took about 30 % less CPU (the
  machine's other load, above); the six new tests add about 40 CPU-s.

## Per step, per cell and corner (CPU-s, the "after" run; typ_1p20V_25C / slow_1p08V_125C)

| step (what it grows with) | vl_inv_1 (CMOS) | vl_rx_1 (receiver) | vl_wdrv_1 (driver) | vl_sdrv_1 (driver) |
|---|---|---|---|---|
| GDS + extraction (cells) | 0.7 | 0.7 | 0.7 | 0.7 |
| characterization (cells x corners x 64 points x arcs) | 22.6 / 25.0 | 188 / 188 | 221 / 258 | 432 / 541 |
| Liberty bench (cells x corners x 12 points; drivers 9) | 4.5 / 4.2 | 11.7 / 12.0 | 55 / 62 | 159 / 228 |
| convergence runs (cells x corners x 9-14 points) | 6.8 / 5.0 | 71 / 67 | 68 / 107 | 152 / 163 |

The LEF, the Liberty writer and the Verilog writer take under 0.5 s each.  A current-mode cell's
points carry its line: a driver's deck holds the driver, its companion and the terminating receiver,
and a 6 mm line settles for some 30 ns; those cells are 97 % of the characterization, 98 % of the
bench and 98 % of the convergence runs.

Tests (CPU-s, 257 in all): bench_converged 68 (its reference runs at the fine step: grows with the
cells in its plan), link_reduced 42 (the kit's repeated line: fixed), cms_windows 28 (current-mode
cells x link corners x lengths), block_drc 22 (the routed block: grows with the cells in it),
drc_abutment 22 (every cell beside every cell in both orientations: cells squared), drc_contexts 15,
drc_cells 13 and damage_drc_spacing 13 (one kit run each: nearly fixed), sim_extracted 7, the other
29 tests 27 together.

## Projection: the mission's library

About 30 cells: 16 CMOS logic cells, 10 current-mode (taken as 6 line drivers at the mean of the two
drivers, 4 receivers like vl_rx_1), 4 physical; 3 corners at the mean of the two corners' cost.

| step | today (4 logic cells, 2 corners) | projected | what drives it |
|---|---|---|---|
| characterization | 1875 | 9 900 | line drivers: 6 500 |
| Liberty bench | 535 | 2 600 | line drivers: 2 300 |
| convergence runs | 639 | 3 300 | line drivers: 2 200 |
| tests | 257 | 950 | drc_abutment 22 x (30/6)^2 = 550 |
| in all | 3 312 (1667 s on 2 cores) | 16 800 (about 140 min on 2 cores) | |

Past the 60-minute budget and past the 120-minute limit.  What would bring it under: the
characterizer's own cost (issue 17: one ngspice process per table, Vm as a DC value, no retries from
t = 0, and a line driver's table axes chosen from what it drives), the line drivers' bench and
convergence points at their fewest, and the abutment array's pairs chosen by what can meet (a row's
neighbours) rather than all pairs.

The same projection from the 2-core run at f02f5f5 (issue 17's first three steps in; per corner,
the mean of the two corners: characterization vl_inv_1 7.9, vl_rx_1 77, the drivers 241; bench 4.9,
15.3, 132; convergence runs 3.9, 35, 76):

| step | today (f02f5f5) | projected | of it, the 6 line drivers |
|---|---|---|---|
| characterization | 1134 | 5 600 | 4 300 |
| Liberty bench | 567 | 2 800 | 2 400 |
| convergence runs | 381 | 2 000 | 1 400 |
| tests | 297 | 1 000 | |
| in all | 2 382 (1208 s on 2 cores) | 11 400 (about 95 min on 2 cores) | 8 100 |

Still past the 60-minute budget and issue 17's 45 minutes.  The line drivers are 70 % of it; their
table axes as docs/cms-liberty.md proposes (7 slews x 5 lengths) would take some 1 900 CPU-s off
their characterization (about 80 min).  What more it takes is a product decision not yet made: the
drivers' bench and convergence points are set by evidence on today's grid (docs/reports/bench-step.md,
docs/reports/convergence.md) and would have to be chosen again on the smaller one.

## Counts, before (2eb9605) and after

| check | before | after |
|---|---|---|
| Liberty bench comparisons (liberty_bench) | 696 (every cell at 12 points) | 624 (line drivers at 9; the 3 dropped strayed less than the kept on the 1 ps data: docs/reports/bench-step.md) |
| bench measurements | 2: liberty_bench, and liberty_bench_damage measuring again | 1 a cell and corner, read by both |
| bench step | 1 ps throughout | min(5 ps, the point's fastest edge / 10), pin capacitance min(5 ps, ramp / 60); shown converged each landing at 5 timing points and 4 capacitance decks (bench_converged) |
| liberty_bench_damage cases | 49 damages, 80 tolerance-limit cases | the same 49 and 80, each caught at its entry |
| convergence (char_converged) | vl_inv_1's whole tables; the 3 current-mode cells' first and last slew rows | every cell, corner and arc at its table's 4 corners and each table's worst point of a whole halved-step run (docs/reports/convergence.md): 686 figures |
| DRC runs of the per-cell contexts (drc_cells) | 6 | 1 (contexts 320 um apart, each marker named by its context) |
| characterization ngspice runs | 1107 | 1107 (issue 17) |

## Issue 17 so far

Three steps of the characterizer since the runs above, each set against the one before side by side
(the same netlists, one job each, the same machine load), every value within the regeneration
tolerance (1 % / 0.5 ps):
- a current-mode cell's Vm as a DC source in its decks instead of a receiver copy in each (37f36c3):
  vl_sdrv_1 at typ 480 -> 394 CPU-s, every value within 4e-6;
- a row's energy decks each starting from the window the one before needed (37f36c3): at the slow
  corner the drivers' reruns from t = 0 fell from 47 to 8 (vl_sdrv_1) and 20 to 8 (vl_wdrv_1),
  every value within 2.3e-4;
- one ngspice process per table row (below).
`.ci/run` on 2 cores (`taskset -c 0,1`, fresh clone, empty HOME) at dceeaaa (the first two steps
and the characterizer split into scripts/char/): 1301 s (21.7 min), 39 passed; 2555 CPU-s, of them
characterization 1265, convergence runs 444, bench 503, tests 337.  At f02f5f5 (the row decks
below too): 1208 s (20.1 min), 39 passed; 2382 CPU-s, of them characterization 1134, convergence
runs 381, bench 567, tests 297.

### One ngspice process per table row

A slew row's decks of one kind (same arc and input slew; they differ only in the load capacitors
and the window) run in one ngspice process (1ea2c38): the circuit once, then per load in its
control section `alter` of the two load capacitors, `tran` at that point's window and step, the
point's measures as `meas` commands, a marker line, `destroy all`.  Each point's part of the log
is read with the per-point rules; a point that fails there (a failed measure, an error line, a
coarse step, an unsettled output, no marker of its own, a non-zero exit) is rerun alone with its
per-point deck and the retry rule.

The energy windows, fixed before a row's process starts: each load's first window takes the
factor the same load needed in the arc's row before (a load not yet seen: the nearest smaller
one's).  An energy deck costs about energy_steps steps whatever its window, so a window larger
than needed costs little, and one too short costs a process of its own.  Each arc's first row has
nothing to learn from and runs as before, one deck after another, each from its predecessor's
window: as a row deck, vl_sdrv_1's first row at the slow corner reran 6 of its 8 points alone
(58 s against 47 for the chain).  So a cell and corner takes 8 energy processes for its first
row, 7 energy row decks, 8 time row decks and the leakage run: 24, plus reruns.

Old (dceeaaa) against new (1ea2c38), side by side: for each cell and corner both at the same
time, one job each, `scripts/timed.sh T tclsh scripts/characterize.tcl -jobs 1 -out DIR -cells C
-corners K`, old pinned to vCPU 2 or 6 and new to 3 or 7 (`taskset`; two CI runs held vCPUs 0,1
and 4,5), two cell-corner pairs at once, both worktrees reading the same extracted netlists.
Every value of the written tables compared, new against old (delay, transition and power tables,
pin capacitances and their tables, leakage, Vm):

| cell, corner | CPU-s old / new | ngspice processes old / new | values | largest relative difference | largest time difference |
|---|---|---|---|---|---|
| vl_inv_1 typ | 24.5 / 11.0 | 129 / 24 | 539 | 0 | 0 ps |
| vl_inv_1 slow | 25.9 / 11.6 | 137 / 25 | 539 | 1.4e-5 (fall_power s2 l7) | 0 ps |
| vl_rx_1 typ | 100.2 / 83.9 | 129 / 24 | 410 | 0 | 0 ps |
| vl_rx_1 slow | 102.8 / 82.4 | 129 / 24 | 410 | 0 | 0 ps |
| vl_wdrv_1 typ | 184.5 / 171.7 | 129 / 24 | 541 | 0 | 0 ps |
| vl_wdrv_1 slow | 204.2 / 176.2 | 137 / 26 | 541 | 2.0e-3 (fall_power s6 l5: -3.7039 against -3.7113 fJ) | 0 ps |
| vl_sdrv_1 typ | 279.4 / 244.1 | 129 / 24 | 541 | 0 | 0 ps |
| vl_sdrv_1 slow | 284.8 / 221.3 | 137 / 25 | 541 | 2.4e-4 (rise_power s7 l2) | 0 ps |
| in all | 1206 / 1002 | 1056 / 196 | 4062 | | |

(Wall equals CPU within 0.2 s: one job each. The current-mode cells' one Vm run, the same in both,
is not in the counts.) Every value is within the regeneration tolerance (1 % / 0.5 ps); all delays,
transitions, pin capacitances, leakages and Vm are equal to the written digits. The differences are
energies at points whose window the new rule sets otherwise than the old (there each row started
from the first window and took its predecessor's factor); a point's measures in a row deck and in a
deck of its own agree exactly (tests/conv.tcl on vl_inv_1 at typ: all 224 figures equal, 14
processes instead of 21). Only power tables differ (2 values of vl_inv_1, 28 of vl_wdrv_1, 38 of
vl_sdrv_1, all at the slow corner). The saving is the start-up of some 112 processes a cell and
corner (0.12-0.13 s each by the issue's measure, some 55 % of vl_inv_1's CPU) and the slow corner's
reruns; the line drivers' decks are mostly transient steps, so they gain 7-22 %. In all 17 % (204
CPU-s) on these four cells.
