# vl_inv_1 next to sg13g2_inv_1 (typical, 1.20 V, 25 C)

From `tclsh scripts/kitcompare.tcl` on our extracted-layout Liberty and the kit's typical Liberty.

FO4 load 17.9 fF (4 x vl_inv_1 input), input slews 62.0 ps (falling, for the rising output) and 81.6 ps (rising)

| figure | vl_inv_1 | sg13g2_inv_1 |
|---|---|---|
| area (um2) | 7.2576 | 5.4432 |
| input capacitance (fF) | 4.5 | 2.9 |
| FO4 delay rise / fall (ps) | 88.2 / 86.5 | 89.7 / 91.2 |
| output transition rise / fall (ps) | 81.6 / 62.0 | 85.5 / 70.6 |
| leakage (pW) | 60.1 | 63.0 |

Notes. Our area is the 12-track row (5.04 um) against the kit's 3.78 um, and it holds no taps: a
0.96 um vl_tap serves up to about 18 um of row. Our input capacitance is the whole input charge over
a transition divided by VDD (Miller charge included); the kit's figure comes from a method we could not
reproduce (the same method on the kit's schematic inverter gives 3.74 fF against its 2.87 fF), so the
FO4 row compares both cells at one slew and load, ours. A chain of extracted inverters, each driving
four, simulated directly gave 92.2 / 97.0 ps: the table with a plain capacitor load reads 5-11 % fast.
