# Open figures

Figures not yet met. CI prints this list at its end; no release is tagged while it holds a row.
A row is removed only with the measurement that meets it.

| figure | target | measured | where |
|---|---|---|---|
| Transmitter (vl_wdrv_1 + vl_sdrv_1, extracted) energy per bit at 1 Gb/s, 6 mm Metal3, typ_1p20V_25C, against the least-delay repeated line (sg13g2_inv_16 x 8) | at most 0.155x (0.133 pJ/bit) | 0.236x (0.202 pJ/bit against 0.857 pJ/bit) | docs/reports/link.md |
| Transmitter (vl_wdrv_1 + vl_sdrv_1, extracted) delay (step, mean of rise and fall), 6 mm Metal3, typ_1p20V_25C, against the least-delay repeated line | at most 0.6x (636 ps) | 1.133x (1202 ps against 1061 ps) | docs/reports/link.md |
| Transmitter (vl_wdrv_1 + vl_sdrv_1, extracted) maximum rate, 6 mm Metal3, typ_1p20V_25C, against the least-delay repeated line | at least 0.9x (2.91 Gb/s) | 0.505x (1.63 Gb/s against 3.23 Gb/s) | docs/reports/link.md |
| Transmitter + receiver area (vl_wdrv_1 + vl_sdrv_1 + vl_rx_1 with taps), against the 6 mm least-delay line's repeaters (8 x sg13g2_inv_16) | at most 0.1x (27.6 um2) | 0.462x (127.4 um2 against 275.8 um2) | docs/reports/link.md |
| CI at today's cells: `.ci/run` on a fresh clone, empty HOME, 2 cores (issue 16) | at most 18 min | 20.1 min (1208 s at f02f5f5, taskset -c 0,1; 2382 CPU-s, 1134 of them characterization; before issue 16, 2eb9605: 49.9 min, run side by side with d4b9f74's 29.9 min) | docs/reports/cost.md |
| CI at today's cells: `.ci/run` on a fresh clone, empty HOME, 2 cores (issue 17) | at most 12 min | 20.1 min (as above) | docs/reports/cost.md |
| Characterization of today's cells, CPU against before issue 17 (issue 17) | at most 0.5x | not measured in one run against the start; its steps, each against the one before: 0.82x (Vm as a DC source, vl_sdrv_1 at typ), reruns at the slow corner 67 -> 16, 0.83x (one process per row, every cell and corner) | docs/reports/cost.md |
| A current-mode cell's CPU per corner, every step included (issue 17) | at most 300 CPU-s | vl_sdrv_1 at slow_1p08V_125C about 610 (characterization 221 with row decks, bench 228 and convergence runs 163 at ebd39fb) | docs/reports/cost.md |
