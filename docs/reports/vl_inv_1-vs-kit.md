# vl_inv_1 next to sg13g2_inv_1 (typical, 1.20 V, 25 C)

From `tclsh scripts/kitcompare.tcl -lib lib/vireo_link_typ_1p20V_25C.lib` (our extracted-layout Liberty as committed at
c2f320f) and the kit's typical Liberty; the FO4 row remade for issue 31 (it held 70.2 / 68.6 and 68.9 / 68.8, from an earlier Liberty).
Both input capacitances are by the kit's definition: the charge into the input from the start of
its edge to its 50 % crossing, over VDD/2 (our characterizer uses it since issue 5; applied to the
kit's schematic inverter it gives the kit's 2.87 fF within 3.5 %).

CI holds this table and the FO4 line: tests/stage1/kitcompare_report.tcl remakes them with the command above from the committed typical Liberty (line for line), reads both Liberty files with a reader of its own (each figure within half a unit of its last digit and 0.1 %), and simulates vl_inv_1's extraction at the FO4 point with a deck of its own (delays within 2 %, output transitions 3 %, leakage 2 %, input capacitance 12 %: the test gives the reasons); the area is held to the LEF. The kit's column is the kit's Liberty's, held by the reading alone. CI does not hold this page's other figures: the kit's 2.87 fF within 3.5 % above, and the notes' earlier figures (4.5 fF, 17.9 fF, 88.2 / 86.5 ps, 16 %, and the FO4 row's earlier values), which are history.

FO4 load 13.5 fF (4 x vl_inv_1 input), input slews 48.9 ps (falling, for the rising output) and 63.8 ps (rising)

| figure | vl_inv_1 | sg13g2_inv_1 |
|---|---|---|
| area (um2) | 7.2576 | 5.4432 |
| input capacitance (fF) | 3.4 | 2.9 |
| FO4 delay rise / fall (ps) | 70.1 / 68.6 | 68.8 / 68.8 |
| output transition rise / fall (ps) | 63.8 / 48.9 | 66.6 / 54.6 |
| leakage (pW) | 60.1 | 63.0 |

Notes. Our area is the 12-track row (5.04 um) against the kit's 3.78 um, and it holds no taps: a
0.96 um vl_tap serves up to about 18 um of row. Our input is 0.5 fF above the kit's for the same
devices (W 0.74 / 1.12, L 0.13): ours is simulated on the extracted layout, with its parasitics; how
the kit's figure was made (schematic or layout, which slews and loads) is not stated in its Liberty.
The FO4 row reads both
cells at one slew and load, ours; the earlier report (whole-edge charge over VDD, 4.5 fF) put the FO4
load at 17.9 fF and the delays at 88.2 / 86.5 ps. The transition tables were also corrected in
issue 5 (time step bounded by the output edge): at slews of 0.64 ns and more and small loads they
were up to 16 % high.
