# Current-mode transmitter with the strong (dynamic-overdrive) driver: schematic sizing (issue 8)

CI does not hold the figures of this study: they are schematic-level runs of issue 8, made once by the commands named below, and CI runs none of them again (the library cells' figures are docs/reports/link.md's, which CI holds).

Schematic level, no layout. The strong driver is CDL (`vl_sdrv_1.cdl`, and the optional faster
`vl_sdrv_2.cdl`, beside this file; kit convention w = total width, ng = fingers, L = 0.13 um), simulated as a
schematic. It sits on the near end in parallel with the **extracted** weak driver
(`build/ext/vl_wdrv_1/vl_wdrv_1.pex.spice`); the far end is the **extracted** receiver
(`build/ext/vl_rx_1/vl_rx_1.pex.spice`) driving the D input of the kit's sg13g2_dlhq_1 (extracted,
`build/link-cms/kitcells`). Wire, input, PRBS, time step and every figure are the unchanged bench's
(link/bench.tcl, as link/cms/sizing.md): reference wire (Metal3 0.20 um, r 0.440 ohm/um at 25 C, 0.595 at
125 C, c 0.2669 fF/um), 16 pi sections per mm, ideal source with 20 ps edges, one counted supply for both
drivers and the receiver. The cell is the lecture's "Self limiting Strong Driver"
(Advanced VLSI Design, Lecture 15, slide "Self limiting Strong Driver"; the idea: slide "Concept of Dynamic Overdriving/Pre-emphasis").

Made by `tclsh link/cms/strong/strong_run.tcl -mode final` (84 DC runs, 184 transient runs and 250 Monte
Carlo DC decks in 654 s on 4 jobs); the sweeps by `-mode sweep -grid 1` (4 min 22 s) and `-grid 2`
(6 min 52 s). Raw numbers: `strong-results.tsv` (final), `strong-mc.tsv` (each Monte Carlo sample),
`strong-sweep1.tsv`, `strong-sweep2.tsv`, `strong-candidates.tsv` (four candidates at every corner, made
before the final run). The tables below are printed by `tclsh link/cms/strong/table.tcl`.
Scripts: `sdrv.tcl` (the cell's CDL from a size dict; the transmitter as a bench link; the DC checks),
`strong_run.tcl`, `mc.tcl`, `table.tcl`, `explore.tcl` (the waveform and isolated-bit runs quoted below,
not part of the figures). One addition outside this folder: `lb::cmsline` (link/cms.tcl)
takes a list of driver netlists for the near end (backward compatible: one file works as before).

## Result in one line

**The transmitter (vl_sdrv_1 + vl_wdrv_1) receives every bit at 1 Gb/s at 4 and 6 mm at every link corner**
(the weak driver alone did not at any), 6 mm tt: 1241 ps step delay (1.17x the kit's least-delay repeated
line), 0.186 pJ/bit at 1 Gb/s (0.217x), 1.54 Gb/s max (0.48x); 4 mm tt: 720 ps (1.03x), 0.181 pJ/bit
(0.33x), 2.71 Gb/s (0.78x). No-re-fire margin about 100 mV (83 mV worst, ss 1.08 V). **None of the four
issue-8 targets is met**; delay and area are out of reach for any strong driver with this weak driver,
receiver and wire, and energy by an estimate of its floor (below).

## Sizes

The circuit (vl_sdrv_1.cdl): feedback inverter MNF/MPF (input Y, output fb); NAND2(A, fb) = MNG1/MNG2 in
series (A next to the output) with MPG1/MPG2 in parallel, output gp; NOR2(A, fb) = MPR1/MPR2 in series (A next
to the output) with MNR1/MNR2 in parallel, output gn; MPS (gate gp) VDD -> Y, MNS (gate gn) Y -> VSS.

| cell | device | role | W (um) | fingers |
|---|---|---|---|---|
| vl_sdrv_1 | MPS | strong pull-up, gate gp | 12 | 7 x 1.71 |
| | MNS | strong pull-down, gate gn | 8 | 6 x 1.33 |
| | MPF / MNF | feedback inverter, P/N 1.5 (threshold 603 mV tt) | 0.45 / 0.3 | 1 / 1 |
| | MPG1, MPG2 / MNG1, MNG2 | NAND2 -> gp | 0.5 each / 1.0 each | 1 each |
| | MPR1, MPR2 / MNR1, MNR2 | NOR2 -> gn | 1.5 each / 0.4 each | 1 each |
| vl_sdrv_2 (optional) | as vl_sdrv_1 but | NAND nFETs, NOR pFETs (the turn-on side) doubled | MNG 2.0 each, MPR 3.0 each | 2 each |

Layout estimate (pFET fingers up to 1.85 um, nFET up to 1.5 um): vl_sdrv_1 has 12 pFET and 11 nFET fingers:
MPS and MNS on 7 shared gate columns with the poly split between gp (top) and gn (bottom), then the inverter
(1 column), NAND2 (2), NOR2 (2): 12 gate columns plus diffusion breaks, about 8 um (16-17 sites, about
41 um2). vl_sdrv_2: 16 columns, about 10 um (20-21 sites, about 50 um2), at the edge of one cell.

Why (sweeps at tt, 4 and 6 mm; `strong-sweep1.tsv`, `strong-sweep2.tsv`; selected rows below):

- **One energy-delay curve.** The strong cell's energy is the charge of its pulse, and the delay follows that
  charge. Pair width, gate drive (NAND/NOR size), loop speed (feedback inverter size, turn-off devices) and
  threshold all move the design along nearly the same curve: energy x delay at 6 mm tt stays within
  226-295 ps pJ over all 40 variants of grid 2 (vl_sdrv_1: 231). So the choice is a point on the curve.
- **The point:** the least energy that still receives every bit at 1 Gb/s at 6 mm at ss 1.08 V 125 C, the
  hardest corner. Smaller pulses lose bits there: wp 6-8 um, or at wp 12 a 2x feedback inverter or 3x
  turn-off devices (both end the pulse sooner). vl_sdrv_1 passes that corner by the smallest margin (its bisection
  gives 0.99 Gb/s while the 1 Gb/s run passes: pass/fail is not monotonic at the limit, link/cms/sizing.md);
  vl_sdrv_2 gives 1.02 Gb/s there and 11 % less delay for 11 % more energy (16 gate columns), and still
  fits about one 10 um cell; faster points need wp 16-20 um and 17-20 gate columns (wp 16 with doubled
  gates: 1056 ps, 0.226 pJ/bit).
- **One size serves both lengths**: at 4 mm every corner receives 1 Gb/s (max rate 1.73-2.71 Gb/s), and
  the delay ratio to the repeated line is about the same at both lengths (1.03x, 1.17x). The second drive
  is a delay-for-energy option, not a length one. (At 4 mm the pulse is larger than needed: 0.181 pJ/bit
  against an estimated 0.127 pJ/bit floor, below.)
- **Threshold at P/N 1.5** (603 mV at tt, 547 mV at ss 1.08 V), the termination's ratio: it sits in the
  middle of the settled near-end levels at every corner (margins within 7 mV of each other) and balances
  rise and fall. P/N 1.0 (581 mV) or 2.5 (630 mV) skew rise against fall and raise the data-dependent delay
  (6 mm tt, grid 1, wp 12: PRBS worst 1343 / 1261 / 1410 ps for P/N 1.0 / 1.5 / 2.5).
- The feedback inverter stays at minimum-class size (0.45/0.3): its static current is only 1-3 uA (the
  settled near end sits about 100 mV off its threshold, so one device is nearly off, unlike the constant
  draw the lecture mentions at line 283), its mismatch sigma is about 10 mV (Monte Carlo below), and a
  larger one shortens the pulse and moves the design down the curve (c = 2 in grid 2).
- A next to the output in both series stacks: A arrives last when the pair turns on.

Selected sweep points (grid 2; a: turn-on devices, NAND nFETs and NOR pFETs, x a x wp/12 of vl_sdrv_1's; b: turn-off devices, NAND pFETs and NOR nFETs, likewise; c: feedback inverter x c). p12_a1_b1_c1 is vl_sdrv_1, p12_a2_b1_c1 vl_sdrv_2.

| variant | wp / wn | 4 mm tt: step mean (ps), energy (pJ/bit), of it strong | 6 mm tt: step mean, PRBS worst (ps), energy, of it strong | 6 mm ss 1.08 V: 1 Gb/s |
|---|---|---|---|---|
| p6_a1_b1_c1 | 6 / 4 | 865, 0.156, 0.062 | 1587, 1600, 0.160, 0.061 | bits lost |
| p6_a2_b1_c1 | 6 / 4 | 758, 0.170, 0.082 | 1328, 1364, 0.175, 0.081 | bits lost |
| p8_a1_b1_c1 | 8 / 5.5 | 789, 0.165, 0.075 | 1406, 1424, 0.170, 0.074 | bits lost |
| p8_a2_b1_c1 | 8 / 5.5 | 705, 0.182, 0.097 | 1209, 1253, 0.187, 0.096 | bits lost |
| p12_a1_b1_c1 | 12 / 8 | 720, 0.181, 0.096 | 1241, 1261, 0.186, 0.094 | all bits |
| p12_a2_b1_c1 | 12 / 8 | 660, 0.202, 0.120 | 1109, 1184, 0.207, 0.118 | all bits |
| p16_a1_b1_c1 | 16 / 11 | 687, 0.195, 0.112 | 1163, 1187, 0.199, 0.110 | all bits |
| p16_a2_b1_c1 | 16 / 11 | 636, 0.222, 0.141 | 1056, 1163, 0.226, 0.139 | all bits |
| p20_a1_b1_c1 | 20 / 13.5 | 670, 0.206, 0.124 | 1123, 1165, 0.210, 0.122 | all bits |
| p20_a2_b1_c1 | 20 / 13.5 | 624, 0.240, 0.159 | 1027, 1160, 0.242, 0.156 | all bits |

At wp 12: the turn-off devices and the feedback inverter's size:

| variant | wp / wn | 4 mm tt: step mean (ps), energy (pJ/bit), of it strong | 6 mm tt: step mean, PRBS worst (ps), energy, of it strong | 6 mm ss 1.08 V: 1 Gb/s |
|---|---|---|---|---|
| p12_a1_b1_c2 | 12 / 8 | 764, 0.173, 0.084 | 1385, 1369, 0.178, 0.083 | bits lost |
| p12_a1_b3_c1 | 12 / 8 | 741, 0.180, 0.092 | 1287, 1324, 0.185, 0.091 | bits lost |
| p12_a1_b3_c2 | 12 / 8 | 803, 0.171, 0.079 | 1486, 1497, 0.176, 0.078 | bits lost |
| p12_a2_b1_c1 | 12 / 8 | 660, 0.202, 0.120 | 1109, 1184, 0.207, 0.118 | all bits |
| p12_a2_b1_c2 | 12 / 8 | 680, 0.190, 0.105 | 1194, 1217, 0.195, 0.104 | bits lost |
| p12_a2_b3_c1 | 12 / 8 | 672, 0.196, 0.111 | 1153, 1227, 0.201, 0.110 | bits lost |
| p12_a2_b3_c2 | 12 / 8 | 710, 0.184, 0.095 | 1296, 1331, 0.189, 0.094 | bits lost |

## Levels, currents, no-re-fire margin (DC operating points)

The strong cell changes no DC level: the near and far ends settle exactly as with the weak driver alone
(docs/reports/link-cms-results.tsv), and its own current is the feedback inverter's 1-3 uA.

Firing levels: the cell alone, its line forced, A held: the line level below which (A high) the pull-up, and above which (A low) the pull-down passes 1 uA. Margin: the settled near end against them. +-30 mV: the feedback threshold moved by a series source, input steady: the strong cell's supply current (input high: VDD; low: VSS), uA. TX: both drivers; RX: the receiver.

| variant | length | corner | near low / high (mV) | far low / high (mV) | fb inverter Vm (mV) | fires below / above (mV) | margin high / low (mV) | strong cell I, in 1 / 0 (uA) | threshold +30 mV | threshold -30 mV | TX / RX I, in 1 (uA) | TX / RX I, in 0 (uA) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| vl_sdrv_1 | 4 mm | tt 1.20 V 25 C | 497 / 710 | 544 / 664 | 603 | 607 / 600 | 103 / 102 | 2.0 / 1.7 | 2.9 / 1.0 | 1.3 / 2.6 | 28.0 / 34.8 | 1.7 / 57.6 |
| vl_sdrv_1 | 4 mm | ss 1.08 V 125 C | 454 / 634 | 487 / 604 | 547 | 551 / 544 | 83 / 90 | 0.9 / 0.8 | 1.4 / 0.4 | 0.6 / 1.2 | 13.7 / 14.0 | 0.8 / 26.2 |
| vl_sdrv_1 | 4 mm | ss 1.20 V 125 C | 485 / 719 | 539 / 667 | 604 | 609 / 601 | 110 / 116 | 1.6 / 1.3 | 2.3 / 0.8 | 1.1 / 2.0 | 23.6 / 29.5 | 1.3 / 49.3 |
| vl_sdrv_1 | 6 mm | tt 1.20 V 25 C | 490 / 718 | 551 / 657 | 603 | 607 / 600 | 111 / 110 | 1.8 / 1.5 | 2.6 / 0.9 | 1.1 / 2.4 | 24.7 / 37.5 | 1.5 / 57.4 |
| vl_sdrv_1 | 6 mm | ss 1.08 V 125 C | 449 / 640 | 492 / 599 | 547 | 551 / 544 | 89 / 96 | 0.8 / 0.7 | 1.3 / 0.4 | 0.5 / 1.1 | 12.4 / 15.0 | 0.7 / 26.0 |
| vl_sdrv_1 | 6 mm | ss 1.20 V 125 C | 476 / 728 | 547 / 659 | 604 | 609 / 601 | 119 / 124 | 1.4 / 1.2 | 2.0 / 0.7 | 0.9 / 1.8 | 20.7 / 31.8 | 1.2 / 49.2 |
| vl_sdrv_2 | 4 mm | tt 1.20 V 25 C | 497 / 710 | 544 / 664 | 603 | 609 / 598 | 101 / 101 | 2.0 / 1.7 | 2.9 / 1.0 | 1.3 / 2.6 | 28.0 / 34.8 | 1.7 / 57.6 |
| vl_sdrv_2 | 4 mm | ss 1.08 V 125 C | 454 / 634 | 487 / 604 | 547 | 553 / 543 | 81 / 88 | 0.9 / 0.8 | 1.4 / 0.4 | 0.6 / 1.2 | 13.7 / 14.0 | 0.8 / 26.2 |
| vl_sdrv_2 | 4 mm | ss 1.20 V 125 C | 485 / 719 | 539 / 667 | 604 | 611 / 599 | 108 / 114 | 1.6 / 1.3 | 2.3 / 0.8 | 1.1 / 2.0 | 23.6 / 29.5 | 1.3 / 49.3 |
| vl_sdrv_2 | 6 mm | tt 1.20 V 25 C | 490 / 718 | 551 / 657 | 603 | 609 / 598 | 109 / 108 | 1.8 / 1.5 | 2.6 / 0.9 | 1.1 / 2.4 | 24.7 / 37.5 | 1.5 / 57.4 |
| vl_sdrv_2 | 6 mm | ss 1.08 V 125 C | 449 / 640 | 492 / 599 | 547 | 553 / 543 | 87 / 94 | 0.8 / 0.7 | 1.3 / 0.4 | 0.5 / 1.1 | 12.4 / 15.0 | 0.7 / 26.0 |
| vl_sdrv_2 | 6 mm | ss 1.20 V 125 C | 476 / 728 | 547 / 659 | 604 | 611 / 599 | 117 / 122 | 1.4 / 1.2 | 2.0 / 0.7 | 0.9 / 1.8 | 20.7 / 31.8 | 1.2 / 49.2 |

**Margin.** The settled near end lies 83-124 mV (vl_sdrv_2: 81-122 mV) from the level at which the pair starts to conduct (tt: about
100-110 mV; least 83 mV at 4 mm ss 1.08 V 125 C). Moving the feedback threshold by +-30 mV (a series source
on the inverter's input) fires nothing: in DC the cell's current stays 0.4-2.9 uA (only the inverter's own
current moves) and every near/far level is unchanged to 1 uV; in a step run (10 ns holds) the cell's mean
current over each hold's last 2 ns stays 0.4-2.9 uA at every length and corner, and the step delays move by
at most 6 ps (the transient table is in table.tcl's output; figures tshift* in strong-results.tsv). Under
mismatch (Monte Carlo, every device of the link drawn, 50 samples, tt) the threshold shift that makes the
cell's supply current pass 10 uA with the input steady is 98 +- 10 mV (input high) and 103 +- 11 mV
(input low) at 4 mm, 106 / 110 mV at 6 mm; the worst sample 73 mV. So a +-30 mV systematic shift leaves
the mean about 7 sigma from firing, and the worst of 50 samples 43 mV (tt; the slow corners' nominal margin
is 15-20 mV less, and Monte Carlo was run at tt only).

**Receiver offset.** The receiver alone (its CDL, 50 samples): amplifier threshold minus termination Vm
+0.8 +- 7.2 mV, from -12.7 to +23.1 mV. The far end settles 51-67 mV either side of the receiver's Vm at
every length and corner, so the worst sample keeps 28 mV.

Monte Carlo, tt, mos_tt_mismatch, seeds 1..50 (mV; margin: the threshold shift at which the strong cell's supply current passes 10 uA, input steady):

| what | N | mean | sigma | min | max |
|---|---|---|---|---|---|
| receiver alone: offset | 50 | 0.8 | 7.2 | -12.7 | 23.1 |
| receiver alone: vterm | 50 | 605.4 | 5.0 | 593.9 | 614.2 |
| receiver alone: vamp | 50 | 606.2 | 5.0 | 598.0 | 619.0 |
| vl_sdrv_1, 4 mm: near1 | 50 | 710.0 | 2.8 | 704.1 | 715.5 |
| vl_sdrv_1, 4 mm: near0 | 50 | 496.9 | 2.8 | 491.6 | 503.2 |
| vl_sdrv_1, 4 mm: far1 | 50 | 664.1 | 4.5 | 653.5 | 672.5 |
| vl_sdrv_1, 4 mm: far0 | 50 | 543.9 | 2.7 | 538.5 | 551.0 |
| vl_sdrv_1, 4 mm: margin_hi | 50 | 98.2 | 10.1 | 73.3 | 120.0 |
| vl_sdrv_1, 4 mm: margin_lo | 50 | 102.6 | 10.9 | 82.8 | 125.7 |
| vl_sdrv_1, 6 mm: near1 | 50 | 718.0 | 2.6 | 712.6 | 723.4 |
| vl_sdrv_1, 6 mm: near0 | 50 | 489.3 | 2.8 | 483.9 | 495.8 |
| vl_sdrv_1, 6 mm: far1 | 50 | 657.4 | 4.7 | 646.3 | 666.1 |
| vl_sdrv_1, 6 mm: far0 | 50 | 551.4 | 2.9 | 545.7 | 558.8 |
| vl_sdrv_1, 6 mm: margin_hi | 50 | 106.2 | 10.1 | 81.3 | 127.8 |
| vl_sdrv_1, 6 mm: margin_lo | 50 | 110.1 | 10.9 | 90.5 | 133.2 |
| vl_sdrv_2, 4 mm: near1 | 50 | 710.0 | 2.8 | 704.1 | 715.5 |
| vl_sdrv_2, 4 mm: near0 | 50 | 496.9 | 2.8 | 491.6 | 503.2 |
| vl_sdrv_2, 4 mm: far1 | 50 | 664.1 | 4.5 | 653.5 | 672.5 |
| vl_sdrv_2, 4 mm: far0 | 50 | 543.9 | 2.7 | 538.5 | 551.0 |
| vl_sdrv_2, 4 mm: margin_hi | 50 | 95.6 | 10.1 | 71.8 | 117.0 |
| vl_sdrv_2, 4 mm: margin_lo | 50 | 100.2 | 11.0 | 80.2 | 123.2 |
| vl_sdrv_2, 6 mm: near1 | 50 | 718.0 | 2.6 | 712.6 | 723.4 |
| vl_sdrv_2, 6 mm: near0 | 50 | 489.3 | 2.8 | 483.9 | 495.8 |
| vl_sdrv_2, 6 mm: far1 | 50 | 657.4 | 4.7 | 646.3 | 666.1 |
| vl_sdrv_2, 6 mm: far0 | 50 | 551.4 | 2.9 | 545.7 | 558.8 |
| vl_sdrv_2, 6 mm: margin_hi | 50 | 103.6 | 10.1 | 79.8 | 124.8 |
| vl_sdrv_2, 6 mm: margin_lo | 50 | 107.8 | 11.0 | 87.9 | 130.7 |

## Link figures

Step: 0 -> 1 -> 0, held 10 ns. PRBS-7, one period after the bench's lead-in; max rate: bisection 0.25-16 Gb/s,
9 steps. worst - step: the PRBS's worst transition delay against the step's mean delay (the data-dependent
delay). Ratios against the least-delay repeated line of docs/reports/link.md (sg13g2_inv_16 x 5 at 4 mm,
x 8 at 6 mm), same corner.

| variant | length | corner | step rise / fall / mean (ps) | far end rise / fall (ps) | 1 Gb/s | PRBS median / worst (ps) | worst - step (ps) | energy 1 Gb/s (pJ/bit) | of it strong cell | max rate (Gb/s) | energy at max | eye at max (ps) | delay ratio | energy ratio | rate ratio |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| vl_sdrv_1 | 4 mm | tt 1.20 V 25 C | 734 / 706 / 720 | 402 / 413 | all bits | 757 / 794 | 74 | 0.181 | 0.096 | 2.71 | 0.148 | 63 | 1.03 | 0.327 | 0.78 |
| vl_sdrv_1 | 4 mm | ss 1.08 V 125 C | 1114 / 1069 / 1092 | 576 / 601 | all bits | 1164 / 1229 | 137 | 0.125 | 0.083 | 1.73 | 0.119 | 154 | 1.03 | 0.281 | 0.77 |
| vl_sdrv_1 | 4 mm | ss 1.20 V 125 C | 969 / 930 / 950 | 545 / 553 | all bits | 984 / 1020 | 70 | 0.171 | 0.094 | 2.06 | 0.148 | 144 | 1.05 | 0.310 | 0.76 |
| vl_sdrv_1 | 6 mm | tt 1.20 V 25 C | 1264 / 1217 / 1241 | 748 / 822 | all bits | 1189 / 1261 | 20 | 0.186 | 0.094 | 1.54 | 0.163 | 142 | 1.17 | 0.217 | 0.48 |
| vl_sdrv_1 | 6 mm | ss 1.08 V 125 C | 1882 / 1782 / 1832 | 1037 / 1152 | all bits | 1770 / 2039 | 207 | 0.126 | 0.081 | 0.99 | 0.126 | 395 | 1.14 | 0.183 | 0.46 |
| vl_sdrv_1 | 6 mm | ss 1.20 V 125 C | 1716 / 1637 / 1677 | 1045 / 1133 | all bits | 1529 / 1695 | 18 | 0.175 | 0.093 | 1.14 | 0.168 | 123 | 1.22 | 0.206 | 0.45 |
| vl_sdrv_2 | 4 mm | tt 1.20 V 25 C | 678 / 642 / 660 | 363 / 366 | all bits | 714 / 781 | 121 | 0.202 | 0.12 | 2.59 | 0.175 | 78 | 0.95 | 0.366 | 0.74 |
| vl_sdrv_2 | 4 mm | ss 1.08 V 125 C | 1026 / 976 / 1001 | 513 / 534 | all bits | 1103 / 1203 | 202 | 0.145 | 0.103 | 1.67 | 0.141 | 169 | 0.95 | 0.327 | 0.74 |
| vl_sdrv_2 | 4 mm | ss 1.20 V 125 C | 893 / 845 / 869 | 495 / 494 | all bits | 933 / 1009 | 139 | 0.193 | 0.118 | 2.00 | 0.174 | 109 | 0.97 | 0.350 | 0.74 |
| vl_sdrv_2 | 6 mm | tt 1.20 V 25 C | 1139 / 1080 / 1109 | 679 / 716 | all bits | 1129 / 1184 | 74 | 0.207 | 0.118 | 1.54 | 0.186 | 203 | 1.05 | 0.241 | 0.48 |
| vl_sdrv_2 | 6 mm | ss 1.08 V 125 C | 1695 / 1611 / 1653 | 944 / 1028 | all bits | 1675 / 1950 | 297 | 0.145 | 0.102 | 1.02 | 0.145 | 215 | 1.02 | 0.211 | 0.48 |
| vl_sdrv_2 | 6 mm | ss 1.20 V 125 C | 1536 / 1452 / 1494 | 943 / 986 | all bits | 1455 / 1574 | 80 | 0.197 | 0.117 | 1.17 | 0.19 | 306 | 1.09 | 0.231 | 0.46 |

Against the weak driver alone (docs/reports/link.md, extracted): 4 mm tt 1845 -> 720 ps, 0.77 -> 2.71 Gb/s;
6 mm tt 2775 -> 1241 ps, 0.50 -> 1.54 Gb/s.

## The strong driver's share of the energy

At 1 Gb/s the strong cell draws about half of the link's energy at tt (0.094 of 0.186 pJ/bit at 6 mm, 0.096
of 0.181 at 4 mm) and two thirds at ss 1.08 V (0.081 of 0.126). Its own static current is 1-3 uA
(0.002 pJ/bit); the rest is its pulses: 0.30 pC from VDD per rising edge at 6 mm, against 0.27 pC to move the
whole line (1.60 pF) between its settled levels (near end 228 mV, far end 106 mV: 167 mV on average). So a
pulse puts about the whole swing's charge into the line at once, and 14 % more; the overshoot returns through
the termination (`explore.tcl wave link/cms/strong/vl_sdrv_1.cdl 6000`, tt: the near end peaks at 1.03 V rising and
dips to 0.15 V falling; the rising pulse carries up to 1.3 mA for about 0.4 ns).

The rest of the energy is the weak driver and the receiver: static 60.6 uA on average over the PRBS at 6 mm
tt (input high: 24.7 uA transmitter + 37.5 uA receiver; low: 1.5 + 57.4 uA), 0.073 pJ/bit at 1 Gb/s, plus the
weak driver's share of the line charge. An energy floor for any strong driver that lets the line settle to
the weak driver's levels: static 0.073 + the line's swing charge 32/127 x 0.267 pC x 1.2 V = 0.081, together
0.153 pJ/bit at 6 mm (0.18x the repeated line) and 0.127 pJ/bit at 4 mm (an estimate: at 1 Gb/s short runs do
not settle fully).

## What limits delay and rate

- **The wire and the receiver, whatever the driver.** With the near end forced (an ideal source) from its
  settled level to the far rail at the input's edge, the same wire, receiver and latch give 891 ps at 6 mm tt
  (far end 521/562 ps, the receiver about 320-380 ps) and 525 ps at 4 mm: 0.84x and 0.75x of the repeated
  line. No transmitter reaches the issue's 0.6x on this wire with this receiver.

  | length | corner | step rise / fall / mean (ps) | far end rise / fall (ps) |
  |---|---|---|---|
  | 4 mm | tt 1.20 V 25 C | 530 / 520 / 525 | 242 / 258 |
  | 4 mm | ss 1.08 V 125 C | 798 / 778 / 788 | 331 / 359 |
  | 4 mm | ss 1.20 V 125 C | 704 / 688 / 696 | 340 / 355 |
  | 6 mm | tt 1.20 V 25 C | 901 / 880 / 891 | 521 / 562 |
  | 6 mm | ss 1.08 V 125 C | 1339 / 1295 / 1317 | 715 / 786 |
  | 6 mm | ss 1.20 V 125 C | 1208 / 1177 / 1192 | 728 / 774 |

- **The self-limiting pulse.** The pair stops when the near end crosses the feedback threshold (plus the
  loop's delay, about 0.4 ns from that crossing to gp back high at 6 mm tt), not when the far end does; the
  far end then follows with the wire's diffusion time: it crosses Vm 750-820 ps after the edge at 6 mm tt
  against 520-560 ps in the bound. A longer or stronger pulse moves along the energy-delay curve above.
- **Rate: isolated bits after a run.** Just above the maximum rate (`explore.tcl rate`: 1.7 and 2.0 Gb/s at
  6 mm, 3.0 Gb/s at 4 mm, tt) the first loss is an isolated bit: "no output transition". The near end crosses the threshold within about 0.1 ns of the edge,
  the pulse ends, and the far end does not cross Vm within one bit. The slow corner at 6 mm (r +35 % at
  125 C) leaves 1 Gb/s with no margin (0.99 / 1.02 Gb/s).
- Data-dependent delay: small at tt (worst - step 20 ps at 6 mm, 74 ps at 4 mm for vl_sdrv_1); 137-207 ps
  at ss 1.08 V, where the line has not settled after short runs.

## Issue-8 targets (6 mm, tt, against the least-delay repeated line: 1061 ps, 0.857 pJ/bit, 3.23 Gb/s, 281 um2)

| target | vl_sdrv_1 | vl_sdrv_2 | reachable? |
|---|---|---|---|
| energy per bit at 1 Gb/s <= 0.155x (0.133 pJ) | 0.186 pJ = 0.217x | 0.207 pJ = 0.241x | not by the estimate: this weak driver's and receiver's static current and settled swing put the floor at about 0.153 pJ = 0.18x; the least energy seen with every bit at tt, 0.160 pJ (wp 6 um), loses bits at ss |
| delay <= 0.6x (637 ps) | 1241 ps = 1.17x | 1109 ps = 1.05x | no: 891 ps (0.84x) with the near end forced to the rail |
| max rate >= 0.9x (2.91 Gb/s) | 1.54 Gb/s = 0.48x | 1.54 Gb/s = 0.48x | not seen: 1.45-1.60 Gb/s for all four candidates (wp 8-16 um, strong-candidates.tsv), each losing an isolated bit after a run; no bound measured |
| TX + RX area <= 0.1x (28.1 um2) | about 132 um2 = 0.47x (weak 36.3 + receiver 48.4 LEF, strong about 41, taps about 7) | about 0.50x | no: the receiver alone is 48.4 um2 |

For the open-figures list (6 mm tt, vl_sdrv_1): energy 0.217x (target 0.155x), delay 1.17x (0.6x), max rate
0.48x (0.9x), area about 0.47x estimated (0.1x).

## Other notes

- The margin is about 100 mV here, not the 10-15 mV KIT-FACTS saw in a design sized for energy at tt alone:
  the weak driver (the fixed library cell) settles the near end 106-115 mV either side of the threshold at
  tt. Shrinking the settled swing to lower the energy floor would shrink this margin with it.
- A rail-to-rail driver on the same terminated line (10 ohm from the bench's source, strong-candidates.tsv
  `ideal` rows) is slower than the strong driver (1415 ps at 6 mm tt): its line swings from the rails.
- The Monte Carlo samples of the two variants share their draws for the weak driver and the receiver (same
  seeds, same device order), so their margins are not independent samples of each other.
- Convergence (6 mm tt, vl_sdrv_1): twice the sections per mm and half the time step move the delay by
  +0.02 %, the energy by -0.11 %, the PRBS median by +0.03 %.
