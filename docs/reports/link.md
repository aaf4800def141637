# The link bench: the kit's repeated line and the current-mode links on the reference wire

Made by `make link` (link/run.tcl, 450 ngspice runs in 1432 s on 5 jobs); figures as ../shared/notes/LINK-SPEC.md defines them. Machine-readable: link-results.tsv. The current-mode links: `make link-cms`, link-cms-results.tsv and link-tx-results.tsv (their sections below).

CI holds the figures of this report: tests/stage1/link_cms_reduced.tcl requires this file to be what link/report.tcl writes from the three results files, and tests/stage1/link_independent.tcl sets every figure of those files against an independent bench, tests/linkcheck.tcl (decks, wire, PRBS source, bit judge and energy integral of its own: no code of link/), within the tolerances it states: each line and link of this report at both lengths and every corner (its step delays, PRBS delays, energies, eyes, levels and currents, and its maximum rate, held by a run there that receives every bit and one 10 % above it that does not), the sweep's configurations printed below, the convergence rows, and the areas (from the LEF files). The wire's r and c are what link/wire.tcl works out from the kit's files, which the report is regenerated with (a test of the wire holds them within 2 % of LINK-SPEC's). CI does not hold: the sweep's other configurations, so the count of those losing bits and which line is least over the whole sweep rest on `make link` alone (CI holds the chosen lines least among the configurations it measures); the text of why a link loses bits; the run's count and time above.

## The wire

Metal3, 0.20 um wide, grounded neighbours at 0.21 um on both sides, nothing on Metal2/Metal4: r = 0.4400 ohm/um at 25 C (0.5953 at 125 C), c = 0.2669 fF/um; 16 pi sections per mm. From the kit:

- rsheet, `libs.tech/parasitics/itf/sg13g2_typ.itf:33`: `CONDUCTOR Metal3            {THICKNESS=0.490  WMIN=0.2 SMIN=0.21 RPSQ=0.088 }`
- tc1, `libs.tech/ngspice/models/resistors_mod.lib:41`: `.param R=0 w=0 l=0 TC1=0.00353 TC2=0`
- cpat, `libs.tech/librelane/openrcx/IHP_rcx_patterns.rules:686`: `0.21 0.000118096 1.53361e-05 0.00022`

r is the sheet resistance over the width, with the temperature coefficient of the kit's parasitic-resistor model; c is twice (two sides) the coupling plus fringe of the pattern row for a 0.20 um wire at 0.21 um over the substrate. LINK-SPEC.md: 0.440 ohm/um, 3500 ppm/K, 0.265 fF/um.

## The lines

k equal segments, a kit repeater before each, the receiving sg13g2_inv_1 at the far end, its output on the D input of sg13g2_dlhq_1 (gate closed, its supply not counted). Input from an ideal source with 20 ps edges. Energy: the link's one supply over one PRBS-7 period, per bit. Area: the LEF areas of the repeaters and the receiver (the kit's cells hold their own taps). Swept at typ_1p20V_25C: sg13g2_inv_2, sg13g2_inv_4, sg13g2_inv_8, sg13g2_inv_16, sg13g2_buf_2, sg13g2_buf_4, sg13g2_buf_8, sg13g2_buf_16 x k = 1, 2, 3, 4, 5, 6, 8, 10, 12.

With each length's lines, the current-mode links' rows (their sections below: the weak driver alone, and the transmitter, vl_wdrv_1 + vl_sdrv_1 on one line; low-swing links, they do not swing their wire fully, by design).

### 4.0 mm

| configuration | corner | delay rise / fall / mean (ps) | PRBS worst - step mean (ps) | PRBS median (ps) | energy at 1.0 Gb/s (pJ/bit) | max rate (Gb/s) | eye at max (ps) | energy at max (pJ/bit) | area (um2) |
|---|---|---|---|---|---|---|---|---|---|
| least delay: sg13g2_inv_16 x 5 | typ_1p20V_25C | 690 / 702 / 696 | 6 | 696 | 0.553 | 3.48 | 63 | 0.503 | 177.8 |
| least delay: sg13g2_inv_16 x 5 | slow_1p08V_125C | 1049 / 1065 / 1057 | 8 | 1057 | 0.444 | 2.25 | 153 | 0.409 | 177.8 |
| least delay: sg13g2_inv_16 x 5 | slow_1p20V_125C | 894 / 907 / 901 | 6 | 900 | 0.55 | 2.71 | 75 | 0.5 | 177.8 |
| least energy x delay: sg13g2_inv_16 x 1 | typ_1p20V_25C | 925 / 985 / 955 | 30 | 812 | 0.303 | 1.14 | 82 | 0.287 | 39.9 |
| least energy x delay: sg13g2_inv_16 x 1 | slow_1p08V_125C | 1311 / 1392 / 1351 | - | - (bits lost) | 0.212 (bits lost) | 0.8 | 78 | 0.235 | 39.9 |
| least energy x delay: sg13g2_inv_16 x 1 | slow_1p20V_125C | 1238 / 1299 / 1269 | - | - (bits lost) | 0.267 (bits lost) | 0.87 | 108 | 0.285 | 39.9 |
| current-mode, weak driver: vl_wdrv_1 + vl_rx_1 | typ_1p20V_25C | 1921 / 1786 / 1853 | - | - (bits lost) | 0.116 (bits lost) | 0.77 | 425 | 0.145 | 89.2 |
| current-mode, weak driver: vl_wdrv_1 + vl_rx_1 | slow_1p08V_125C | 3408 / 3021 / 3215 | - | - (bits lost) | 0.053 (bits lost) | 0.4 | 1006 | 0.112 | 89.2 |
| current-mode, weak driver: vl_wdrv_1 + vl_rx_1 | slow_1p20V_125C | 2439 / 2208 / 2324 | - | - (bits lost) | 0.101 (bits lost) | 0.62 | 151 | 0.152 | 89.2 |
| current-mode, transmitter: vl_wdrv_1 + vl_sdrv_1 + vl_rx_1 | typ_1p20V_25C | 742 / 731 / 737 | 97 | 793 | 0.197 | 2.68 | 99 | 0.167 | 127.4 |
| current-mode, transmitter: vl_wdrv_1 + vl_sdrv_1 + vl_rx_1 | slow_1p08V_125C | 1129 / 1108 / 1118 | 177 | 1241 | 0.143 | 1.7 | 212 | 0.136 | 127.4 |
| current-mode, transmitter: vl_wdrv_1 + vl_sdrv_1 + vl_rx_1 | slow_1p20V_125C | 974 / 958 / 966 | 109 | 1036 | 0.188 | 2.06 | 151 | 0.167 | 127.4 |

The wire's own full-swing charging energy, 32/127 x C x VDD^2 with C = 1.067 pF: 0.314 pJ/bit at 1.08 V, 0.387 pJ/bit at 1.20 V. A line drawing less does not swing its wire fully at that rate (its receiver still resolves every bit where not marked).

### 6.0 mm

| configuration | corner | delay rise / fall / mean (ps) | PRBS worst - step mean (ps) | PRBS median (ps) | energy at 1.0 Gb/s (pJ/bit) | max rate (Gb/s) | eye at max (ps) | energy at max (pJ/bit) | area (um2) |
|---|---|---|---|---|---|---|---|---|---|
| least delay: sg13g2_inv_16 x 8 | typ_1p20V_25C | 1055 / 1067 / 1061 | 6 | 1061 | 0.857 | 3.23 | 101 | 0.802 | 281.2 |
| least delay: sg13g2_inv_16 x 8 | slow_1p08V_125C | 1606 / 1622 / 1614 | 8 | 1614 | 0.686 | 2.13 | 140 | 0.645 | 281.2 |
| least delay: sg13g2_inv_16 x 8 | slow_1p20V_125C | 1365 / 1378 / 1371 | 7 | 1371 | 0.852 | 2.53 | 105 | 0.795 | 281.2 |
| least energy x delay: sg13g2_inv_16 x 2 | typ_1p20V_25C | 1402 / 1411 / 1406 | 15 | 1299 | 0.523 | 1.05 | 149 | 0.511 | 74.4 |
| least energy x delay: sg13g2_inv_16 x 2 | slow_1p08V_125C | 2034 / 2052 / 2043 | - | - (bits lost) | 0.335 (bits lost) | 0.71 | 220 | 0.414 | 74.4 |
| least energy x delay: sg13g2_inv_16 x 2 | slow_1p20V_125C | 1847 / 1859 / 1853 | - | - (bits lost) | 0.451 (bits lost) | 0.8 | 136 | 0.513 | 74.4 |
| current-mode, weak driver: vl_wdrv_1 + vl_rx_1 | typ_1p20V_25C | 2887 / 2700 / 2793 | - | - (bits lost) | 0.115 (bits lost) | 0.5 | 630 | 0.209 | 89.2 |
| current-mode, weak driver: vl_wdrv_1 + vl_rx_1 | slow_1p08V_125C | 5023 / 4476 / 4749 | - | - (bits lost) | 0.053 (bits lost) | 0.28 | 612 | 0.153 | 89.2 |
| current-mode, weak driver: vl_wdrv_1 + vl_rx_1 | slow_1p20V_125C | 3702 / 3382 / 3542 | - | - (bits lost) | 0.101 (bits lost) | 0.37 | 1005 | 0.233 | 89.2 |
| current-mode, transmitter: vl_wdrv_1 + vl_sdrv_1 + vl_rx_1 | typ_1p20V_25C | 1216 / 1187 / 1202 | 41 | 1206 | 0.202 | 1.63 | 134 | 0.18 | 127.4 |
| current-mode, transmitter: vl_wdrv_1 + vl_sdrv_1 + vl_rx_1 | slow_1p08V_125C | 1815 / 1755 / 1785 | 210 | 1812 | 0.143 | 1.05 | 313 | 0.142 | 127.4 |
| current-mode, transmitter: vl_wdrv_1 + vl_sdrv_1 + vl_rx_1 | slow_1p20V_125C | 1632 / 1587 / 1610 | 33 | 1561 | 0.192 | 1.23 | 228 | 0.183 | 127.4 |

The wire's own full-swing charging energy, 32/127 x C x VDD^2 with C = 1.601 pF: 0.471 pJ/bit at 1.08 V, 0.581 pJ/bit at 1.20 V. A line drawing less does not swing its wire fully at that rate (its receiver still resolves every bit where not marked).

sg13g2_inv_16, the kit's largest inverter and the top of the sweep, is in the chosen lines: a larger repeater might do better still, and the kit has none.

## The sweep (typ_1p20V_25C)

4.0 mm: 72 configurations, 15 of them losing bits at 1.0 Gb/s (left out). The fastest: sg13g2_inv_16 x 5 696 ps 0.553 pJ; sg13g2_inv_16 x 4 698 ps 0.517 pJ; sg13g2_inv_16 x 6 703 ps 0.589 pJ; sg13g2_inv_16 x 3 717 ps 0.480 pJ; sg13g2_inv_16 x 8 733 ps 0.662 pJ. Least energy x delay: sg13g2_inv_16 x 1 955 ps 0.303 pJ; sg13g2_buf_8 x 1 1123 ps 0.290 pJ; sg13g2_buf_16 x 1 1008 ps 0.329 pJ; sg13g2_inv_16 x 2 775 ps 0.433 pJ; sg13g2_inv_16 x 3 717 ps 0.480 pJ.

6.0 mm: 72 configurations, 31 of them losing bits at 1.0 Gb/s (left out). The fastest: sg13g2_inv_16 x 8 1061 ps 0.857 pJ; sg13g2_inv_16 x 6 1069 ps 0.785 pJ; sg13g2_inv_16 x 10 1077 ps 0.930 pJ; sg13g2_inv_16 x 5 1091 ps 0.749 pJ; sg13g2_inv_16 x 12 1106 ps 1.003 pJ. Least energy x delay: sg13g2_inv_16 x 2 1406 ps 0.523 pJ; sg13g2_inv_16 x 3 1223 ps 0.652 pJ; sg13g2_inv_16 x 4 1136 ps 0.710 pJ; sg13g2_inv_16 x 5 1091 ps 0.749 pJ; sg13g2_buf_8 x 2 1597 ps 0.519 pJ.

## Convergence

sg13g2_inv_16 x 8 at 6.0 mm, typ_1p20V_25C: with twice the sections per mm (32) and half the largest time step (10 ps, T/80):

| figure | base | fine | change |
|---|---|---|---|
| delay | 1.06071 | 1.05942 | -0.122 % |
| median | 1.06081 | 1.05943 | -0.130 % |
| energy | 0.856854 | 0.856145 | -0.083 % |

## The current-mode link (issue 7): the weak driver alone

vl_wdrv_1, the weak driver (after Katoch et al.), at the near end of the reference wire; vl_rx_1 (shorted-inverter termination, inverter amplifier, three output inverters) at the far end, its output on the D input of sg13g2_dlhq_1: **the kit's latch, until ours exists** (gate closed, its supply not counted). **Here the transmitter is the weak driver alone; with the strong transition driver (issue 8) it has its own section below (vl_wdrv_1 + vl_sdrv_1 + vl_rx_1).** One counted supply feeds both cells (the driver with its input inverter; the receiver's termination, amplifier and output inverters), so their static current is part of every energy. Input, wire, time step, PRBS and figures are the repeated line's (link/bench.tcl).

Netlists: extracted, `build/ext/vl_wdrv_1/vl_wdrv_1.pex.spice`, `build/ext/vl_rx_1/vl_rx_1.pex.spice` (Magic, devices and coupling capacitance, each cell between two taps: scripts/extract.tcl, `make ext`); the kit's latch extracted from the kit's GDS the same way (link/kitcells.tcl).

Made by link/cms_run.tcl (`make link-cms`): 33 DC runs one at a time in 344 s, then 83 transient runs on 8 jobs, 574 s in all. Machine-readable: link-cms-results.tsv.

**It does not reach 1.0 Gb/s** at either length or any corner (the first loss at 4.0 mm, typ_1p20V_25C: input transition at 117.010 ns: no output transition). The highest rate at which it receives every bit (bisection over 0.25-16 Gb/s, 9 steps), typ_1p20V_25C / slow_1p08V_125C / slow_1p20V_125C: 4.0 mm 0.77 / 0.40 / 0.62; 6.0 mm 0.50 / 0.28 / 0.37 Gb/s.

### Levels and static currents (DC operating points, input held low / high)

| length | corner | near end low / high (V) | near swing (mV) | far end low / high (V) | far swing (mV) | far centre - termination Vm (mV) | driver I, in 0 / 1 (uA) | receiver I, in 0 / 1 (uA) |
|---|---|---|---|---|---|---|---|---|
| 4.0 mm | typ_1p20V_25C | 0.497 / 0.710 | 212 | 0.544 / 0.664 | 120 | -2.1 | 0.00 / 26.06 | 57.63 / 34.85 |
| 4.0 mm | slow_1p08V_125C | 0.454 / 0.634 | 180 | 0.487 / 0.604 | 117 | -3.0 | 0.00 / 12.79 | 26.16 / 14.04 |
| 4.0 mm | slow_1p20V_125C | 0.485 / 0.719 | 234 | 0.539 / 0.667 | 128 | -2.7 | 0.00 / 21.97 | 49.35 / 29.46 |
| 6.0 mm | typ_1p20V_25C | 0.490 / 0.718 | 228 | 0.551 / 0.657 | 106 | -1.7 | 0.00 / 22.94 | 57.45 / 37.51 |
| 6.0 mm | slow_1p08V_125C | 0.449 / 0.640 | 192 | 0.492 / 0.599 | 106 | -2.5 | 0.00 / 11.60 | 25.96 / 14.98 |
| 6.0 mm | slow_1p20V_125C | 0.476 / 0.728 | 252 | 0.547 / 0.659 | 112 | -2.1 | 0.00 / 19.26 | 49.18 / 31.75 |

With the input low the line current flows from the receiver's supply through its termination and the wire into the driver's pull-down, so it is counted in the receiver's current; with the input high, in the driver's. The receiver alone, its input left to itself (every stage at its Vm: its largest static current), termination Vm and current: typ_1p20V_25C 0.6060 V, 85.3 uA; slow_1p08V_125C 0.5481 V, 41.9 uA; slow_1p20V_125C 0.6055 V, 89.3 uA.

### Against the repeated line

Current-mode / repeated line, at the same length and corner; LD: the least-delay line, EDP: the least energy x delay line (4.0 mm: sg13g2_inv_16 x 5 and sg13g2_inv_16 x 1; 6.0 mm: sg13g2_inv_16 x 8 and sg13g2_inv_16 x 2). Delay: the step's mean. Area: vl_wdrv_1 36.29 + vl_rx_1 48.38 + taps 4.52 = 89.19 um2 (LEF; taps at one per 18 um of row), against the repeaters' and the receiver's LEF areas.

| length | corner | delay / LD | delay / EDP | energy at 1.0 Gb/s / LD | energy / EDP | max rate / LD | max rate / EDP | area / LD | area / EDP |
|---|---|---|---|---|---|---|---|---|---|
| 4.0 mm | typ_1p20V_25C | 2.66 | 1.94 | 0.21 (c) | 0.38 (c) | 0.22 | 0.68 | 0.50 | 2.23 |
| 4.0 mm | slow_1p08V_125C | 3.04 | 2.38 | 0.12 (c) | 0.25 (c, k) | 0.18 | 0.50 | 0.50 | 2.23 |
| 4.0 mm | slow_1p20V_125C | 2.58 | 1.83 | 0.18 (c) | 0.38 (c, k) | 0.23 | 0.72 | 0.50 | 2.23 |
| 6.0 mm | typ_1p20V_25C | 2.63 | 1.99 | 0.13 (c) | 0.22 (c) | 0.15 | 0.47 | 0.32 | 1.20 |
| 6.0 mm | slow_1p08V_125C | 2.94 | 2.32 | 0.08 (c) | 0.16 (c, k) | 0.13 | 0.39 | 0.32 | 1.20 |
| 6.0 mm | slow_1p20V_125C | 2.58 | 1.91 | 0.12 (c) | 0.22 (c, k) | 0.15 | 0.46 | 0.32 | 1.20 |

Energy at 1.0 Gb/s marked (c): the current-mode link loses bits there; (k): the repeated line does. It is then what the link draws at that rate, not a working link's figure.

Convergence (6.0 mm, typ_1p20V_25C): twice the sections per mm (32) and half the largest time step: step delay +0.003 %, energy at the PRBS rate -0.020 %.

## The transmitter (issue 8): vl_wdrv_1 + vl_sdrv_1 on one line

Two cells on one net: vl_wdrv_1, the weak driver (the section above), and vl_sdrv_1, the strong (dynamic-overdrive) driver, their outputs Y together on the near end of the reference wire, their inputs A on the transmitter's input. The strong cell turns its wide pair on only while the line's logic level (its feedback inverter's) differs from A: it overdrives each transition and stops itself; the weak one sets the settled levels. vl_rx_1 at the far end, its output on the D input of sg13g2_dlhq_1: **the kit's latch, until ours exists** (gate closed, its supply not counted). One counted supply feeds the 3 cells, so every static current is part of every energy. Input, wire, time step, PRBS and figures are the repeated line's (link/bench.tcl).

Netlists: extracted, `build/ext/vl_wdrv_1/vl_wdrv_1.pex.spice`, `build/ext/vl_sdrv_1/vl_sdrv_1.pex.spice`, `build/ext/vl_rx_1/vl_rx_1.pex.spice` (Magic, devices and coupling capacitance, each cell between two taps: scripts/extract.tcl, `make ext`); the kit's latch extracted from the kit's GDS the same way (link/kitcells.tcl).

Made by link/cms_run.tcl (`make link-cms`): 15 DC runs one at a time in 4 s, then 78 transient runs on 8 jobs, 209 s in all. Machine-readable: link-tx-results.tsv.

It receives every bit at 1.0 Gb/s at every length and corner. The highest rate at which it receives every bit (bisection over 0.25-16 Gb/s, 9 steps), typ_1p20V_25C / slow_1p08V_125C / slow_1p20V_125C: 4.0 mm 2.68 / 1.70 / 2.06; 6.0 mm 1.63 / 1.05 / 1.23 Gb/s.

### Delay and data-dependent delay

| length | corner | step rise / fall / mean (ps) | PRBS at 1.0 Gb/s: median / worst (ps) | worst - step at 1.0 Gb/s (ps) | max rate (Gb/s) | PRBS at max: median / worst (ps) | worst - step at max (ps) | energy at 1.0 Gb/s / at max (pJ/bit) |
|---|---|---|---|---|---|---|---|---|
| 4.0 mm | typ_1p20V_25C | 742 / 731 / 737 | 793 / 834 | 97 | 2.68 | 804 / 919 | 182 | 0.197 / 0.167 |
| 4.0 mm | slow_1p08V_125C | 1129 / 1108 / 1118 | 1241 / 1296 | 177 | 1.70 | 1241 / 1410 | 292 | 0.143 / 0.136 |
| 4.0 mm | slow_1p20V_125C | 974 / 958 / 966 | 1036 / 1075 | 109 | 2.06 | 1034 / 1171 | 205 | 0.188 / 0.167 |
| 6.0 mm | typ_1p20V_25C | 1216 / 1187 / 1202 | 1206 / 1242 | 41 | 1.63 | 1195 / 1380 | 179 | 0.202 / 0.180 |
| 6.0 mm | slow_1p08V_125C | 1815 / 1755 / 1785 | 1812 / 1995 | 210 | 1.05 | 1814 / 2080 | 295 | 0.143 / 0.142 |
| 6.0 mm | slow_1p20V_125C | 1632 / 1587 / 1610 | 1561 / 1642 | 33 | 1.23 | 1550 / 1776 | 167 | 0.192 / 0.183 |

worst - step: the data-dependent delay, the PRBS's worst transition delay (input 50 % to receiver output 50 %) against the step's mean delay (each input edge after a settled line); at the maximum rate, the worst of the bisection's highest passing run.

### Levels and static currents (DC operating points, input held low / high)

| length | corner | near end low / high (V) | near swing (mV) | far end low / high (V) | far swing (mV) | far centre - termination Vm (mV) | in vl_rx_1's window | vl_wdrv_1 I, in 0 / 1 (uA) | vl_sdrv_1 I, in 0 / 1 (uA) | vl_rx_1 I, in 0 / 1 (uA) |
|---|---|---|---|---|---|---|---|---|---|---|
| 4.0 mm | typ_1p20V_25C | 0.497 / 0.710 | 212 | 0.544 / 0.664 | 120 | -2.1 | yes | 0.00 / 26.06 | 1.72 / 1.97 | 57.63 / 34.85 |
| 4.0 mm | slow_1p08V_125C | 0.454 / 0.634 | 180 | 0.487 / 0.604 | 117 | -3.0 | yes | 0.00 / 12.79 | 0.76 / 0.90 | 26.16 / 14.04 |
| 4.0 mm | slow_1p20V_125C | 0.485 / 0.719 | 234 | 0.539 / 0.667 | 128 | -2.7 | yes | 0.00 / 21.97 | 1.31 / 1.58 | 49.35 / 29.46 |
| 6.0 mm | typ_1p20V_25C | 0.490 / 0.718 | 228 | 0.551 / 0.657 | 106 | -1.7 | yes | 0.00 / 22.94 | 1.53 / 1.76 | 57.45 / 37.51 |
| 6.0 mm | slow_1p08V_125C | 0.449 / 0.640 | 192 | 0.492 / 0.599 | 106 | -2.5 | yes | 0.00 / 11.60 | 0.69 / 0.82 | 25.96 / 14.98 |
| 6.0 mm | slow_1p20V_125C | 0.476 / 0.728 | 252 | 0.547 / 0.659 | 112 | -2.1 | yes | 0.00 / 19.26 | 1.16 / 1.40 | 49.18 / 31.75 |

The swing check, as for the weak driver (tests/stage1/cms_windows.tcl), here with the whole transmitter on the line: the far end's settled swing within vl_rx_1's stated window, 80-160 mV, its centre within 20 mV of the receiver's own termination Vm (cells/vl_rx_1/vl_rx_1.cms.tcl): inside at every length and corner. Each cell's current is read on a supply node of its own; with the input low the line current flows from the receiver's supply through its termination and the wire into the drivers' pull-downs (the receiver's current), with it high from the drivers' supply (the weak driver's current: the strong cell's pair is off once the line has settled).

### Against the repeated line

Current-mode / repeated line, at the same length and corner; LD: the least-delay line, EDP: the least energy x delay line (4.0 mm: sg13g2_inv_16 x 5 and sg13g2_inv_16 x 1; 6.0 mm: sg13g2_inv_16 x 8 and sg13g2_inv_16 x 2). Delay: the step's mean. Area: vl_wdrv_1 36.29 + vl_sdrv_1 36.29 + vl_rx_1 48.38 + taps 6.45 = 127.41 um2 (LEF; taps at one per 18 um of row), against the repeaters' and the receiver's LEF areas.

| length | corner | delay / LD | delay / EDP | energy at 1.0 Gb/s / LD | energy / EDP | max rate / LD | max rate / EDP | area / LD | area / EDP |
|---|---|---|---|---|---|---|---|---|---|
| 4.0 mm | typ_1p20V_25C | 1.06 | 0.77 | 0.36 | 0.65 | 0.77 | 2.35 | 0.72 | 3.19 |
| 4.0 mm | slow_1p08V_125C | 1.06 | 0.83 | 0.32 | 0.67 (k) | 0.75 | 2.11 | 0.72 | 3.19 |
| 4.0 mm | slow_1p20V_125C | 1.07 | 0.76 | 0.34 | 0.70 (k) | 0.76 | 2.39 | 0.72 | 3.19 |
| 6.0 mm | typ_1p20V_25C | 1.13 | 0.85 | 0.24 | 0.39 | 0.51 | 1.56 | 0.45 | 1.71 |
| 6.0 mm | slow_1p08V_125C | 1.11 | 0.87 | 0.21 | 0.43 (k) | 0.49 | 1.48 | 0.45 | 1.71 |
| 6.0 mm | slow_1p20V_125C | 1.17 | 0.87 | 0.23 | 0.43 (k) | 0.49 | 1.54 | 0.45 | 1.71 |

Energy at 1.0 Gb/s marked (c): the current-mode link loses bits there; (k): the repeated line does. It is then what the link draws at that rate, not a working link's figure.

Convergence (6.0 mm, typ_1p20V_25C): twice the sections per mm (32) and half the largest time step: step delay -0.003 %, energy at the PRBS rate -0.085 %, PRBS median -0.017 %.

### Issue 8's targets (6.0 mm, typ_1p20V_25C, against the least-delay repeated line, sg13g2_inv_16 x 8)

| figure | target | repeated line | transmitter | ratio | |
|---|---|---|---|---|---|
| energy per bit at 1.0 Gb/s | at most 0.155x (0.133 pJ/bit) | 0.857 pJ/bit | 0.202 pJ/bit | 0.236x | not met |
| delay (the step's mean) | at most 0.6x (636 ps) | 1061 ps | 1202 ps | 1.133x | not met |
| maximum rate | at least 0.9x (2.91 Gb/s) | 3.23 Gb/s | 1.63 Gb/s | 0.505x | not met |
| TX + RX area | at most 0.1x (27.6 um2) | 275.8 um2 (8 x sg13g2_inv_16; the line's 281.2 with its receiving sg13g2_inv_1) | 127.4 um2 | 0.462x | not met |

Not met: energy per bit at 1.0 Gb/s, delay (the step's mean), maximum rate, TX + RX area (docs/open-figures.md lists each with its measured value). Delay: the step's mean; energy: the PRBS run's at 1.0 Gb/s; maximum rate: the bisection's; area: the cells' LEF areas with their taps against the repeaters' alone (the target's "the repeaters'").

