# The characterizer's halved-step check: which points bound the rest

CI does not hold the figures of this report: they are from the one-off runs it names (halved step at every point), not repeated by CI; CI's own convergence check, at the tables' corners, is tests/stage1/char_converged.tcl, which prints its figures in each run.

Issue 16: a first version of `tests/conv.tcl` and `tests/stage1/char_converged.tcl` reran, for every logic cell at
every corner, only the four corners of each table (slew index 0 and 7, load index 0 and 7) and the
static currents at the halved time step (`char::stepscale 0.5`), and set them against the build's
characterization (limit: 0.5 %; a current-mode cell's energies: or 0.1 fJ). Here a full
characterization at the halved step is set against the build's at every point, to see whether those
corners bound the other 60 points.

**What was run.**
- Halved step, every point, 4 cells x 2 corners: `tclsh scripts/characterize.tcl -jobs 2 -out <run folder> -stepscale 0.5`.
  1107 ngspice runs (8 x 129 decks and 75 reruns), 2386 s CPU (user + system, ngspice included),
  1197 s wall on 2 jobs.
- The build's characterization at the normal step: `build/char/<corner>/<cell>.tcl` as the Makefile makes it
  (`characterize.tcl -jobs 1 -cells <cell> -corners <corner>`, one job a cell and corner): 1107 ngspice runs, 1324 s CPU in all.
- Source: commit 2eb9605 with uncommitted changes in `scripts/characterize.tcl` (the `-corners`
  option, the per-point input capacitance tables); that file is byte-identical to the one committed
  since in 585419b. Both runs read the same extracted netlists (`build/ext`). In every row of the
  halved run the fastest output edge (which sets the row's time step) was at load index 0, so its
  corner points were made with the same steps as the ones `tests/conv.tcl` makes.
- Compared (a Tcl script outside the repository): every arc's `cell_rise`, `cell_fall`,
  `rise_transition`, `fall_transition`, `rise_power`, `fall_power` at all 64 points, the input
  capacitance per point (`pins A rise_table` / `fall_table`), vl_rx_1's line capacitance and the leakage
  per state: 3858 figures. Deviation: (halved - build) / halved; limit used: |halved - build| / (0.005
  |halved| + floor), floor 0.1 fJ for a current-mode cell's energies, else 0; "bound": the largest limit
  used at the 4 corners >= the largest at the other 60 points (for a figure without floor, the same as
  comparing |deviation|).

Points: `s<i>` slew index of 0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28, 2.5074 ns; `l<k>` load index
of 1, 2.5, 5, 10, 20, 50, 120, 300 fF (vl_inv_1, vl_rx_1) or the reference wire at 0.25, 0.5, 1, 1.5,
2, 3, 4, 6 mm (66.7 fF to 1.60 pF; vl_wdrv_1, vl_sdrv_1). typ: typ_1p20V_25C; slow: slow_1p08V_125C.
Largest |deviation|; for the current-mode cells' energies also the largest |halved - build| in fJ (its point).

| cell | entry | typ: 4 corners | typ: other 60, largest (point) | slow: 4 corners | slow: other 60, largest (point) | corners bound (typ, slow) | limit used, corners / other (typ; slow) |
|---|---|---|---|---|---|---|---|
| vl_inv_1 | cell_rise | 0.065 % | 0.065 % (s6 l0) | 0.012 % | 0.043 % (s6 l0) | **no**, **no** | 0.13 / 0.13; 0.02 / 0.09 |
| vl_inv_1 | cell_fall | 0.080 % | 0.075 % (s7 l1) | 0.065 % | 0.045 % (s6 l0) | yes, yes | 0.16 / 0.15; 0.13 / 0.09 |
| vl_inv_1 | rise_transition | 0.251 % | 0.193 % (s5 l0) | 0.118 % | 0.164 % (s4 l0) | yes, **no** | 0.50 / 0.39; 0.24 / 0.33 |
| vl_inv_1 | fall_transition | 0.143 % | 0.204 % (s3 l0) | 0.217 % | 0.167 % (s2 l0) | **no**, yes | 0.29 / 0.41; 0.43 / 0.33 |
| vl_inv_1 | rise_power | 0.015 % | 0.041 % (s3 l7) | 0.118 % | 0.091 % (s1 l7) | **no**, yes | 0.03 / 0.08; 0.24 / 0.18 |
| vl_inv_1 | fall_power | 0.022 % | 0.065 % (s1 l0) | 0.110 % | 0.065 % (s5 l7) | **no**, yes | 0.04 / 0.13; 0.22 / 0.13 |
| vl_inv_1 | A rise_cap | 0.347 % | 0.347 % (s0 l6) | 0.415 % | 0.417 % (s0 l3) | **no**, **no** | 0.69 / 0.69; 0.83 / 0.83 |
| vl_inv_1 | A fall_cap | 0.270 % | 0.272 % (s0 l3) | 0.334 % | 0.339 % (s0 l2) | **no**, **no** | 0.54 / 0.54; 0.67 / 0.68 |
| vl_rx_1 | cell_rise | 0.002 % | 0.003 % (s7 l5) | 0.001 % | 0.002 % (s7 l6) | **no**, **no** | 0.00 / 0.01; 0.00 / 0.00 |
| vl_rx_1 | cell_fall | 0.003 % | 0.005 % (s3 l0) | 0.001 % | 0.003 % (s5 l1) | **no**, **no** | 0.01 / 0.01; 0.00 / 0.01 |
| vl_rx_1 | rise_transition | 0.214 % | 0.262 % (s5 l1) | 0.209 % | 0.237 % (s6 l1) | **no**, **no** | 0.43 / 0.52; 0.42 / 0.47 |
| vl_rx_1 | fall_transition | 0.120 % | 0.218 % (s2 l0) | 0.117 % | 0.204 % (s4 l0) | **no**, **no** | 0.24 / 0.44; 0.23 / 0.41 |
| vl_rx_1 | rise_power | 0.042 %, 0.016 fJ | 0.047 % (s6 l7), 0.014 fJ (s6 l7) | 0.011 %, 0.003 fJ | 0.017 % (s6 l7), 0.004 fJ (s6 l7) | **no**, **no** | 0.05 / 0.06; 0.01 / 0.02 |
| vl_rx_1 | fall_power | 0.031 %, 0.014 fJ | 0.030 % (s6 l7), 0.013 fJ (s7 l1) | 0.019 %, 0.005 fJ | 0.011 % (s7 l2), 0.003 fJ (s7 l2) | yes, yes | 0.04 / 0.04; 0.02 / 0.01 |
| vl_wdrv_1 | cell_rise | 0.020 % | 0.026 % (s1 l0) | 0.006 % | 0.019 % (s0 l1) | **no**, **no** | 0.04 / 0.05; 0.01 / 0.04 |
| vl_wdrv_1 | cell_fall | 0.019 % | 0.019 % (s2 l0) | 0.034 % | 0.035 % (s1 l0) | **no**, **no** | 0.04 / 0.04; 0.07 / 0.07 |
| vl_wdrv_1 | rise_transition | 0.065 % | 0.050 % (s2 l0) | 0.043 % | 0.091 % (s3 l0) | yes, **no** | 0.13 / 0.10; 0.09 / 0.18 |
| vl_wdrv_1 | fall_transition | 0.029 % | 0.066 % (s5 l0) | 0.059 % | 0.091 % (s1 l0) | **no**, **no** | 0.06 / 0.13; 0.12 / 0.18 |
| vl_wdrv_1 | rise_power | 0.062 %, 0.024 fJ | 0.305 % (s3 l7), 0.118 fJ (s3 l7) | 0.321 %, 0.101 fJ | 0.716 % (s4 l5), 0.168 fJ (s2 l7) | **no**, **no** | 0.08 / 0.40; 0.39 / 0.65 |
| vl_wdrv_1 | fall_power | 0.288 %, 0.085 fJ | 1.034 % (s3 l5), 0.065 fJ (s2 l7) | 0.126 %, 0.031 fJ | 1.337 % (s3 l5), 0.117 fJ (s1 l7) | yes, **no** | 0.34 / 0.26; 0.14 / 0.52 |
| vl_wdrv_1 | A rise_cap | 0.410 % | 0.465 % (s2 l4) | 0.415 % | 0.486 % (s3 l5) | **no**, **no** | 0.82 / 0.93; 0.83 / 0.97 |
| vl_wdrv_1 | A fall_cap | 0.330 % | 0.420 % (s2 l0) | 0.339 % | 0.458 % (s3 l1) | **no**, **no** | 0.66 / 0.84; 0.68 / 0.92 |
| vl_sdrv_1 | cell_rise | 0.039 % | 0.042 % (s6 l0) | 0.029 % | 0.030 % (s7 l2) | **no**, **no** | 0.08 / 0.08; 0.06 / 0.06 |
| vl_sdrv_1 | cell_fall | 0.038 % | 0.040 % (s7 l1) | 0.034 % | 0.036 % (s0 l3) | **no**, **no** | 0.08 / 0.08; 0.07 / 0.07 |
| vl_sdrv_1 | rise_transition | 0.034 % | 0.048 % (s5 l2) | 0.033 % | 0.046 % (s7 l3) | **no**, **no** | 0.07 / 0.10; 0.07 / 0.09 |
| vl_sdrv_1 | fall_transition | 0.026 % | 0.043 % (s5 l2) | 0.048 % | 0.056 % (s7 l4) | **no**, **no** | 0.05 / 0.09; 0.10 / 0.11 |
| vl_sdrv_1 | rise_power | 0.011 %, 0.039 fJ | 0.169 % (s2 l7), 0.596 fJ (s2 l7) | 0.044 %, 0.135 fJ | 0.241 % (s1 l7), 0.731 fJ (s1 l7) | **no**, **no** | 0.02 / 0.32; 0.08 / 0.45 |
| vl_sdrv_1 | fall_power | 0.032 %, 0.128 fJ | 0.169 % (s3 l7), 0.689 fJ (s3 l7) | 0.084 %, 0.284 fJ | 0.269 % (s3 l7), 0.914 fJ (s3 l7) | **no**, **no** | 0.06 / 0.32; 0.16 / 0.51 |
| vl_sdrv_1 | A rise_cap | 0.237 % | 0.237 % (s0 l2) | 0.380 % | 0.381 % (s0 l6) | **no**, **no** | 0.47 / 0.47; 0.76 / 0.76 |
| vl_sdrv_1 | A fall_cap | 0.219 % | 0.219 % (s0 l4) | 0.358 % | 0.359 % (s0 l6) | **no**, **no** | 0.44 / 0.44; 0.72 / 0.72 |

Leakage per state (every cell) and vl_rx_1's line capacitance come from the DC operating point and
an AC analysis, without a time step: identical at both steps.

**Conclusion.**
- Every point is within the test's limit: all 3858 figures, at both corners. The most of the limit
  used is 0.97: vl_wdrv_1's input rise capacitance, slow, s3 (0.16 ns), +0.486 %.
- The four corners do **not** bound the rest. In 50 of the 60 cell x corner x table cases an
  interior point moves more than every corner; in 23 by 0.05 of the limit or more, the others by
  little (vl_rx_1's delays: 0.003 % against 0.002 %). The cases that matter:
  - vl_wdrv_1's input capacitance moves most at mid slews, s2 and s3 (0.08, 0.16 ns), alike along
    the load axis: 0.97 / 0.93 of the limit (slow / typ) against 0.83 / 0.82 at the corners. The
    halved step gives the larger input capacitance at 752 of the 768 table points (all cells); the
    16 others are vl_inv_1's typ s3 row.
  - The drivers' energies move most at mid slews (s1 to s4) and the largest load, l7: vl_sdrv_1
    0.914 fJ (0.269 %) at slow s3 l7, 0.51 of the limit against 0.16 at the corners; vl_wdrv_1
    0.168 fJ at slow s2 l7, 0.65 against 0.39. vl_wdrv_1's largest relative deviations (1.03 % typ,
    1.34 % slow, `fall_power` s3 l5) lie where its energy passes zero (about -2 fJ): 0.02 and 0.03 fJ,
    inside the 0.1 fJ floor.
  - Transitions: vl_rx_1's up to 0.262 % (typ s5 l1) against 0.214 % at the corners, vl_inv_1's fall
    0.204 % (typ s3 l0) against 0.143 %.
- So today's data does not show that the corners bound the rest: the corner check is a sample, and
  the full tables pass today with 3 % of the limit to spare at vl_wdrv_1's mid-slew input
  capacitance, where its corners have 17 %. No small fixed set bounds them either: with slew rows
  s2 and s3 added at l0 and l7, 38 of the 60 cases are still exceeded elsewhere (mostly by little);
  with s1 to s4, 30. The first version's comments said that the corners bound the rest; this data
  does not support that, and they were changed (below).

**What the check runs now.** Every logic cell at every corner, at each table's four corners and,
listed in `tests/cases/conv_points.tcl` (read from this run's comparison), each table's worst point
(the largest limit used, per cell, corner and entry: the six timing and energy tables and the input
capacitance of each edge), with the first point of each such point's slew row (its output edge sets
the row's time-deck step, as in the characterization). So on this run the points checked hold every
table's worst point: 46 points besides the corners (4 to 7 a cell and corner), 9 to 14 points a cell
and corner in all. A cell or corner the file does not list is refused (`tests/conv.tcl`), so a new
cell brings this comparison with it. Cost of the check's jobs (`make` in the pool, `tests/conv.tcl`,
at the commit that adds the list, on an 8-core machine shared with other runs): 552 CPU-s for 686
figures (vl_sdrv_1 276, vl_wdrv_1 120, vl_rx_1 97, vl_inv_1 8), against 170 CPU-s for 258 figures at
the corners alone; the points of the drivers' largest load (6 mm of wire) cost most.
