# Current-mode link, weak driver only: schematic sizing (issue 7)

CI does not hold the figures of this study: they are schematic-level runs of issue 7, made once by the command named below, and CI runs none of them again (the library cells' figures are docs/reports/link.md's, which CI holds).

Schematic level, no layout: the cells are CDL (`vl_wdrv_1.cdl`, `vl_rx_1.cdl`, kit convention w = total
width, ng = fingers, L = 0.13 um everywhere), simulated as schematics (no parasitics). The link is built
by `lb::cmsline` (link/cms.tcl) and measured by the unchanged bench (link/bench.tcl); all figures come
from `tclsh link/cms_run.tcl` (76 transient runs plus DC runs, about 6 min on 4 jobs), raw numbers in
`cms-results.tsv` beside this file. Wire: the reference wire (Metal3 0.20 um, neighbours at 0.21 um:
r 0.440 ohm/um at 25 C, 0.595 at 125 C, c 0.2669 fF/um), 16 pi sections per mm. Input: the bench's ideal
source, 20 ps edges; the receiver drives the kit's sg13g2_dlhq_1 D input. The counted supply feeds both
cells (driver with its input inverter, receiver with termination, amplifier and output inverters).

## Result in one line

Receives every bit only up to 0.83 Gb/s (4 mm) and 0.53 Gb/s (6 mm) at tt, 0.47 / 0.31 Gb/s at
ss 1.08 V 125 C: **the weak driver alone does not reach 1 Gb/s on the reference wire at either length
or corner.** It is 2.3-2.6x slower than the kit's least-delay repeated line and draws 0.08-0.22x its
energy per bit (static current dominates). The strong transition driver is needed for 1 Gb/s.

## Sizes

| cell | device | role | W (um) | fingers |
|---|---|---|---|---|
| vl_wdrv_1 | MNI / MPI | input inverter A -> x | 0.6 / 0.9 | 1 / 1 |
| | MPL | pull-up limiter, gate = line, VDD -> sp | 8 | 4 x 2.0 |
| | MPU | pull-up switch, gate x, sp -> line | 8 | 4 x 2.0 |
| | MND | pull-down switch, gate x, line -> sn | 6 | 4 x 1.5 |
| | MNL | pull-down limiter, gate = line, sn -> VSS | 6 | 4 x 1.5 |
| vl_rx_1 | MNT / MPT | shorted-inverter termination | 1.2 / 1.8 | 1 / 1 |
| | MNA / MPA | amplifier (same P/N = 1.5 as the termination) | 2 / 3 | 2 / 2 |
| | MN2 / MP2, MN3 / MP3, MN4 / MP4 | output inverters, tapered | 0.5 / 0.75, 1 / 1.5, 2 / 3 | 1, 1, 2 |

The link is non-inverting (driver non-inverting; amplifier + three inverters = four inversions);
the bench checks the polarity. Size estimate for the hand layout (5.04 um row, pFET fingers up to 2.0,
nFET up to 1.5 um): driver 9 gate columns (two stacked 4-finger pairs sharing diffusion, plus the
inverter), about 5 um of row; receiver 7 gate columns, about 4-4.5 um. Not yet drawn.

Why these sizes (exploration at 4 mm tt, max rate by a 6-step bisection; exploration scripts not committed):
- P/N = 1.5 for termination and amplifier puts Vm at 0.602 V (tt) and 0.540 V (ss 1.08 V): within
  2 mV of VDD/2 at both corners, so the far end straddles VDD/2 and the bench's far-end probe (VDD/2
  crossings) works at every corner.
- Limiters: the driver's current saturates with width, because the limiter's gate is the line, so its
  |Vgs| is only VDD - V(line), about 0.5-0.6 V, barely above |VTp| (0.30 V). 2/1 um -> 12/6 um raised
  the settled line current only 12 -> 26 uA (6 mm tt); 16/8 um (with a smaller receiver) gave
  0.83 Gb/s at 4 mm, no better than 8/6 um. 8 um pFETs are where the cell-width budget stops. nFET 6 um rather than 4 um balanced rise and fall
  (4 um: 1.37 / 1.70 ns; 6 um: 1.54 / 1.54 ns at 4 mm).
- Termination 1.2/1.8 um (Rt about 2.1 kohm, about 40 mV / I as a shorted inverter gives): 1.5 um
  was slightly faster (0.96 vs 0.90 Gb/s at 4 mm tt, 6-step bisection) but gave 100 mV pp at 4 mm and
  96 mV at the slow corner; 1.2 um keeps every far-end swing at >= 100 mV pp. Larger Rt is slower:
  1.0 um gave 0.71 Gb/s.
- Receiver: a larger amplifier shortens the receiver's part of the delay (0.5/0.75: 0.59 Gb/s, 1/1.5:
  0.62, 2/3: 0.68-0.87), and a tapered tail that starts small (0.5/0.75) unloads the amplifier:
  0.87 -> 0.96 Gb/s against a single 1/1.5 or 2/3 inverter. 3/4.5 um added 15 uA for nothing.

## Levels, currents, Vm's (DC operating points)

Settled levels from `op` (input held low / high; KIT-FACTS: the terminated line settles in ns, so not
read from a transient). Driver current: its supply pin; receiver current: its supply pin. With the
input low the line current flows from the receiver's supply through MPT and the wire into the driver's
pull-down, so it appears in the receiver's current; with the input high it appears in the driver's.

| length | corner | near end low / high (V) | far end low / high (V) | far swing pp | far about Vm | driver I, in 0 / 1 (uA) | receiver I, in 0 / 1 (uA) |
|---|---|---|---|---|---|---|---|
| 4 mm | tt 1.20 V 25 C | 0.493 / 0.706 | 0.542 / 0.658 | 116 mV | -60 / +56 mV | 0.0 / 27.6 | 64.0 / 41.2 |
| 4 mm | ss 1.08 V 125 C | 0.450 / 0.628 | 0.483 / 0.594 | 111 mV | -57 / +54 mV | 0.0 / 14.2 | 30.7 / 17.8 |
| 4 mm | ss 1.20 V 125 C | 0.479 / 0.713 | 0.535 / 0.657 | 122 mV | -62 / +60 mV | 0.0 / 23.8 | 56.3 / 35.9 |
| 6 mm | tt 1.20 V 25 C | 0.485 / 0.715 | 0.549 / 0.651 | 101 mV | -52 / +49 mV | 0.0 / 24.2 | 63.9 / 44.2 |
| 6 mm | ss 1.08 V 125 C | 0.444 / 0.635 | 0.489 / 0.589 | 100 mV | -51 / +49 mV | 0.0 / 12.8 | 30.6 / 19.0 |
| 6 mm | ss 1.20 V 125 C | 0.470 / 0.723 | 0.543 / 0.649 | 106 mV | -54 / +52 mV | 0.0 / 20.7 | 56.2 / 38.5 |

(driver "0.0": 0.2 nA at tt, 2.2-2.4 nA at 125 C.) The receiver's own current is about 36-41 uA at tt
(64.0 uA less the 28 uA line current; 41 uA with the input high), 18-19 uA at ss 1.08 V. Receiver
alone with its input left to itself (the line disconnected: every stage sits at Vm): 69 uA tt,
32 uA ss 1.08 V, 60 uA ss 1.20 V: the worst case.

Receiver thresholds (receiver alone): termination Vm 0.6016 V, amplifier Vm 0.6031 V (tt); 0.5401 /
0.5419 V (ss 1.08 V 125 C); 0.5969 / 0.5989 V (ss 1.20 V 125 C). Systematic offset +1.5..2.0 mV. Not
run here: mismatch; KIT-FACTS saw 6-10 mV sigma for small devices.

Swing window I would state for the cells (4-6 mm, tt and slow): far end settled at Vm +49..+60 mV high
and Vm -51..-62 mV low, 100-122 mV pp; near end 0.44-0.72 V. For the receiver's spec, with margin:
it must resolve +-45 mV about its own Vm (90 % of the smallest settled swing; about 5 sigma of the
offsets seen for small devices), input common mode = its termination's Vm (0.54-0.60 V). For the
driver: settled near-end window 0.44-0.72 V into a 2 kohm-class termination through 1.8-3.6 kohm of wire.

### The driver unterminated (a lumped capacitor = the wire's C, no R, no termination)

| corner | DC operating point low / high (V) | after 5 ns | 20 ns | 100 ns | 1 us (low / high, 1.07 pF) | VTn, VDD - abs(VTp) |
|---|---|---|---|---|---|---|
| tt 1.20 V 25 C | 0.094 / 1.140 | 0.464 / 0.723 | 0.384 / 0.819 | 0.320 / 0.889 | 0.240 / 0.976 | 0.30, 0.90 |
| ss 1.08 V 125 C | 0.095 / 1.048 | 0.469 / 0.588 | 0.373 / 0.705 | 0.297 / 0.793 | 0.203 / 0.900 | 0.28, 0.80 |
| ss 1.20 V 125 C | 0.099 / 1.165 | 0.468 / 0.708 | 0.373 / 0.825 | 0.297 / 0.913 | 0.204 / 1.019 | - |

(VT: gate voltage at 100 nA per um, W 1 um, Vds = VDD, measured here.) Surprising: **the limited
levels are not a DC stop.** The limiters cut off only into subthreshold, so the line keeps creeping,
about 70-100 mV per decade of time: it passes VDD - |VTp| and VTn after about 100 ns on a 1 pF load and
the DC operating point is nearly rail to rail (0.09 / 1.14 V at tt, set by the off path's leakage; supply
current 0.4-3 nA). "Settles near VDD - |VTp| / VTn" holds only on a 10-100 ns scale. On the terminated
line it never matters (the line stays within about 60 mV of Vm at the far end, 0.12 V at the near end).

## Link figures (LINK-SPEC definitions)

Step: 0 -> 1 -> 0, held 10 ns. PRBS-7 one period after a 40 ns lead-in; max rate: bisection over
0.25-16 Gb/s, 9 steps, as link/run.tcl. Far-end delays are the bench's probe (VDD/2 crossing at the far
end, which lies within 2 mV of Vm).

| length | corner | step rise / fall / mean (ps) | far end rise / fall (ps) | PRBS 1 Gb/s | energy at 1 Gb/s (pJ/bit) | max rate (Gb/s) | PRBS median at max (ps) | eye at max (ps) | energy at max (pJ/bit) |
|---|---|---|---|---|---|---|---|---|---|
| 4 mm | tt 1.20 V 25 C | 1713 / 1538 / 1626 | 1191 / 1158 | bits lost | 0.121 (bits lost) | 0.834 | 1388 | 300 | 0.141 |
| 4 mm | ss 1.08 V 125 C | 2911 / 2552 / 2732 | 2035 / 1839 | bits lost | 0.056 (bits lost) | 0.465 | 2336 | 739 | 0.108 |
| 4 mm | ss 1.20 V 125 C | 2140 / 1921 / 2030 | 1631 / 1360 | bits lost | 0.107 (bits lost) | 0.650 | 1739 | 529 | 0.155 |
| 6 mm | tt 1.20 V 25 C | 2659 / 2378 / 2519 | 1996 / 1963 | bits lost | 0.120 (bits lost) | 0.527 | 2121 | 386 | 0.210 |
| 6 mm | ss 1.08 V 125 C | 4434 / 3737 / 4085 | 3363 / 2925 | bits lost | 0.056 (bits lost) | 0.312 | 3467 | 251 | 0.153 |
| 6 mm | ss 1.20 V 125 C | 3357 / 2976 / 3167 | 2778 / 2277 | bits lost | 0.107 (bits lost) | 0.404 | 2694 | 851 | 0.235 |

At 1 Gb/s the first loss is always an isolated bit after a run ("no output transition"): the far end
does not cross Vm within one bit. Energy per bit is mostly static: at tt (27.6 + 41.2) and (0 + 64.0) uA
x 1.2 V is 0.08 pJ per ns of the 0.12 pJ/bit; at a lower rate the energy per bit grows (0.141 pJ at
0.83 Gb/s). The PRBS median is shorter than the step delay: after short runs the line has not settled
and has less far to go.

Convergence (6 mm, tt, 32 sections per mm and half the time step, 10 ps / T/80): step mean delay 2518.6
-> 2518.4 ps (-0.01 %), energy at 1 Gb/s 0.11996 -> 0.11992 pJ (-0.03 %). (The PRBS median is not
defined there: bits are lost at 1 Gb/s.)

## Against the kit's repeated line (docs/reports/link.md, same wire, same bench)

Ratios CMS / repeated. Least delay line: 4 mm sg13g2_inv_16 x 5, 6 mm sg13g2_inv_16 x 8. Least
energy x delay: 4 mm inv_16 x 1, 6 mm inv_16 x 2. Energy compared at 1 Gb/s, where the CMS link loses
bits (and so do the least-EDP lines at the slow corners): treat the energy ratio as what it draws, not
as a working link's figure.

| length | corner | delay (vs least delay) | energy at 1 Gb/s | max rate | delay (vs least EDP) | energy | max rate |
|---|---|---|---|---|---|---|---|
| 4 mm | tt | 1626 / 696 = 2.34 | 0.121 / 0.553 = 0.22 | 0.834 / 3.48 = 0.24 | 1626 / 955 = 1.70 | 0.121 / 0.303 = 0.40 | 0.834 / 1.14 = 0.73 |
| 4 mm | ss 1.08 V | 2732 / 1057 = 2.58 | 0.056 / 0.444 = 0.13 | 0.465 / 2.25 = 0.21 | 2732 / 1351 = 2.02 | 0.056 / 0.212 = 0.26 | 0.465 / 0.80 = 0.58 |
| 4 mm | ss 1.20 V | 2030 / 901 = 2.25 | 0.107 / 0.55 = 0.19 | 0.650 / 2.71 = 0.24 | 2030 / 1269 = 1.60 | 0.107 / 0.267 = 0.40 | 0.650 / 0.87 = 0.75 |
| 6 mm | tt | 2519 / 1061 = 2.37 | 0.120 / 0.857 = 0.14 | 0.527 / 3.23 = 0.16 | 2519 / 1406 = 1.79 | 0.120 / 0.523 = 0.23 | 0.527 / 1.05 = 0.50 |
| 6 mm | ss 1.08 V | 4085 / 1614 = 2.53 | 0.056 / 0.686 = 0.08 | 0.312 / 2.13 = 0.15 | 4085 / 2043 = 2.00 | 0.056 / 0.335 = 0.17 | 0.312 / 0.71 = 0.44 |
| 6 mm | ss 1.20 V | 3167 / 1371 = 2.31 | 0.107 / 0.852 = 0.13 | 0.404 / 2.53 = 0.16 | 3167 / 1853 = 1.71 | 0.107 / 0.451 = 0.24 | 0.404 / 0.80 = 0.51 |

Area: not comparable yet (no layout; the estimate above, about 2 x 25 um2, against 141 / 223 um2 for
the least-delay lines).

## What limits delay and rate

- The driver is a soft source. On an input edge the near end jumps within about 0.1 ns to around Vm
  (the limiter then still has |Vgs| about 0.6-0.7 V and passes a few hundred uA), then creeps: as the
  line rises the limiter's |Vgs| falls towards |VT| and its current falls exponentially, so near its
  settled level the driver looks like a diode-connected device of kohms. The line's charge
  (1.07 / 1.60 pF over a 0.2 V near-end swing) then moves with an RC of (driver kohms + Rw 1.8 / 2.6
  kohm + Rt about 2 kohm) x C: far end 1.2 ns (4 mm) and 2.0 ns (6 mm) at tt; at 125 C the wire's r is
  35 % higher and the devices weaker: 1.8-3.4 ns.
- The receiver adds 0.4-0.7 ns: its input is a slow ramp (about 50-100 mV/ns) with +-50 mV of
  overdrive at most.
- The line itself, at 6 mm: an ideal driver (a voltage source stepping 0.45 -> 0.70 V through 10 ohm,
  an exploration run, not committed, with a 1.0/1.5 um termination) still lost bits at 6 mm, 1 Gb/s, tt (step 1.55 ns);
  at 4 mm it passed with up to 500 ohm of source resistance and failed at 1 kohm. So at 6 mm no weak
  driver passes 1 Gb/s with a kohm termination, and at 4 mm the driver would have to be several times
  stiffer than this topology allows at tens of uA: the transition (strong) driver of the lecture is
  what 1 Gb/s needs.
- Max rate: inter-symbol interference: the first lost bits are isolated bits after a run of equal
  bits (the far end, after settling fully, cannot cross Vm within one bit).

## Other notes

- Pass/fail over rate is not quite monotonic near the limit: in exploration (6-step bisection, 6-finger
  devices) the same sizing passed 0.896 Gb/s; the final 9-step bisection found 0.864 failing and 0.834
  passing at 4 mm tt. Read the max rates as +-5 %.
- The bench's `lb::deck` with an integer bit time (`{prbs 1}`) made the time step 0 (`$T / $per_bit`
  was integer division in Tcl); fixed since in link/bench.tcl. link/run.tcl and link/cms_run.tcl pass
  `1.0 / rate` and were not affected.
- The receiver's supply with the line disconnected (69 uA at tt, every stage at Vm) is its worst static
  case; a link held idle draws 28 + 41 or 0 + 64 uA at tt.

## For the layout (added after the study)

The 12-track row leaves about 1.85 um for a pFET finger: from the NWell edge (2.52) plus its
enclosure of pdiff (NW.c, 0.31) up to the Activ keep-out of tapless cells (0.36 under the top edge,
tech/template.tcl). The 8 um pFETs therefore take 5 fingers of 1.6 um rather than 4 of 2.0. The
nFET side (0.36 above the bottom edge up to 0.31 under the NWell edge) leaves about 1.85 um too, less
inside the ptap guard ring the receiver's input pair needs (two ring strips with their spacing take
about 1 um of it): the termination and amplifier nFETs will need fingers of about 0.6 um.

## The two layouts (first drafted here; now library cells, cells/vl_wdrv_1 and cells/vl_rx_1)

Hand-written .mag on the 12-track template, each with its stated windows in <cell>.cms.tcl. As library
cells they go through every check vl_inv_1 does (DRC, LVS, XOR, LEF, pin access, arrays, Liberty and
its bench: docs/cms-liberty.md). As drafts, CI kept each clean in the kit's DRC between two taps and
LVS-clean against its CDL, and checked on the
extracted pair (DC operating points, 4 and 6 mm, every link corner) the far end's swing (106-128 mV,
centred within 5 mV of the termination's 0.606 / 0.548 / 0.606 V) and the driver's unterminated levels
at 20 ns on the 4 mm wire's C (high 0.818 / 0.705 / 0.825 V, low 0.390 / 0.379 / 0.380 V), with
each window tried 1 mV past and inside both ends, and two planted faults: one pull-up limiter shorted
(high level at VDD: caught by the level check) and the termination cut from the line (1.04 V swing:
caught by the swing check) (then tests/stage1/drafts.tcl, now tests/stage1/cms_windows.tcl). Run once outside CI with the flow's
own scripts (CELLS_DIR pointed at a copy of the library with the drafts), a run that no command in the
tree remakes and whose output was not kept: the router-style array of every cell with every cell in
both orientations (clean), scripts/lef.tcl with scripts/lef_pins.py (0 faults) and
scripts/pin_access.tcl (A and Y reachable). The cells have since gone through CI's own checks of the
same kinds as library cells (tests/stage1/drc_abutment.tcl, lef_pins.tcl, pins_access.tcl).

- vl_wdrv_1, 7.20 um (15 sites): the input inverter, then three units of four gate columns shared by
  the pFET and nFET stacks (limiter, switch, switch, limiter), each stack merged in diffusion: six
  stacks each way, pFETs 6 x 1.35 um (8.1 um), nFETs 6 x 1.0 um. The CDL lists the six stacks.
- vl_rx_1, 9.60 um (20 sites): termination and amplifier on shared gate columns from one unit
  finger (n 0.4 / p 0.6 um: MNT 3, MNA 5 fingers), so their Vm's track; their nFETs inside a ptap ring
  tied to VSS (the ring's top strip carries no contact, so the risers cross it in Metal1, and its
  pSD is joined to the row's pSD band through MASKHINTS_PSD: pSD.b); then the three inverters.
- Extracted (Magic C-only, between taps) in the bench's 4 mm link at tt: step delay 1912 / 1779 /
  1845 ps rise / fall / mean against 1761 / 1630 / 1695 ps for the same sizes as schematics; every
  bit received at 0.5 Gb/s, 0.202 pJ/bit.
