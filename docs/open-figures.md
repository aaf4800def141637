# Open figures

Figures not yet met. CI prints this list at its end; no release is tagged while it holds a row.
A row is removed only with the measurement that meets it.

| figure | target | measured | where |
|---|---|---|---|
| Transmitter (vl_wdrv_1 + vl_sdrv_1, extracted) energy per bit at 1 Gb/s, 6 mm Metal3, typ_1p20V_25C, against the least-delay repeated line (sg13g2_inv_16 x 8) | at most 0.155x (0.133 pJ/bit) | 0.236x (0.202 pJ/bit against 0.857 pJ/bit) | docs/reports/link.md |
| Transmitter (vl_wdrv_1 + vl_sdrv_1, extracted) delay (step, mean of rise and fall), 6 mm Metal3, typ_1p20V_25C, against the least-delay repeated line | at most 0.6x (636 ps) | 1.133x (1202 ps against 1061 ps) | docs/reports/link.md |
| Transmitter (vl_wdrv_1 + vl_sdrv_1, extracted) maximum rate, 6 mm Metal3, typ_1p20V_25C, against the least-delay repeated line | at least 0.9x (2.91 Gb/s) | 0.505x (1.63 Gb/s against 3.23 Gb/s) | docs/reports/link.md |
| Transmitter + receiver area (vl_wdrv_1 + vl_sdrv_1 + vl_rx_1 with taps), against the 6 mm least-delay line's repeaters (8 x sg13g2_inv_16) | at most 0.1x (27.6 um2) | 0.462x (127.4 um2 against 275.8 um2) | docs/reports/link.md |
| CI at today's cells: `.ci/run` on a fresh clone, empty HOME, 2 cores (issue 16) | at most 18 min | 30.3 min (1816 s at b3e3d51, taskset -c 0,1, 48 passed; about 3600 CPU-s: the independent link check 1810, characterization 807, bench 388, convergence runs 320, tests 276; at f119c22 42.8 min and 5110 CPU-s for nearly the same jobs on a busier machine; at f02f5f5, before the link check: 20.1 min, 2382 CPU-s) | docs/reports/cost.md |
| CI at today's cells: `.ci/run` on a fresh clone, empty HOME, 2 cores (issue 17) | at most 12 min | 30.3 min (as above) | docs/reports/cost.md |
| Characterization of today's cells, CPU against before issue 17 (issue 17) | at most 0.5x | not measured in one run against the start; its steps, each against the one before: 0.82x (Vm as a DC source, vl_sdrv_1 at typ), reruns at the slow corner 67 -> 16, 0.83x (one process per row, every cell and corner) | docs/reports/cost.md |
| A current-mode cell's CPU per corner, every step included (issue 17) | at most 300 CPU-s | vl_sdrv_1 at slow_1p08V_125C about 610 (characterization 221 with row decks, bench 228 and convergence runs 163 at ebd39fb) | docs/reports/cost.md |

CI holds the measured column of the four link rows (where: docs/reports/link.md): tests/stage1/link_independent.tcl reads each row's figure, link, length, corner and line, and sets the transmitter's figure, the repeated line's and their ratio against its independent link check's measurements (energies and delays within 0.5 %, areas 0.1 % from the LEF files, maximum rates between the check's two probes; each give or take half a unit of its last printed digit). CI does not hold the rows of CI time and CPU (where: docs/reports/cost.md), which are the timed runs each names and depend on the machine, nor the target column, the issues' targets.

## Not built yet

What the mission names and the library does not have. Each row leaves with the commit that builds it
and the run that checks it.

CI does not hold the numbers of this table: they are the mission's and LINK-SPEC's (supplies, temperatures), not measurements.

| item | the mission's words | state |
|---|---|---|
| D-latch | stage 1: "D-latch", the link's latches | not built; the link bench's latch is the kit's sg13g2_dlhq_1 (docs/reports/link.md says so) |
| the routed link block | stage 1: "routed as latch -> driver -> long net -> receiver -> latch" | not built; tests/cases/vl_chain.v routes the transmitter and receiver over a short net, without latches or the long net |
| stage 2 cells | inv x2/x4, buf x2/x4, nand2, nor2, tie-hi/lo, decap, D flip-flop, Vref generator | none built (fill: vl_fill_1 is built) |
| stage 3 cells | pre-emphasis transmitters (buffer and D-latch delay), weak driver with two stacked limiters | none built |
| next release | beta-multiplier active-inductor termination, process-corner-aware bias, NMOS current-source driver with its receivers | none built |
| link corners | LINK-SPEC: ff 1.32 V -40 C, sf and fs 1.20 V 25 C, Monte Carlo (the kit's mismatch sections, a fixed seed) | not run: the link bench and the Liberty cover typ_1p20V_25C, slow_1p08V_125C, slow_1p20V_125C (Liberty: typ and slow_1p08V only); no make target runs Monte Carlo or -40 C |
| the current-mode cells' datasheet | each current-mode cell's measured table beside its stated swing and bias | not written; the stated windows are in cells/*/*.cms.tcl and the link's measured levels in docs/reports/link.md |
| a timed block and its check | "where a block is timed, a test compares its SDC, derates, limits and corner-RC pairs with the values that docs state" | no block is timed for sign-off (tests/stage1/sta.tcl times a three-inverter chain under each committed Liberty against its own tables), so no such test exists |
| the bias track in use | bias nets (Vbn, Vbp, Vref) only on their Metal3 track | the track is reserved (docs/template.md); no cell uses a bias net yet |
| vl_sdrv_1's layout by hand | "Layout is hand-written Magic .mag; batch scripts are Tcl" | vl_sdrv_1.mag is written by cells/vl_sdrv_1/gen_vl_sdrv_1.py, a Python generator |
| the planted faults of the cells not built | each gate's damage cases on every design | exist only for the cells above that are built |
