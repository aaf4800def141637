# vl_wdrv_1, what it states as a current-mode cell: a Tcl dict read by the characterizer
# (scripts/characterize.tcl), the Liberty bench (tests/bench.tcl), scripts/funcsim.tcl and
# tests/stage1/cms_windows.tcl.
# role, line: a driver; its pin Y is a current-mode line, terminated at the far end by `receiver'
# (whose stated swing and Vm set the line's timing thresholds: docs/cms-liberty.md).
# Static current: none with A low (the line current then flows from the receiver's supply into this
# cell's ground); with A high the line current, 26 / 23 uA on the 4 / 6 mm link at tt, 13 / 12 uA at
# ss 1.08 V 125 C (docs/reports/link.md); the Liberty's leakage_power per state (line terminated).
role driver
line Y
receiver vl_rx_1
# Unterminated (a capacitor of the reference wire's C at cap_um, no termination), t ns after an input
# edge, at every link corner: the high level |VTp|-ish under VDD and the low level VTn-ish.  The
# limiters cut off only into subthreshold, so the levels creep on (about 70-100 mV a decade of time:
# link/cms/sizing.md) and are stated at one time.  Extracted: high 0.818 / 0.705 / 0.825 V, low
# 0.390 / 0.380 / 0.380 V (tt, ss 1.08 V, ss 1.20 V).
levels {cap_um 4000 t 20 hi_below {0.30 0.45} lo {0.30 0.45}}
