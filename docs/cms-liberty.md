# Current-mode cells in Liberty: the convention

CI does not hold the figures this page quotes (Vm, capacitances, currents, the axis study's deviations and CPU): they illustrate the convention and come from the runs each names. The Liberty files' own values are held to an independent bench by tests/stage1/liberty_bench.tcl, and the link's figures are docs/reports/link.md's.

How the characterizer (scripts/characterize.tcl), the Liberty writer (scripts/liberty.tcl) and the
independent bench (tests/bench.tcl) treat a current-mode cell, and what a user reads from the result.
A current-mode cell is one with a `cells/<c>/<c>.cms.tcl` beside its layout; it names the cell's role
(`driver` or `receiver`), its line pin, and its partner (a driver names the receiver that terminates
its line; a receiver names the driver its stated swing was measured with). Each Liberty file's header
repeats the convention and gives each such cell's numbers at its corner.

## What the tools can hold

OpenSTA and OpenROAD read NLDM tables indexed by input slew and output capacitance, with slew and
delay thresholds that are library-wide percentages of VDD; per-state `leakage_power` is the one slot
for a static current that OpenSTA's power report reads. There is no resistive load, no termination
and no pin whose levels are not the rails. A current-mode line swings about 100-130 mV around the
receiver's threshold Vm (link/cms/sizing.md, docs/reports/link.md), so its 20 % and 80 % of VDD are
never crossed.

## The choices

1. **Two numbers per line.** `Vm`, the receiver's own DC level with its line left to itself (at each
   corner: measured in every deck by a copy of the receiver with its line open), and `S`, the line
   swing for timing: the smallest far-end swing the receiver states (`swing pp` in
   `vl_rx_1.cms.tcl`, 80 mV), so that tables are for the worst swing the pair guarantees on the
   reference wire. A line pin's delay point is Vm; its slew is the time from Vm - 0.3 S to
   Vm + 0.3 S (the 20-80 % of S about Vm). Vm lies within a few mV of VDD/2 (0.606 V at tt,
   0.548 V at ss 1.08 V 125 C), so STA's 50 % point and this one agree to well under a
   picosecond of slope error; slews are consistent only between our line pins, and the header says so.
2. **A driver's load (vl_wdrv_1).** The table's load C stands for the line: each load is a lumped C
   with the driver's receiver (its extracted netlist, on supplies of its own, not counted) across it,
   the termination being the part of the real load that is not a capacitance. The load axis is the
   reference wire's C (link/wire.tcl, 0.267 fF/um) at `kit::char line_mm` (0.25-6 mm). A lumped C
   is faster than the distributed wire of the same C: the link's delay is the link bench's figure.
   No `min_capacitance` (the driver works into any shorter line).
3. **A receiver's input (vl_rx_1).** Driven by a source from Vm - S/2 to Vm + S/2 (a ramp whose
   20-80 % time is the table's slew); delay from Vm at the input to 50 % VDD at the output; the output
   tables are ordinary CMOS ones.
4. **A line input's capacitance.** The kit's definition (charge to the 50 % crossing over VDD/2)
   needs a rail-to-rail edge, and a terminated pin also conducts. The characterizer takes the pin's
   small-signal capacitance at Vm from an AC analysis at half the link's rate (500 MHz at 1 Gb/s,
   tech/wire.tcl: a 1010 pattern's fundamental), the imaginary part of the current of a 1 V source in
   series with the pin; rise and fall alike, no range. It depends on frequency: vl_rx_1's falls from
   64 fF at 10 MHz to 30 fF at 1 GHz as its amplifier's Miller part rolls off. The bench measures it
   apart: a 0.5 mV sine about Vm at the same frequency, its current's component in quadrature over four
   periods.
5. **Static current.** `leakage_power` per input state is VDD times the cell's supply current in
   that state: a driver's with its line terminated, a receiver's with its line held at Vm -/+ S/2.
   These are bias currents of tens of uA, not leakage; `cell_leakage_power` is their mean. The
   line current of a state flows from one cell's supply into the other's ground, so it is counted
   once, in the cell whose supply delivers it.
6. **Internal energy.** As for a CMOS cell: per edge, the mean of the charge VDD delivers and the
   charge VSS takes back over the window, each less its own static current of the final state over
   the window, times VDD, less half the load's C x VDD x dV (dV, the line's own swing). It is what
   STA must add to its per-state static power (which switches at the edge) to get the supply's
   energy; a line's current builds up over its edge, so at large loads the driver's value is
   negative. STA's switching power of a line net (C x VDD^2 per cycle) is VDD / dV too high: the
   link's energy per bit is the link bench's figure.
7. **A driver that works only beside another (vl_sdrv_1, the strong driver).** Its `.cms.tcl` names
   a `companion` (vl_wdrv_1): it is characterized, checked by the bench and simulated by funcsim with
   that driver on the same line and the same input, on a supply of its own (not counted), as the
   termination is. Its tables are then the transmitter's delay and transitions, its leakage and
   internal energy its own (the feedback inverter's bias current; the pair's pulse). The two are two
   cells on one net: a router connects both Y pins to the line (the routed test block,
   tests/cases/vl_chain.v, holds the pair). OpenSTA takes such a net as one with parallel drivers: it
   times a path through each driver, combining their drives into each one's delay, and gives the
   loads the larger of the two drivers' slews (the weak one's); the worst path is the weak driver's
   arc. The link's delay is the link bench's (docs/reports/link.md); issue 10 writes down how a user
   times the link in a block.
8. **Settling, and the two decks of a table point.** A line settles to no rail: a point has settled
   when its line moved less than 0.2 % of its own swing over the window's last quarter (a CMOS
   output: within 0.2 % of VDD of its rail). The terminated line's tail has a time constant of
   1-2 ns per pF (the termination's), so a driver's energy windows run to 20-40 ns, while its output
   edge can be 7 ps (vl_sdrv_1 at its smallest load). Each table point is therefore two decks: an
   energy deck over the settling window at a step of a thousandth of it (edges inside it are left to
   ngspice's error control), and then a time deck whose window only sees the output past its far
   slew point, at a tenth of the row's fastest edge. Both are halved in the convergence test
   (tests/stage1/char_converged.tcl: within 0.5 %). One deck at the fine step over the tail had cost
   40-75 CPU-minutes for vl_sdrv_1 alone; the four logic cells now take some 23 CPU-minutes.
9. **What STA's figure means.** The driver's arc ends at its own pin (the near end); STA adds an
   Elmore delay of the line from SPEF, which for a terminated line is not the link's delay. Users
   time the segment from the transmitter's input to the receiver's output with the link delay of the
   datasheet (docs/reports/link.md, per length and corner) as a constraint, and read the Liberty arcs
   for everything else (issue 10 writes this down with the block).

## A line driver's table axes (issue 17: a proposal, not yet in the flow)

**Proposed** for vl_wdrv_1 and vl_sdrv_1 (every line driver): input slews {0.0186 0.08 0.16 0.32 0.64
1.28 2.5074} ns and loads the reference wire's C at {0.25 1 2 4 6} mm: 7 x 5 = 35 points a table
instead of 64, 44 % of the drivers' characterization CPU saved. tech/kit.tcl still holds the
8 x 8 grid; the study ran on commit 7f6eeb0's characterizer and its tables (build/char).

### What it drives, and what drives it

- **Lengths.** The link's wire is 4 and 6 mm (LINK-SPEC.md, "The wire"). 6 mm is the longest: there
  the transmitter still receives every bit at 1 Gb/s at slow_1p08V_125C, with little to spare (its
  maximum 1.05 Gb/s, docs/reports/link.md), and vl_rx_1's swing window is stated for 4 and 6 mm; so
  6 mm (1.601 pF) stays the top, and max_capacitance. Short links gain little: the transmitter draws
  about 0.2 pJ/bit at 1 Gb/s at 4 and at 6 mm alike (static current and the strong pulse), the kit's
  least-delay repeated line about 0.14 pJ/bit a millimetre (0.553 at 4 mm, 0.857 at 6 mm), its least
  energy x delay line about 0.08; by proportion (not simulated) the repeated line draws less below
  1.5-2.5 mm. So 2, 4 and 6 mm are the lengths a user links.
- **But the axis is a capacitance**, and STA looks up the net's. A line routed without the reference
  wire's neighbours extracts at about 0.081 fF/um (KIT-FACTS.md), so a 4-6 mm line can present
  0.32-0.49 pF, 1.2-1.8 mm of the reference wire; the routed test block's short line
  (tests/cases/vl_chain.v) is little more than the receiver's pin. Hence 1 mm and the bottom,
  0.25 mm (0.067 pF); 4 and 6 mm are grid points, so the mission's lengths read simulated values.
- **Input slews.** The transmitter's input is both drivers' A pins, 7.9 fF (7.6 at slow). Into that,
  from the Liberty files' tables (rise/fall, typ / slow): the kit's sg13g2_dlhq_1 Q 44/35 / 65/56 ps,
  with 10 fF of input wire more 82/63 / 124/102 ps; sg13g2_dfrbp_1 Q the same within 3 ps; our
  vl_inv_1 (its own input at 0.08 ns) 47/37 / 63/51 ps; vl_rx_1's Y 27/25 / 42/40 ps; the kit's inv_2
  and buf_2 18-43 ps. So 0.02-0.13 ns in use. The slow case is a drive-1 gate over a long input net:
  sg13g2_nor2_1's rise into 50 fF 0.42 / 0.65 ns, sg13g2_inv_1 into 0.1 pF 0.41 / 0.63 ns. With a
  margin of 2 the axis must reach 1.28 ns; it keeps 2.5074 as well, the library's (and the kit's)
  default_max_transition, so that the drivers' A pins carry every cell's max_transition (without it:
  the table below).
- **Why these points between.** Delays and transitions bend between 0.32 and 2.5 ns, where the input
  ramp takes over the output edge: dropping 0.64 or 1.28 errs 1.0-1.5 of the bench's tolerance at
  that row (energies 1.4-1.9), dropping 0.16 0.44, dropping 0.04 0.06. Along the load the tables are
  nearly straight from 1 mm on (vl_wdrv_1's delay: 0.68 ns/pF at the shortest, 0.61-0.63 from 1 mm):
  dropping 1.5 and 3 mm costs 0.19 (times) and 0.25 (energies), dropping 0.5 mm as well 0.46 (only
  under ramps of 0.64 ns and more, into 0.5 mm).

### The evidence

Two checks of the bilinear interpolation on the kept points (as OpenSTA reads a table), both drivers,
both corners: (a) at today's 29 dropped grid points against the characterized values; (b) at the 24
midpoints of the proposed grid's cells (where the bench's off-grid points fall), against runs of the
characterizer itself (its procs sourced unchanged, each point as char::point runs it: its energy
deck, its row's smallest-load deck, its time deck; the same extracted netlists). Rerun the same way,
the grid point (0.16 ns, 1 mm) came out as today's table to every printed digit. Each entry: the
largest relative error (table less simulation) with its absolute value there, then the largest share
of the bench's off-grid tolerance (tests/bench.tcl: 7 % or 2 ps; energies 8 % or 0.0005 x the static
energy over the bench's window). vl_wdrv_1's energies cross zero as the line grows (choice 6): read
its fJ there.

(a) at the 29 grid points dropped

| table | vl_wdrv_1 typ_1p20V_25C | vl_wdrv_1 slow_1p08V_125C | vl_sdrv_1 typ_1p20V_25C | vl_sdrv_1 slow_1p08V_125C |
|---|---|---|---|---|
| cell_rise | -0.9 % (-5.3 ps); 0.13 | -0.9 % (-10 ps); 0.13 | -0.9 % (-1 ps); 0.14 | -0.9 % (-1.6 ps); 0.14 |
| cell_fall | -0.7 % (-1.7 ps); 0.10 | -0.9 % (-8.9 ps); 0.12 | -0.9 % (-3.4 ps); 0.13 | -0.9 % (-1.7 ps); 0.13 |
| rise_transition | +3.2 % (+3.6 ps); 0.46 | +3.2 % (+8.1 ps); 0.46 | -1.8 % (-0.17 ps); 0.09 | -2.1 % (-0.36 ps); 0.18 |
| fall_transition | +1.7 % (+1.8 ps); 0.24 | +2.6 % (+5.8 ps); 0.38 | -2.1 % (-0.22 ps); 0.11 | -2.3 % (-0.44 ps); 0.22 |
| rise_power | -0.8 % (-0.15 fJ); 0.09 | -0.7 % (-0.11 fJ); 0.09 | -1.6 % (-4.3 fJ); 0.20 | -1.5 % (-3.3 fJ); 0.18 |
| fall_power | -2.1 % (-0.029 fJ); 0.17 | -2.0 % (-0.035 fJ); 0.25 | -1.7 % (-4.9 fJ); 0.21 | -1.6 % (-4 fJ); 0.20 |

(b) at the 24 midpoints of the proposed grid's cells (simulated)

| table | vl_wdrv_1 typ_1p20V_25C | vl_wdrv_1 slow_1p08V_125C | vl_sdrv_1 typ_1p20V_25C | vl_sdrv_1 slow_1p08V_125C |
|---|---|---|---|---|
| cell_rise | -2.0 % (-14 ps); 0.28 | -1.6 % (-17 ps); 0.24 | -2.9 % (-11 ps); 0.42 | -2.8 % (-16 ps); 0.39 |
| cell_fall | -2.0 % (-11 ps); 0.29 | -2.1 % (-21 ps); 0.30 | -2.8 % (-10 ps); 0.40 | -2.7 % (-15 ps); 0.38 |
| rise_transition | +3.7 % (+5 ps); 0.52 | +3.9 % (+12 ps); 0.56 | -1.6 % (-0.17 ps); 0.19 | -2.0 % (-0.36 ps); 0.22 |
| fall_transition | -2.1 % (-3.1 ps); 0.30 | +2.3 % (+5.4 ps); 0.32 | -1.9 % (-0.23 ps); 0.20 | -2.2 % (-0.45 ps); 0.26 |
| rise_power | +1.9 % (+0.12 fJ); 0.24 | +0.8 % (+0.061 fJ); 0.10 | -1.7 % (-4.8 fJ); 0.22 | -1.7 % (-3.9 fJ); 0.21 |
| fall_power | +4.8 % (+0.11 fJ); 0.35 | -1.7 % (-0.038 fJ); 0.22 | -1.9 % (-5.7 fJ); 0.24 | -1.8 % (-4.5 fJ); 0.23 |

So at most 0.56 of the tolerance on times and 0.35 on energies; 0.44 is left for the bench's own
measurement and the characterizer's convergence (each within 0.5 %, some 0.07 of it). The worst is
vl_wdrv_1's rise transition at a 1.89 ns slew into 0.625 mm (+3.9 %): a slow ramp into a short
line. Where the input slew is at most 0.48 ns (the range in use with its margin) the proposed grid
errs at most 0.35 (times) and 0.24 (energies) at the midpoints. Today's 8 x 8 table at the same
points: 0.33 and 0.48; its own worst off-grid, 0.44, lies under the same ramps at 0.375 mm.

The candidates (largest share of the tolerance over both drivers, both corners, all six tables;
drivers' CPU as below):

| axes (slews x lengths) | points | at dropped grid points: times / energies | at simulated midpoints: times / energies | drivers' CPU-s |
|---|---|---|---|---|
| today: 8 x {0.25 0.5 1 1.5 2 3 4 6} | 64 | - | 0.44 / 0.48 (the 144 below) | 1028 |
| **proposed: 7 (no 0.04) x {0.25 1 2 4 6}** | **35** | **0.46 / 0.25** | **0.56 / 0.35** (its 24); 0.56 / 0.35 (all 144) | **580** |
| 7 x {0.25 0.5 1 2 4 6} | 42 | 0.19 / 0.25 | 0.44 / 0.35 (all 144) | 673 |
| 6, top 1.28 (no 0.04, 2.5074) x {0.25 1 2 4 6} | 30 | 0.46 / 0.25; at 2.5074 extrapolated 3.8 / 4.6 | - | 489 |
| 7 x {0.25 1 4 6} | 28 | 0.50 / 0.67 | - | - |
| 7 x {0.25 1 2 6} | 28 | 0.46 / 0.58 | - | - |

(144 midpoints: the proposed grid's 24 and the 7 x 6 grid's 12 more, per driver and corner.) The
7 x 6 grid keeps today's worst for 16 % more CPU than the proposal; dropping 2.5074 would lower the
drivers' max_transition to 1.28 ns and leave STA 12-20 % wrong on delays (27 % on vl_wdrv_1's rise
transition) wherever a design still runs past it.

### CPU

From the run folders of build/char (each deck's log is created as ngspice starts and last written as
it ends; the flow runs a cell and corner's decks one at a time): an energy deck takes 1.6 s
(vl_wdrv_1) or 2.2 s (vl_sdrv_1) whatever its length (a thousand steps), a time deck 0.8-1.3 s or
2.0-2.8 s, growing with the length; at slow_1p08V_125C 20 of vl_wdrv_1's and 47 of vl_sdrv_1's energy
decks, the long ones, ran twice (a doubled window). Weighted so per point and scaled to the jobs'
CPU (build/times/char): the drivers take 1028 of the characterization's 1324 CPU-s (78 %); the
proposed grid 580, 448 CPU-s (44 %) less, the characterization 34 % less; about 4.1 CPU-s a kept
point (the kept ones include the dear long lines). CPU-s vary with the machine's load
(docs/reports/cost.md): the share holds, 1452 drivers' CPU-s there come to about 820. Issue 17's other
items change the cost of a point, not the count.

### Outside the axes

OpenSTA extrapolates linearly from a table's end interval; simulated the same way:

- below 0.0186 ns: at 0.01 ns times within 0.2 %, energies within 0.4 % (0.05 of the tolerance);
- above 2.5074 ns: max_transition flags it, as on every cell;
- below 0.067 pF (0.25 mm): at 0.027 pF (0.1 mm), under ramps up to 0.32 ns, delays within 1.9 %,
  transitions within 4.9 % (0.56); under a 1.28 ns ramp vl_wdrv_1's rise transition 11 % low at
  slow (1.6 tolerances; today's table 7.9 %, 1.13);
- above 1.601 pF (max_capacitance; a 6 mm line with neighbours on Metal2 or Metal4 could get there):
  at 2.135 pF (8 mm) times within 1.1 %, vl_sdrv_1's energies within 4.1 % (0.52), as today's table
  (the same end interval).

### Not covered

- Off-grid points other than the cells' midpoints, corners other than the Liberty's two (the link's
  slow_1p20V_125C is none), and the lumped C itself (choice 2).
- STA's load on a line net adds vl_rx_1's pin capacitance (0.044 pF typ, 0.030 slow), which each table
  point already holds as the receiver's netlist: the lookup lands 0.1-0.17 mm further out, vl_wdrv_1's
  delay 21-40 ps and vl_sdrv_1's 2-5 ps pessimistic. The axes do not change that.
- What the change of the flow needs: the drivers' own slew list beside line_mm in kit::char, read by
  char::grid; scripts/liberty.tcl names one table template by today's grid (delay_8x8) and the drivers'
  tables need one of their own; tests/cases/conv_points.tcl holds indices into today's grid (re-derive
  them from a halved-step run); the bench's driver points are indices and move with the grid (its
  {e-0.5 0.5} lands on the worst point above); tol_time_off's reason (49 midpoints of today's grid)
  then rests on the midpoints above.

How it was found: Tcl scripts of the study, kept in its run folder and not in the repository:
drivers_in.tcl (the input slews, from the Liberty files), cpu.tcl, retries.tcl and cpu_cand.tcl (CPU
per point and per candidate), interp.tcl and sweep.tcl (the interpolation at dropped points, 19 slew
by 14 length candidates), simpts.tcl (the off-grid runs: 184 points, both corners, two ngspice at a
time, one thread each, 1341 s of runs), offgrid.tcl and evidence.tcl (the tables above), rxpin.tcl (the
receiver's pin). Commit 7f6eeb0.

## Still open

- The driver's table is lumped (choice 2); a table indexed by the distributed wire of that C would be
  closer to the use and slower to characterize.
- A one-cell transmitter (weak and strong drawn together) would let STA see one driver per line; the
  library has the two cells on one net (choice 7).
