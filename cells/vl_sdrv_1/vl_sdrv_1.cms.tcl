# vl_sdrv_1, what it states as a current-mode cell: a Tcl dict read by the characterizer
# (scripts/characterize.tcl), the Liberty bench (tests/bench.tcl), scripts/funcsim.tcl and
# tests/stage1/cms_windows.tcl.
# role, line: a driver of the line Y, terminated at the far end by `receiver'; `companion': it works
# only beside that driver on the same line with the same input (a transition driver: it fires while
# the line's logic level differs from A and lets go once the line crosses its feedback inverter's
# threshold; the weak driver holds the level).  Characterized and checked with it (its supply not
# counted); the two are two cells on one net (docs/cms-liberty.md).
role driver
line Y
receiver vl_rx_1
companion vl_wdrv_1
# Static current: its feedback inverter's, the line held about 100 mV off the inverter's threshold by
# the weak driver: 0.4-3 uA (link/cms/strong/sizing.md); the Liberty's leakage_power per state.
# Margin against re-firing with a steady input: the settled near end lies 83-111 mV from the level
# where the pair starts to conduct (tt and slow, 4 and 6 mm); a +-30 mV threshold shift fires nothing
# (link/cms/strong/sizing.md).
