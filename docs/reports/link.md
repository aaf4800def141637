# The link bench: the kit's repeated line on the reference wire

Made by `make link` (link/run.tcl, 436 ngspice runs in 1257 s on 8 jobs); figures as ../shared/notes/LINK-SPEC.md defines them. Machine-readable: link-results.tsv.

## The wire

Metal3, 0.20 um wide, grounded neighbours at 0.21 um on both sides, nothing on Metal2/Metal4: r = 0.4400 ohm/um at 25 C (0.5953 at 125 C), c = 0.2669 fF/um; 16 pi sections per mm. From the kit:

- rsheet, `libs.tech/parasitics/itf/sg13g2_typ.itf:33`: `CONDUCTOR Metal3            {THICKNESS=0.490  WMIN=0.2 SMIN=0.21 RPSQ=0.088 }`
- tc1, `libs.tech/ngspice/models/resistors_mod.lib:41`: `.param R=0 w=0 l=0 TC1=0.00353 TC2=0`
- cpat, `libs.tech/librelane/openrcx/IHP_rcx_patterns.rules:686`: `0.21 0.000118096 1.53361e-05 0.00022`

r is the sheet resistance over the width, with the temperature coefficient of the kit's parasitic-resistor model; c is twice (two sides) the coupling plus fringe of the pattern row for a 0.20 um wire at 0.21 um over the substrate. LINK-SPEC.md: 0.440 ohm/um, 3500 ppm/K, 0.265 fF/um.

## The lines

k equal segments, a kit repeater before each, the receiving sg13g2_inv_1 at the far end, its output on the D input of sg13g2_dlhq_1 (gate closed, its supply not counted). Input from an ideal source with 20 ps edges. Energy: the link's one supply over one PRBS-7 period, per bit. Area: the LEF areas of the repeaters and the receiver (the kit's cells hold their own taps). Swept at typ_1p20V_25C: sg13g2_inv_2, sg13g2_inv_4, sg13g2_inv_8, sg13g2_inv_16, sg13g2_buf_2, sg13g2_buf_4, sg13g2_buf_8, sg13g2_buf_16 x k = 1, 2, 3, 4, 5, 6, 8, 10, 12.

### 4.0 mm

| configuration | corner | delay rise / fall / mean (ps) | PRBS median (ps) | energy at 1.0 Gb/s (pJ/bit) | max rate (Gb/s) | eye at max (ps) | energy at max (pJ/bit) | area (um2) |
|---|---|---|---|---|---|---|---|---|
| least delay: sg13g2_inv_16 x 5 | typ_1p20V_25C | 690 / 702 / 696 | 696 | 0.553 | 3.48 | 63 | 0.503 | 141.1 |
| least delay: sg13g2_inv_16 x 5 | slow_1p08V_125C | 1049 / 1065 / 1057 | 1057 | 0.444 | 2.25 | 153 | 0.409 | 141.1 |
| least delay: sg13g2_inv_16 x 5 | slow_1p20V_125C | 894 / 907 / 901 | 900 | 0.55 | 2.71 | 75 | 0.5 | 141.1 |
| least energy x delay: sg13g2_inv_16 x 1 | typ_1p20V_25C | 925 / 985 / 955 | 812 | 0.303 | 1.14 | 82 | 0.287 | 31.7 |
| least energy x delay: sg13g2_inv_16 x 1 | slow_1p08V_125C | 1311 / 1392 / 1351 | - (bits lost) | 0.212 (bits lost) | 0.8 | 78 | 0.235 | 31.7 |
| least energy x delay: sg13g2_inv_16 x 1 | slow_1p20V_125C | 1238 / 1299 / 1269 | - (bits lost) | 0.267 (bits lost) | 0.87 | 108 | 0.285 | 31.7 |

The wire's own full-swing charging energy, 32/127 x C x VDD^2 with C = 1.067 pF: 0.314 pJ/bit at 1.08 V, 0.387 pJ/bit at 1.20 V. A line drawing less does not swing its wire fully at that rate (its receiver still resolves every bit where not marked).

### 6.0 mm

| configuration | corner | delay rise / fall / mean (ps) | PRBS median (ps) | energy at 1.0 Gb/s (pJ/bit) | max rate (Gb/s) | eye at max (ps) | energy at max (pJ/bit) | area (um2) |
|---|---|---|---|---|---|---|---|---|
| least delay: sg13g2_inv_16 x 8 | typ_1p20V_25C | 1055 / 1067 / 1061 | 1061 | 0.857 | 3.23 | 101 | 0.802 | 223.2 |
| least delay: sg13g2_inv_16 x 8 | slow_1p08V_125C | 1606 / 1622 / 1614 | 1614 | 0.686 | 2.13 | 140 | 0.645 | 223.2 |
| least delay: sg13g2_inv_16 x 8 | slow_1p20V_125C | 1365 / 1378 / 1371 | 1371 | 0.852 | 2.53 | 105 | 0.795 | 223.2 |
| least energy x delay: sg13g2_inv_16 x 2 | typ_1p20V_25C | 1402 / 1411 / 1406 | 1299 | 0.523 | 1.05 | 149 | 0.511 | 59.0 |
| least energy x delay: sg13g2_inv_16 x 2 | slow_1p08V_125C | 2034 / 2052 / 2043 | - (bits lost) | 0.335 (bits lost) | 0.71 | 220 | 0.414 | 59.0 |
| least energy x delay: sg13g2_inv_16 x 2 | slow_1p20V_125C | 1847 / 1859 / 1853 | - (bits lost) | 0.451 (bits lost) | 0.8 | 136 | 0.513 | 59.0 |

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

