# The convergence runs' points besides each table's four corners (tests/conv.tcl), per cell and
# corner, as {slew-index load-index}: for each table (the six timing and energy tables and the input
# capacitance of each edge) the point that moved most against its limit when the whole tables were
# characterized at the halved step (docs/reports/convergence.md: the run, and why the corners alone
# do not do).  With the corners they hold every table's worst point of that run.
vl_inv_1 {
    slow_1p08V_125C {{0 2} {0 3} {4 0} {6 0}}
    typ_1p20V_25C {{0 3} {0 6} {1 0} {3 0} {3 7} {6 0}}
}
vl_rx_1 {
    slow_1p08V_125C {{4 0} {5 1} {6 1} {6 7} {7 6}}
    typ_1p20V_25C {{2 0} {3 0} {5 1} {6 7} {7 5}}
}
vl_sdrv_1 {
    slow_1p08V_125C {{0 3} {0 6} {1 7} {3 7} {7 2} {7 3} {7 4}}
    typ_1p20V_25C {{0 2} {0 4} {2 7} {3 7} {5 2} {6 0} {7 1}}
}
vl_wdrv_1 {
    slow_1p08V_125C {{0 1} {1 0} {1 7} {2 7} {3 0} {3 1} {3 5}}
    typ_1p20V_25C {{1 0} {2 0} {2 4} {3 7} {5 0}}
}
